v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_fixed.sch   Fixed delay line A of the PWM generator} 130 -1065 0 0 0.6 0.6 {}
T {Written by scripts/pwm_schematics.tcl, sizes from design/sizes.tcl.} 130 -1020 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -960 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -920 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -880 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 200 -840 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} 200 -800 0 0 {name=p5 lab=WB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -760 0 0 {name=I1N
W="tcleval([size pwm_wbn w])"
L="tcleval([size pwm_wbn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_wbn w] 1 ad])"
as="tcleval([finger [size pwm_wbn w] 1 as])"
pd="tcleval([finger [size pwm_wbn w] 1 pd])"
ps="tcleval([finger [size pwm_wbn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l1 lab=WB}
C {devices/lab_pin.sym} 500 -760 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 540 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -760 0 0 {name=I1P
W="tcleval([size pwm_wbp w])"
L="tcleval([size pwm_wbp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_wbp w] 1 ad])"
as="tcleval([finger [size pwm_wbp w] 1 as])"
pd="tcleval([finger [size pwm_wbp w] 1 pd])"
ps="tcleval([finger [size pwm_wbp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l7 lab=WB}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -760 0 0 {name=M1P
W="tcleval([size pwm_wbq w])"
L="tcleval([size pwm_wbq l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_wbq w] 1 ad])"
as="tcleval([finger [size pwm_wbq w] 1 as])"
pd="tcleval([finger [size pwm_wbq w] 1 pd])"
ps="tcleval([finger [size pwm_wbq w] 1 ps])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1060 -760 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l11 lab=WB}
C {devices/lab_pin.sym} 1100 -760 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -760 0 0 {name=I2N
W="tcleval([size pwm_ynode w])"
L="tcleval([size pwm_ynode l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ynode w] 1 ad])"
as="tcleval([finger [size pwm_ynode w] 1 as])"
pd="tcleval([finger [size pwm_ynode w] 1 pd])"
ps="tcleval([finger [size pwm_ynode w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -790 0 1 {name=l13 lab=YA}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l14 lab=WB}
C {devices/lab_pin.sym} 1380 -730 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -760 0 0 {name=I2P
W="tcleval([size pwm_ypull w])"
L="tcleval([size pwm_ypull l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ypull w] 1 ad])"
as="tcleval([finger [size pwm_ypull w] 1 as])"
pd="tcleval([finger [size pwm_ypull w] 1 pd])"
ps="tcleval([finger [size pwm_ypull w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -790 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1620 -760 0 0 {name=l18 lab=WB}
C {devices/lab_pin.sym} 1660 -730 0 1 {name=l19 lab=YA}
C {devices/lab_pin.sym} 1660 -760 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -760 0 0 {name=CY
W="tcleval([size pwm_acap w])"
L="tcleval([size pwm_acap l])"
model=cap_mim_m3_1
spiceprefix=X
MF=1
}
C {devices/lab_pin.sym} 1920 -790 0 1 {name=l21 lab=YA}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -760 0 0 {name=I3N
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
C {devices/lab_pin.sym} 2220 -790 0 1 {name=l23 lab=YAB}
C {devices/lab_pin.sym} 2180 -760 0 0 {name=l24 lab=YA}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 2220 -760 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -540 0 0 {name=I3P
W="tcleval([size pwm_detp w])"
L="tcleval([size pwm_detp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_detp w] 1 ad])"
as="tcleval([finger [size pwm_detp w] 1 as])"
pd="tcleval([finger [size pwm_detp w] 1 pd])"
ps="tcleval([finger [size pwm_detp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 500 -540 0 0 {name=l28 lab=YA}
C {devices/lab_pin.sym} 540 -510 0 1 {name=l29 lab=YAB}
C {devices/lab_pin.sym} 540 -540 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -540 0 0 {name=I4N
W="tcleval([size pwm_aoutn w])"
L="tcleval([size pwm_aoutn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_aoutn w] 1 ad])"
as="tcleval([finger [size pwm_aoutn w] 1 as])"
pd="tcleval([finger [size pwm_aoutn w] 1 pd])"
ps="tcleval([finger [size pwm_aoutn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l32 lab=YAB}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -540 0 0 {name=I4P
W="tcleval([size pwm_bufp w])"
L="tcleval([size pwm_bufp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_bufp w] 1 ad])"
as="tcleval([finger [size pwm_bufp w] 1 as])"
pd="tcleval([finger [size pwm_bufp w] 1 pd])"
ps="tcleval([finger [size pwm_bufp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l36 lab=YAB}
C {devices/lab_pin.sym} 1100 -510 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 1100 -540 0 1 {name=l38 lab=VDD}
