v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 120 -780 1480 -780 {}
L 4 120 -720 1480 -720 {}
T {switch_core.sch   Power switches with their gate drivers} 130 -765 0 0 0.6 0.6 {}
T {Vp inverter} 340 -660 0 0 0.4 0.4 {}
T {Vn driver} 740 -660 0 0 0.4 0.4 {}
T {Power stage} 1140 -660 0 0 0.4 0.4 {}
T {W, L and nf come from design/sizes.tcl through the size proc.} 130 -140 0 0 0.3 0.3 {}
N 420 -470 420 -330 {lab=VP}
N 420 -400 500 -400 {lab=VP}
N 340 -500 380 -500 {lab=VDR}
N 340 -500 340 -300 {lab=VDR}
N 340 -300 380 -300 {lab=VDR}
N 260 -400 340 -400 {lab=VDR}
N 420 -580 420 -540 {lab=VDD}
N 420 -540 420 -530 {lab=VDD}
N 420 -540 560 -540 {lab=VDD}
N 560 -540 560 -500 {lab=VDD}
N 420 -500 560 -500 {lab=VDD}
N 420 -270 420 -260 {lab=VSS}
N 420 -260 420 -220 {lab=VSS}
N 420 -260 560 -260 {lab=VSS}
N 560 -300 560 -260 {lab=VSS}
N 420 -300 560 -300 {lab=VSS}
N 820 -470 820 -330 {lab=VN}
N 820 -400 900 -400 {lab=VN}
N 740 -500 780 -500 {lab=LX}
N 740 -300 780 -300 {lab=VDR}
N 820 -580 820 -530 {lab=VP}
N 820 -500 960 -500 {lab=VDD}
N 820 -270 820 -260 {lab=VSS}
N 820 -260 820 -220 {lab=VSS}
N 820 -260 960 -260 {lab=VSS}
N 960 -300 960 -260 {lab=VSS}
N 820 -300 960 -300 {lab=VSS}
N 1220 -470 1220 -330 {lab=LX}
N 1220 -400 1400 -400 {lab=LX}
N 1140 -500 1180 -500 {lab=VP}
N 1140 -300 1180 -300 {lab=VN}
N 1220 -580 1220 -540 {lab=VIN}
N 1220 -540 1220 -530 {lab=VIN}
N 1220 -540 1360 -540 {lab=VIN}
N 1360 -540 1360 -500 {lab=VIN}
N 1220 -500 1360 -500 {lab=VIN}
N 1220 -270 1220 -220 {lab=PGND}
N 1220 -300 1360 -300 {lab=VSS}
C {devices/ipin.sym} 200 -640 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} 200 -600 0 0 {name=p2 lab=VDD}
C {devices/ipin.sym} 200 -560 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} 200 -520 0 0 {name=p4 lab=PGND}
C {devices/ipin.sym} 260 -400 0 0 {name=p5 lab=VDR}
C {devices/iopin.sym} 1400 -400 0 0 {name=p6 lab=LX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=Mvpp
W="tcleval([finger [size vpp w] [size vpp nf] w])"
L="tcleval([size vpp l])"
nf=1
mult="tcleval([size vpp nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size vpp w] [size vpp nf] ad])"
as="tcleval([finger [size vpp w] [size vpp nf] as])"
pd="tcleval([finger [size vpp w] [size vpp nf] pd])"
ps="tcleval([finger [size vpp w] [size vpp nf] ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=Mvpn
W="tcleval([finger [size vpn w] [size vpn nf] w])"
L="tcleval([size vpn l])"
nf=1
mult="tcleval([size vpn nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size vpn w] [size vpn nf] ad])"
as="tcleval([finger [size vpn w] [size vpn nf] as])"
pd="tcleval([finger [size vpn w] [size vpn nf] pd])"
ps="tcleval([finger [size vpn w] [size vpn nf] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=M1
W="tcleval([finger [size m1 w] [size m1 nf] w])"
L="tcleval([size m1 l])"
nf=1
mult="tcleval([size m1 nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size m1 w] [size m1 nf] ad])"
as="tcleval([finger [size m1 w] [size m1 nf] as])"
pd="tcleval([finger [size m1 w] [size m1 nf] pd])"
ps="tcleval([finger [size m1 w] [size m1 nf] ps])"
model="tcleval([size m1 device])"
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=M2
W="tcleval([finger [size m2 w] [size m2 nf] w])"
L="tcleval([size m2 l])"
nf=1
mult="tcleval([size m2 nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size m2 w] [size m2 nf] ad])"
as="tcleval([finger [size m2 w] [size m2 nf] as])"
pd="tcleval([finger [size m2 w] [size m2 nf] pd])"
ps="tcleval([finger [size m2 w] [size m2 nf] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=Mp
W="tcleval([finger [size mp w] [size mp nf] w])"
L="tcleval([size mp l])"
nf=1
mult="tcleval([size mp nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size mp w] [size mp nf] ad])"
as="tcleval([finger [size mp w] [size mp nf] as])"
pd="tcleval([finger [size mp w] [size mp nf] pd])"
ps="tcleval([finger [size mp w] [size mp nf] ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=Mn
W="tcleval([finger [size mn w] [size mn nf] w])"
L="tcleval([size mn l])"
nf=1
mult="tcleval([size mn nf])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size mn w] [size mn nf] ad])"
as="tcleval([finger [size mn w] [size mn nf] as])"
pd="tcleval([finger [size mn w] [size mn nf] pd])"
ps="tcleval([finger [size mn w] [size mn nf] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -400 0 1 {name=p7 lab=VP}
C {devices/lab_pin.sym} 420 -580 0 0 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 420 -220 0 0 {name=p9 lab=VSS}
C {devices/lab_pin.sym} 900 -400 0 1 {name=p10 lab=VN}
C {devices/lab_pin.sym} 740 -500 0 0 {name=p11 lab=LX}
C {devices/lab_pin.sym} 740 -300 0 0 {name=p12 lab=VDR}
C {devices/lab_pin.sym} 820 -580 0 0 {name=p13 lab=VP}
C {devices/lab_pin.sym} 960 -500 0 1 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 820 -220 0 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 1140 -500 0 0 {name=p16 lab=VP}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=p17 lab=VN}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=p18 lab=VIN}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=p19 lab=PGND}
C {devices/lab_pin.sym} 1360 -300 0 1 {name=p20 lab=VSS}
