..
   ------------------------------------------------------------------------
   converter.rst   Whole converter on the schematic
   ------------------------------------------------------------------------

=================================
Clock-tree buck converter (whole)
=================================

1  Design
=========

buck is the whole converter without its inductor: the PWM generator
(doc/pwm.rst) drives the power stage (doc/stage.rst), whose switch node LX
carries cclk_array, and VOUT carries cf_array. The filter inductor and the
load sit outside the block between LX and VOUT. The cell is an xschem
schematic (schem/buck.sch) with no layout yet, so signoff holds every row
of the converter on the schematic as the item ROW/schematic.

.. list-table:: Ports of buck
   :header-rows: 1

   * - Port
     - Description
   * - VIN
     - source and n-well of Mp
   * - VDD
     - PWM generator, taper chain, Vp inverter, M1, M2, VDD pin of cclk_array
   * - VSS
     - substrate, drivers, PWM generator, capacitor arrays
   * - PGND
     - sources of Mn only
   * - CLK
     - 1 GHz clock, 50 % duty
   * - VCTRL
     - duty control, 0 V to VDD
   * - LX
     - switch node and clock net, to the inductor
   * - VOUT
     - island rail, far end of the inductor

Vp and Vn are reached by the benches as xstage.xcore.vp and
xstage.xcore.vn inside the buck instance. The PWM output is the net PWM
of the top cell.


2  Benches
==========

2.1  Converter bench
--------------------

benches/converter.sp runs buck with the filter inductor model, an ideal
load of iload (10, 20 or 30 mA) and ref_clock from the same clock for
Pin2. A behavioural integrator in the bench drives VCTRL, moving it at
5e7 V/s for each volt of error between VOUT and 0.6 V, and clamps it to
the rails. The run lasts 25 ns at a step of 1 ps from a stored state, and
benches/lib/figures.inc, the measurement include of the stage bench,
reads the figures over the last five periods. Pin1 is the power into VIN
and VDD of buck, so it pays for the PWM generator. The bench also prints
the mean currents of VIN, VDD and the reference (iin_ma, idd_ma,
iref_ma) and Vctrl (vctrl_v). A run never voids itself for drift. It
prints drift_mv, and row settled fails on it.

The circuit part of the deck is benches/lib/converter_circuit.inc, shared
with the open-loop and recovery decks, and its control part is
benches/lib/converter_run.inc, shared with the recovery deck.

2.2  Stored state
-----------------

The operating point at t = 0 holds the PWM generator as if the clock had
been low forever. Its lines then need three periods to reach their steady
pulses, and the taper chain delays the PWM edge by about 0.8 ns, longer
than either PWM pulse. In an early run of the recovery deck at tt and
30 mA, started from an operating point alone and with its waveforms
written out, Mp stayed on for the first 3 ns and Vout rose by about
150 mV.

The stored state therefore holds, for each corner and load, Vctrl, the
inductor current, Vout, and the voltage of every node of the PWM
generator and of the driver path up to Vp and Vn. Each is set with .ic
at t = 0 and sampled one period before the end of a run, at the same
phase of the clock. benches/lib/pwm_state.tcl reads the generator's
nodes from the built netlist of buck, so the list follows the circuit,
and writes benches/lib/state_ic.inc and benches/lib/state_probe.inc. The
inductor current is set through LX's start voltage, because the inductor
is a short at the operating point, so LX starts at v0 + 5 i0 and not at
its sampled level.

``make converter-state`` writes benches/converter_state.inc and
benches/openloop_state.inc with benches/lib/state.tcl: two settle rounds
of 120 ns for the converter and two of 60 ns for each end of the open
loop, each from the committed states. A state whose node list is older
than the netlist's is carried over to the new list first, with the new
nodes at the PWM bench's levels. The states of the commit that holds
this document came from the states of the generator before its rebuild
on the bias loop, carried over in that way, through ``make
converter-state`` and two more settle rounds of the converter (``tclsh
benches/lib/state.tcl signoff/buck.toml benches/converter_state.inc
build/state/converter -bench converter -mode settle -rounds 2 -jobs 8``),
15 and 9 minutes on 8 cores. The last round left every converter case
within 1 mV of drift but ss_cold at 30 mA (7.4 mV) and ss_hot at 30 mA,
whose run in that round was void (an LX edge that a measure needs was
missing) and which keeps the state of the round before (8.0 mV).

2.3  Open-loop bench
--------------------

benches/openloop.sp runs the converter twice at 20 mA without the
integrator, with VCTRL at 0 V and at VIN, each from its own stored state.
Each run prints its mean Vout, drift and the place of LX's rising edge
against the clock, by benches/lib/openloop_figures.inc. The edge is
LX's first rising pass through VIN/2 in a frame of one period centred on
the clock's rise, timed from the clock's rise through VDD/2, and averaged
over the last five periods. The deck then prints vout_min_v, vout_max_v,
the larger drift as drift_mv, and lx_edge_shift_ps, the shift of the edge
between the two ends taken modulo the period. A frame without an LX or
clock crossing is counted in lx_missed_periods_low or _high and leaves
the shift unprinted.

