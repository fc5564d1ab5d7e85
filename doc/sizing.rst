..
   ------------------------------------------------------------------------
   sizing.rst   Sizing study of the power stage
   ------------------------------------------------------------------------

===================
Sizing of the stage
===================

The power stage is sized from gm/ID tables of the kit's devices, a model
of one switching period in its three modes, and transient runs of the
stage at the bounding cases. Every figure below comes from one run of
``make -j5 study`` on 2026-12-20 on the 8-core machine, from the sources
of the commit that holds this report, unless a section names another run.
The tables under doc/sizing/ are written by that run and are included as
they were written. The study chose Mp of 2400 um with a light Vp inverter
and M1 of pfet_01v8 40/0.15 (design/sizes.tcl). Row vclk_at_mn_on holds
at the fast corners and at tt in those runs, and Mn does not turn on at
the slow corners with any M1 tried (section 5).


1  Method
=========

The study is made of the parts below. ``make`` builds the device tables,
and ``make test`` holds the model against the stage deck at one point
(section 3). The other parts run only in ``make study``.

.. list-table:: Parts of the study
   :header-rows: 1

   * - Part
     - Script
     - Output
   * - Device tables
     - sizing/gmid.tcl
     - build/sizing/gmid/CORNER.tcl, one per corner of the specification
   * - Loss model and Mp sweep
     - sizing/model.tcl, sizing/loss.tcl
     - design/sizes.tcl, doc/sizing/candidates.rst, operating.rst,
       targets.rst
   * - M1 at the bounding cases
     - sizing/frontier.tcl
     - doc/sizing/frontier.txt
   * - Reference clock buffer
     - sizing/reference.tcl
     - doc/sizing/reference.txt
   * - Confirmation of the choice
     - sizing/loss.tcl (choose -confirm)
     - doc/sizing/confirm.txt
   * - Report tables
     - sizing/report.tcl
     - doc/sizing/devices.rst and the tables of the loss model

The transient runs use one stage deck, written by sizing/stage.tcl. It
holds the taper chain, the switch core of schem/switch_core.sch with the
junction areas of xschem's symbols, an ideal 5 pF for Cclk, the locked
inductor model, and VOUT held at 0.6 V by a source. A behavioural
integrator in the deck moves the duty of the bench's own PWM pulse (60 ps
edges) until the mean inductor current equals the load. The figures are
those of the plan's section 5, computed by benches/lib/measure.tcl over the
last 5 of 50 periods. A run counts as settled when its mean inductor
current is within 0.5 mA of the load and its duty control moved by less
than 0.005 over those periods. A run that has not settled is run once more
from the duty where it ended, and if it still has not settled its row 3
reading is undecided, never a pass.


2  Device tables
================

The tables hold, per um of width, the drain current, gm/ID, gds and Cgg
over a grid of 25 mV in VGS and 50 mV in VDS up to 1.8 V, and the figures
below. The capacitances include the overlap and junction terms, which
ngspice's intrinsic cgg and cdd leave out. Each kind of figure was
compared with a second simulation at tt (tests/gmid.test). The threshold
is taken at 100 nA W/L with VDS at the corner's VDD.

.. include:: sizing/devices.rst

The threshold of pfet_01v8 moves from 0.28 V at ff_hot to 0.91 V at
ss_cold, and that of pfet_01v8_lvt from below 0 V to 0.51 V, so the trip
point of M1 (LX = Vp - Vt) spreads by more than 0.5 V whichever device is
used. Two figures of the plan's section 4.1 differ from the tables by more
than 15 %: the saturation current at ss_cold is 12.4 uA/um for pfet_01v8
(plan 10) and 42.3 uA/um for pfet_01v8_lvt (plan 35). The tables take it
at VDS equal to VDD, and the plan's figures are closer to VDS of VDD/2
(7.9 and 33.9 uA/um in a one-off run that the project does not keep). The
two cases stay in tests/gmid.test as listed misses.


3  Loss model
=============

