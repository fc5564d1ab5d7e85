v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cf_array.sch   Output filter capacitor in accumulation} 130 -765 0 0 0.6 0.6 {}
T {Width comes from design/sizes.tcl (cf).} 130 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 200 -680 0 0 {name=p1 lab=VOUT}
C {devices/ipin.sym} 200 -640 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=Mcf
W="tcleval([finger [size cf w] [size cf nf] w])"
L="tcleval([size cf l])"
nf=1
mult="tcleval([size cf nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size cf w] [size cf nf] ad])"
as="tcleval([finger [size cf w] [size cf nf] as])"
pd="tcleval([finger [size cf w] [size cf nf] pd])"
ps="tcleval([finger [size cf w] [size cf nf] ps])"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l6 lab=VSS}
