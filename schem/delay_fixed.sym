v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* delay_fixed.sym   Fixed delay line A of the PWM generator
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
L 4 80 -20 80 140 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=in}
T {VDD} -75 -7 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=in}
T {VSS} -75 33 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IN dir=in}
T {IN} -75 73 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {OUT} 75 -7 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=WB dir=out}
T {WB} 75 33 0 1 0.2 0.2 {}
T {@symname} 0 145 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
