* pwm.sp   Duty of the PWM generator over a Vctrl sweep
* ------------------------------------------------------------------------

* Vctrl steps from 0 V to VDD in equal steps after a settling start, and
* each value is held for hold periods. The post step measures the last
* but one period of each hold.
.param per=1n tedge=50p start=3n hold=4 points=25

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {per / 2 - tedge} {per})
bvctrl vctrl 0 v=vdd * max(0, min(floor((time - start) / (hold * per)), points - 1)) / (points - 1)

* The PWM output drives the taper chain, supplied apart so that the
* generator's own current is read alone
vload vload 0 {vdd}
xpwm vdd vss clk vctrl pwm pwm
xload vload vss pwm vdr taper_chain

.control
set num_threads=1
* Static current with the clock low and Vctrl at 0 V: the mirror and the
* standing currents of both lines
op
let idd_static_ua = -i(vvdd) * 1e6
print idd_static_ua
tran 3p 103n

let a = v(xpwm.a)
let b = v(xpwm.b)
let ivdd = -i(vvdd)
settype voltage ivdd
set wr_singlescale
set wr_vecnames
wrdata pwm.txt clk vctrl a b pwm ivdd
.endc
.end
