* pwm_windows.sp   Duty of a NAND of two ideal windows
*
* Case 2.2 of the second design review. Line A rises at 0 and line B at
* rise_b, both as ideal pulses, and the NAND output is high while either is
* low. The duty is the mean of the output over the last period.

.param period = 1n
.param width_a = 0.75
.param rise_b  = 0.47
.param width_b = 0.75

va  a 0 pulse(0 1 0 1p 1p {width_a * period - 1p} {period})
vb  b 0 pulse(0 1 {rise_b * period} 1p 1p {width_b * period - 1p} {period})
bnand  out 0 v = 1 - (v(a) > 0.5) * (v(b) > 0.5)

.tran 1p 4n

.control
* -- A shrunk to 60 %, B at its earliest: lowest duty
alterparam width_a = 0.60
alterparam rise_b = 0.0
reset
run
meas tran mean_a60 avg v(out) from=3n to=4n
let duty = mean_a60 * 100
echo "duty_a60_pct = $&duty"

* -- 72 % target, B window of 75 %: B falls after A's next rise
alterparam width_a = 0.75
alterparam rise_b = 0.47
alterparam width_b = 0.75
reset
run
meas tran mean_b75 avg v(out) from=3n to=4n
let duty = mean_b75 * 100
echo "duty_b75_pct = $&duty"

* -- The same with B falling inside A's low time
alterparam width_b = 0.50
reset
run
meas tran mean_b50 avg v(out) from=3n to=4n
let duty = mean_b50 * 100
echo "duty_b50_pct = $&duty"
quit
.endc
.end
