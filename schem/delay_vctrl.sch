v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_vctrl.sch   Vctrl delay line B of the PWM generator} 130 -1065 0 0 0.6 0.6 {}
T {Written by scripts/pwm_schematics.tcl, sizes from design/sizes.tcl.} 130 -1020 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -960 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -920 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -880 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} 200 -840 0 0 {name=p4 lab=BIAS}
C {devices/ipin.sym} 200 -800 0 0 {name=p5 lab=VCTRL}
C {devices/opin.sym} 200 -760 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -760 0 0 {name=MI1N
W="tcleval([size pwm_drvn w])"
L="tcleval([size pwm_drvn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_drvn w] 1 ad])"
as="tcleval([finger [size pwm_drvn w] 1 as])"
pd="tcleval([finger [size pwm_drvn w] 1 pd])"
ps="tcleval([finger [size pwm_drvn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l1 lab=INB}
C {devices/lab_pin.sym} 500 -760 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 540 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -760 0 0 {name=MI1P
W="tcleval([size pwm_drvp w])"
L="tcleval([size pwm_drvp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_drvp w] 1 ad])"
as="tcleval([finger [size pwm_drvp w] 1 as])"
pd="tcleval([finger [size pwm_drvp w] 1 pd])"
ps="tcleval([finger [size pwm_drvp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l7 lab=INB}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -760 0 0 {name=MS2P
W="tcleval([size pwm_pullup w])"
L="tcleval([size pwm_pullup l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_pullup w] 1 ad])"
as="tcleval([finger [size pwm_pullup w] 1 as])"
pd="tcleval([finger [size pwm_pullup w] 1 pd])"
ps="tcleval([finger [size pwm_pullup w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1060 -760 0 0 {name=l10 lab=INB}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l11 lab=N2}
C {devices/lab_pin.sym} 1100 -760 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1360 -760 0 0 {name=MS2S
W="tcleval([size pwm_stretch_b w])"
L="tcleval([size pwm_stretch_b l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_stretch_b w] 1 ad])"
as="tcleval([finger [size pwm_stretch_b w] 1 as])"
pd="tcleval([finger [size pwm_stretch_b w] 1 pd])"
ps="tcleval([finger [size pwm_stretch_b w] 1 ps])"
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -790 0 1 {name=l13 lab=N2}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l14 lab=BIAS}
C {devices/lab_pin.sym} 1380 -730 0 1 {name=l15 lab=X2}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -760 0 0 {name=MS2W
W="tcleval([size pwm_switch w])"
L="tcleval([size pwm_switch l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_switch w] 1 ad])"
as="tcleval([finger [size pwm_switch w] 1 as])"
pd="tcleval([finger [size pwm_switch w] 1 pd])"
ps="tcleval([finger [size pwm_switch w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -790 0 1 {name=l17 lab=X2}
C {devices/lab_pin.sym} 1620 -760 0 0 {name=l18 lab=INB}
C {devices/lab_pin.sym} 1660 -730 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1660 -760 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -760 0 0 {name=MS2C
W="tcleval([size pwm_cramp w])"
L="tcleval([size pwm_cramp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_cramp w] 1 ad])"
as="tcleval([finger [size pwm_cramp w] 1 as])"
pd="tcleval([finger [size pwm_cramp w] 1 pd])"
ps="tcleval([finger [size pwm_cramp w] 1 ps])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -790 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1900 -760 0 0 {name=l22 lab=N2}
C {devices/lab_pin.sym} 1940 -730 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1940 -760 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -760 0 0 {name=MS2K
W="tcleval([size pwm_keep w])"
L="tcleval([size pwm_keep l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_keep w] 1 ad])"
as="tcleval([finger [size pwm_keep w] 1 as])"
pd="tcleval([finger [size pwm_keep w] 1 pd])"
ps="tcleval([finger [size pwm_keep w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -790 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} 2180 -760 0 0 {name=l26 lab=N2B}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l27 lab=X2}
C {devices/lab_pin.sym} 2220 -760 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -540 0 0 {name=MDAN
W="tcleval([size pwm_detn w])"
L="tcleval([size pwm_detn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_detn w] 1 ad])"
as="tcleval([finger [size pwm_detn w] 1 as])"
pd="tcleval([finger [size pwm_detn w] 1 pd])"
ps="tcleval([finger [size pwm_detn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l29 lab=N2B}
C {devices/lab_pin.sym} 500 -540 0 0 {name=l30 lab=N2}
C {devices/lab_pin.sym} 540 -510 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 540 -540 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -540 0 0 {name=MDAP
W="tcleval([size pwm_drvp w])"
L="tcleval([size pwm_drvp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_drvp w] 1 ad])"
as="tcleval([finger [size pwm_drvp w] 1 as])"
pd="tcleval([finger [size pwm_drvp w] 1 pd])"
ps="tcleval([finger [size pwm_drvp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l34 lab=N2}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l35 lab=N2B}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -540 0 0 {name=MWN
W="tcleval([size pwm_drvn w])"
L="tcleval([size pwm_drvn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_drvn w] 1 ad])"
as="tcleval([finger [size pwm_drvn w] 1 as])"
pd="tcleval([finger [size pwm_drvn w] 1 pd])"
ps="tcleval([finger [size pwm_drvn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l37 lab=WIN}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l38 lab=N2B}
C {devices/lab_pin.sym} 1100 -510 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1100 -540 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -540 0 0 {name=MWP
W="tcleval([size pwm_drvp w])"
L="tcleval([size pwm_drvp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_drvp w] 1 ad])"
as="tcleval([finger [size pwm_drvp w] 1 as])"
pd="tcleval([finger [size pwm_drvp w] 1 pd])"
ps="tcleval([finger [size pwm_drvp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1340 -540 0 0 {name=l42 lab=N2B}
C {devices/lab_pin.sym} 1380 -510 0 1 {name=l43 lab=WIN}
C {devices/lab_pin.sym} 1380 -540 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -540 0 0 {name=MS1P
W="tcleval([size pwm_pullup w])"
L="tcleval([size pwm_pullup l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_pullup w] 1 ad])"
as="tcleval([finger [size pwm_pullup w] 1 as])"
pd="tcleval([finger [size pwm_pullup w] 1 pd])"
ps="tcleval([finger [size pwm_pullup w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1620 -540 0 0 {name=l46 lab=WIN}
C {devices/lab_pin.sym} 1660 -510 0 1 {name=l47 lab=R}
C {devices/lab_pin.sym} 1660 -540 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -540 0 0 {name=MS1S
W="tcleval([size pwm_ramp w])"
L="tcleval([size pwm_ramp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ramp w] 1 ad])"
as="tcleval([finger [size pwm_ramp w] 1 as])"
pd="tcleval([finger [size pwm_ramp w] 1 pd])"
ps="tcleval([finger [size pwm_ramp w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -570 0 1 {name=l49 lab=R}
C {devices/lab_pin.sym} 1900 -540 0 0 {name=l50 lab=GV}
C {devices/lab_pin.sym} 1940 -510 0 1 {name=l51 lab=X1}
C {devices/lab_pin.sym} 1940 -540 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -540 0 0 {name=MS1W
W="tcleval([size pwm_switch w])"
L="tcleval([size pwm_switch l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_switch w] 1 ad])"
as="tcleval([finger [size pwm_switch w] 1 as])"
pd="tcleval([finger [size pwm_switch w] 1 pd])"
ps="tcleval([finger [size pwm_switch w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l53 lab=X1}
C {devices/lab_pin.sym} 2180 -540 0 0 {name=l54 lab=WIN}
C {devices/lab_pin.sym} 2220 -510 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2220 -540 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -320 0 0 {name=MS1C
W="tcleval([size pwm_cramp w])"
L="tcleval([size pwm_cramp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_cramp w] 1 ad])"
as="tcleval([finger [size pwm_cramp w] 1 as])"
pd="tcleval([finger [size pwm_cramp w] 1 pd])"
ps="tcleval([finger [size pwm_cramp w] 1 ps])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -350 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l58 lab=R}
C {devices/lab_pin.sym} 540 -290 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 540 -320 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -320 0 0 {name=MS1K
W="tcleval([size pwm_keep w])"
L="tcleval([size pwm_keep l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_keep w] 1 ad])"
as="tcleval([finger [size pwm_keep w] 1 as])"
pd="tcleval([finger [size pwm_keep w] 1 pd])"
ps="tcleval([finger [size pwm_keep w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l61 lab=R}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l62 lab=OUT}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l63 lab=X1}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -320 0 0 {name=MDBN
W="tcleval([size pwm_detn w])"
L="tcleval([size pwm_detn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_detn w] 1 ad])"
as="tcleval([finger [size pwm_detn w] 1 as])"
pd="tcleval([finger [size pwm_detn w] 1 pd])"
ps="tcleval([finger [size pwm_detn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l65 lab=OUT}
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l66 lab=R}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1100 -320 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -320 0 0 {name=MDBP
W="tcleval([size pwm_drvp w])"
L="tcleval([size pwm_drvp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_drvp w] 1 ad])"
as="tcleval([finger [size pwm_drvp w] 1 as])"
pd="tcleval([finger [size pwm_drvp w] 1 pd])"
ps="tcleval([finger [size pwm_drvp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -350 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1340 -320 0 0 {name=l70 lab=R}
C {devices/lab_pin.sym} 1380 -290 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 1380 -320 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1640 -320 0 0 {name=MHN
W="tcleval([size pwm_mirror w])"
L="tcleval([size pwm_mirror l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_mirror w] 1 ad])"
as="tcleval([finger [size pwm_mirror w] 1 as])"
pd="tcleval([finger [size pwm_mirror w] 1 pd])"
ps="tcleval([finger [size pwm_mirror w] 1 ps])"
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -350 0 1 {name=l73 lab=PB}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l74 lab=BIAS}
C {devices/lab_pin.sym} 1660 -290 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1660 -320 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -320 0 0 {name=MHD
W="tcleval([size pwm_pdiode w])"
L="tcleval([size pwm_pdiode l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_pdiode w] 1 ad])"
as="tcleval([finger [size pwm_pdiode w] 1 as])"
pd="tcleval([finger [size pwm_pdiode w] 1 pd])"
ps="tcleval([finger [size pwm_pdiode w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -350 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1900 -320 0 0 {name=l78 lab=PB}
C {devices/lab_pin.sym} 1940 -290 0 1 {name=l79 lab=PB}
C {devices/lab_pin.sym} 1940 -320 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -320 0 0 {name=MHS
W="tcleval([size pwm_hold_b w])"
L="tcleval([size pwm_hold_b l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_hold_b w] 1 ad])"
as="tcleval([finger [size pwm_hold_b w] 1 as])"
pd="tcleval([finger [size pwm_hold_b w] 1 pd])"
ps="tcleval([finger [size pwm_hold_b w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2180 -320 0 0 {name=l82 lab=PB}
C {devices/lab_pin.sym} 2220 -290 0 1 {name=l83 lab=GV}
C {devices/lab_pin.sym} 2220 -320 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -100 0 0 {name=MGD
W="tcleval([size pwm_ndiode w])"
L="tcleval([size pwm_ndiode l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ndiode w] 1 ad])"
as="tcleval([finger [size pwm_ndiode w] 1 as])"
pd="tcleval([finger [size pwm_ndiode w] 1 pd])"
ps="tcleval([finger [size pwm_ndiode w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l85 lab=GV}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l86 lab=GV}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MGC
W="tcleval([size pwm_cgate w])"
L="tcleval([size pwm_cgate l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_cgate w] 1 ad])"
as="tcleval([finger [size pwm_cgate w] 1 as])"
pd="tcleval([finger [size pwm_cgate w] 1 pd])"
ps="tcleval([finger [size pwm_cgate w] 1 ps])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l90 lab=GV}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -100 0 0 {name=MVP
W="tcleval([size pwm_vp w])"
L="tcleval([size pwm_vp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_vp w] 1 ad])"
as="tcleval([finger [size pwm_vp w] 1 as])"
pd="tcleval([finger [size pwm_vp w] 1 pd])"
ps="tcleval([finger [size pwm_vp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l93 lab=SP}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l94 lab=VCTRL}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l95 lab=GV}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1360 -100 0 0 {name=RP
W="tcleval([size pwm_rp w])"
L="tcleval([size pwm_rp l])"
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1360 -70 0 1 {name=l98 lab=SP}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -100 0 0 {name=MVN
W="tcleval([size pwm_vn w])"
L="tcleval([size pwm_vn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_vn w] 1 ad])"
as="tcleval([finger [size pwm_vn w] 1 as])"
pd="tcleval([finger [size pwm_vn w] 1 pd])"
ps="tcleval([finger [size pwm_vn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -130 0 1 {name=l100 lab=GV}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l101 lab=VCTRL}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=l102 lab=SN}
C {devices/lab_pin.sym} 1660 -100 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1920 -100 0 0 {name=RN
W="tcleval([size pwm_rn w])"
L="tcleval([size pwm_rn l])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l104 lab=SN}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1900 -100 0 0 {name=l106 lab=VSS}