Row lx_edge_shift of the project's own holds the shift within 10 ps
(finding 2 of the design review), under the locked pending key
buck:spec:lx_edge*.

2.4  Recovery bench
-------------------

benches/recovery.sp is the converter bench at 30 mA with a bench switch
(1 ohm on) from Vn to VSS, closed for the first 3 ns and then opened. The
stored Vn is set to 0 V, as the switch holds it. While the switch is
closed Mn stays off and LX freewheels through Mn's drain junction, so the
converter enters its operating point from the diode mode. The bench
prints the converter figures over the last five periods, Vn's peak and
LX's least voltage during the hold, and fails where Vn rose above 0.3 V
during the hold. Rows recovery_vout (0.595 V to 0.605 V) and
recovery_vclk_at_mn_on (at most 150 mV, as printed) of the project's own
hold it at every corner under the locked pending key buck:spec:recovery*.


3  Results
==========

The tables below are written by benches/lib/converter_sheet.tcl (``make
converter-tables``) from the converter, open-loop and recovery runs of
``signoff run signoff/buck.toml`` on the commit that holds this document.
The first holds the converter rows at each corner and load.

.. include:: converter/rows.rst

The second holds the supplies, edges and Mp's off-time of the same runs.
IDD is the mean current into VDD of buck.

.. include:: converter/power.rst

The open-loop runs at 20 mA are given below. "none" marks an edge that
was not found in the measured periods.

.. include:: converter/openloop.rst

The recovery runs at 30 mA are given below.

.. include:: converter/recovery.rst

Runs voided by an error:

.. include:: converter/voids.rst


4  Rows on the schematic
========================

Every row of the converter fails as a row, because buck has no layout,
and stays pending under its exact key. The schematic items are set out
below.

.. list-table:: Converter rows on the schematic
   :header-rows: 1
   :widths: 26 14 60

   * - Row
     - Item
     - Where it misses
   * - ripple
     - met
     - 1.16 % to 1.49 % at every corner
   * - eff_effective
     - met
     - 55.6 % to 71.1 % at every corner and load
   * - vclk_at_mn_on
     - missed
     - 1140 mV at ss_cold and ss_hot, where Mn does not turn on; 218 mV at
       ff_hot
   * - vclk_at_mn_on_10ma
     - missed
     - 224 mV at ff_cold and 404 mV at ff_hot
   * - vclk_at_mn_on_30ma
     - missed
     - 1140 mV at ss_cold and ss_hot
   * - vclk_at_mn_on_tt
     - met
     - 144 mV, -10 mV and -96 mV at 10, 20 and 30 mA
   * - shoot_through (all loads)
     - met
     - 0 % at every corner and load
   * - vout_low
     - met
     - 0.257 V at tt, 0.401 V at ff_cold and 0.385 V at ff_hot;
       -0.154 V at ss_cold and -0.186 V at ss_hot, where LX does not switch
   * - vout_high
     - met
     - 0.876 V to 1.073 V, with LX not switching (below)
   * - vout_high_tt
     - met
     - 1.030 V
   * - settled
     - missed
     - 28.4 mV at ss_cold and 6.7 mV at ss_hot with 30 mA; at most
       0.67 mV elsewhere
   * - settled_openloop
     - met
     - at most 0.13 mV
   * - settled_vout
     - missed
     - 0.537 V at ss_cold with 30 mA, 0.644 V at ff_hot with 10 mA
   * - lx_edge_shift
     - missed
     - no figure at any corner
   * - recovery_vout
     - missed
     - 0.537 V at ss_cold and 0.597 V at ss_hot
   * - recovery_vclk_at_mn_on
     - missed
     - 1140 mV at ss_cold and ss_hot

With the extracted switch_core in place of its schematic, row 3 fails at
tt with 10 mA and 30 mA, and with 30 mA Mn does not turn on.

The stretch rows print as follows. eff_raw reads 36.0 % at tt and 20 mA
against 45 %. lx_undershoot misses -400 mV only at ss_cold with 30 mA
(-436 mV).

The PWM generator now switches at every corner (doc/pwm.rst), and the
converter holds 0.6 V at every corner and load but ss_cold with 30 mA
and ff_hot with 10 mA. Four causes account for every miss.

