<!--
------------------------------------------------------------------------
README.md   ovata-tiles, SKY130 layout primitives and blocks
------------------------------------------------------------------------
-->

# ovata-tiles

ovata-tiles is a Tcl library of Magic layout primitives on SKY130 and the
blocks built from them. The first block is a 1 GHz clock-tree buck
converter for a 1.2 V near-threshold island. The last stage of the clock
buffer is the switch pair of the buck. When the clock falls, the charge on
the clock net is passed to the output filter instead of being dumped to
ground, and the low-side switch Mn turns on at zero voltage. The duty cycle,
and with it the island rail, is set by two delay lines and a NAND.

The method follows "A 3GHz Switching DC-DC Converter Using Clock-Tree
Charge-Recycling in 90nm CMOS with Integrated Output Filter" (the sections
on the three modes and on the PWM circuit).

## 1. Set-up

Two commands do all of the work on a fresh machine.

| Command     | Does                                                               |
|-------------|--------------------------------------------------------------------|
| `make`      | builds every netlist, layout and gm/ID table from source into build/, then runs `signoff run signoff/buck.toml` |
| `make test` | builds the same views and runs the unit tests, ending with "N passed, N failed" |

The sizing study is run apart with `make study`. It rewrites
design/sizes.tcl and the tables under doc/sizing/, which are committed
with their generators, and is not part of CI (section 5). `make
characterise` runs the cell benches on the schematics at every corner
through `signoff sim` and rewrites the tables under doc/cells/, which the
study reads for the chain's least pulses (section 5). `make state`
rewrites the stored start states of the stage bench
(benches/stage_state.inc), and `make stage-tables` rewrites the tables
under doc/stage/ from the last `signoff run`. `make converter-state`
rewrites the stored states of the converter and open-loop benches
(benches/converter_state.inc, benches/openloop_state.inc), `make
pwm-state` those of the PWM and 10 kohm source benches
(benches/pwm_state.inc, benches/pwm_source_state.inc), and `make
converter-tables` rewrites the tables under doc/converter/. All five are
committed with their generators and are not part of CI.

`.ci/run` installs the Debian packages that it needs (tcl, make, patch,
git), then runs `make test` and `make`, prints signoff/pending and fails
when sign-off fails. It passes with an empty HOME.

The tools below must be on PATH. They come with the machine and are not
installed by the project.

| Tool      | Used for                                          |
|-----------|---------------------------------------------------|
| signoff   | sign-off: DRC, LVS, extraction, benches, faults   |
| magic     | layout from the Tcl scripts, tests of the layout  |
| xschem    | schematic netlists                                |
| ngspice   | gm/ID tables, stage decks of the sizing study     |
| netgen, klayout | run by signoff                              |

PDK_ROOT must name the folder that holds sky130A.

## 2. Sign-off

The project is signed off by the command `signoff`, which the project needs
and does not contain. Its configuration is signoff/buck.toml, which includes
the locked specification table signoff/buck.limits.toml. Only a run whose
last line is SIGNOFF PASS is signed off. A figure not met yet, and every
cell, bench and fault not built yet, stands as a row in signoff/pending, so
the run ends SIGNOFF OPEN until that list is empty.

## 3. Contents

The tree is laid out as follows.

| Folder            | Contents                                                 |
|-------------------|----------------------------------------------------------|
| design/           | device sizes shared by the schematics and layouts        |
| sizing/           | gm/ID tables, loss model and sizing study (Tcl)          |
| schem/            | xschem schematics and symbols                            |
| layout/primitives | one Tcl proc a file, drawing into the Magic edit cell    |
| layout/lib        | drawing and routing helpers of the primitives and cells  |
| layout/cells      | one Magic Tcl script a cell                              |
| signoff/          | sign-off configuration, specification and pending list  |
| models/           | lumped model of the filter inductor                      |
| benches/          | ngspice decks (review/ holds decks of the design review) and the waveform measurements (lib/) |
| tests/            | tcltest files, test inputs (cases) and faults            |
| doc/              | design review, sizing report and cell datasheet          |

The cells built so far are listed below.

