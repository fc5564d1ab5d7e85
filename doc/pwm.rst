..
   ------------------------------------------------------------------------
   pwm.rst   PWM generator and its bench
   ------------------------------------------------------------------------

=============
PWM generator
=============

1  Design
=========

pwm sets the duty of the clock from Vctrl. Two delay lines reshape the
clock and a NAND combines them, as in "A 3GHz Switching DC-DC Converter
Using Clock-Tree Charge-Recycling in 90nm CMOS with Integrated Output
Filter" (the section on the PWM circuit). Line A (delay_fixed) rises soon
after the clock and falls at a fixed time after the clock's fall. Line B
(delay_vctrl) rises at a time that Vctrl delays and falls after A. The
NAND output falls at B's rise and rises at A's fall, so its high time is
the Mp on-time and rises with Vctrl, while the rising edge of LX stays
tied to A.

Both lines have the same two stages, so that their gate delays cancel in
the duty:

* The stretch stage is an inverter whose pull-down is starved by a copy
  of the mirror current. Its output follows the clock's rise at once and
  its fall by the starved ramp, so the line's window is the clock's own
  500 ps high half plus the ramp. Line B's stretch device is narrower, so
  its window ends later than A's.
* The rise-delay stage delays the window's rising edge by a second ramp
  and follows its fall at once. In line A the ramp runs from a fixed
  standing current. In line B its current is a standing current plus the
  share of a degenerated pfet on Vctrl, less the share of a degenerated
  nfet on Vctrl, collected in an lvt diode. The pfet carries the lower
  part of the Vctrl range and the nfet the upper part, so the delay keeps
  moving from 0 V to VDD (finding 10.1 of the design review).

Each ramp drives a detector inverter, and a keeper returns the ramp to
ground through the stage's own switch once the detector has switched. The
keeper makes every ramp end at 0 V, so the next reset starts from the same
level whatever the ramp's speed, and it lets go as soon as the pull-up
turns on.

The mirror (pwm_bias) takes its reference current from an n+ diffusion
resistor into a diode of nfet_03v3_nvt drawn as a common-centroid pair of
equal halves (MDA, MDB). The native device's gate sits near 0.1 V, so
the current follows VDD over the resistor rather than VDD less a
threshold, and the resistor's positive temperature coefficient offsets
the slower gates when hot. Each delay line mirrors BIAS into its own
stages.

The ports of pwm and of its cells are given below.

.. list-table:: Cells of the PWM generator
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - pwm
     - VDD VSS CLK VCTRL PWM
     - pwm_bias, delay_fixed, delay_vctrl, pwm_nand
   * - pwm_bias
     - VDD VSS BIAS
     - reference resistor, native diode pair, bias decoupling
   * - delay_fixed
     - VDD VSS IN BIAS OUT
     - line A
   * - delay_vctrl
     - VDD VSS IN BIAS VCTRL OUT
     - line B and its Vctrl input
   * - pwm_nand
     - VDD VSS A B Y
     - output NAND

The schematics are written by scripts/pwm_schematics.tcl from device
lists, and every size is read from design/sizes.tcl (entries pwm_*),
whose values the sizing inputs hold (sizing/inputs.tcl, pwm_sizes). pwm
has no layout yet, so signoff holds its rows on the schematic.

2  Targets
==========

The sizing study gives the Mp on-time for 0.45 V and 0.70 V at 20 mA at
each corner, and the stage bench gives the stretch of the taper chain and
the Vp inverter. Their difference is the duty that the generator must
reach at each end, taken from doc/sizing.rst, section 7.

.. list-table:: Duty that the generator must reach
   :header-rows: 1

   * - Corner
     - Low end for 0.45 V (%)
     - High end for 0.70 V (%)
   * - tt
     - 39.8
     - 58.7
   * - ss_cold
     - 49.9
     - 61.4
   * - ss_hot
     - 40.9
     - 59.3
   * - ff_cold
     - 34.4
     - 55.8
   * - ff_hot
     - 34.8
     - 54.0

Row 5 asks for at most 35 % and at least 65 % at every corner, which
covers every high end and every low end but those of the fast corners,
where about one point more range is needed.

3  Bench
========

benches/pwm.sp drives CLK at 1 GHz with 50 ps edges and steps Vctrl from
0 V to VDD in 25 equal steps after a 3 ns start, holding each value for 4
periods. The PWM output drives the taper chain, whose supply is kept
apart from the generator's. The post step (benches/lib/pwm.tcl) measures
the last but one period of each hold, so every trailing edge of that
period still lies within its Vctrl value. All edges are timed at VDD/2.
The figures are listed below.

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
   * - idd_static_ua
     - supply current with the clock low and Vctrl at 0 V

A missing edge of A, B or the output in a measured period fails the run.
The rows of the project's own repeat each locked row without samples, so
that every corner is held as well as the 40 samples at tt, and add
duty_low_b_rise for B's rise after A at Vctrl = 0.

