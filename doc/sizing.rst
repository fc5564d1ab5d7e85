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
they were written. The study chose Mp of 2000 um with a light Vp inverter,
a six-stage taper chain of fanout 2.27 and M1 of pfet_01v8_lvt 104/0.35
(design/sizes.tcl), row by row in transient runs at every corner and load
(section 4). Row vclk_at_mn_on holds at tt at every load, and no load row
holds at all five corners with any design tried (section 5).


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
   * - Loss model and sweep of Mp, Vp inverter and chain fanout
     - sizing/model.tcl, sizing/loss.tcl
     - doc/sizing/candidates.rst, operating.rst, targets.rst
   * - Row-by-row choice in transient runs
     - sizing/rows.tcl, called by sizing/loss.tcl (choose)
     - design/sizes.tcl, doc/sizing/rows.txt
   * - Attempts on the chosen stage
     - sizing/frontier.tcl
     - doc/sizing/frontier.txt
   * - Reference clock buffer
     - sizing/reference.tcl
     - the ref entry of design/sizes.tcl, doc/sizing/reference.txt
   * - Report tables
     - sizing/report.tcl
     - doc/sizing/devices.rst and the tables of the loss model

The transient runs use one stage deck, written by sizing/stage.tcl. It
loads the models that signoff loads (the kit's combined continuous models
with the corner's resistor and capacitor files) and draws every device as
its fingers, each with its share of the junctions, as the schematics do
(findings 6.6, 7.1 and 27 of the design review). It holds the taper
chain, the switch core of schem/switch_core.sch, the MOS clock load of
cclk_array on LX, the locked inductor model, VOUT held at 0.6 V by a
source, and the reference clock buffer on a supply of its own for Pin2.
A behavioural integrator in the deck moves the duty of the bench's own
PWM pulse (60 ps edges) until the mean inductor current equals the load.
The figures are those of the plan's section 5, computed by
benches/lib/measure.tcl over the last 5 of 50 periods. A run counts as
settled when its mean inductor current is within 0.5 mA of the load and
its duty control moved by less than 0.005 over those periods. A run that
has not settled is run once more from the duty where it ended. A run that
still has not settled, failed or lacks a figure is undecided, and an
undecided run never holds a row.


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
powers and 100 mV for LX at turn-on). The table below sets it beside that
run and beside the study's transient runs of the chosen stage
(doc/sizing/rows.txt). The model reads Pin1 5 % low and Pin2 6 % low at
tt and 20 mA.

.. list-table:: Model against the transient runs
   :header-rows: 1

   * - Case
     - Figure
     - Model
     - Transient
   * - tt, 20 mA
     - Mp off-time (ps)
     - 409 (diode mode)
     - 384
   * - tt, 20 mA
     - LX at Mn turn-on (mV)
     - 64
     - -9
   * - tt, 20 mA
     - Pin1 (mW)
     - 31.2
     - 32.8
   * - tt, 20 mA
     - Pin2 (mW)
     - 13.7
     - 14.6
   * - ss_cold, 30 mA
     - Mp off-time (ps)
     - 166 (diode mode)
     - 47
   * - ss_cold and ss_hot, 20 mA and 30 mA
     - Mn turn-on
     - none
     - none

The model is optimistic about the off-time at the slow corners and 30 mA
by more than 100 ps, because the slow edges of the chain there are only
partly counted. It cannot show a turn-on at those cases, so the transient
runs decide them. The figures of the model at tt come from the run of
tests/stage.test on the commit that holds this report.


4  Sweep and choice
==================

Mp was swept from 1200 um to 3200 um, each width with a light Vp inverter
(pull-up 0.25 and pull-down 0.125 of Mp) and a strong one (0.625 and
0.156), and each with a taper chain of fanout at most 2 and at most 3.
M2 is 80 um and Mn 400 um. The chain is drawn for each candidate by its
rule: a P:N ratio of 3.5, the ratio of the saturation currents at tt, an
even number of stages and the fanout limit, from the 10 fF that the PWM
output may drive. In the model, row vout_high holds where the off pulse
that gives 0.70 V at 20 mA, with Mn freewheeling, is at least the least
pulse that takes Vp to the rail and back. A turn-on counts only where the
diode-mode off-time also covers the least off pulse that the drawn chain
and Vp inverter carry on the chain bench (doc/cells/pulses.tcl), scaled
for the other candidates by the model's pulse of their own Vp inverter.
The table below lists each candidate's margin of row vout_high at its
worst corner, its turn-ons in the model, its worst raw efficiency and
whether it holds rows eff_effective and vout_high in the model.

.. include:: sizing/candidates.rst

