v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buck.sch   Clock-tree buck converter: PWM generator, power stage and arrays} 130 -765 0 0 0.6 0.6 {}
T {The inductor and the load are outside the block, between LX and VOUT.} 130 -200 0 0 0.3 0.3 {}
T {Vp and Vn are reached as xstage.xcore.vp and xstage.xcore.vn.} 130 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -680 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} 200 -640 0 0 {name=p2 lab=VDD}
C {devices/ipin.sym} 200 -600 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} 200 -560 0 0 {name=p4 lab=PGND}
C {devices/ipin.sym} 200 -520 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} 200 -480 0 0 {name=p6 lab=VCTRL}
C {devices/iopin.sym} 200 -440 0 0 {name=p7 lab=LX}
C {devices/iopin.sym} 200 -400 0 0 {name=p8 lab=VOUT}
C {pwm.sym} 500 -560 0 0 {name=xpwm}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 400 -520 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l4 lab=VCTRL}
C {devices/lab_pin.sym} 600 -560 0 1 {name=l5 lab=PWM}
C {buck_stage.sym} 900 -560 0 0 {name=xstage}
C {devices/lab_pin.sym} 800 -560 0 0 {name=l6 lab=PWM}
C {devices/lab_pin.sym} 860 -640 0 0 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 940 -640 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 860 -480 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 940 -480 0 1 {name=l10 lab=PGND}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l11 lab=LX}
C {cclk_array.sym} 1300 -560 0 0 {name=xcclk}
C {devices/lab_pin.sym} 1200 -560 0 0 {name=l12 lab=LX}
C {devices/lab_pin.sym} 1260 -640 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1340 -640 0 1 {name=l14 lab=VSS}
C {cf_array.sym} 1300 -360 0 0 {name=xcf}
C {devices/lab_pin.sym} 1200 -360 0 0 {name=l15 lab=VOUT}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l16 lab=VSS}
