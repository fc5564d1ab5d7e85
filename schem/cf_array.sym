v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* cf_array.sym   Symbol of the output filter capacitor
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
L 4 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VOUT dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=in}
T {VOUT} -75 -7 0 0 0.2 0.2 {}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -85 0 0 0.2 0.2 {}
