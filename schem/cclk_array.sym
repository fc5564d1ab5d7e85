v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* cclk_array.sym   Symbol of the clock load array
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
L 4 -100 0 -80 0 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=LX dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=VSS dir=in}
T {LX} -75 -7 0 0 0.2 0.2 {}
T {VDD} -40 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 -55 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -85 0 0 0.2 0.2 {}
