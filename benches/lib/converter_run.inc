* ------------------------------------------------------------------------
* converter_run.inc   Figures and end state of a closed-loop converter run
* ------------------------------------------------------------------------
*
* Included at the end of the converter and recovery decks' .control
* blocks, after the run. Sets the probes of figures.inc on the buck
* schematic, prints the converter figures over the last five periods, and
* prints the state at the end of the run for the next stored state.

let probe_lx = v(lx)
let probe_vn = v(xdut.xstage.xcore.vn)
let probe_vp = v(xdut.xstage.xcore.vp)
let probe_vout = v(vout)
let probe_pwm = v(xdut.pwm)
let probe_iin = -i(vvin)
let probe_ipgnd = i(vpgnd)
let probe_pin1 = v(vin) * probe_iin - v(vdd) * i(vvdd)
let probe_pin2 = -v(vref) * i(vvref)
let probe_ref = v(rout)
let probe_ifloor = i(vifloor)
let period = 1e-9
let vin_level = mean(v(vin))
let vdd_level = mean(v(vdd))
let load_current = mean(i(vload))
.include $ROOT/benches/lib/figures.inc

* Vctrl and the mean supply currents over the measured periods. VDD of
* buck feeds the PWM generator, the drivers and cclk_array's VDD pin.
meas tran vctrl_v avg v(vctrl) from=$&frame_start to=$&frame_end
let supply_vin = probe_iin
let supply_vdd = -i(vvdd)
let supply_vref = -i(vvref)
meas tran iin_mean avg supply_vin from=$&frame_start to=$&frame_end
meas tran idd_mean avg supply_vdd from=$&frame_start to=$&frame_end
meas tran iref_mean avg supply_vref from=$&frame_start to=$&frame_end
let iin_ma = 1000 * iin_mean
let idd_ma = 1000 * idd_mean
let iref_ma = 1000 * iref_mean
let iload_ma = 1000 * load_current
print vctrl_v iin_ma idd_ma iref_ma iload_ma

* End state, one period before the end, where the clock is low and its
* next rise is tclk away, as at t = 0. Every stored value is taken at that
* one time, so that the run can start again from it.
let run_stop = $run_stop
meas tran start_vout avg v(vout) from=2e-9 to=5e-9
print start_vout
let state_node_at = run_stop - period
set state_tag = ""
.include $ROOT/benches/lib/state_probe.inc
