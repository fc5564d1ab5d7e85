..
   ------------------------------------------------------------------------
   stage.rst   Power stage and its bench
   ------------------------------------------------------------------------

===========
Power stage
===========

buck_stage is the last stage of the island's clock buffer and the switch
pair of the converter. The taper chain takes the PWM input to Vdr, and the
switch core turns Mp on while Vdr is high. When Vdr falls, Vp rises, Mp
turns off and the inductor current pulls LX down. M1 lifts Vn once LX has
fallen a threshold below Vp, and Mn turns on near 0 V. The cell is an
xschem schematic (schem/buck_stage.sch) sized from design/sizes.tcl, with
no layout yet, so signoff holds its rows on the schematic.

.. list-table:: Ports of buck_stage
   :header-rows: 1

   * - Port
     - Description
   * - VIN
     - source and n-well of Mp
   * - VDD
     - taper chain, Vp inverter, M1 and M2
   * - VSS
     - substrate and drivers
   * - PGND
     - sources of Mn only
   * - PWM
     - input, high turns Mp on
   * - LX
     - switch node and clock net

Every transistor of the schematics is drawn as its fingers, each with its
share of the junction areas (finding 7.1 of the design review). The sizes
are the sizing study's (doc/sizing.rst), given below.

.. list-table:: Devices of buck_stage
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
   * - Mp
     - pfet_01v8_lvt
     - 2000 / 0.35
   * - Mn
     - nfet_01v8_lvt
     - 400 / 0.15
   * - Vp inverter
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 504 / 0.35, 250 / 0.15
   * - M1
     - pfet_01v8_lvt
     - 104 / 0.35
   * - M2
     - nfet_01v8_lvt
     - 80 / 0.15
   * - Taper chain
     - six stages at a fanout of 2.27
     - last stage 264 / 0.35 and 75.5 / 0.15


1  Stage bench
==============

benches/stage.sp drives the PWM input with the bench's own pulse: linear
edges of 60 ps at VDD, rising at the start of each 1 ns period with the
clock of ref_clock (50 ps edges). A behavioural integrator in the bench
moves the duty at 2e7 per second for each volt of error, so that Vout is
held at 0.6 V. LX carries cclk_array and the filter inductor model, Vout
carries cf_array and an ideal load of iload (10, 20 or 30 mA), and
ref_clock runs on a supply of its own for Pin2. The run lasts 25 ns at a
step of 1 ps, and the figures are read over the last five whole periods,
which are framed at the middle of Mp's on-time so that each holds one
whole off-time with both of its edges.

The run starts from a stored state (benches/stage_state.inc) chosen by the
corner's supply and temperature and by the load: the duty, the inductor
current at the start and Vout at the start. ``make state`` writes it with
benches/lib/state.tcl. Settle rounds run 120 ns from the last state and
keep the state at their end. Start rounds run the bench itself, move the
stored Vout by the error of Vout over periods 3 to 5 and the duty by half
the error of Vout over the measured periods (finding 7.3). The stored
state of the commit that holds this document came from two settle rounds
and eight start rounds of ``make state`` on the sizes given above.

The figures are computed by benches/lib/figures.inc, an ngspice include
that the converter bench shares. Their definitions are those of
section 5 of the plan, with the additions below.

.. list-table:: Figures of the stage bench beyond the plan's
   :header-rows: 1

   * - Figure
     - Definition
   * - stretch_ps
     - Mp's on-time (Vp below VIN/2) less the PWM high time, mean of the
       measured periods
   * - shoot_through_fc
     - largest overlap charge of the measured periods, in fC
   * - lx_edge_missed_periods
     - measured periods in which LX misses a 20 % or 70 % crossing of its
       fall or rise
   * - start_vout, state_d0, state_i0_ma, state_v0
     - Vout over periods 3 to 5, and the duty, inductor current and Vout
       at the last five period starts, for ``make state``

A period without a Vn crossing counts as VIN for vclk_at_mn_on_mv. A
period in which LX misses an edge crossing, as it does where the chain
swallows the off pulse, leaves lx_rise_ps, lx_fall_ps and ref_fall_ratio
unprinted and counts in lx_edge_missed_periods, so the run's other
figures stand. A reference output that misses a crossing voids the run,
and so does Pin1 - Pin2 that is not positive.

pin2_floor_mw is the charge that ref_clock's own cclk_array takes over
its rising edges, times VDD and f. That array sits inside ref_clock,
which has no ammeter, so the bench drives a second cclk_array from a
voltage-controlled copy of ref_clock's output through a 0 V source, with
its VDD pin on a supply of its own. The copy carries the same waveform
into the same devices at the same corner. At tt it reads 7.9 mW against
7.25 mW from the charge of row cclk_charge (6.04 pC at 1.2 V and 1 GHz),
because the output overshoots both rails and the copy counts the charge
over the whole swing. tests/stage_bench.test holds the two within 25 %.


2  Results
==========

