* types_garbled.spice   A device line without a length
.subckt types_garbled VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 nf=1 m=1
.ends