The model cannot decide row vclk_at_mn_on (section 3), so the choice is
made in transient runs, row by row, as the plan's section 4.1 asks. The
seven candidates that hold row vout_high in the model, ranked by the
model's row eff_effective and raw efficiency, are each crossed with six
M1 options: pfet_01v8 40/0.15 and 100/0.15, pfet_01v8_lvt 40/0.35,
60/0.35 and 100/0.35, and pfet_01v8_lvt 60/0.5. Every one of the 42 is
run at tt with 10, 20 and 30 mA, and row vclk_at_mn_on must hold at tt at
every load. Those that hold it run the 10 mA case at the other four
corners, then 20 mA, then 30 mA, and a candidate is set aside once it can
no longer reach the leader's rank. Candidates are ranked on row 3 at tt,
then the 10 mA row at all five corners, the 20 mA row and the 30 mA row,
each counted only when it holds at every corner. Row eff_effective, from
the runs' own Pin1 and the reference buffer's Pin2, must hold at every
corner and load, and the worst raw efficiency breaks ties. The runs and
the ranking are in doc/sizing/rows.txt, from the run of ``make -j5 study``
named above (174 stage runs in 11.3 minutes, 3 at a time).

Of the 42 candidates, four hold row 3 at tt at every load. None of them
holds a whole row at 10, 20 or 30 mA at all five corners, so the four tie
on the rows, and the worst raw efficiency picks light/2000/f3.0 with M1 of
pfet_01v8_lvt 100/0.35 (21.7 % against 21.1 %, 20.9 % and 20.4 %). Its
runs are given below (LX at Mn on in mV, 1140 where Mn never turned on).

.. list-table:: Row-3 readings of the chosen stage in the study (mV)
   :header-rows: 1

   * - Corner
     - 10 mA
     - 20 mA
     - 30 mA
   * - tt
     - 145
     - -9
     - -96
   * - ss_cold
     - -21
     - none
     - none
   * - ss_hot
     - 122
     - none
     - none
   * - ff_cold
     - 225
     - 100
     - -2
   * - ff_hot
     - 403
     - 218
     - 85

It holds 8 of the 15 cases. The 10 mA row misses at the fast corners,
where the low-threshold M1 trips early, and the 20 mA and 30 mA rows miss
at the slow corners, where the off-time (47 ps to 289 ps) leaves no time
for a turn-on. Its effective efficiency is 55.8 % to 70.7 % in these runs
and its raw efficiency 21.7 % to 44.9 %. The stretch row eff_raw
(at least 45 %) is not reached.

The chosen chain has six stages at a fanout of 2.27. Its least off pulse
on the chain bench is 10 ps to 20 ps longer than that of the eight-stage
chain of fanout 1.89 that it replaces (doc/cells.rst, section 2), and
the study was run on the chain bench's pulses of the new chain, from
``make characterise`` run on that chain before the study.


5  Attempts on the chosen stage
==============================

The study does not choose among the changes below, because they move the
load on Vn, add a device to the switch core or move Mp away from the
model's sweep. Each was run on the chosen stage at all 15 cases
(doc/sizing/frontier.txt, 93 stage runs in 5.8 minutes). The table gives
LX at Mn on in mV at tt and at the bounding cases, and the cases of 15
that hold row vclk_at_mn_on.

.. list-table:: Attempts on row vclk_at_mn_on (LX at Mn on, mV)
   :header-rows: 1

   * - Attempt
     - tt 10 / 20 / 30 mA
     - ff_hot, 10 mA
     - ss_cold / ss_hot, 10 mA
     - ss corners, 20 and 30 mA
     - Held
   * - Chosen: M1 pfet_01v8_lvt 104/0.35
     - 145 / -9 / -96
     - 403
     - -21 / 122
     - no turn-on
     - 8 of 15
   * - M1 length 0.45 um
     - 32 / -130 / none
     - 255
     - -78 / 40
     - no turn-on
     - 9 of 15
   * - M1 length 0.7 um
     - -68 / none / none
     - 75
     - none / none
     - no turn-on
     - 6 of 15
   * - M1 of pfet_01v8_lvt and pfet_01v8 in parallel, half the width each
     - 75 / -67 / -144
     - 362
     - -69 / 90
     - no turn-on
     - 9 of 15
   * - Mn 250 um
     - 215 / 74 / -8
     - 482
     - 20 / 180
     - -117 at ss_cold and 20 mA, else none
     - 5 of 15
   * - Mn 600 um
     - 79 / -91 / none
     - 329
     - -54 / 71
     - no turn-on
     - 8 of 15
   * - Mp 2664 um and Vp pull-up 840 um
     - 167 / 36 / -42
     - 434
     - 11 / 163
     - no turn-on
     - 6 of 15

