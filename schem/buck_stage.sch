v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buck_stage.sch   Taper chain driving the switch core} 130 -765 0 0 0.6 0.6 {}
T {A high PWM input turns Mp on. Sizes come from design/sizes.tcl.} 130 -240 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -680 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} 200 -640 0 0 {name=p2 lab=VDD}
C {devices/ipin.sym} 200 -600 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} 200 -560 0 0 {name=p4 lab=PGND}
C {devices/ipin.sym} 200 -520 0 0 {name=p5 lab=PWM}
C {devices/iopin.sym} 200 -480 0 0 {name=p6 lab=LX}
C {taper_chain.sym} 500 -400 0 0 {name=xchain}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l1 lab=PWM}
C {devices/lab_pin.sym} 460 -480 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 540 -320 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 600 -400 0 1 {name=l4 lab=VDR}
C {switch_core.sym} 900 -400 0 0 {name=xcore}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l5 lab=VDR}
C {devices/lab_pin.sym} 860 -480 0 0 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 940 -480 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 860 -320 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 940 -320 0 1 {name=l9 lab=PGND}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l10 lab=LX}