* Mn does not turn on at ss_cold and ss_hot with 20 mA and 30 mA, as on
  the stage bench (doc/stage.rst, section 3), where Mp's off-time (225 ps
  and 168 ps at ss_cold, 290 ps and 173 ps at ss_hot) is shorter than
  the LX fall and M1's delay. LX freewheels through Mn's drain junction.
  At ss_cold with 30 mA Vctrl stands at 1.0 V and VOUT at 0.537 V still
  moves by 28 mV over the measured periods, and at ss_hot with 30 mA
  Vctrl stands at 1.126 V, near the top of its range.
* M1 trips early at the fast corners, as on the stage bench: 224 mV at
  ff_cold and 10 mA, 218 mV at ff_hot and 20 mA.
* The least duty of the PWM generator is 30.1 % at ff_hot, above the
  26.4 % that holds 0.6 V at 10 mA there on the stage bench. Vctrl rests
  at 0 V, VOUT sits at 0.644 V and M1 trips at 404 mV. At ff_cold the
  least duty (30.2 %) holds 0.603 V at Vctrl = 0, just inside
  settled_vout.
* LX does not switch at either end of the Vctrl range at some corners.
  At Vctrl = VIN the PWM low pulse (22 % to 33 % of the period) is
  shorter than the least off pulse that the taper chain carries (230 ps
  to 410 ps, doc/cells.rst), and LX's lowest level is 678 mV at ss_hot
  to 1130 mV at tt, so LX has no falling edge through VIN/2 at any
  corner (finding 41 of the design review). At Vctrl = 0 the PWM high
  pulse at ss_cold and ss_hot (250 ps and 245 ps) is shorter than the
  least on pulse (290 ps and 370 ps), Mp never turns on, and the load
  pulls VOUT below 0 V. vout_low and vout_high are met there only in
  figure, and row lx_edge_shift has no figure.

The recovery bench found no latch in the diode mode at tt, ff_cold and
ff_hot. During the hold LX falls to -448 mV, -640 mV and -472 mV, and
after the release Mn turns on at -95 mV, -3 mV and 84 mV, with VOUT at
0.6017 V, 0.6028 V and 0.6007 V. At ss_cold and ss_hot Mn does not turn
on after the release, as in the converter runs.


5  Faults
=========

The faults of the specification that need the converter bench are the
entries below of signoff/buck.toml. Each ran in ``signoff run`` on the
commit that holds this document.

.. list-table:: Converter faults
   :header-rows: 1
   :widths: 18 30 24 28

   * - Fault
     - Patch
     - Row
     - Result
   * - dead_time_zvs
     - tests/faults/dead_time.patch (M1 gated from Vdr)
     - vclk_at_mn_on_tt/schematic
     - caught
   * - dead_time_shoot
     - the same
     - shoot_through/schematic
     - not caught, listed miss
   * - mp_eighth
     - tests/faults/mp_eighth.patch (Mp 250 um in 40 fingers)
     - vout_high_tt/schematic
     - caught

dead_time_zvs points at vclk_at_mn_on_tt, a row of the project's own that
holds row 3 at tt at every load, because vclk_at_mn_on_10ma misses at the
fast corners without the fault (finding 29). mp_eighth points at
vout_high_tt, which holds row 6's high end at tt. The patch keeps Mp's
finger width on the layout grid, so its fingers go from 250 to 40.

dead_time_shoot is not caught. shoot_through/schematic now passes at
every corner without the fault, and it reads 0 % under the fault as well,
at every corner of the fault run. On the stage bench the same patch moved
no charge into the gated window at any corner (doc/stage.rst, section 5),
as finding 6 expects. The miss stays in signoff/pending under
buck:faults:dead_time_shoot.


6  Attempts
===========

The attempts below were made on the PWM generator before its rebuild on
the bias loop, when every converter row whose schematic item missed did
so at ss_cold and ss_hot, where that generator gave no pulse, or through
its least duty at the fast corners. The rebuild (doc/pwm.rst, section 5)
replaced that generator. Attempts 1 to 3 changed the PWM
generator's sizes in a copy of the project and ran the open-loop bench at
every corner with 40 ns, and the converter bench at 10 mA at tt, ff_cold
and ff_hot with 60 ns, from the stored states of that change. The first
line of the table is the design of that change in the same runs.
Attempts 4 and 5 changed the delay lines and ran the PWM bench alone.

.. list-table:: Attempts on the converter rows (open loop at 20 mA, converter at 10 mA)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Design
     - Vout min, max at tt (V)
     - ss_cold, ss_hot
     - Vout min, max at ff_cold (V)
     - Vout min, max at ff_hot (V)
     - Vout at 10 mA, ff_cold (V)
     - Vout at 10 mA, ff_hot (V)
   * - That change
     - 0.255, 0.969
     - no pulse
     - 0.450, 1.077
     - 0.596, 1.087
     - 0.654
     - 0.941
   * - 1: reference resistor 90 um to 110 um long
     - no pulse
     - no pulse
     - 0.421, 1.087
     - 0.584, 1.086
     - 0.624
     - 0.929
   * - 2: reference resistor 70 um long
     - 0.346, 1.030
     - no pulse
     - 0.483, 1.063
     - 0.611, 1.089
     - 0.688
     - 0.957
   * - 3: rise-delay pull-up 8 um to 16 um
     - no pulse
     - no pulse
     - 0.298, 0.740
     - 0.383, 0.874
     - 0.520
     - 0.675