The tables below are written by benches/lib/stage_sheet.tcl (``make
stage-tables``) from the stage runs of ``signoff run signoff/buck.toml``
on the commit that holds this document. Stage rows and their limits are
in signoff/buck.toml. LX at Mn on reads VIN in mV where Mn never turned
on.

.. include:: stage/rows.rst

No run is void, so every stage row has a figure at every corner and load.
Vout, drift, ripple, shoot-through and effective efficiency hold at every
corner and load, and row 3 holds at tt at every load on the schematic
(143 mV, -10 mV and -97 mV, row stage_vclk_at_mn_on_tt). With the
extracted switch_core in the converter it fails at tt with 10 mA and
30 mA, and with 30 mA Mn does not turn on. On the schematic the 10 mA row
misses at ff_cold and ff_hot, and the 20 mA and 30 mA rows miss at
ss_cold and ss_hot, where Mn never turns on, and the 20 mA row also at
ff_hot (section 3).

The second table holds the timing and supply figures beside the sizing
study's model (doc/sizing/operating.rst). The model's M1 is pfet_01v8
40/0.15, so its LX column does not describe the drawn M1, whose transient
runs in the study are in doc/sizing/rows.txt. The study's on-time is Mp's,
so the bench's duty is shown with the stretch added.

.. include:: stage/timing.rst

The third table holds the edges of LX and of the reference, the
reference's power against its floor, and the effective efficiency
against the reference and against the floor.

.. include:: stage/edges.rst

Runs voided by an error:

.. include:: stage/voids.rst


3  Mn turn-on
=============

Mn must turn on inside Mp's off-time. The sum of the plan's section 4.1
gives the off-time of an ideal stage (Mp of 0 ohm, instant gate edges,
Mn freewheeling at -0.09 V, Cclk of 5 pF falling on the peak inductor
current) at the slow corners. The table below sets it beside the bench's
off-time (Vp above VIN/2) and the bench's LX fall, taken as twice its
20 % to 70 % time. What is left is the time that M1 and Mn have to lift
Vn and turn Mn on.

.. include:: stage/room.rst

At 20 mA about 28 ps is left at both slow corners, against the 150 ps or
so that the plan's section 4.1 gives for a strong M1 to lift the floating
Vn from its dip below 0 V to 0.45 V there, and at 30 mA the fall is longer than the off-time, so Mp turns
on again before LX reaches 0 V. The ideal stage has 444 ps and 385 ps,
so the drawn stage loses about half of its off-time to the chain and the
Vp inverter, whose least off pulse is 350 ps and 410 ps at ss_cold and
ss_hot (doc/cells.rst). At the fast corners with 10 mA the off-time is
640 ps to 754 ps and LX falls at 3 mV/ps to 4 mV/ps, so an M1 of
pfet_01v8_lvt, whose threshold is lowest there, trips early and Mn turns
on with LX at 223 mV and 401 mV.

The drawn design is the sizing study's row-by-row choice (doc/sizing.rst,
section 4): of 42 candidates (seven designs of Mp, Vp inverter and chain
fanout, each with six M1 options) four held row 3 at tt at every load,
none held a whole load row at all five corners, and the worst raw
efficiency chose among the four. The study then ran six attempts that it
does not choose among (doc/sizing.rst, section 5): M1 at 0.45 um and
0.7 um, a parallel pull-up of pfet_01v8_lvt and pfet_01v8, Mn of 250 um
and 600 um, and Mp of 2664 um with a Vp pull-up of 840 um. None holds a
whole load row. The six attempts of the first stage design, on the sizes
before the study was moved to the sign-off models, are kept below as
they were run (LX at Mn on in mV, none where Mn never turned on).

.. list-table:: Earlier attempts on row stage_vclk_at_mn_on (LX at Mn on, mV)
   :header-rows: 1

   * - Design
     - tt 10 / 20 / 30 mA
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Held
   * - First design: M1 pfet_01v8 40/0.15, Mp 2400, Vp pull-up 600
     - -111 / none / none
     - none / none / none
     - none / none / none
     - -121 / -302 / -393
     - 109 / -109 / -236
     - 7 of 15
   * - 1: M1 pfet_01v8_lvt 100/0.35
     - 145 / -10 / -115
     - -25 / -165 / none
     - 112 / none / none
     - 225 / 99 / 2
     - 409 / 222 / 88
     - 9 of 15
   * - 2: M1 pfet_01v8_lvt 60/0.35
     - 37 / -147 / -257
     - -85 / none / none
     - 29 / none / none
     - 113 / -35 / -166
     - 278 / 63 / -96
     - 10 of 15
   * - 3: M1 pfet_01v8 100/0.15
     - -15 / -154 / -209
     - none / none / none
     - 37 / none / none
     - 23 / -99 / -197
     - 305 / 158 / 43
     - 8 of 15
   * - 4: Mp 3200
     - -119 / none / none
     - none / none / none
     - none / none / none
     - -106 / -295 / -390
     - 169 / -89 / -222
     - 6 of 15
   * - 5: Vp pull-up 1000
     - -109 / none / none
     - none / none / none
     - none / none / none
     - -121 / -298 / -386
     - 112 / -97 / -205
     - 7 of 15
   * - 6: Mp 2000, strong Vp inverter, ten-stage chain, M1 of attempt 2
     - 53 / -109 / -167
     - -77 / none / none
     - 54 / none / none
     - 128 / -4 / -117
     - 278 / 101 / -40
     - 10 of 15

