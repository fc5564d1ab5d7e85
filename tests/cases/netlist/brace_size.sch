v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brace_size.sch   Switch width looked up with a braced group name} 80 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W="tcleval([stage_size {chain} 1 wp])"
L="tcleval([size mn l])"
nf="tcleval([size mn nf])"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 80 -320 0 0 {name=p1 lab=D}
C {devices/iopin.sym} 80 -290 0 0 {name=p2 lab=S}
C {devices/lab_pin.sym} 220 -230 0 1 {name=p3 lab=D}
C {devices/lab_pin.sym} 220 -170 0 1 {name=p4 lab=S}
C {devices/lab_pin.sym} 220 -200 0 1 {name=p5 lab=S}
C {devices/iopin.sym} 80 -260 0 0 {name=p6 lab=G}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p7 lab=G}
