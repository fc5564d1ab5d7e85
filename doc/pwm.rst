..
   ------------------------------------------------------------------------
   pwm.rst   PWM generator and its benches
   ------------------------------------------------------------------------

=============
PWM generator
=============

1  Design
=========

pwm sets the duty of the clock from Vctrl. Two lines reshape the clock
and a NAND combines them, as in "A 3GHz Switching DC-DC Converter Using
Clock-Tree Charge-Recycling in 90nm CMOS with Integrated Output Filter"
(the section on the PWM circuit). Line A (delay_fixed) is high for about
three quarters of the period. Line B (delay_vctrl) rises at a time that
Vctrl sets and falls after A. The NAND output falls at B's rise and
rises at A's fall, so its high time is the Mp on-time and rises with
Vctrl, while the rising edge of LX stays tied to A.

CLK must have 50 % duty. The stretch starts from the clock's fall, so the
duty range moves with the clock's duty, and with a clock of 55 % duty
row 5 fails at ss_hot.

Every delay that the duty depends on is a ramp on one bias voltage, VB,
which a loop locks to the period.

* The stretch (pwm_stretch) holds S high from the clock's rise until a
  ramp, started by the clock's fall, has crossed its detector. A pfet on
  VB charges the ramp.
* Line A is four gates on S. Its second stage drives a capacitor through
  a pfet of L = 0.5 um, which delays both of A's edges by 250 ps to
  430 ps over the corners.
* The bias loop (pwm_bias) holds A's high time to the period. A charge
  pump pulls VB down while A is high and pushes it up, 2.65 times as
  hard, while A is low, so A settles high for 73 % to 78 % of the period
  at every corner, with every gate delay of the stretch and of line A
  inside the loop.
* Line B is a second ramp on VB, held at ground while S is low and
  started by S's rise. An injection capacitor joins the ramp to a node
  that a transmission gate holds at Vctrl while the ramp is reset and a
  pfet lifts to VDD once S has risen. The lift adds C (VDD - Vctrl) to the
  ramp, so B's rise moves linearly with Vctrl. B's ramp and A's slow
  stage both start from S's rise, so B's gate delays are hidden behind
  A's rise and B rises after A even at Vctrl = 0.
* B is reset from WB, the output of line A's first stage, so both lines
  fall from one edge. B's output stage has a weak pull-down (0.42 um at
  L = 0.25 um), which makes B fall after A.

S is low for about a quarter of the period, and WB must swing fully in
that time. With a pull-up of pfet_01v8_lvt alone WB reached only 0.83 V
to 0.99 V at ss_hot, so WB's pull-up pairs a pfet_01v8 of 3 um with the
lvt device, each the faster at one end of the temperature range. The
lift follows WD, an inverter on S with a weak pull-down, so the lift
comes only after the reset has let go of the ramp.

Vctrl is held on a MOS capacitor inside delay_vctrl (nfet_01v8_lvt and
pfet_01v8_lvt gates of 120 um2 each, about 2 pF), so that a controller
sees the mean current of the injection node and not its peaks. The
generator uses nfet_01v8_lvt, pfet_01v8_lvt at L of at least 0.35 um,
pfet_01v8, MIM capacitors and one high_po resistor, which sets the pump's
bias current. scripts/device_types.tcl holds the built netlists to that
list in tests/netlist.test.

The ports of pwm and of its cells are given below.

.. list-table:: Cells of the PWM generator
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - pwm
     - VDD VSS CLK VCTRL PWM
     - pwm_bias, pwm_stretch, delay_fixed, delay_vctrl, pwm_nand
   * - pwm_bias
     - VDD VSS CLK A CK VB
     - clock buffer, charge pump gated by A, pump bias, VB capacitor
   * - pwm_stretch
     - VDD VSS CK VB S
     - stretch ramp and its detector
   * - delay_fixed
     - VDD VSS IN OUT WB
     - line A, with WB (S inverted) as a second output
   * - delay_vctrl
     - VDD VSS IN WB VB VCTRL OUT
     - line B, its Vctrl injection and the hold capacitor on VCTRL
   * - pwm_nand
     - VDD VSS A B Y
     - output NAND

The schematics are written by scripts/pwm_schematics.tcl from device
lists, and every size is read from design/sizes.tcl (entries pwm_*),
which ``tclsh sizing/pwm.tcl design/sizes.tcl`` writes from the sizing
inputs (sizing/inputs.tcl, pwm_sizes). pwm has no layout yet, so signoff
holds its rows on the schematic.