1. A longer reference resistor lowers the mirror current, so the ramps
   slow and both windows widen. The least duty at the fast corners falls
   (vout_low at ff_cold reads 0.421 V), but tt then gives no pulse (both
   ends read -0.155 V), as the slow corners do.
2. A shorter resistor speeds the ramps. The slow corners still give no
   pulse, so a faster ramp alone does not revive them, and the least duty
   at the fast corners rises.
3. A rise-delay pull-up of twice the width. At ff_cold and ff_hot the
   duty range moves down: vout_low reads 0.298 V and 0.383 V, the 10 mA
   runs read 0.520 V and 0.675 V after 60 ns with Vctrl at 0.10 V and
   0 V, and LX has a rising edge at both ends (shifts of 5.1 ps and
   19.9 ps). tt then gives no pulse, and the slow corners still give
   none.

4. Each delay line with its stages in the other order: the rise-delay
   stage on the clock, whose ramp then resets in the clock's 500 ps low
   half, and the stretch stage after it. This attempt ran the PWM bench
   alone at every corner, in a copy. With today's sizes line B stopped
   rising above the 10th to 16th point of the sweep, because its rise
   delay must now end inside the clock's high half. With the stretch
   devices at 9 um and 7.5 um and the standing currents of both lines
   raised (hold pfets of 48 um and 8 um), every corner gave a figure for
   the first time, but the duty spanned only 38.1 % to 48.4 % at tt and
   32.1 % to 49.5 % at ss_cold, so duty_high missed at every corner. Line
   B's delay at Vctrl = VDD spread from 266 ps at ff_hot to 452 ps at
   ss_cold, so a span of 320 ps above line A inside the clock's high half
   is out of reach at one corner or the other.

5. The stretch ramp discharged through a high_po resistor in place of the
   starved native device, so that its slope is an RC of smaller corner
   spread, again on the PWM bench alone in a copy, over 15 sizings of the
   resistor, the detector and the stretch pull-up. The ramp itself fell
   from 0.9 VDD to 0.5 VDD in 183 ps to 258 ps at every corner, but it
   started 145 ps to 215 ps after the clock's fall, and the detector at
   ss_cold took 205 ps from its input to its output against 98 ps at tt.
   The best spread of line A's low time over the corners was 110 ps, at a
   window of 55 % to 57 %. A longer resistor for a wider window brought
   back the failure at ss_cold, and no sizing gave a figure at all five
   corners with window A above 67 %.

None of the five holds a whole row, because each leaves a corner without
a pulse or without the duty range. A PWM generator that works at all five corners needs a change
to its delay lines that doc/pwm.rst (section 5) leaves open, and the rows
stay pending with the figures of section 4.


7  Checks against the study and hand figures
============================================

tests/converter_bench.test runs the converter bench at tt with 20 mA and
10 mA and the PWM bench at tt through ``signoff sim``, and holds the
following.

* eff_effective_pct, pin1_mw and pin2_mw agree within 0.5 % with a hand
  calculation from the bench's own mean currents at 1.2 V. An efficiency
  of half the figure, or one that leaves Pin2 out, falls outside.
* Pin1 lies within 15 % of the sizing study's Pin1 at tt and 20 mA plus
  the PWM generator's power from the PWM run of the same test (0.506 mW):
  33.4 mW against 31.5 mW in the run of the commit that holds this
  document. Pin2 lies within 20 % of the study's: 14.6 mW against
  13.4 mW.
* The duty at the bench's Vctrl lies within 2 points of the PWM bench's
  sweep at that Vctrl, at 20 mA (52.7 % at 0.790 V) and at 10 mA (36.1 %
  at 0.389 V). At 10 mA the off-time read as the duty falls outside, so a
  swapped sense shows.

tests/openloop.test holds the open-loop include and the tail of the
open-loop deck on synthetic waveforms, and tests/pwm_state.test holds the
node list to the buck netlist and the committed includes to their
generator.


8  Run times and budget
=======================

One converter run on one core through ``signoff sim`` took 30.2 s at tt,
one recovery run 30.4 s at tt and one open-loop run (both ends) 48.3 s at
ss_cold, against a budget of 60 s, with nothing else running. The whole
``signoff run signoff/buck.toml`` of the commit that holds this document
took 8 min 2 s on 8 cores and 50.2 core-minutes of user time, which
implies about 25 minutes on 2 cores if the runs share both cores as they
share eight.
