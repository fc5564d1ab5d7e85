* openloop.sp   Converter with Vctrl at 0 V and at VIN, loop open
* ------------------------------------------------------------------------

* Two runs, one at each end of the Vctrl range, each from its own stored
* state. The first prints the low end's figures and state, the second the
* high end's, and the figures over both ends follow.
.param per=1n tedge=50p tclk=250p iload=20m tstop=25n
.param vc0=0 i0=20m v0=0.45 vend=0
bvctrl vctrl 0 v={vend * vdd}

.include $ROOT/benches/lib/converter_circuit.inc

.control
set num_threads=1
* A short transient reads the corner, as in the converter bench. Its
* values are kept as variables, because each run makes a new plot.
tran 1p 2p
let corner_temp = v(corner)[0]
let corner_vdd = v(vdd)[0]
let corner_load = v(load_level)[0]
let run_stop = v(stop)[0]
set run_stop = "$&run_stop"
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"
set corner_load = "$&corner_load"

* Low end
let corner_end = 0
.include $ROOT/benches/openloop_state.inc
alterparam vend = 0
reset
tran 1p $&run_stop 0 1p
let run_stop = $run_stop
let period = 1e-9
let tclk = 250e-12
let probe_clk = v(clk)
let probe_lx = v(lx)
let probe_vout = v(vout)
let vin_level = mean(v(vin))
let vdd_level = mean(v(vdd))
set end_tag = low
.include $ROOT/benches/lib/openloop_figures.inc
let state_node_at = run_stop - period
set state_tag = "low_"
.include $ROOT/benches/lib/state_probe.inc

* High end
let corner_temp = $corner_temp
let corner_vdd = $corner_vdd
let corner_load = $corner_load
let corner_end = 1
.include $ROOT/benches/openloop_state.inc
alterparam vend = 1
reset
tran 1p $&run_stop 0 1p
let run_stop = $run_stop
let period = 1e-9
let tclk = 250e-12
let probe_clk = v(clk)
let probe_lx = v(lx)
let probe_vout = v(vout)
let vin_level = mean(v(vin))
let vdd_level = mean(v(vdd))
set end_tag = high
.include $ROOT/benches/lib/openloop_figures.inc
let state_node_at = run_stop - period
set state_tag = "high_"
.include $ROOT/benches/lib/state_probe.inc

* Figures over both ends. The LX edge's shift is taken modulo the period,
* and is left unprinted where either end missed an edge.
let vout_min_v = $vout_low_v
let vout_max_v = $vout_high_v
let drift_low = $drift_low_mv
let drift_high = $drift_high_mv
let drift_mv = drift_low
if drift_high gt drift_low
  let drift_mv = drift_high
end
print vout_min_v vout_max_v drift_mv
let missed_low = $lx_missed_periods_low
let missed_high = $lx_missed_periods_high
if missed_low eq 0 & missed_high eq 0
  let rise_low = $lx_rise_at_low_ps
  let rise_high = $lx_rise_at_high_ps
  let lx_edge_shift_ps = abs(rise_high - rise_low)
  let period_ps = 1e12 * period
  if lx_edge_shift_ps gt period_ps / 2
    let lx_edge_shift_ps = period_ps - lx_edge_shift_ps
  end
  print lx_edge_shift_ps
end
.endc
.end
