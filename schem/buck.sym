v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* buck.sym   Symbol of the clock-tree buck converter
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
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 -40 80 -40 100 {}
L 4 40 80 40 100 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VIN dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=VDD dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=VSS dir=in}
B 5 37.5 97.5 42.5 102.5 {name=PGND dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLK dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VCTRL dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=LX dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VOUT dir=inout}
T {VIN} -40 -75 0 0 0.2 0.2 {hcenter=true}
T {VDD} 40 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} -40 60 0 0 0.2 0.2 {hcenter=true}
T {PGND} 40 60 0 0 0.2 0.2 {hcenter=true}
T {CLK} -95 -27 0 0 0.2 0.2 {}
T {VCTRL} -95 13 0 0 0.2 0.2 {}
T {LX} 95 -27 0 1 0.2 0.2 {}
T {VOUT} 95 13 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -105 0 0 0.2 0.2 {}
