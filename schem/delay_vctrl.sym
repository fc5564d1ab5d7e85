v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* delay_vctrl.sym   Vctrl delay line B of the PWM generator
* ------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 260 {}
L 4 -80 260 80 260 {}
L 4 -80 -20 -80 260 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=in}
T {VDD} -75 -7 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=in}
T {VSS} -75 33 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IN dir=in}
T {IN} -75 73 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=WB dir=in}
T {WB} -75 113 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VB dir=in}
T {VB} -75 153 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VCTRL dir=in}
T {VCTRL} -75 193 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {OUT} 75 -7 0 1 0.2 0.2 {}
T {@symname} 0 265 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
