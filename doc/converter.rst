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
     - 1 GHz clock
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
phase of the clock. The node list is benches/lib/pwm_state.tcl, which
writes benches/lib/state_ic.inc and benches/lib/state_probe.inc. The
inductor current is set through LX's start voltage, because the inductor
is a short at the operating point, so LX starts at v0 + 5 i0 and not at
its sampled level.

``make converter-state`` writes benches/converter_state.inc and
benches/openloop_state.inc with benches/lib/state.tcl: two settle rounds
of 120 ns for the converter and two of 60 ns for each end of the open
loop, each from the committed states. The states of the commit that
holds this document came from a longer sequence of such rounds, the last
two of the converter after the driver nodes joined the state. A run from the stored state at tt and 20 mA starts at 0.604 V
over periods 3 to 5, and drifts by 0.41 mV over the measured periods. At
ss_cold and ss_hot the converter runs have no frame to sample, so their
stored converter states are tt's, with the node voltages scaled to the
supply.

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
     - missed
     - void at ss_cold and ss_hot; 1.34 % to 1.45 % elsewhere
   * - eff_effective
     - missed
     - void at ss_cold and ss_hot; 55.0 % to 87.2 % elsewhere
   * - vclk_at_mn_on
     - missed
     - void at ss_cold and ss_hot; 219 mV at ff_hot
   * - vclk_at_mn_on_10ma
     - missed
     - void at ss_cold and ss_hot; 236 mV at ff_cold, 566 mV at ff_hot
   * - vclk_at_mn_on_30ma
     - missed
     - void at ss_cold and ss_hot
   * - vclk_at_mn_on_tt
     - met
     - 147 mV, -9 mV and -97 mV at 10, 20 and 30 mA
   * - shoot_through (all loads)
     - missed
     - void at ss_cold and ss_hot; 0 % elsewhere
   * - vout_low
     - missed
     - 0.4504 V at ff_cold, 0.5962 V at ff_hot
   * - vout_high
     - missed
     - -0.154 V at ss_cold, -0.186 V at ss_hot
   * - vout_high_tt
     - met
     - 0.969 V
   * - settled
     - missed
     - void at ss_cold and ss_hot; at most 0.92 mV elsewhere
   * - settled_openloop
     - met
     - at most 0.25 mV
   * - settled_vout
     - missed
     - void at ss_cold and ss_hot; 0.6537 V at ff_cold and 10 mA,
       0.9424 V at ff_hot and 10 mA
   * - lx_edge_shift
     - missed
     - no figure at any corner
   * - recovery_vout
     - missed
     - void at ss_cold and ss_hot; 0.6055 V at ff_cold
   * - recovery_vclk_at_mn_on
     - missed
     - void at ss_cold and ss_hot

The stretch rows print as follows. eff_raw reads 35.8 % at tt and 20 mA
against 45 %. lx_undershoot holds -400 mV wherever the run has a figure,
with its least reading of -334 mV at tt and 30 mA.

Four causes account for every miss.

* The PWM generator gives no pulse at ss_cold and ss_hot. Both delay
  lines stay high, as doc/pwm.rst (section 5) and finding 10.3 of the
  design review describe, so the NAND output stays low and Mp stays off.
  Mn then holds LX near 0 V and the load pulls VOUT below 0 V (-0.154 V at
  ss_cold, -0.186 V at ss_hot). With no Vp crossing, the converter and
  recovery benches have no frame, and their runs are void.
* The least duty of the PWM generator is 33.8 % at ff_cold and 42.2 % at
  ff_hot, above the 29 % and 26 % that hold 0.6 V at 10 mA there (the
  stored states of the stage bench). Vctrl rests at 0 V and VOUT sits at
  0.654 V and 0.942 V. At ff_hot and 10 mA the inductor current is too
  small to pull LX down within the off-time, M1 trips at 566 mV, and LX
  never falls below 431 mV, so VOUT settles far above the duty's share of
  VIN. The same floor sets vout_low at ff_cold (0.4504 V against 0.45 V)
  and at ff_hot (0.5962 V).
* M1 trips early at the fast corners, as on the stage bench (doc/stage.rst,
  section 3): 219 mV at ff_hot and 20 mA, and 236 mV at ff_cold and
  10 mA.
* At Vctrl = VIN the PWM low pulse (29 % of the period at tt) is shorter
  than the least pulse that the taper chain carries (310 ps at tt, in the
  sizing study). Vp rises only to 0.86 V at tt, in a rerun of the
  open-loop deck with its waveforms written out, and Mp turns off
  briefly.
  The open-loop bench prints LX's lowest level at that end as 675 mV at
  tt, 855 mV at ff_cold and 1118 mV at ff_hot, so LX has no rising edge
  through VIN/2 there and the island's clock would stop. Row
  lx_edge_shift has no figure, and rows vout_high and vout_high_tt are
  met only because Mp is nearly always on.

The recovery bench found no latch in the diode mode where the PWM
generator works. During the hold LX falls to -423 mV, -622 mV and -574 mV
at tt, ff_cold and ff_hot, and after the release Mn turns on at -97 mV,
-3 mV and 84 mV. At ff_cold VOUT is still settling at the end of the
run (0.6055 V, 1.65 mV of drift), so recovery_vout misses there by
0.5 mV.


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
vout_high_tt, which holds row 6's high end at tt, because vout_high
misses at ss_cold and ss_hot without the fault. The patch keeps Mp's
finger width on the layout grid, so its fingers go from 250 to 40.

dead_time_shoot is not caught. signoff reports that shoot_through fails
without the fault, at ss_cold and ss_hot, so there is no passing item to
fail. On the stage bench the same patch moved no charge into the gated
window at any corner (doc/stage.rst, section 5), as finding 6 expects.
The miss stays in signoff/pending under buck:faults:dead_time_shoot.


6  Attempts
===========

Every converter row whose schematic item misses does so at ss_cold and
ss_hot, where the PWM generator gives no pulse, or through the PWM's
least duty at the fast corners. Attempts 1 to 3 changed the PWM
generator's sizes in a copy of the project and ran the open-loop bench at
every corner with 40 ns, and the converter bench at 10 mA at tt, ff_cold
and ff_hot with 60 ns, from the stored states of this commit. The first
line of the table is the design of this commit in the same runs.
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
   * - This commit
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
  the PWM generator's 0.766 mW from the PWM bench (doc/pwm.rst, section
  4): 33.5 mW against 31.8 mW in the run of this commit. Pin2 lies within
  20 % of the study's: 14.6 mW against 13.4 mW.
* The duty at the bench's Vctrl lies within 2 points of the PWM bench's
  sweep at that Vctrl, at 20 mA (51.7 % at 0.581 V) and at 10 mA (35.3 %
  at 0.307 V). At 10 mA the off-time read as the duty falls outside, so a
  swapped sense shows.

tests/openloop.test holds the open-loop include and the tail of the
open-loop deck on synthetic waveforms, and tests/pwm_state.test holds the
node list to the buck netlist and the committed includes to their
generator.


8  Run times and budget
=======================

One converter run on one core through ``signoff sim`` took 30.2 s at tt
and 23.4 s at ss_cold, where the converter does not switch, against a
budget of 60 s. One open-loop run (both ends) took 55.6 s at ss_cold. The
whole ``signoff run signoff/buck.toml`` took 7 min 18 s on 8 cores and
43.0 core-minutes of user time, which implies about 22 minutes on 2
cores if the runs share both cores as they share eight.