The model (sizing/model.tcl) steps one period in 250 steps of 4 ps. The
period starts as Vp rises through VIN/2. Vp is a ramp at the slews of its
inverter, each slowed by the edge at its input, Vdr, from the chain's last
stage. Mp, Mn, M1 and M2 conduct as the tables give at each step. LX
carries Cclk, the pad of the inductor and the drains of Mp and Mn. Vn
carries Mn's gate, the drains of M1 and M2, and the overlap of Mn and M1,
through which the falling LX pulls Vn down. The inductor current follows
8 nH and 5 ohm. The off-time of Vp is solved so that the mean inductor
current is the load, once with Vn held low (the diode mode) and once with
M1 working. Mn's turn-on is then asked for inside the diode-mode off-time,
as the plan's section 4.1 requires. Pin1 is VIN times the charge through
Mp plus VDD times the charge switched by the drivers, the chain and the
gates. Pin2 is the same charge count for the reference buffer. One factor
is fitted: the crossover current of the drivers adds 7 % to their switched
charge, from the VDD power of the first-cut stage at tt and 20 mA. The
slews are not fitted.

The model is held against the stage deck at one point by tests/stage.test
(tt, 20 mA, the chosen sizes, within 25 % for the off-time, 15 % for the
powers and 100 mV for LX at turn-on). The table below sets it beside the
transient runs of section 5 (M1 of pfet_01v8 40/0.15) and, for Pin2, the
reference bench of doc/cells.rst. The model reads Pin1 9 % low and Pin2
8 % low.

.. list-table:: Model against the transient runs
   :header-rows: 1

   * - Case
     - Figure
     - Model
     - Transient
   * - tt, 20 mA
     - Mp off-time (ps)
     - 383 (diode mode)
     - 380
   * - tt, 20 mA
     - LX at Mn turn-on (mV)
     - -300
     - -303
   * - tt, 20 mA
     - Pin1 (mW)
     - 33.9
     - 37.1
   * - tt, 20 mA
     - Pin2 (mW)
     - 23.0
     - 24.9 (reference bench)
   * - ff_hot, 10 mA
     - LX at Mn turn-on (mV)
     - 50
     - 96
   * - ss_cold, 30 mA
     - Mp off-time (ps)
     - 196
     - 139
   * - ss_hot, 10 mA and 30 mA; ss_cold, 10 mA and 30 mA
     - Mn turn-on
     - none
     - none

The model is optimistic about the off-time at the slow corners and 30 mA
by about 60 ps, because the slow edges of the chain there are only
partly counted. It cannot show a turn-on at those cases, so the transient
runs decide them.


4  Mp and driver sweep
======================

Mp was swept from 1200 um to 3200 um, each width with a light Vp inverter
(pull-up 0.25 and pull-down 0.125 of Mp) and a strong one (0.625 and
0.156). M2 is 80 um and Mn 400 um. The taper chain is drawn for each
candidate by its rule: a P:N ratio of 3.5, the ratio of the saturation
currents at tt, an even number of stages and a fanout of at most 2, from
the 10 fF that the PWM output may drive (doc/cells.rst, section 2). Row
vout_high holds where the off pulse that gives 0.70 V at 20 mA, with Mn
freewheeling, is at least the least pulse that takes Vp to the rail and
back in the model. Row eff_effective holds where it is at least 50 % at
every load. Among the candidates that hold both at every corner, the one
with Mn turning on at the most corners and loads is ranked first, and then
the one with the best worst-case raw efficiency.

A turn-on counts only where the diode-mode off-time also covers the least
off pulse that the drawn chain and Vp inverter carry on the chain bench
(doc/cells/pulses.tcl). Other candidates take that pulse scaled by the
model's pulse of their own Vp inverter against the drawn one's. A pulse
that Vp cannot follow does not endanger row vout_high, because Mp then
stays on for longer and VOUT rises, so the row keeps the model's own
pulse. The table below lists the margin of row vout_high at its worst
corner, the turn-ons of the 15 corner and load cases, the worst raw
efficiency and the number of cases where Pin1 is below Pin2.

.. include:: sizing/candidates.rst

