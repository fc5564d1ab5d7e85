* types_bad.spice   Devices outside the allowed list
.subckt types_bad VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.345 W=2 nf=1 m=1
XM3 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XM4 Y A VSS VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 m=1
.ends
