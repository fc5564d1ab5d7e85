..
   ------------------------------------------------------------------------
   cells.rst   Capacitor arrays, taper chain and reference buffer
   ------------------------------------------------------------------------

=====================================
Capacitor arrays, chain and reference
=====================================

These cells carry the power stage and its benches. cclk_array stands for
the clock pins of the island, cf_array is the output filter capacitor,
taper_chain takes the PWM output to Vdr of the switch core, and ref_clock
is the island's clock buffer without the converter, whose supply power is
Pin2. Each cell is an xschem schematic under schem/, sized from
design/sizes.tcl, and is listed in signoff/buck.toml with no layout yet,
so signoff holds its rows on the schematic. Every transistor is drawn as
its fingers (nf = 1 and m fingers), each with its share of the drain and
source junctions, because the kit's models keep one set of 50 ohm body
resistors per instance whatever its nf (finding 7.1 of the design
review).

The tables below are written by ``make characterise``, which runs
``signoff sim`` on the schematics (benches/caps.sp, benches/chain.sp and
benches/ref.sp) and benches/lib/datasheet.tcl, from the sources of the
commit that holds this document. ``signoff run`` runs the capacitance
bench for rows cclk_charge and cf_capacitance, which gate CI on the
schematic. The reference's rows are held on the stage bench
(doc/stage.rst), and the reference and chain benches have no row. On the extracted switch_core one run of it
took over 10 minutes, against about 25 s on the schematic, so it runs
only in ``make characterise``.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports
     - Devices
   * - cclk_array
     - LX VDD VSS
     - nfet_01v8_lvt 2400/0.15 with source and drain on VSS, pfet_01v8
       2400/0.15 with source and drain on VDD, gates on LX
   * - cf_array
     - VOUT VSS
     - pfet_01v8 17875/4 in accumulation, gate on VOUT, source, drain and
       n-well on VSS
   * - taper_chain
     - VDD VSS IN OUT
     - six inverters, nfet_01v8_lvt L 0.15 um and pfet_01v8_lvt L 0.35 um
   * - ref_clock
     - VDD VSS CLK OUT
     - five chain inverters, an output inverter of nfet_01v8_lvt 160 um
       and pfet_01v8 2095 um at 0.15 um, and its own cclk_array on OUT


1  Capacitor arrays
===================

Cclk is built like the input of a row of clock pins: equal widths of
nfet_01v8_lvt and pfet_01v8 at the shortest length, each charged through
its source and drain. The sizing study sets the width from the gate charge
per um of each device at tt (1.42 fC/um and 1.10 fC/um from 0 V to
1.2 V), which gives 2385 um and rounds to 480 fingers of 5 um. Cf is
pfet_01v8 with a gate length of 4 um, so that the overlap is a small part
of its capacitance. The n-type surface accumulates for any positive VOUT,
so the capacitance rises only from 520 pF to 553 pF between 0.45 V and
0.70 V at tt.

The capacitance bench ramps LX from 0 V to VDD in 2 ns and integrates the
current drawn, and takes the small-signal capacitance of Cf at 1 MHz at
the bias of row cf_capacitance (0.45 V, 0.60 V and 0.70 V). The hand
figures use Cox from the oxide thickness of the kit's models (8.33 fF/um2
for nfet_01v8_lvt, 8.16 fF/um2 for pfet_01v8) and their overlap
capacitance. For Cclk the channel of each half is counted at Cox from its
threshold at tt (0.50 V and 0.65 V in doc/sizing/devices.rst) to 1.2 V.
Cf is counted at Cox over its whole area, so the bench reads 6 % to 12 %
lower where the accumulation layer adds its own capacitance in series.

.. include:: cells/arrays.rst

Both rows hold on the schematic. 500 pF at 0.45 V takes 71,500 um2 of gate,
more than the 60,000 um2 that the plan estimated at Cox, against an area
budget of 75,000 um2 for the whole array with its taps (finding 6.4 of the
design review).


2  Taper chain
==============

The chain has six inverters with a fanout of 2.27, from a first stage of
1.26 um and 4.40 um to a last stage of 75.5 um and 264 um, which drives
the Vp inverter and M2 of the switch core. The sizing study chose the
fanout limit of 3 over 2 for this stage (doc/sizing.rst, section 4). The pull-ups are pfet_01v8_lvt
at 0.35 um with a P:N ratio of 3.5. The chain does not invert, so a high
PWM output turns Mp on.

The chain bench drives the chain from an ideal source with 60 ps edges
into the switch core, with LX held at VIN so that Mp carries no current.
Mp's gate therefore carries no charge from an LX swing, which the stage
bench will add. The input is a train of low pulses from 100 ps to 690 ps
in steps of 10 ps, each in its own 2.5 ns slot, then a train of high
pulses. The least off pulse is the least low input pulse from which every
wider one takes Vp to 90 % of VDD, and the least on pulse the same for
Vp falling to 10 %. Delays are taken at VDD/2 and edges from 10 % to 90 %,
on the widest low pulse. All times are in ps.

.. include:: cells/chain.rst

