v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwm_nand.sch   Output NAND of the PWM generator} 130 -1065 0 0 0.6 0.6 {}
T {Written by scripts/pwm_schematics.tcl, sizes from design/sizes.tcl.} 130 -1020 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -960 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -920 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -880 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 200 -840 0 0 {name=p4 lab=B}
C {devices/opin.sym} 200 -800 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -760 0 0 {name=MNA
W="tcleval([size pwm_nandn w])"
L="tcleval([size pwm_nandn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_nandn w] 1 ad])"
as="tcleval([finger [size pwm_nandn w] 1 as])"
pd="tcleval([finger [size pwm_nandn w] 1 pd])"
ps="tcleval([finger [size pwm_nandn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} 500 -760 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l3 lab=M}
C {devices/lab_pin.sym} 540 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -760 0 0 {name=MNB
W="tcleval([size pwm_nandn w])"
L="tcleval([size pwm_nandn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_nandn w] 1 ad])"
as="tcleval([finger [size pwm_nandn w] 1 as])"
pd="tcleval([finger [size pwm_nandn w] 1 pd])"
ps="tcleval([finger [size pwm_nandn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l5 lab=M}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -760 0 0 {name=MPA
W="tcleval([size pwm_nandp w])"
L="tcleval([size pwm_nandp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_nandp w] 1 ad])"
as="tcleval([finger [size pwm_nandp w] 1 as])"
pd="tcleval([finger [size pwm_nandp w] 1 pd])"
ps="tcleval([finger [size pwm_nandp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1060 -760 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 1100 -760 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -760 0 0 {name=MPB
W="tcleval([size pwm_nandp w])"
L="tcleval([size pwm_nandp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_nandp w] 1 ad])"
as="tcleval([finger [size pwm_nandp w] 1 as])"
pd="tcleval([finger [size pwm_nandp w] 1 pd])"
ps="tcleval([finger [size pwm_nandp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -790 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 1380 -730 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l16 lab=VDD}