| Cell        | Schematic             | Layout                       | Ports                        |
|-------------|-----------------------|------------------------------|------------------------------|
| switch_core | schem/switch_core.sch | layout/cells/switch_core.tcl | VIN VDD VSS PGND VDR LX      |
| cclk_array  | schem/cclk_array.sch  | not yet                      | LX VDD VSS                   |
| cf_array    | schem/cf_array.sch    | not yet                      | VOUT VSS                     |
| taper_chain | schem/taper_chain.sch | not yet                      | VDD VSS IN OUT               |
| ref_clock   | schem/ref_clock.sch   | not yet                      | VDD VSS CLK OUT              |
| buck_stage  | schem/buck_stage.sch  | not yet                      | VIN VDD VSS PGND PWM LX      |
| pwm         | schem/pwm.sch         | not yet                      | VDD VSS CLK VCTRL PWM        |
| buck        | schem/buck.sch        | not yet                      | VIN VDD VSS PGND CLK VCTRL LX VOUT |

doc/cells.rst gives the figures of the capacitor arrays, the chain and the
reference buffer, from the benches benches/caps.sp, benches/chain.sp and
benches/ref.sp. doc/stage.rst gives those of buck_stage from the stage
bench benches/stage.sp, whose figures come from the ngspice include
benches/lib/figures.inc that the converter bench shares. ref_clock
is the island's clock buffer of fixed topology with the least power that
gives the island's rising edge and the stage's own fall, and it sets Pin2
of row eff_effective. On the schematic, Mn turns on at tt at every load.
With the extracted switch_core in its place, row 3 fails at tt with
10 mA, and Mn does not turn on at tt with 30 mA. On the schematic Mn
does not turn on at ss_cold and ss_hot with 20 mA and 30 mA, and the
early trip of M1 at the fast corners misses row vclk_at_mn_on at 10 mA
there, so those stage rows stay in signoff/pending (doc/stage.rst).

pwm holds the bias loop (pwm_bias), the stretch (pwm_stretch), the delay
lines delay_fixed and delay_vctrl and the output NAND (pwm_nand). Every
delay that sets the duty is a ramp on one bias voltage, which a charge
pump gated by line A locks so that A is high for about three quarters of
the period. Vctrl enters line B as charge. The schematics are written by
scripts/pwm_schematics.tcl from device lists, with sizes read from
design/sizes.tcl. The PWM bench (benches/pwm.sp) sweeps Vctrl over 25
points from a stored state that holds every node of pwm and of its
taper-chain load, and benches/lib/pwm.tcl reads the duty, the edges of
both lines and the loop voltage VB from it. The node lists of that state
and of the converter's are read from the built netlists by
benches/lib/pwm_state.tcl. The lock bench (benches/pwm_lock.sp) runs the
same sweep after 40 ns of lock from VB at VDD, which the fault
pump_bias_open fails, and the source bench (benches/pwm_source.sp) drives
Vctrl through 10 kohm at tt. Every PWM row is met on the schematic at
every corner and in 40 of 40 samples at tt (doc/pwm.rst), but under
mismatch at ss_cold and ss_hot row 5 fails. The PWM rows stay in
signoff/pending.

buck joins pwm, buck_stage, cclk_array and cf_array. doc/converter.rst
gives its figures from three benches. The converter bench
(benches/converter.sp) holds VOUT at 0.6 V with an integrator on VCTRL,
the open-loop bench (benches/openloop.sp) runs VCTRL at 0 V and at VIN,
and the recovery bench (benches/recovery.sp) holds Vn low for 3 ns and
releases it. Each starts from a stored state that holds every node of
the PWM generator and the driver path. The converter holds 0.6 V at every
corner and load but ss_cold with 30 mA and ff_hot with 10 mA. Mn does
not turn on at ss_cold and ss_hot with 20 mA and 30 mA, M1 trips early at
the fast corners, and at Vctrl = VIN LX does not fall to VIN/2 at any
corner, so those rows stay in signoff/pending (doc/converter.rst,
section 4).

## 4. Primitives

Each primitive takes -name value options, rejects values outside the kit's
rules with an error, and draws into the current edit cell.

