* pwm_lock.sp   PWM sweep after the bias loop locks from VB at VDD
* ------------------------------------------------------------------------

* VB starts at VDD, as at power-up, and every other node at its operating
* point. The loop locks for 40 periods at Vctrl = 0, and the sweep of the
* PWM bench follows, its holds beginning as the clock starts to rise.
.param per=1n tedge=50p tclk=250p start=40.25n hold=4 points=25
.param tstop={start + points * hold * per}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {per / 2 - tedge} {per})
bvctrl vctrl 0 v=vdd * max(0, min(floor((time - start) / (hold * per)), points - 1)) / (points - 1)

vload vload 0 {vdd}
xpwm vdd vss clk vctrl pwm pwm
xload vload vss pwm vdr taper_chain

.ic v(xpwm.vb)={vdd}
bstop stop 0 v={tstop}

.control
set num_threads=1
tran 1p 2p
let run_stop = v(stop)[0]
set run_stop = "$&run_stop"
reset
tran 3p $run_stop

let a = v(xpwm.a)
let b = v(xpwm.b)
let vb = v(xpwm.vb)
set wr_singlescale
set wr_vecnames
wrdata pwm_lock.txt clk vctrl a b pwm vb
.endc
.end