No attempt holds a whole row at all five corners. A longer M1 trips later
and helps the fast corners, but loses the turn-on at tt with 20 mA or
30 mA, which the study requires. The parallel pull-up holds tt with more
margin than the chosen M1 but reads 362 mV at ff_hot, where its
pfet_01v8_lvt half still trips early. A lighter Mn turns on sooner everywhere, which helps
ss_cold and hurts every fast case, and a heavier one the reverse. A wider
Mp with a stronger pull-up lengthens the off-time but loads the chain, and
misses row eff_effective at the fast corners (46.3 % to 48.8 %). At ss_cold and ss_hot with 20 mA and
30 mA the off-time of 47 ps to 289 ps leaves no room for M1 and Mn, so
rows vclk_at_mn_on and vclk_at_mn_on_30ma stay out of reach there within
this topology (doc/stage.rst, section 3). A delay in M1's gate path from
LX, which would spread less over the corners than M1's own threshold, is
the remedy left, and it changes the topology.


6  Reference clock buffer
=========================

ref_clock has a fixed topology: a taper of pfet_01v8_lvt and
nfet_01v8_lvt inverters at a fanout of at most 3, with an odd number of
stages so that its output rises with the clock, and an output inverter of
nfet_01v8_lvt and pfet_01v8, both 0.15 um long, on its own cclk_array.
Only the output widths are free. The output pull-up must give a rise at tt
(20 % to 70 % of VDD) of 54 ps to 60 ps, the island's requirement, and
the pull-down a fall at tt within 5 % of the stage's LX fall at tt and
20 mA. Both edges come from the same stage-deck run, so the fall follows
the chosen stage. Among the output stages that pass, the one with the
least Pin2 is taken, and every stage of its chain must come within 10 %
of both rails in every half-period at all five corners. The search is in
doc/sizing/reference.txt.

The chosen output stage is 160 um of nfet_01v8_lvt and 2095 um of
pfet_01v8 after a chain of five stages. At tt it rises in 59.5 ps and
falls in 117.0 ps against LX's 116.2 ps, and draws 14.65 mW, about twice
the 7.2 mW of Cclk itself. Its Pin2 is 10.9 mW at ss_cold and 18.6 mW at
ff_hot. The rise lands near the slow end of its band, as the rule of
least power makes it.


7  Row 6 and PWM targets
========================

The on-times below give 0.45 V (Mn turning on) and 0.70 V (Mn
freewheeling) at 20 mA at each corner. The least off pulse is the time
that Vp needs to reach the rail and fall back to VIN/2.

.. include:: sizing/targets.rst

The PWM duty that the generator must give is the on-time less the
stretch of the chain and the Vp inverter, which the stage bench prints as
Mp's on-time less the duty of the PWM pulse (doc/stage/timing.rst, from
the ``signoff run`` named in doc/stage.rst). Row 6 is read at 20 mA, so
the stretch at 20 mA is taken.

.. list-table:: PWM duty for row 6 at 20 mA
   :header-rows: 1

   * - Corner
     - On-time for 0.45 V (%)
     - On-time for 0.70 V (%)
     - Stretch at 20 mA (points)
     - PWM duty for 0.45 V (%)
     - PWM duty for 0.70 V (%)
   * - tt
     - 49.6
     - 68.5
     - 9.8
     - 39.8
     - 58.7
   * - ss_cold
     - 65.5
     - 77.0
     - 15.6
     - 49.9
     - 61.4
   * - ss_hot
     - 56.2
     - 74.6
     - 15.3
     - 40.9
     - 59.3
   * - ff_cold
     - 41.9
     - 63.3
     - 7.5
     - 34.4
     - 55.8
   * - ff_hot
     - 41.1
     - 60.3
     - 6.3
     - 34.8
     - 54.0

So the PWM must reach about 34 % at the fast corners for the low end of
row 6 and about 61 % at ss_cold for its high end. Row 5 asks for at
least 35 % to 65 %, which covers the high end, while the low end needs
about one point more range at the fast corners. The stretch at 20 mA is taken at every on-time,
though it grows with the on-time at the slow corners (22 points at
ss_cold and 30 mA), so the high end there needs less duty than the table
gives.


8  Open items
=============

The items below remain after the study. Each is held by a pending row or
by a finding of the design review.

* Row vclk_at_mn_on at 10 mA misses at the fast corners (225 mV and
  403 mV in the study), and at 20 mA and 30 mA at the slow corners, where
  Mn never turns on (sections 4 and 5). They are held under
  ``buck:spec:vclk_at_mn_on*`` and the stage rows of doc/stage.rst.
* Row vout_high at ss_hot holds in the model by 20 ps of off pulse, and
  the model is optimistic about the off-time at the slow corners
  (section 3). The open-loop bench decides it (``buck:spec:vout_high*``).
* The stretch row eff_raw is not reached (36.6 % at tt and 20 mA in the
  study's transient run).
* At ss_cold and ss_hot the diode-mode off-time at 20 mA and 30 mA is
  shorter than the least off pulse of the chain and the Vp inverter
  (operating table of section 4, finding 6.1). Rows vclk_at_mn_on and
  shoot_through there wait on the stage and converter benches
  (``buck:spec:vclk_at_mn_on*``, ``buck:spec:shoot_through*``).
