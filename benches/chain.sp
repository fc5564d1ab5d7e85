* chain.sp   Delays, edges and least pulse of the taper chain
* ------------------------------------------------------------------------

* A train of low pulses, one slot at rest and a train of high pulses.
* Each pulse has its own slot and is 10 ps wider than the last. Widths are
* at VDD/2, with 60 ps linear edges.
.param tedge=60p slot=2.5n start=1.5n first=100p step=10p count=60
.func ramp(x) {min(max(x / tedge + 0.5, 0), 1)}
.func slotno(t) {floor(t / slot)}
.func inslot(t) {t - slotno(t) * slot}
.func pulse(t, w) {ramp(inslot(t) - start) - ramp(inslot(t) - start - w)}

vvdd vdd 0 {vdd}
vvss vss 0 0
bin in 0 v=vdd * (slotno(time) < count
+   ? 1 - pulse(time, first + slotno(time) * step)
+   : (slotno(time) < count + 1
+     ? 1
+     : (slotno(time) < 2 * count + 1
+       ? pulse(time, first + (slotno(time) - count - 1) * step)
+       : 0)))

* Chain into the switch core, with LX held at VIN so that Mp carries no
* current while it is on
xchain vdd vss in vdr taper_chain
xcore vdd vdd vss vss vdr vdd switch_core

.control
set num_threads=1
tran 2p 305n
let input = v(in)
let vdr = v(vdr)
let vp = v(xcore.vp)
set wr_singlescale
set wr_vecnames
wrdata chain.txt input vdr vp
.endc
.end
