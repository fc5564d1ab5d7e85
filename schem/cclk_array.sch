v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cclk_array.sch   MOS gates standing for the clock pins} 130 -765 0 0 0.6 0.6 {}
T {Widths come from design/sizes.tcl (cclkn, cclkp).} 130 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 200 -680 0 0 {name=p1 lab=LX}
C {devices/ipin.sym} 200 -640 0 0 {name=p2 lab=VDD}
C {devices/ipin.sym} 200 -600 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=Mp
W="tcleval([finger [size cclkp w] [size cclkp nf] w])"
L="tcleval([size cclkp l])"
nf=1
mult="tcleval([size cclkp nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size cclkp w] [size cclkp nf] ad])"
as="tcleval([finger [size cclkp w] [size cclkp nf] as])"
pd="tcleval([finger [size cclkp w] [size cclkp nf] pd])"
ps="tcleval([finger [size cclkp w] [size cclkp nf] ps])"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=Mn
W="tcleval([finger [size cclkn w] [size cclkn nf] w])"
L="tcleval([size cclkn l])"
nf=1
mult="tcleval([size cclkn nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size cclkn w] [size cclkn nf] ad])"
as="tcleval([finger [size cclkn w] [size cclkn nf] as])"
pd="tcleval([finger [size cclkn w] [size cclkn nf] pd])"
ps="tcleval([finger [size cclkn w] [size cclkn nf] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l4 lab=LX}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l5 lab=LX}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l11 lab=VSS}