The loop is a change of the plan's bias loop (section 4.3), which locked
a replica ramp reset by the clock and left the stretch and line A out of
the loop. With the replica, S's high time spread from 676 ps at ss_cold
to 789 ps at ff_cold and the least duty from 24 % to 34 % (section 5,
attempts 5 and 6). With the pump gated by A it is A's own high time that
is held, which the least duty follows.


2  Targets
==========

Row 5 asks for at most 35 % and at least 65 % at every corner and
sample. The converter asks more at the low end. The duty that holds
0.6 V on the stage bench (architecture, section 4.3) is given below.

.. list-table:: Duty that holds 0.6 V on the stage bench
   :header-rows: 1

   * - Load
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 10 mA
     - 35.2 %
     - 46.3 %
     - 42.7 %
     - 29.3 %
     - 26.4 %
   * - 30 mA
     - 63.4 %
     - 68.9 %
     - 62.7 %
     - 56.1 %
     - 53.9 %


3  Benches
==========

3.1  PWM bench
--------------

benches/pwm.sp drives CLK at 1 GHz with 50 ps edges and steps Vctrl from
0 V to VDD in 25 equal steps, holding each value for 4 periods. The
PWM output drives the taper chain, whose supply is kept apart from the
generator's. The run starts from a stored state that holds every node
of pwm and of the chain at one phase of the clock (benches/pwm_state.inc,
written by ``make pwm-state``). The node list is read from the built
netlist by benches/lib/pwm_state.tcl, so it follows the circuit. A
mismatch sample starts from tt's state, and its VB relocks within about
15 periods from up to 8 mV away, so the first hold begins 8.25 ns into
the run.

The post step (benches/lib/pwm.tcl) measures the last but one period of
each hold. A point's edges are found from the clock's fall in that
period: A's rise is the first after 0.35 of a period before that fall, B's
rise the first after A's previous fall, and A's fall, A's next rise and
B's fall follow. B's rise at high Vctrl lands after the next clock rise,
which a frame that starts at the clock's rise cannot hold. All edges are
timed at VDD/2. The figures are listed below.

.. list-table:: Figures of the PWM bench
   :header-rows: 1

   * - Figure
     - Definition
   * - duty_min_pct, duty_max_pct
     - least and greatest duty over the sweep
   * - duty_rise_min_pct
     - least rise of duty between neighbouring points
   * - duty_mid_pct
     - duty at Vctrl = VDD/2
   * - window_a_pct
     - least high time of line A over the period
   * - b_fall_margin_ps
     - least over the sweep of the lesser of B's fall after A's fall and
       A's next rise after B's fall
   * - b_rise_lead_ps
     - rise of B after the rise of A at Vctrl = 0
   * - pwm_power_uw
     - greatest mean power of the generator over one period
   * - vb_v, vb_min_v
     - VB, mean over the measured periods and least point mean
   * - vb_drift_mv
     - largest change of VB's mean from the period before a measured one
       to the measured one
   * - idd_static_ua
     - supply current with the clock low and Vctrl at 0 V

A missing edge of A, B or the output in a measured period fails the run.
Row pwm_settled (1 mV, over the samples) and pwm_settled_corners hold
vb_drift_mv, so a stale stored state shows as a failed row and never as
a silent relock.

3.2  Lock and source benches
----------------------------

benches/pwm_lock.sp starts VB at VDD, as at power-up, and every other
node at its operating point, lets the loop lock for 40 periods at
Vctrl = 0 and then runs the sweep of the PWM bench. Its post step reads
only the duties, and an output that does not switch in a measured
period counts at its level (100 % or 0 %), so a dead loop fails rows
pwm_lock_duty_low, pwm_lock_duty_high and pwm_lock_duty_monotonic with a
figure. The fault pump_bias_open, which removes the pump's bias resistor,
is caught on pwm_lock_duty_low.

benches/pwm_source.sp drives Vctrl at tt through 10 kohm from a source at
0 V and, in a second run, at VDD, each from a stored state with the pin
settled (benches/pwm_source_state.inc), and reads 10 periods. Rows
pwm_source_low and pwm_source_high hold the ends of row 5 there,
pwm_source_change holds the duty's change between neighbouring periods
within 0.5 points, and pwm_source_settled holds the pin's drift within
2 mV.

3.3  Checks against ngspice
---------------------------

tests/pwm_bench.test runs the bench cut to three points at 3 ps and 1 ps
and holds the post step's duty and line A's window to ngspice's own
crossings of the same period, and vb_drift_mv and VB's mean to ngspice
measures (0.8985 mV against 0.8987 mV, and 308.018 mV against
308.029 mV, at tt). The source bench's drift agrees with an ngspice
measure within 5 % plus 2 uV at both ends.