Attempts 2 and 6 held more cases than the drawn design, but those runs
read Pin2 from the earlier reference buffer, which made every 10 mA run
at the fast corners void, and counting cases does not follow the rows,
which pass only at all five corners (finding 29 of the design review).
The drawn design holds 8 of 15, with tt at every load, and holds row
eff_effective at every corner and load against the fair reference.

Within this topology the rows stay out of reach as follows. The 20 mA
and 30 mA rows at the slow corners need an off-time that the chain and
the Vp inverter cannot carry, and a wider Mp or stronger pull-up that
lengthens it loads the chain by as much (attempts 4 and 5, and the Mp of
2664 um). The 10 mA row at the fast corners needs an M1 that trips late
there and early at the slow corners, and M1's threshold moves the other
way with the corners whatever its type, length or partner. A delay in
M1's gate path from LX that spreads less over the corners than M1 itself
would widen the window at both ends, but it changes the topology and is
left to review. The rows stay pending with these figures.


4  Efficiency and the reference buffer
======================================

ref_clock gives the island's rising edge (59.5 ps from 20 % to 70 % at
tt, against 54 ps to 60 ps) and the stage's own fall (117 ps against
LX's 116 ps at tt and 20 mA), with the least Pin2 among output stages
that do (doc/sizing.rst, section 6). It draws 14.7 mW at tt, 1.85 times
its floor of 7.9 mW, and 10.9 mW to 18.6 mW over the corners, against
19.5 mW to 35.6 mW for the first reference. The stage's effective
efficiency is 56.7 % to 75.0 % at every corner and load, least at ff_hot
and 30 mA, so Pin1 - Pin2 is positive everywhere and no run is void. The
efficiency against the floor, which credits the converter only with
Cclk's own charge, is 32.7 % to 52.9 %. It gates nothing.

Row eff_effective on the converter will also pay for the PWM generator,
which the stage bench leaves out. At ff_hot and 30 mA every milliwatt of
PWM power costs about 1.8 points, so the stage's 6.7 points of margin
there leave room for about 4 mW.

At ff_hot and 10 mA the duty that holds 0.6 V is 26.4 %, a PWM pulse of
264 ps, close to the chain's least on pulse of 260 ps at that corner, so
the stretch there is negative (finding 7.7).


5  Dead-time faults
===================

The dead-time fault (tests/faults/dead_time.patch) gates M1 from Vdr in
the schematic and in the layout script. It points at row
stage_vclk_at_mn_on_tt, which holds without it, and is caught there:
under the fault LX at Mn on reads 822 mV, 458 mV and 1200 mV (no
turn-on) at tt with 10, 20 and 30 mA, against 143 mV, -10 mV and -97 mV.

The shoot-through fault is not caught, as finding 6 of the design review
expects. With M1 gated from Vdr, M1 conducts only once Vp is a threshold
above Vdr, so Vn rises after Mp is off, and when Vdr rises again M2
discharges Vn while Vp is still falling. The overlap window of Vp below
VIN - 0.3 V and Vn above 0.3 V then carries no current, and the gated
charge is 0 fC at every corner under the fault, as without it. The miss
stays in signoff/pending under ``buck:faults:stage_dead_time_shoot``.


6  Tests and run times
======================

tests/figures.test holds the include to synthetic waveforms with known
answers: a 40 % pulse, a ripple of known amplitude, overlapping and
separate current pulses inside and outside the gate window, crossings in
both orders, a Vn that never crosses 0.45 V, Pin1 - Pin2 not positive,
each worst in the first and in the last period, each threshold just past
its limit, missing probes, an LX that sags during the on-time and
undershoots below 0 V, edges of LX and of the reference slow in the first
or in the last period, an LX or a reference output that misses a
crossing, and a floor current of known charge. tests/stage_bench.test
runs the bench at tt and 20 mA and holds the efficiencies to the printed
powers, Mp's on-time and off-time, the ripple and Pin2 to the study, and
pin2_floor_mw to the charge of the capacitance bench. It also moves the
Vn probe onto VSS, as the moved VN label of ``draw:switch_core:vn_label``
would, and the bench then reads VIN with five missed periods while Vout
and the off-time stand. tests/state.test holds the off-time sum of
section 3 to the plan's own figures at ss_hot and 30 mA (614 ps on,
128 ps fall, 386 ps off).

One stage run at ss_cold and 20 mA took 8.7 s on one core through
``signoff sim -j 1``, against a budget of 60 s. A whole ``signoff run``
took 60 s on 8 cores, of which the 15 stage runs and the 8 stage runs of the faults
are most.
