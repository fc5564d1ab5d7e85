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
share of the junction areas (finding 7.1 of the design review).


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
the error of Vout over the measured periods. The operating point at t = 0
cannot hold the chain's 0.5 ns to 1 ns of PWM history, so the first
periods kick Vout by up to 60 mV, and in the diode mode the stage's output
resistance (about 30 ohm at tt and 20 mA) lets that decay over tens of
ns. Without the start rounds the drift over the measured periods was
2.4 mV to 7.5 mV at every corner (finding 7.3). The stored state of the
commit that holds this document came from two settle rounds and eight
start rounds.

The figures are computed by benches/lib/figures.inc, an ngspice include
that the converter bench will share. Their definitions are those of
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
   * - start_vout, state_d0, state_i0_ma, state_v0
     - Vout over periods 3 to 5, and the duty, inductor current and Vout
       at the last five period starts, for ``make state``

A period without a Vn crossing counts as VIN for vclk_at_mn_on_mv. Where
Pin1 - Pin2 is not positive the bench prints an error line in place of the
efficiencies, and signoff voids the run.


2  Results
==========

The tables below are written by benches/lib/stage_sheet.tcl (``make
stage-tables``) from the stage runs of ``signoff run signoff/buck.toml``
on the commit that holds this document. Stage rows and their limits are
in signoff/buck.toml: stage_vout 0.595 V to 0.605 V, stage_settled at
most 2 mV, stage_ripple at most 5 %, stage_vclk_at_mn_on at most 150 mV,
stage_shoot_through at most 2 % and stage_eff_effective at least 50 %.
LX at Mn on reads VIN in mV where Mn never turned on. A void run prints
its other figures here for the record, but signoff judges none of them.

.. include:: stage/rows.rst

The second table holds the timing and supply figures beside the sizing
study's predictions (doc/sizing/operating.rst). The study's on-time is
Mp's, so the bench's duty is shown with the stretch added.

.. include:: stage/timing.rst

Runs voided by an error:

.. include:: stage/voids.rst

Vout, drift, ripple and shoot-through hold at every corner and load where
the run stands. Row stage_vclk_at_mn_on misses at tt (20 mA and 30 mA)
and at ss_cold and ss_hot at every load, where Mn never turns on. The runs
at ff_cold and ff_hot with 10 mA are void, because the stage draws less
than the reference buffer there.

Mp's on-time is within 6 points of the study's at every corner and load
except ff_hot and 10 mA (section 4), and the off-time is within 20 % of
the study's diode-mode off-time except there (+32 %) and at ss_cold and
30 mA (-25 %). Pin2 reads 13 % above the study at tt and 30 % above
it at ff_hot, where the study counts the buffer's chain without its
short-circuit current. The study predicted a turn-on at tt with 20 mA and
30 mA (-300 mV). Its deck drives an ideal 5 pF Cclk with Vout held by a
source, draws each switch as one instance with nf fingers and loads
sky130.lib.spice, so it does not see the drain junctions, the MOS load of
cclk_array, or the body resistors of finding 7.1.


3  Mn turn-on
=============

Mn must turn on inside Mp's off-time, which is 368 ps at tt and 20 mA
and 252 ps and 319 ps at ss_cold and ss_hot. At the slow corners the
chain and the Vp inverter need 340 ps and 390 ps before Vp reaches 90 %
of VDD (doc/cells.rst), so Vp does not reach its rail at 20 mA and 30 mA,
M1's source stays low and Vn peaks well below 0.45 V. At tt the off-time
is long enough for Vp, but M1 of pfet_01v8 40/0.15 trips only once LX is
about 0.1 V below 0 V and lifts Vn to about 0.4 V before Vp falls again.
LX then freewheels on Mn's drain junction at -0.38 V to -0.47 V.

Six attempts within the topology were run with design/sizes.tcl and the
schematic of switch_core edited in scratch copies of the tree. Each is one
settle round of 120 ns from the drawn design's stored state, so Vout sat
within 0.597 V to 0.601 V except where noted. The drawn design's figures
are those of section 2. The table gives LX at Mn on in mV, and none where
Mn never turned on.

.. list-table:: Attempts on row stage_vclk_at_mn_on (LX at Mn on, mV)
   :header-rows: 1

   * - Design
     - tt 10 / 20 / 30 mA
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Held
   * - Drawn: M1 pfet_01v8 40/0.15, Mp 2400, Vp pull-up 600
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
   * - 4: Mp 3200 (Vout 0.581 V at 10 mA at tt and the slow corners)
     - -119 / none / none
     - none / none / none
     - none / none / none
     - -106 / -295 / -390
     - 169 / -89 / -222
     - 6 of 15
   * - 5: Vp pull-up 1000 (Vout 0.618 V and 0.625 V at the slow corners and 10 mA)
     - -109 / none / none
     - none / none / none
     - none / none / none
     - -121 / -298 / -386
     - 112 / -97 / -205
     - 7 of 15
   * - 6: the study's choice with the M1 of attempt 2 (Vout 0.578 V and 0.586 V at the slow corners and 30 mA)
     - 53 / -109 / -167
     - -77 / none / none
     - 54 / none / none
     - 128 / -4 / -117
     - 278 / 101 / -40
     - 10 of 15

