* types_stranger.spice   A call of a cell that the netlist does not hold
.subckt types_stranger VDD VSS A Y
XU1 VDD VSS A Y nokit_inverter
.ends
