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
C {devices/ipin.sym} 200 -840 0 0 {name=p4 lab=WB}
C {devices/ipin.sym} 200 -800 0 0 {name=p5 lab=VB}
C {devices/ipin.sym} 200 -760 0 0 {name=p6 lab=VCTRL}
C {devices/opin.sym} 200 -720 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -760 0 0 {name=I2N
W="tcleval([size pwm_liftn w])"
L="tcleval([size pwm_liftn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_liftn w] 1 ad])"
as="tcleval([finger [size pwm_liftn w] 1 as])"
pd="tcleval([finger [size pwm_liftn w] 1 pd])"
ps="tcleval([finger [size pwm_liftn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l1 lab=WD}
C {devices/lab_pin.sym} 500 -760 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 540 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -760 0 0 {name=I2P
W="tcleval([size pwm_liftp w])"
L="tcleval([size pwm_liftp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_liftp w] 1 ad])"
as="tcleval([finger [size pwm_liftp w] 1 as])"
pd="tcleval([finger [size pwm_liftp w] 1 pd])"
ps="tcleval([finger [size pwm_liftp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l7 lab=WD}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -760 0 0 {name=I3N
W="tcleval([size pwm_tgdn w])"
L="tcleval([size pwm_tgdn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_tgdn w] 1 ad])"
as="tcleval([finger [size pwm_tgdn w] 1 as])"
pd="tcleval([finger [size pwm_tgdn w] 1 pd])"
ps="tcleval([finger [size pwm_tgdn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l9 lab=WDB}
C {devices/lab_pin.sym} 1060 -760 0 0 {name=l10 lab=WD}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1100 -760 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -760 0 0 {name=I3P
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
C {devices/lab_pin.sym} 1380 -790 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l14 lab=WD}
C {devices/lab_pin.sym} 1380 -730 0 1 {name=l15 lab=WDB}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -760 0 0 {name=MYR
W="tcleval([size pwm_bnode w])"
L="tcleval([size pwm_bnode l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_bnode w] 1 ad])"
as="tcleval([finger [size pwm_bnode w] 1 as])"
pd="tcleval([finger [size pwm_bnode w] 1 pd])"
ps="tcleval([finger [size pwm_bnode w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -790 0 1 {name=l17 lab=YB}
C {devices/lab_pin.sym} 1620 -760 0 0 {name=l18 lab=WB}
C {devices/lab_pin.sym} 1660 -730 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1660 -760 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -760 0 0 {name=MYS
W="tcleval([size pwm_bsource w])"
L="tcleval([size pwm_bsource l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_bsource w] 1 ad])"
as="tcleval([finger [size pwm_bsource w] 1 as])"
pd="tcleval([finger [size pwm_bsource w] 1 pd])"
ps="tcleval([finger [size pwm_bsource w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -790 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1900 -760 0 0 {name=l22 lab=VB}
C {devices/lab_pin.sym} 1940 -730 0 1 {name=l23 lab=YB}
C {devices/lab_pin.sym} 1940 -760 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -760 0 0 {name=CY
W="tcleval([size pwm_bcap w])"
L="tcleval([size pwm_bcap l])"
model=cap_mim_m3_1
spiceprefix=X
MF=1
}
C {devices/lab_pin.sym} 2200 -790 0 1 {name=l25 lab=YB}
C {devices/lab_pin.sym} 2200 -730 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -540 0 0 {name=CI
W="tcleval([size pwm_icap w])"
L="tcleval([size pwm_icap l])"
model=cap_mim_m3_1
spiceprefix=X
MF=1
}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l27 lab=YB}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l28 lab=DD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -540 0 0 {name=MTN
W="tcleval([size pwm_tgn w])"
L="tcleval([size pwm_tgn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_tgn w] 1 ad])"
as="tcleval([finger [size pwm_tgn w] 1 as])"
pd="tcleval([finger [size pwm_tgn w] 1 pd])"
ps="tcleval([finger [size pwm_tgn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l29 lab=DD}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l30 lab=WD}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l31 lab=VCTRL}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -540 0 0 {name=MTP
W="tcleval([size pwm_tgp w])"
L="tcleval([size pwm_tgp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_tgp w] 1 ad])"
as="tcleval([finger [size pwm_tgp w] 1 as])"
pd="tcleval([finger [size pwm_tgp w] 1 pd])"
ps="tcleval([finger [size pwm_tgp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l33 lab=VCTRL}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l34 lab=WDB}
C {devices/lab_pin.sym} 1100 -510 0 1 {name=l35 lab=DD}
C {devices/lab_pin.sym} 1100 -540 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -540 0 0 {name=MLP
W="tcleval([size pwm_lift w])"
L="tcleval([size pwm_lift l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_lift w] 1 ad])"
as="tcleval([finger [size pwm_lift w] 1 as])"
pd="tcleval([finger [size pwm_lift w] 1 pd])"
ps="tcleval([finger [size pwm_lift w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -570 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1340 -540 0 0 {name=l38 lab=WD}
C {devices/lab_pin.sym} 1380 -510 0 1 {name=l39 lab=DD}
C {devices/lab_pin.sym} 1380 -540 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -540 0 0 {name=MHN
W="tcleval([size pwm_holdn w])"
L="tcleval([size pwm_holdn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_holdn w] 1 ad])"
as="tcleval([finger [size pwm_holdn w] 1 as])"
pd="tcleval([finger [size pwm_holdn w] 1 pd])"
ps="tcleval([finger [size pwm_holdn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -570 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1620 -540 0 0 {name=l42 lab=VCTRL}
C {devices/lab_pin.sym} 1660 -510 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1660 -540 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -540 0 0 {name=MHP
W="tcleval([size pwm_holdp w])"
L="tcleval([size pwm_holdp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_holdp w] 1 ad])"
as="tcleval([finger [size pwm_holdp w] 1 as])"
pd="tcleval([finger [size pwm_holdp w] 1 pd])"
ps="tcleval([finger [size pwm_holdp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1900 -540 0 0 {name=l46 lab=VCTRL}
C {devices/lab_pin.sym} 1940 -510 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1940 -540 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -540 0 0 {name=I4N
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
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l49 lab=YBB}
C {devices/lab_pin.sym} 2180 -540 0 0 {name=l50 lab=YB}
C {devices/lab_pin.sym} 2220 -510 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2220 -540 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -320 0 0 {name=I4P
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
C {devices/lab_pin.sym} 540 -350 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l54 lab=YB}
C {devices/lab_pin.sym} 540 -290 0 1 {name=l55 lab=YBB}
C {devices/lab_pin.sym} 540 -320 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -320 0 0 {name=I5N
W="tcleval([size pwm_bfall w])"
L="tcleval([size pwm_bfall l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_bfall w] 1 ad])"
as="tcleval([finger [size pwm_bfall w] 1 as])"
pd="tcleval([finger [size pwm_bfall w] 1 pd])"
ps="tcleval([finger [size pwm_bfall w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l58 lab=YBB}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -320 0 0 {name=I5P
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
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l62 lab=YBB}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 1100 -320 0 1 {name=l64 lab=VDD}
