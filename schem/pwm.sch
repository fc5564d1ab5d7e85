v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwm.sch   PWM generator on a locked bias} 130 -1065 0 0 0.6 0.6 {}
T {Written by scripts/pwm_schematics.tcl.} 130 -1020 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -960 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -920 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -880 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 200 -840 0 0 {name=p4 lab=VCTRL}
C {devices/opin.sym} 200 -800 0 0 {name=p5 lab=PWM}
C {pwm_bias.sym} 600 -700 0 0 {name=xbias}
C {devices/lab_pin.sym} 500 -700 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 500 -660 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 500 -620 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 500 -580 0 0 {name=l4 lab=A}
C {devices/lab_pin.sym} 700 -700 0 1 {name=l5 lab=CK}
C {devices/lab_pin.sym} 700 -660 0 1 {name=l6 lab=VB}
C {pwm_stretch.sym} 1000 -700 0 0 {name=xstretch}
C {devices/lab_pin.sym} 900 -700 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 900 -660 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 900 -620 0 0 {name=l9 lab=CK}
C {devices/lab_pin.sym} 900 -580 0 0 {name=l10 lab=VB}
C {devices/lab_pin.sym} 1100 -700 0 1 {name=l11 lab=S}
C {delay_fixed.sym} 1400 -700 0 0 {name=xa}
C {devices/lab_pin.sym} 1300 -700 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 1300 -660 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1300 -620 0 0 {name=l14 lab=S}
C {devices/lab_pin.sym} 1500 -700 0 1 {name=l15 lab=A}
C {devices/lab_pin.sym} 1500 -660 0 1 {name=l16 lab=WB}
C {delay_vctrl.sym} 1800 -700 0 0 {name=xb}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1700 -660 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1700 -620 0 0 {name=l19 lab=S}
C {devices/lab_pin.sym} 1700 -580 0 0 {name=l20 lab=WB}
C {devices/lab_pin.sym} 1700 -540 0 0 {name=l21 lab=VB}
C {devices/lab_pin.sym} 1700 -500 0 0 {name=l22 lab=VCTRL}
C {devices/lab_pin.sym} 1900 -700 0 1 {name=l23 lab=B}
C {pwm_nand.sym} 2200 -700 0 0 {name=xnand}
C {devices/lab_pin.sym} 2100 -700 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 2100 -660 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 2100 -620 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 2100 -580 0 0 {name=l27 lab=B}
C {devices/lab_pin.sym} 2300 -700 0 1 {name=l28 lab=PWM}
