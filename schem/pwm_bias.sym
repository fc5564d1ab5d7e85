v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* pwm_bias.sym   Bias loop of the PWM generator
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
L 4 80 -20 80 180 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=in}
T {VDD} -75 -7 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=in}
T {VSS} -75 33 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CLK dir=in}
T {CLK} -75 73 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=A dir=in}
T {A} -75 113 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CK dir=out}
T {CK} 75 -7 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VB dir=out}
T {VB} 75 33 0 1 0.2 0.2 {}
T {@symname} 0 185 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
