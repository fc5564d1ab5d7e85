* pwm_source.sp   PWM duty with Vctrl driven through 10 kohm
* ------------------------------------------------------------------------

* Two runs, the source at 0 V and at VDD, each from its own stored state
* with the pin settled, and each writing its own data file.
.param per=1n tedge=50p tclk=250p rsource=10k vend=0 tstop=11n
.param s_vctrl=0

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {per / 2 - tedge} {per})
vsource source 0 {vend * vdd}
rsource source vctrl {rsource}

vload vload 0 {vdd}
xpwm vdd vss clk vctrl pwm pwm
xload vload vss pwm vdr taper_chain

* Stored start state, with the pin's own voltage
bcorner corner 0 v={temper}
bstop stop 0 v={tstop}
.ic v(vctrl)={s_vctrl}
.include $ROOT/benches/lib/pwm_state_ic.inc

.control
set num_threads=1
* A short transient reads the corner. Its values are kept as variables,
* because each run makes a new plot.
tran 1p 2p
let corner_temp = v(corner)[0]
let corner_vdd = v(vdd)[0]
let run_stop = v(stop)[0]
set run_stop = "$&run_stop"
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"
set wr_singlescale
set wr_vecnames

* Source at 0 V
let corner_end = 0
.include $ROOT/benches/pwm_source_state.inc
alterparam vend = 0
reset
tran 3p $run_stop
wrdata pwm_source_low.txt clk vctrl pwm
let run_stop = $run_stop
let period = 1e-9
let state_node_at = run_stop - period
set state_tag = "low_"
.include $ROOT/benches/lib/pwm_state_probe.inc
meas tran state_low_s_vctrl find v(vctrl) at=$&state_node_at
print state_low_s_vctrl

* Source at VDD
let corner_temp = $corner_temp
let corner_vdd = $corner_vdd
let corner_end = 1
.include $ROOT/benches/pwm_source_state.inc
alterparam vend = 1
reset
tran 3p $run_stop
wrdata pwm_source_high.txt clk vctrl pwm
let run_stop = $run_stop
let period = 1e-9
let state_node_at = run_stop - period
set state_tag = "high_"
.include $ROOT/benches/lib/pwm_state_probe.inc
meas tran state_high_s_vctrl find v(vctrl) at=$&state_node_at
print state_high_s_vctrl
.endc
.end
