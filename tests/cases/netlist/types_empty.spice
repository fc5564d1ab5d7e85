* types_empty.spice   A netlist without devices
.subckt types_empty A Y
.ends