One PWM sample took 30.7 s at ss_cold on one core through ``signoff
sim``, against a budget of 35 s, one lock run 36.3 s at ss_cold and the
source run (both ends) 6.7 s at tt, with nothing else running.


4  Results
==========

The figures below come from the PWM, lock and source runs of ``signoff
run`` on the schematic of this change. Every PWM row is met on the
schematic at every corner, and in 40 of 40 samples at tt. Under mismatch
at ss_cold and ss_hot row 5 fails. At ss_hot the top of the range falls
below 65 % in many samples, and at ss_cold a sample can hold VB at its
floor, where the duty is not monotonic and the output no longer switches
the stage.

.. list-table:: PWM figures at each corner
   :header-rows: 1

   * - Corner
     - duty_min (%)
     - duty_max (%)
     - least step (points)
     - window A (%)
     - B fall margin (ps)
     - B lead (ps)
     - VB (V)
     - VB drift (mV)
   * - tt
     - 29.0
     - 78.3
     - 0.43
     - 74.2
     - 48.6
     - 65.0
     - 0.307
     - 0.18
   * - ss_cold
     - 25.0
     - 74.4
     - 0.14
     - 76.0
     - 49.1
     - 62.9
     - 0.112
     - 0.11
   * - ss_hot
     - 24.5
     - 67.2
     - 0.49
     - 77.6
     - 94.4
     - 49.8
     - 0.266
     - 0.09
   * - ff_cold
     - 30.2
     - 77.0
     - 0.45
     - 73.1
     - 30.6
     - 58.7
     - 0.394
     - 0.10
   * - ff_hot
     - 30.1
     - 73.6
     - 0.37
     - 75.4
     - 58.3
     - 67.2
     - 0.557
     - 0.12

The duty at every third point of the sweep is given below from the same
runs.

.. list-table:: Duty against Vctrl (%)
   :header-rows: 1

   * - Vctrl / VDD
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0
     - 29.0
     - 25.0
     - 24.5
     - 30.2
     - 30.1
   * - 0.125
     - 30.6
     - 26.3
     - 26.5
     - 31.8
     - 31.5
   * - 0.25
     - 33.4
     - 29.8
     - 31.0
     - 34.8
     - 33.9
   * - 0.375
     - 38.2
     - 33.5
     - 34.9
     - 39.8
     - 37.9
   * - 0.5
     - 42.9
     - 34.1
     - 37.2
     - 46.0
     - 43.0
   * - 0.625
     - 50.2
     - 35.5
     - 41.5
     - 53.9
     - 49.3
   * - 0.75
     - 59.9
     - 48.0
     - 48.6
     - 61.9
     - 56.9
   * - 0.875
     - 69.9
     - 67.7
     - 57.6
     - 69.4
     - 65.1
   * - 1
     - 78.3
     - 74.4
     - 67.2
     - 77.0
     - 73.6

At ss_cold the duty flattens between 0.4 VDD and 0.65 VDD, with its least
step of 0.14 points there. Near mid-rail the transmission gate that holds
the injection node at Vctrl has both devices near threshold at -40 C and
1.14 V, and the node does not settle within S's low time.

Over the 40 mismatch samples at tt every row holds. The spread is given
below.

.. list-table:: Mismatch at tt, 40 samples
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - duty_min_pct
     - 26.1
     - 32.5
     - 1.19
   * - duty_max_pct
     - 73.6
     - 80.8
     - 1.86
   * - duty_mid_pct
     - 38.9
     - 45.5
     - 1.61
   * - duty_rise_min_pct
     - 0.32
     - 0.50
     - 0.05
   * - window_a_pct
     - 71.6
     - 77.3
     - 1.20
   * - b_fall_margin_ps
     - 26.2
     - 68.5
     - 9.5
   * - b_rise_lead_ps
     - 46.8
     - 81.4
     - 7.2
   * - vb_drift_mv
     - 0.16
     - 0.35
     - 0.03

The stretch row duty_sigma reads 1.61 points against 2.

From VB at VDD, VB's mean over a period comes within 2 mV of its locked
value after 26 ns at tt and ss_hot, 35 ns at ss_cold and 18 ns to 20 ns
at the fast corners, in scratch runs of the lock deck with VB written
out. The lock bench then reads the same duties as the PWM
bench within 0.05 points at every corner (29.0 % to 78.3 % at tt, 24.9 %
to 74.4 % at ss_cold, 24.5 % to 67.2 % at ss_hot, 30.2 % to 77.0 % at
ff_cold, 30.1 % to 73.6 % at ff_hot). Through 10 kohm at tt the duty
reads 29.97 % with the source at 0 V (the pin at 0.100 V) and 72.38 % at
VDD (the pin at 1.101 V), with a largest change of 0.021 points between
neighbouring periods and a drift of 0.018 mV.

