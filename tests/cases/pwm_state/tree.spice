** Two leaves under a top cell, with every kind of element that the node list reads
.subckt top VDD VSS IN OUT
*.PININFO VDD:I VSS:I IN:I OUT:O
xone VDD VSS IN MID leaf
xtwo VDD VSS MID
+ OUT leaf
R1 MID SPARE 1k
.ends

.subckt leaf VDD VSS A Y
*.PININFO VDD:I VSS:I A:I Y:O
XM1 N1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM2 Y N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
M3 Y A N2 VSS nmos_model
C1 N2 0 1f
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
D1 VSS N1 diode_model
.ends
