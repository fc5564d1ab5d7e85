* stage.sp   Power stage driven by the bench's own PWM pulse
* ------------------------------------------------------------------------

.param per=1n tedge=50p tpwm=60p iload=20m vtarget=0.6 gain=2e7 tstop=25n
.param d0=0.6 i0=20m v0=0.6
.param tphase={d0 * per / 2}

* Supplies, each through its own source
vvin vin 0 {vdd}
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvss vss 0 0
vpgnd pgnd 0 0

* Clock and PWM pulse, both rising at the start of each period. The run
* starts at the middle of the PWM pulse, where the stored state is taken.
vclk clk 0 pulse(0 {vdd} {per - tphase} {tedge} {tedge} {per / 2 - tedge} {per})
bduty duty 0 v={min(max(d0 + v(trim), 0.02), 0.98)}
bpwm pwm 0 v={vdd * max(0, min(1, min(time + tphase - per * floor((time + tphase) / per),
+ v(duty) * per + tpwm - time - tphase + per * floor((time + tphase) / per)) / tpwm))}

* Integrator on the duty, holding Vout at vtarget
bint 0 trim i={gain * (vtarget - v(vout)) * 1p}
cint trim 0 1p

* Stored start state, chosen by the control block
.ic v(vout)={v0} v(lx)={v0 + 5 * i0} v(trim)=0
bcorner corner 0 v={temper}
bload load_level 0 v={iload}
bstop stop 0 v={tstop}

* Power stage and its loads
xdut vin vdd vss pgnd pwm lx buck_stage
xcclk lx vdd vss cclk_array
vil lx inductor 0
xl inductor vout vss filter_inductor
xcf vout vss cf_array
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

.control
set num_threads=1
* A plain op finds no DC path for trim and can stall in gmin stepping,
* so the corner is read from the first point of a short transient.
tran 1p 2p
let corner_temp = v(corner)[0]
let corner_vdd = v(vdd)[0]
let corner_load = v(load_level)[0]
let run_stop = v(stop)[0]
set run_stop = "$&run_stop"
.include $ROOT/benches/stage_state.inc
reset
tran 1p $&run_stop 0 1p

let probe_lx = v(lx)
let probe_vn = v(xdut.xcore.vn)
let probe_vp = v(xdut.xcore.vp)
let probe_vout = v(vout)
let probe_pwm = v(pwm)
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

* Start and end states, for the next stored state
let run_stop = $run_stop
meas tran start_vout avg v(vout) from=2e-9 to=5e-9
let state_from = run_stop - 5 * period
meas tran state_d0 avg v(duty) from=$&state_from to=$&run_stop
let state_v0 = 0
let state_i0_ma = 0
let state_at = state_from
while state_at lt run_stop - period / 2
  meas tran state_vout find v(vout) at=$&state_at
  meas tran state_il find i(vil) at=$&state_at
  let state_v0 = state_v0 + state_vout / 5
  let state_i0_ma = state_i0_ma + 200 * state_il
  let state_at = state_at + period
end
print state_v0 state_i0_ma start_vout
.endc
.end
