v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwm.sch   PWM generator from two delay lines and a NAND} 130 -1065 0 0 0.6 0.6 {}
T {Written by scripts/pwm_schematics.tcl.} 130 -1020 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -960 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -920 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -880 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 200 -840 0 0 {name=p4 lab=VCTRL}
C {devices/opin.sym} 200 -800 0 0 {name=p5 lab=PWM}
C {pwm_bias.sym} 600 -700 0 0 {name=xbias}
C {devices/lab_pin.sym} 500 -700 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 500 -660 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 700 -700 0 1 {name=l3 lab=BIAS}
C {delay_fixed.sym} 1000 -700 0 0 {name=xa}
C {devices/lab_pin.sym} 900 -700 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 900 -660 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 900 -620 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 900 -580 0 0 {name=l7 lab=BIAS}
C {devices/lab_pin.sym} 1100 -700 0 1 {name=l8 lab=A}
C {delay_vctrl.sym} 1400 -700 0 0 {name=xb}
C {devices/lab_pin.sym} 1300 -700 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1300 -660 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1300 -620 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 1300 -580 0 0 {name=l12 lab=BIAS}
C {devices/lab_pin.sym} 1300 -540 0 0 {name=l13 lab=VCTRL}
C {devices/lab_pin.sym} 1500 -700 0 1 {name=l14 lab=B}
C {pwm_nand.sym} 1800 -700 0 0 {name=xnand}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1700 -660 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1700 -620 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 1700 -580 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 1900 -700 0 1 {name=l19 lab=PWM}