The least off pulse is 310 ps at tt and 350 ps to 410 ps at the slow
corners, 10 ps to 20 ps more than the eight-stage chain of fanout 1.89
that the study chose before. Most of it is spent in the Vp inverter,
whose 10-90 % rise on Mp's gate is 178 ps to 254 ps. The sizing study takes these pulses as the
floor on the off-time (doc/sizing.rst). At ss_cold and ss_hot they are
longer than the diode-mode off-time at 20 mA and 30 mA, so Vp does not
reach its rail in those cases (finding 6.1).

Rise and fall delays differ by 9 ps at tt and by up to 27 ps at ff_hot,
so they do not match within the 10 ps that section 4.2 of the plan asks
for at the hot corners. The fall is the slower one at every corner.

The attempts below were made on the chain bench with the chain's netlist
edited in scratch runs, which the project does not keep. They ran before
the schematics were drawn as fingers with junction areas (finding 7.1 of
the design review), which added 10 ps to 20 ps to every least pulse, so
attempt 2 reads 10 ps to 20 ps below the table above. The Vp inverter
is the sizing study's choice except in attempt 4. Attempt 2 was taken
then. The study now chooses the fanout limit itself and has taken a
chain close to attempt 1.

.. list-table:: Chain attempts, least off pulse (ps)
   :header-rows: 1

   * - Attempt
     - Chain
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Skew, worst (ps)
   * - 1
     - 6 stages, fanout 2.33, ratio 3.5
     - 300
     - 350
     - 410
     - 320
     - 25 at ff_hot
   * - 2
     - 8 stages, fanout 1.89, ratio 3.5
     - 280
     - 320
     - 380
     - 290
     - 18 at ff_hot
   * - 3
     - 6 stages, fanout 2.33, pull-ups of pfet_01v8_lvt and pfet_01v8 at
       half width each
     - n/a
     - 400
     - 370
     - 280
     - 22 at ss_cold
   * - 4
     - 8 stages, fanout 2.08, Vp inverter of 1500 um and 375 um
     - n/a
     - 290
     - 340
     - 260
     - 17 at ff_hot
   * - 5
     - 8 stages, fanout 1.89, ratio 4.0
     - 270
     - 320
     - 370
     - 290
     - 19 at ff_hot
   * - 6
     - 8 stages, fanout 1.89, ratio 3.0
     - 280
     - 330
     - 390
     - 300
     - 23 at ff_hot

A lower fanout gains 20 ps to 30 ps at every corner. Paired pull-ups
balance the hot corners but lose 50 ps at ss_cold. A strong Vp inverter
gains a further 30 ps to 40 ps, at the cost of 2.5 times the gate charge
of the inverter, which row eff_effective pays at 10 mA, and it is the
sizing study's choice to make. No chain within section 4.2 of the plan
carries an off pulse shorter than about 340 ps at ss_hot.


3  Reference clock buffer
=========================

ref_clock is the island's clock buffer without the converter. It runs from
the same 1 GHz clock as the converter, with 50 ps edges, and drives its
own cclk_array. Its topology is fixed: a taper of five inverters at a
fanout of 2.92 with pfet_01v8_lvt pull-ups at 0.35 um, and an output
inverter of nfet_01v8_lvt 160 um and pfet_01v8 2095 um, both at 0.15 um.
The output widths are the sizing study's: the least Pin2 among output
stages whose rise at tt lies within 54 ps to 60 ps and whose fall at tt is
within 5 % of the stage's LX fall (doc/sizing.rst, section 6). Edges are
timed from 20 % to 70 % of VDD. The bench measures the edges of the last
five of 8 periods and the mean power from VDD over them, and the least
swing of the chain's stages, as a share of VDD, over the same periods.

.. include:: cells/ref.rst

Every stage swings to within 3 % of both rails at every corner, so the
buffer carries the clock at ss_cold and ss_hot as the island needs it.
Pin2 at tt is 14.7 mW on this bench, about twice the 7.2 mW of Cclk
itself. Pin2 over its floor (the charge of its own cclk_array times VDD
and f), row eff_effective and the efficiency against the floor are given
at every corner and load with the stage bench, which measures the floor
(doc/stage.rst, section 2). tests/cells.test holds Pin2 at tt within 20 % of the sizing
model, which counts Cclk as 5 pF.


4  Tests
========

tests/cells.test runs the three benches at tt through ``signoff sim`` and
compares one figure of each kind with a second source.

.. list-table:: Second sources
   :header-rows: 1

   * - Figure
     - Second source
     - Tolerance
   * - Cclk charge, Cf at 0.6 V
     - Hand figures of section 1
     - 15 %
   * - Least off pulse
     - A second deck with two lone low pulses, the least and 10 ps less,
       measured with ngspice's own max
     - 10 ps
   * - Chain delays, Vp rise
     - The same deck on a lone pulse of 690 ps, measured with ngspice's
       trig and targ
     - 2 ps
   * - Pin2
     - Sizing model (loss::reference_power)
     - 20 %

tests/edges.test holds benches/lib/edges.tcl on synthetic waveforms with
known answers.