A wider Mp and a stronger Vp pull-up buy no turn-on. Mp of 3200 um
lengthens the off-time by about 25 ps at tt and 20 mA but loads the Vp
inverter, and the stronger pull-up loads the chain, so the gain is eaten
by slower edges. A stronger or lower-threshold M1 trips earlier and turns
Mn on at tt at every load and at the slow corners with 10 mA, but reads
+113 mV to +409 mV at the fast corners with 10 mA and 20 mA, which are
the plan's bounding cases. Attempt 2 holds the most cases, 10 of 15,
including tt.

Attempt 6 takes the M1 of attempt 2 into the sizing study, with the
study's stage deck drawn in fingers as the schematics are (finding 7.1).
The study then chooses Mp of 2000 um with the strong Vp inverter
(1288/320 um), a ten-stage chain and M1 of 64/0.35 um, which turns Mn on
in 12 of 15 cases in its model. The scratch copy for the attempt carried
sizes file and a ten-stage taper_chain schematic. On the
stage bench it held the row in 10 of 15 cases, as attempt 2 does, with
6 mW to 8 mW more Pin1, so its effective efficiency at 20 mA and 30 mA is
62 % to 79 %. Its Pin1 stays above Pin2 at 10 mA everywhere. No attempt turns Mn on at ss_cold or ss_hot with 20 mA or
30 mA, where the off-time of 146 ps to 319 ps is shorter than the chain's
least off pulse. These rows stay pending with their best figure. Neither
attempt 2 nor attempt 6 is drawn in this change, because design/sizes.tcl
is written by the study and attempt 6 moves Mp, its drivers, the chain and
the layout of switch_core (finding 7.8 of the design review).

The dead-time fault (tests/faults/dead_time.patch) gates M1 from Vdr in
the schematic and in the layout script. Under it LX at Mn on reads
+630 mV at ff_hot and 20 mA, against -109 mV without it, and +51 mV at
ff_cold against -302 mV. signoff cannot count this as a catch while the
row's schematic item fails without the fault at tt and the slow corners,
so ``buck:faults:stage_dead_time_zvs`` stays pending. The shoot-through
fault is not caught, as finding 6 of the design review expects. With M1
gated from Vdr, M1 conducts only once Vp is a threshold above Vdr. At
ff_hot and 20 mA Vn rises through 0.3 V when Vp is already at 1.17 V,
above VIN - 0.3 V. When Vdr rises again M2 discharges Vn while Vp is
still falling, and in the 10 ps in which Vp is below VIN - 0.3 V and Vn
is above 0.3 V, Mp does not conduct yet. The gated charge is 0 fC. The
ungated lesser of the VIN and PGND currents is 465 fC a period there, from
the junction and gate currents of Mp. At tt Vn peaks at 0.26 V under the
fault and never reaches 0.3 V.


4  Efficiency and the reference buffer
======================================

The stage's effective efficiency is 76 % to 166 % at 20 mA and 30 mA.
At 10 mA Pin1 - Pin2 is 0.4 mW at tt and 0.2 mW at ss_hot, and negative
at ff_cold (-0.8 mW) and ff_hot (-5.5 mW), so those two runs are void and
every 10 mA stage row has no figure there. Pin2 is 19.5 mW to 35.6 mW,
three to five times the 7.2 mW that Cclk alone takes, because the output
stage of ref_clock (400/1800 um at 0.35 um for the pull-up) carries more
gate than Cclk and its chain conducts through during the slow edges at the
fast corners. A leaner reference buffer would lower Pin2 and make row
eff_effective bind. That is a change to ref_clock and to the study's
reference, which needs a review of its own (finding 7.5).

At ff_hot and 10 mA the duty that holds 0.6 V is 23.7 %, a PWM pulse of
237 ps, close to the chain's least on pulse of 240 ps at that corner. Mp is
on for only 199 ps, the stretch is negative, and the off-time of 801 ps is
well above the study's 606 ps.


5  Tests and run times
======================

tests/figures.test holds the include to synthetic waveforms with known
answers (60 cases): a 40 % pulse, a ripple of known amplitude, overlapping
and separate current pulses inside and outside the gate window, crossings
in both orders, a Vn that never crosses 0.45 V, Pin1 - Pin2 not positive,
each worst in the first and in the last period, each threshold just past
its limit, and missing probes or a Vp that never switches. tests/
stage_bench.test runs the bench at tt and 20 mA and holds the
efficiencies to the printed powers, Mp's on-time within 8 points and the
off-time within 15 % of the study, the ripple within 30 % of the triangle
of the inductor current on 537 pF, and Pin2 and the raw efficiency within
20 % of the study. The shoot-through charge is held to hand values on the
synthetic pulses only, because the stage reads 0 fC at every corner. It
also moves the Vn probe onto VSS, as the moved VN label of
``draw:switch_core:vn_label`` would, and the bench then reads VIN with
five missed periods while Vout and the off-time stand.

One stage run at ss_cold and 20 mA took 13.6 s on one core through
``signoff sim -j 1`` (13.2 s of it in ngspice), against a budget of 60 s. A whole ``signoff run`` took 73 s on 8 cores, of which
the 15 stage runs and 10 fault runs are most.