The time step is 3 ps. tests/pwm_bench.test runs the bench cut to three
points at 3 ps and at 1 ps. The duties differ by at most 0.034 ps of edge
time, against the least step of 0.5 ps of row duty_monotonic (finding 4),
and the test fails above 0.05 ps. The post step's duty and line A's
window agree with ngspice's own crossings of the same period. One sample
took 19.4 s at tt and 23.8 s at ss_cold on one core, against a budget of
20 s. A step of 4 ps would have kept the budget, but ngspice stopped on a
time step too small 31.5 ns into that run, so the bench keeps 3 ps.

Each point is read in the third period after its Vctrl step. In the
three-point run of the test, whose steps are 0.6 V, the output's low
pulse still moved by 14 ps between the third and fourth periods. The
bench's steps are 50 mV, so the lag is about a twelfth of that, and it is
the same at every point, which leaves the steps of the sweep in order.

4  Results
==========

The figures below come from the PWM runs of ``signoff run`` on the
schematic of this change.
At tt, ff_cold and ff_hot the duty rises over the whole sweep. At ss_cold
and ss_hot line A never falls within the measured period of the first
point, so the run gives no figure and every PWM row fails there.

.. list-table:: PWM figures at each corner
   :header-rows: 1

   * - Corner
     - duty_min (%)
     - duty_max (%)
     - least step (points)
     - window A (%)
     - B fall margin (ps)
     - B lead (ps)
     - power (uW)
   * - tt
     - 28.3
     - 71.3
     - 0.58
     - 73.8
     - 21.2
     - 19.5
     - 766
   * - ss_cold
     - none
     - none
     - none
     - none
     - none
     - none
     - none
   * - ss_hot
     - none
     - none
     - none
     - none
     - none
     - none
     - none
   * - ff_cold
     - 33.8
     - 77.1
     - 0.77
     - 70.0
     - 27.0
     - 50.8
     - 971
   * - ff_hot
     - 42.1
     - 74.5
     - 0.32
     - 63.8
     - 20.0
     - 47.8
     - 1083

The duty at every third point of the sweep is given below from the same
runs.

.. list-table:: Duty against Vctrl (%)
   :header-rows: 1

   * - Vctrl / VDD
     - tt
     - ff_cold
     - ff_hot
   * - 0
     - 28.3
     - 33.8
     - 42.1
   * - 0.125
     - 30.6
     - 36.7
     - 43.3
   * - 0.25
     - 35.0
     - 41.7
     - 45.2
   * - 0.375
     - 42.8
     - 49.8
     - 48.5
   * - 0.5
     - 53.1
     - 60.7
     - 53.7
   * - 0.625
     - 61.0
     - 68.3
     - 60.7
   * - 0.75
     - 64.6
     - 71.2
     - 68.0
   * - 0.875
     - 67.6
     - 73.9
     - 72.6
   * - 1
     - 71.3
     - 77.1
     - 74.5

Over the 40 mismatch samples at tt, 7 runs give no figure, because line
B never rises in the first point. The spread of the other 33 is given
below.

.. list-table:: Mismatch at tt, 33 of 40 samples
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - duty_min_pct
     - 21.0
     - 32.7
     - 2.8
   * - duty_max_pct
     - 42.4
     - 88.3
     - 10.5
   * - duty_mid_pct
     - 32.3
     - 63.7
     - 6.8
   * - duty_rise_min_pct
     - 0.10
     - 0.86
     - 0.21
   * - window_a_pct
     - 70.7
     - 79.8
     - 1.9
   * - b_fall_margin_ps
     - -1024
     - 58
     - 251
   * - b_rise_lead_ps
     - -82
     - 80
     - 35
   * - pwm_power_uw
     - 745
     - 782
     - 9

The generator draws 0.77 mW at tt and 1.08 mW at ff_hot, which counts in
Pin1. Row eff_effective at 10 mA (stage_eff_effective 56.7 % at its
lowest) loses about 3 points to it. Its static current with the clock low
and Vctrl at 0 V (idd_static_ua) is given below from ``signoff run`` of
this change. It holds the mirror's reference current, about 43 uA at tt
as (1.2 V - 0.1 V) over 90 / 0.42 squares of 120 ohm, the standing
currents of both lines and the Vctrl pfet's current.

.. list-table:: Static current of the generator
   :header-rows: 1

   * - Corner
     - idd_static_ua (uA)
   * - tt
     - 303
   * - ss_cold
     - 219
   * - ss_hot
     - 238
   * - ff_cold
     - 397
   * - ff_hot
     - 409

5  Attempts
===========

Every PWM row misses on the schematic. Each ROW/schematic item stays
pending under its exact key with the best figure, and the attempts are
recorded below. Attempts 1 and 2 were run on a first deck of the circuit
at the five corners with a nine-point sweep. Attempts 3 to 10 were run on
the netlist of the schematic with the bench cut to nine points and the
post step of the bench, attempts 5 and 6 also over 16 mismatch samples at
tt. Attempt 11 was an operating point of the bias alone at the five
corners, and attempt 12 was run as attempts 3 to 10. Attempts 13 and 14
ran the whole bench at the five corners without mismatch.