The generator's power and its static current (clock low, Vctrl at 0 V)
are given below. The static current is the pump's bias and leakage.

.. list-table:: Power of the generator
   :header-rows: 1

   * - Corner
     - pwm_power_uw (uW)
     - idd_static_ua (uA)
   * - tt
     - 506
     - 17.4
   * - ss_cold
     - 405
     - 16.5
   * - ss_hot
     - 453
     - 14.4
   * - ff_cold
     - 556
     - 21.8
   * - ff_hot
     - 651
     - 32.4


5  Attempts
===========

The generator of the previous change gave no figure at ss_cold and
ss_hot, and mismatch voided 7 of 40 samples (findings 10.3 and 10.4 of
the design review). It was rebuilt from the prototype of the plan's
section 4.3. The attempts below were run on scratch decks of the cells
at the five corners with a 9-point sweep from VB near its lock, with the
post step's frame of section 3.1, and the last on the full bench.

1. The prototype as drawn: replica loop, stretch, four-gate line A and
   line B with the injection. Its duty ranges held row 5 (31.2 % to 72.1 %
   at tt), but B fell 6 ps to 25 ps before A at the fast corners and 10 ps
   before it at tt with Vctrl = 0, and B's fall moved by 17 ps over the
   sweep, so the output's rising edge and LX's would have followed B.
2. B held high by a latch until A falls. A reset-dominant latch added two
   stages to B's rise and raised the least duty to 33 % to 37 %. A latch
   of two NAND gates kept B's rise but stuck at ss_cold and ss_hot, where
   the ramp crossed again before A fell.
3. Line B reset while A is low and lifted at A's rise. A's low time of
   about 175 ps left too little for the reset and the gate, and B's rise
   moved by 66 ps over the whole sweep.
4. A weak pull-down on B's output and one WB for both lines. B then fell
   18 ps to 58 ps after A, but at ss_hot WB did not swing inside S's low
   pulse and the run gave no figure.
5. The stretch drawn as a copy of the replica, so that the loop would
   hold its detector's delay too. S's high time still spread from 655 ps
   to 763 ps over the corners, against 676 ps to 789 ps with the
   prototype's stretch, whose least duty spread from 24 % to 34 %.
6. The pump gated by A in place of the replica. A's high time held at
   75 % to 79 % at the four corners with a figure, and the least duty at
   25 % to 31 %. ss_hot still gave no figure (step 8). This is the loop of
   section 1.
7. The gate and the lift ordered by a delayed copy of WB, and by a NAND of
   WB and that copy, so that the injection node would fall from VDD to
   Vctrl once the ramp was reset. The delay of two lvt stages (about
   200 ps) ate S's low time, and the gate still conducted after the ramp
   was let go, which cancelled the injection.
8. A pfet_01v8 in parallel with WB's lvt pull-up, with a weaker
   pull-down in line A's output stage. The top at ss_hot rose from 55 %
   to 69 %.
9. A local search over 19 device sizes (64 runs of the five corners,
   each keeping a change that lowered a score of the misses against
   31 %, 69 %, a B fall margin of 20 ps and a step of 0.9 points) found
   the sizes of this change. B's output pull-down at L = 0.25 um
   then tripled the B fall margin, and a VB capacitor of 8.5 um by 8.5 um
   shortened the lock from VB at VDD at ss_cold from about 42 ns to about
   35 ns at a cost of 0.4 points at ss_hot's top.


6  Open items
=============

* The least duty at ff_cold and ff_hot (30.2 % and 30.1 %) is above the
  29.3 % and 26.4 % that hold 0.6 V at 10 mA there, so the converter at
  10 mA rests at Vctrl = 0 above 0.6 V at the fast corners
  (doc/converter.rst).
* At Vctrl = VDD the duty is 67 % to 78 %, and its low pulse is shorter
  than the taper chain carries, so LX does not switch there at any
  corner (finding 41 of the design review). The clamp of the plan's
  section 4.3 is not drawn.
* At Vctrl = 0 the high pulse at ss_cold and ss_hot (250 ps and 245 ps)
  is shorter than the taper chain carries (290 ps and 370 ps), so Mp
  never turns on there (finding 13.7).
* The flat stretch at ss_cold near mid-rail (section 4) holds
  duty_monotonic with a least step of 0.14 points against 0.05.
* Row 5 fails under mismatch at ss_cold and ss_hot (section 4).
