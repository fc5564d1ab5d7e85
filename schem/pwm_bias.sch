v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwm_bias.sch   Bias mirror input of the PWM generator} 130 -1065 0 0 0.6 0.6 {}
T {Written by scripts/pwm_schematics.tcl, sizes from design/sizes.tcl.} 130 -1020 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -960 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -920 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 200 -880 0 0 {name=p3 lab=BIAS}
C {sky130_fd_pr/res_generic_nd.sym} 520 -760 0 0 {name=RREF
W="tcleval([size pwm_rref w])"
L="tcleval([size pwm_rref l])"
model=res_generic_nd
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l2 lab=BIAS}
C {devices/lab_pin.sym} 500 -760 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -760 0 0 {name=MDA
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
C {devices/lab_pin.sym} 820 -790 0 1 {name=l4 lab=BIAS}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l5 lab=BIAS}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1080 -760 0 0 {name=MDB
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
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l8 lab=BIAS}
C {devices/lab_pin.sym} 1060 -760 0 0 {name=l9 lab=BIAS}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1100 -760 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -760 0 0 {name=MCB
W="tcleval([size pwm_cbias w])"
L="tcleval([size pwm_cbias l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_cbias w] 1 ad])"
as="tcleval([finger [size pwm_cbias w] 1 as])"
pd="tcleval([finger [size pwm_cbias w] 1 pd])"
ps="tcleval([finger [size pwm_cbias w] 1 ps])"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -790 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l13 lab=BIAS}
C {devices/lab_pin.sym} 1380 -730 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l15 lab=VSS}