The model reads the off-time long (section 3), so the ranked candidates
are run in the stage deck at tt and 20 mA with the chosen M1, and the
first one whose settled run turns Mn on in every measured period is taken.
light/2000 ranks first, with the same turn-ons as light/2400 and a better
raw efficiency, but its off-time in the deck was 351 ps and Mn did not
turn on. light/2400 turned Mn on at -303 mV and was taken
(doc/sizing/confirm.txt).

.. literalinclude:: sizing/confirm.txt

Its figures at every corner and load are given below. The chain pulse is
the least off pulse of the chain bench, and the margin is the diode-mode
off-time less that pulse. A negative margin means that Vp cannot reach its
rail inside the off-time.

.. include:: sizing/operating.rst

The stretch row eff_raw (at least 45 %) is not reached by any candidate.
At 20 mA and tt the chosen stage gives 35.4 % in the model, against the
plan's estimate of about 40 % at 1600 um. Widths of 1600 um and below
with the light inverter do not hold row vout_high at ss_hot in the model,
against the plan's least width of about 950 um, which left out the edges
of Vp.

With the reference buffer of section 6, Pin2 is 23.0 mW in the model at
tt and 24.9 mW on the reference bench, against Pin1 of 24.8 mW at 10 mA
in the model. For the narrower candidates Pin1 at 10 mA falls below Pin2,
and the effective efficiency then has no value, which the plan's bench
treats as a failed run. The sweep counts those cases apart and does not hold them against a
candidate, because a stage that wastes power would otherwise be chosen.
This is finding 5.1 of the design review.


5  M1 at the bounding cases
===========================

The fast corners at 10 mA set the upper limit of row vclk_at_mn_on, and
the slow corners at 30 mA have the shortest off-time. Three attempts that
keep the topology were run on the chosen stage (doc/sizing/frontier.txt):
the device and width of M1, its length, and the load on Vn through the
width of Mn. The summary of that file is given below.

.. list-table:: Row vclk_at_mn_on at the bounding cases (at most 150 mV)
   :header-rows: 1

   * - Attempt
     - M1 or change
     - ff_hot, 10 mA (mV)
     - ff_cold, 10 mA (mV)
     - tt, 20 mA (mV)
     - ss_hot, 10 mA (mV)
     - ss_cold, 10 mA (mV)
     - ss corners, 30 mA
   * - 1
     - pfet_01v8 40/0.15
     - 96
     - -73
     - -303
     - no turn-on
     - no turn-on
     - no turn-on
   * - 1
     - pfet_01v8 80/0.15
     - 241
     - 31
     - -205
     - -5
     - no turn-on
     - no turn-on
   * - 1
     - pfet_01v8_lvt 40/0.35
     - 143
     - 70
     - -258
     - no turn-on
     - no turn-on
     - no turn-on
   * - 1
     - pfet_01v8_lvt 100/0.35
     - 399
     - 274
     - -5
     - 94
     - 6
     - no turn-on
   * - 2
     - pfet_01v8 80/0.25
     - -25
     - -144
     - no turn-on
     - no turn-on
     - no turn-on
     - no turn-on
   * - 2
     - pfet_01v8 160/0.35
     - -23
     - -121
     - no turn-on
     - no turn-on
     - no turn-on
     - no turn-on
   * - 2
     - pfet_01v8_lvt 100/0.5
     - 186
     - 97
     - -187
     - no turn-on
     - no turn-on
     - no turn-on
   * - 3
     - Mn 250 um, M1 pfet_01v8 40/0.15
     - 177
     - -17
     - -259
     - no turn-on
     - no turn-on
     - no turn-on
   * - 3
     - Mn 600 um, M1 pfet_01v8 40/0.15
     - 27
     - -110
     - no turn-on
     - no turn-on
     - no turn-on
     - no turn-on

