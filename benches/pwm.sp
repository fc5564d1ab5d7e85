* pwm.sp   Duty of the PWM generator over a Vctrl sweep
* ------------------------------------------------------------------------

* Vctrl steps from 0 V to VDD in equal steps after start, and each value
* is held for hold periods. The post step measures the last but one
* period of each hold. The holds begin as the clock starts to rise, so
* that A's rise after the last clock fall of a hold still lies inside it
* at every corner. A mismatch sample starts from tt's state, and its VB
* relocks over some 15 periods from up to 8 mV away, so start leaves it
* 8 periods before the first hold.
.param per=1n tedge=50p tclk=250p start=8.25n hold=4 points=25
.param tstop={start + points * hold * per}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {per / 2 - tedge} {per})
bvctrl vctrl 0 v=vdd * max(0, min(floor((time - start) / (hold * per)), points - 1)) / (points - 1)

* The PWM output drives the taper chain, supplied apart so that the
* generator's own current is read alone
vload vload 0 {vdd}
xpwm vdd vss clk vctrl pwm pwm
xload vload vss pwm vdr taper_chain

* Stored start state. The run starts with the clock low, tclk before its
* first rise, which is the phase at which a run samples its end state.
bcorner corner 0 v={temper}
bstop stop 0 v={tstop}
.include $ROOT/benches/lib/pwm_state_ic.inc

.control
set num_threads=1
* Static current with the clock low and Vctrl at 0 V. The operating point
* does not take the .ic lines.
op
let idd_static_ua = -i(vvdd) * 1e6
print idd_static_ua

* Corner and length of the run, then the state of that corner
tran 1p 2p
let corner_temp = v(corner)[0]
let corner_vdd = v(vdd)[0]
let run_stop = v(stop)[0]
set run_stop = "$&run_stop"
.include $ROOT/benches/pwm_state.inc
reset
tran 3p $&run_stop

let a = v(xpwm.a)
let b = v(xpwm.b)
let vb = v(xpwm.vb)
let ivdd = -i(vvdd)
settype voltage ivdd
set wr_singlescale
set wr_vecnames
wrdata pwm.txt clk vctrl a b pwm ivdd vb

* End state at the phase of t = 0, a whole number of periods from it and
* at least one period before the end
let run_stop = $run_stop
let period = 1e-9
let state_node_at = floor(run_stop / period + 1e-6) * period - period
set state_tag = ""
.include $ROOT/benches/lib/pwm_state_probe.inc
.endc
.end
