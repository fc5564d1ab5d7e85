** Instance xa with net B_C and instance xa_b with net C, both s_xa_b_c
.subckt top VDD VSS IN OUT
xa VDD VSS IN OUT one
xa_b VDD VSS IN OUT two
.ends

.subckt one VDD VSS A Y
XM1 B_C A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM2 Y B_C VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
.ends

.subckt two VDD VSS A Y
XM1 C A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XM2 Y C VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
.ends