No M1 holds the row at both ends. An M1 that turns Mn on at the slow
corners (pfet_01v8_lvt 100/0.35) reads 274 mV to 399 mV at the fast
corners, and one that holds the fast corners never turns Mn on at the
slow ones. At 30 mA the slow corners leave an off pulse of 139 ps to
188 ps at Vp, against about 130 ps for the fall of LX alone and 320 ps to
380 ps that the chain and the Vp inverter need to reach the rail
(doc/cells.rst, section 2), so no M1 can turn Mn on there within this
topology. The runs at ss_hot and 30 mA do not
settle: the off pulse is close to being swallowed by the chain, and the
integrator swings between periods with and without it. M1 of pfet_01v8
40/0.15 is kept, because it holds the row at the fast corners and at tt
with the most margin (96 mV at ff_hot). Mn freewheels through its body
diode at the slow corners, and rows vclk_at_mn_on, _10ma and _30ma are
expected to miss there. They stay pending, with these three attempts as
their record.


6  Reference clock buffer
=========================

ref_clock's output stage is searched in the stage deck for the least one
whose 10 % to 90 % edges on its own Cclk array are both within 100 ps at
tt, with a P:N ratio of 4.5 and a chain by the chain rule
(doc/sizing/reference.txt). The search gives 350 um of nfet_01v8_lvt,
which read a 101 ps rise on the reference bench of doc/cells.rst, so
400 um and 1800 um are drawn (finding 6.8 of the design review). It draws
Pin2 of 24.9 mW at tt on that bench, more than three times the 7.2 mW of
Cclk alone, because the gates of its output stage and chain are larger
than Cclk.


7  Row 6 and PWM targets
========================

The on-times below give 0.45 V (Mn turning on) and 0.70 V (Mn
freewheeling) at 20 mA at each corner. The least off pulse is the time
that Vp needs to reach the rail and fall back to VIN/2.

.. include:: sizing/targets.rst

The PWM duty that the generator must give is the on-time less the
stretch of the chain and the Vp inverter, which the transient runs of
section 5 (M1 of pfet_01v8 40/0.15) show as the Mp on-time minus the duty
of the PWM pulse.

.. list-table:: Stretch of the chain and the Vp inverter
   :header-rows: 1

   * - Case
     - PWM duty (%)
     - Mp on-time (%)
     - Stretch (points)
   * - ff_hot, 10 mA
     - 23.4
     - 25.7
     - 2.3
   * - ff_cold, 10 mA
     - 26.9
     - 33.8
     - 6.9
   * - tt, 20 mA
     - 51.3
     - 62.0
     - 10.7
   * - ss_hot, 10 mA
     - 40.0
     - 46.7
     - 6.7
   * - ss_cold, 10 mA
     - 40.3
     - 55.1
     - 14.8
   * - ss_cold, 30 mA
     - 64.0
     - 86.1
     - 22.1

So the PWM must reach about 34 % at ff_cold for the low end of row 6, and
about 66 % at ss_hot for its high end, taking the stretch at 20 mA there
as that at 10 mA. The stretch grows with the on-time at the slow corners,
so the high end at ss_cold needs less duty than the on-time suggests.


8  Open items
=============

The items below remain after the study. Each is held by a pending row or
by a finding of the design review.

* Row vclk_at_mn_on and its 10 mA and 30 mA rows at the slow corners
  (section 5), under ``buck:spec:vclk_at_mn_on*``.
* Row eff_effective at 10 mA, whose value does not exist where Pin1 is
  below Pin2 (section 4, finding 5.1), under ``buck:spec:eff_effective*``.
* Row vout_high at ss_hot holds in the model by 57 ps of off pulse, and
  the model is optimistic about the off-time at the slow corners
  (section 3). The open-loop bench decides it (``buck:spec:vout_high*``).
* The stretch row eff_raw is not reached (35.4 % in the model at tt and
  20 mA).
* At ss_cold and ss_hot the diode-mode off-time at 20 mA and 30 mA is
  shorter than the least off pulse of the chain and the Vp inverter, by
  22 ps to 153 ps (section 4, finding 6.1). Rows vclk_at_mn_on and
  shoot_through there wait on the stage and converter benches
  (``buck:spec:vclk_at_mn_on*``, ``buck:spec:shoot_through*``).
