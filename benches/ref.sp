* ref.sp   Edges and supply power of the reference clock buffer
* ------------------------------------------------------------------------

.param per=1n tedge=50p

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {per / 2 - tedge} {per})
xref vdd vss clk out ref_clock

.control
set num_threads=1
tran 1p 8n
let iref = -i(vvdd)
* allv writes every node, which takes in the chain's stages whatever
* their number, so the supply current is typed as a voltage to join them.
settype voltage iref
set wr_singlescale
set wr_vecnames
wrdata ref.txt allv
.endc
.end
