** A leaf without .ends
.subckt top VDD VSS IN OUT
xone VDD VSS IN OUT leaf
.ends

.subckt leaf VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