| Primitive    | Options                                                              | Returns                    |
|--------------|----------------------------------------------------------------------|----------------------------|
| power_switch | -device -w -l -finger_w -rows -strap -source -drain -gate -cell -at  | bbox, pins, strap bands    |
| guard_ring   | -box -type (p+ or n+) -width -pitch -net                             | outer box, sides, contacts |

power_switch draws the fingers with Magic's sky130 device generator in a
subcell named by -cell, straps sources and drains on met2 to a bus at
either side, and joins the gates on met1 to a landing strip below the
first row.

## 5. Sizing study

The device sizes in design/sizes.tcl are written by the sizing study,
which doc/sizing.rst reports. `make` builds gm/ID tables of every device
type at the five corners of the specification (sizing/gmid.tcl).
`make -j5 study` sweeps Mp, its drivers and the taper chain's fanout
through a model of one switching period (sizing/model.tcl,
sizing/loss.tcl), then chooses among the model's best designs, each with
six M1 options, row by row in transient runs of the stage deck of
sizing/stage.tcl at every corner and load (sizing/rows.tcl). The deck
loads the models that signoff loads and draws every device as its
fingers. The study then runs the attempts that it does not choose among
on the chosen stage (sizing/frontier.tcl) and sizes the reference clock
buffer (sizing/reference.tcl). The least off pulse of the taper chain at
each corner comes from the chain bench through doc/cells/pulses.tcl, so
after a change to the chain or the Vp inverter `make characterise` runs
first. The study's choices that are not computed are in sizing/inputs.tcl.
Among them are the PWM generator's sizes, which `tclsh sizing/pwm.tcl
design/sizes.tcl` writes into design/sizes.tcl without touching any other
line.

The study left the rows below expected to miss. They are held by
signoff/pending and by doc/stage.rst.

| Row                          | Case                                          |
|------------------------------|-----------------------------------------------|
| vclk_at_mn_on_10ma           | early M1 trip at ff_cold and ff_hot           |
| vclk_at_mn_on, _30ma         | no Mn turn-on at ss_cold and ss_hot           |
| shoot_through at ss corners  | off pulse shorter than the chain carries at 20 mA and 30 mA |
| eff_raw (stretch)            | 36.6 % at tt and 20 mA in the study's transient run |

The converter bench adds the PWM generator's least duty at ff_hot and
LX's missing edges at the ends of the Vctrl range to these
(doc/converter.rst, section 4).

## 6. Figures

The times below are wall times of single runs on an 8-core machine, with
switch_core laid out, seven cells on the schematic only (cclk_array,
cf_array, taper_chain, ref_clock, buck_stage, pwm, buck), 15 stage runs,
45 PWM runs (five corners and 40 samples at tt), 5 lock runs, 1 source
run, 15 converter runs, 5 open-loop and 5 recovery runs, the faults
mn_straps_open, stage_dead_time_zvs, stage_dead_time_shoot,
dead_time_zvs, dead_time_shoot, mp_eighth and pump_bias_open, and the
gm/ID tables of the five corners. Each issue that adds a bench or a cell
runs them again. A single run's time is that of `signoff sim` on the
schematic, with nothing else running.

| Run                                         | Time     |
|---------------------------------------------|----------|
| `make` in a built tree (signoff run)        | 482 s    |
| one stage run at ss_cold, one core          | 8.7 s    |
| one PWM sample at ss_cold, one core         | 30.7 s   |
| one lock run at ss_cold, one core           | 36.3 s   |
| the source run at tt (both ends), one core  | 6.7 s    |
| one converter run at tt, one core           | 30.2 s   |
| one open-loop run at ss_cold, one core      | 48.3 s   |
| one recovery run at tt, one core            | 30.4 s   |
| `make test` in a built tree                 | 305 s    |
| `.ci/run` on a clean clone, empty HOME      | 1059 s   |
| `make characterise` (not in CI)             | 4.8 min  |
| `make state` (not in CI)                    | 6.4 min  |
| `make converter-state` (not in CI)          | 15 min   |
| `make pwm-state` (not in CI)                | about 6 min |
| `make -j5 study` (not in CI)                | 24 min   |