1. Mirror from a high_po resistor into an nfet_01v8_lvt diode. The starved
   ramps moved by a factor of 1.65 over the corners (0.84 at ff_hot to
   1.39 at ss_cold against tt), because the current follows VDD less a
   threshold, and the windows could not stay within 67 % to 80 %.
2. nfet_03v3_nvt diode and an n+ diffusion resistor. The window of A
   spread from 64 % at ff_hot to 70.5 % at ss_cold, which is within the
   rules' range.
3. The first schematic (pfet share only at the top of the range, plain
   detectors). tt gave 23.3 % to 73.1 %, but B fell before A at high Vctrl
   (-64.6 ps), ss_cold and ss_hot gave no figure, and 5 of 40 samples were
   void.
4. Native devices moved off the model's bin edge. At L = 0.6 um the
   nfet_03v3_nvt model changes bin, and the scratch deck and the netlist
   fell on different sides of it (0.135 V against 0.192 V at the diode,
   finding 10.2). L = 0.55 um sits inside one bin.
5. Keepers returned through the switch, balanced detectors, stronger
   pull-ups and a smaller ramp device (the design above). B now falls after
   A at tt, ff_cold and ff_hot, and every row holds at tt without
   mismatch, but the slow corners still give no figure and mismatch voids
   7 of 40 samples.
6. Doubling the length and width of the Vctrl path and of the ramp
   devices, for matching, made the rise-delay stage's reset too slow: 12
   to 14 of 16 samples were void and tt gave no figure.
7. Schmitt triggers in place of the detector inverters, to cut the
   detector's delay on a slow ramp. Their input capacitance slowed the
   ramps, and with the feedback pair weak or strong no corner gave a
   figure.
8. Narrower windows (stretch devices up to 10 um). ff_hot fell to 58 %
   and the slow corners still gave no figure, because at ss_cold the
   window's fall path alone is about 610 ps after the clock's fall.
9. A pfet_01v8 gate capacitor on each stretch ramp, which inverts near the
   end of the ramp at the fast corners only. It lifted line A at ff_hot
   from 63.8 % to 71.5 %, but with 4 um2 it also widened tt and the slow
   corners past the period, and with 1 um2 its effect was lost.
10. The stretch stage driven by the clock itself and charged from a pfet
    copy of the mirror current, so that the window's end is detected by
    the detector's nfet and two inverters leave the path. Line A held
    72.7 % to 74.0 % at ff_cold and ff_hot, but at tt the ramp and its
    detection took about 450 ps after the clock's fall and no slow or
    typical corner gave a figure. Wider stretch pfets (20 um to 40 um)
    did not shorten the ramp, because their drains load the ramp node in
    proportion, and a pfet diode of 1 / 0.35 for more current per width
    narrowed ff_hot to 53 % to 60 % with tt still without a figure.
11. A current of Vgs over a resistor added to the mirror, to raise the
    ramp current at the slow corners. At 1.14 V the loop of two stacked
    gate voltages has no headroom, with lvt devices or with a native
    follower, and its current fell at ss_cold (7.2 uA against 11.7 uA at
    tt) in place of rising.
12. Each line's output as the window ANDed with its ramp's detector (a
    NAND and an inverter), so that the output falls with the window and
    the ramp's reset need not reach the output. Without a ramp in line A,
    B rose 210 ps to 300 ps after A at Vctrl = 0 and the low end was 40 %
    to 55 %. With a ramp of fixed current in line A as well, line A's
    window fell to 53 % to 66 %, and the slow corners still gave no
    figure, because at ss_cold the window's low time of about 150 ps was
    shorter than two gate delays of the output.

13. Each line with the rise-delay stage first, on the clock, and the
    stretch stage after it. Every corner gave a figure, but the duty
    spanned 6 to 17 points (attempt 4 of doc/converter.rst, section 6).
14. The stretch ramp discharged through a high_po resistor. No sizing
    gave a figure at all five corners with line A at or above 67 %
    (attempt 5 of doc/converter.rst, section 6).

At ss_cold and ss_hot the internal window of each line exceeds the
period. The stretch ramp and its detector take about 470 ps after the
clock's fall at ss_cold against about 300 ps at tt, and the reset of the
rise-delay stage then has less than 170 ps, which it needs to pull its
ramp node past the detector threshold. Narrower windows at the slow
corners would leave ff_hot below 67 %, whose window is already 63.8 %. A
design that keeps the slow corners needs less gate delay in the fall path
(a regenerative detector in place of the inverter) or a stretch that
shrinks at the slow corners, and is left open.

6  Open items
=============

* Every PWM row misses on the schematic (section 5): the slow corners give
  no figure, ff_hot misses duty_low (42.1 %) and duty_low_window_a
  (63.8 %), and mismatch voids 7 of 40 samples at tt.
* The stretch row duty_sigma reads 6.8 points over the 33 samples that
  give a figure, against 2 points.
* The generator's power of 0.77 mW to 1.08 mW is about half static (the
  mirror, the standing currents and the Vctrl pfet) and half switching,
  and has not been reduced.
* One sample at ss_cold takes 23.8 s on one core, 3.8 s over the budget
  of 20 s.
