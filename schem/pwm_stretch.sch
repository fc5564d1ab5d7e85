v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwm_stretch.sch   Stretch of the PWM generator} 130 -1065 0 0 0.6 0.6 {}
T {Written by scripts/pwm_schematics.tcl, sizes from design/sizes.tcl.} 130 -1020 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -960 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -920 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -880 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} 200 -840 0 0 {name=p4 lab=VB}
C {devices/opin.sym} 200 -800 0 0 {name=p5 lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -760 0 0 {name=MXR
W="tcleval([size pwm_sreset w])"
L="tcleval([size pwm_sreset l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_sreset w] 1 ad])"
as="tcleval([finger [size pwm_sreset w] 1 as])"
pd="tcleval([finger [size pwm_sreset w] 1 pd])"
ps="tcleval([finger [size pwm_sreset w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} 500 -760 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 540 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -760 0 0 {name=MXS
W="tcleval([size pwm_ssource w])"
L="tcleval([size pwm_ssource l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ssource w] 1 ad])"
as="tcleval([finger [size pwm_ssource w] 1 as])"
pd="tcleval([finger [size pwm_ssource w] 1 pd])"
ps="tcleval([finger [size pwm_ssource w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l6 lab=VB}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -760 0 0 {name=CX
W="tcleval([size pwm_scap w])"
L="tcleval([size pwm_scap l])"
model=cap_mim_m3_1
spiceprefix=X
MF=1
}
C {devices/lab_pin.sym} 1080 -790 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 1080 -730 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -760 0 0 {name=I1N
W="tcleval([size pwm_sdetn w])"
L="tcleval([size pwm_sdetn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_sdetn w] 1 ad])"
as="tcleval([finger [size pwm_sdetn w] 1 as])"
pd="tcleval([finger [size pwm_sdetn w] 1 pd])"
ps="tcleval([finger [size pwm_sdetn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -790 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l12 lab=X}
C {devices/lab_pin.sym} 1380 -730 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -760 0 0 {name=I1P
W="tcleval([size pwm_sdetp w])"
L="tcleval([size pwm_sdetp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_sdetp w] 1 ad])"
as="tcleval([finger [size pwm_sdetp w] 1 as])"
pd="tcleval([finger [size pwm_sdetp w] 1 pd])"
ps="tcleval([finger [size pwm_sdetp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -790 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1620 -760 0 0 {name=l16 lab=X}
C {devices/lab_pin.sym} 1660 -730 0 1 {name=l17 lab=S}
C {devices/lab_pin.sym} 1660 -760 0 1 {name=l18 lab=VDD}
