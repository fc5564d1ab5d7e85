** A leaf with a coupled inductor, which the node list does not read
.subckt top VDD VSS IN OUT
xone VDD VSS IN OUT leaf
.ends

.subckt leaf VDD VSS A Y
L1 A N1 1n
L2 N1 Y 1n
K1 L1 L2 0.5
.ends
