* ------------------------------------------------------------------------
* converter_circuit.inc   Converter with its filter, load and reference
* ------------------------------------------------------------------------
*
* Included by the converter, recovery and open-loop decks, which set the
* parameters below and drive node vctrl themselves.
*
*   per tedge tclk     clock period, edge time and first rise
*   iload              load current
*   i0 v0              stored inductor current and Vout at t = 0
*   s_*                stored voltages of the PWM generator and driver nodes
*   tstop              length of the run
*
* The run starts with the clock low, tclk before its first rise, which is
* the phase at which a run samples its end state.

* Supplies, each through its own source
vvin vin 0 {vdd}
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvss vss 0 0
vpgnd pgnd 0 0

* Clock of the converter and of the reference
vclk clk 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {per / 2 - tedge} {per})

* Stored start state. The inductor is a short at the operating point, so
* LX at v0 + 5 i0 across its 5 ohm sets the current i0.
.ic v(vout)={v0} v(lx)={v0 + 5 * i0}
bcorner corner 0 v={temper}
bload load_level 0 v={iload}
bstop stop 0 v={tstop}
.include $ROOT/benches/lib/state_ic.inc

* Converter, filter inductor and load
xdut vin vdd vss pgnd clk vctrl lx vout buck
vil lx inductor 0
xl inductor vout vss filter_inductor
vload vout load 0
iout load vss {iload}

* Reference buffer from the same clock
xref vref vss clk rout ref_clock

* The array inside ref_clock takes no ammeter, so a replica driven by a
* copy of rout gives its charge. The copy leaves rout unloaded, and the
* replica's own VDD source keeps it out of Pin2.
efloor floor_copy 0 rout 0 1
vifloor floor_copy floor 0
vvfloor vfloor 0 {vdd}
xfloor floor vfloor vss cclk_array
