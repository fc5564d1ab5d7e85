v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* buck_stage.sym   Symbol of the power stage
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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VIN dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=VDD dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=in}
B 5 37.5 77.5 42.5 82.5 {name=PGND dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PWM dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=LX dir=inout}
T {VIN} -40 -55 0 0 0.2 0.2 {hcenter=true}
T {VDD} 40 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} -40 40 0 0 0.2 0.2 {hcenter=true}
T {PGND} 40 40 0 0 0.2 0.2 {hcenter=true}
T {PWM} -75 -7 0 0 0.2 0.2 {}
T {LX} 75 -7 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -85 0 0 0.2 0.2 {}
