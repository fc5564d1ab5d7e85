..
   ------------------------------------------------------------------------
   design_review.rst   Review findings and their cover
   ------------------------------------------------------------------------

=============
Design review
=============

This document holds the findings from the reviews of the plan. Each finding
is given with the case that fails, its severity, the fix or the reason for
none, and the test or run that covers it. A cover that is not built yet is
named by its key in the pending list (signoff/pending, or the locked list
where the project has not narrowed a key yet), or is said to have none.


1  First review of the plan
===========================

The table below carries the eleven findings of the first design review in
their own numbering. Apart from switch_core (schematic, layout, and its DRC,
LVS and extraction in signoff), the fault mn_straps_open and the sizing study
(doc/sizing.rst), nothing is built yet, so most covers are still pending
items.

.. list-table:: Findings of the first design review
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - M1 trips when LX falls a pfet_01v8 threshold below Vp. That point
       spreads by about 0.55 V over the corners (about 0.15 V at ss_cold,
       0.7 V at ff_hot) while LX falls at 6 V/ns to 10 V/ns. An M1 tuned at
       tt reads about +0.35 V at ff_hot and 10 mA, which fails row
       vclk_at_mn_on, and about -0.3 V at ss_cold and 30 mA. A lower bound of
       -250 mV added to that row made it two-sided and out of reach.
     - high
     - Row vclk_at_mn_on stays one-sided as specified, and negative readings
       are printed as they are. The undershoot is left to the stretch row
       lx_undershoot. M1 is sized at the bounding cases (fast corners at
       10 mA, ss_cold at 30 mA), and remedies that keep the topology are
       tried and recorded before any change to it.
     - Sizing study, transient runs at the bounding cases (section 5 of
       doc/sizing.rst, finding 5.2). Stage rows stage_vclk_at_mn_on, _10ma
       and _30ma of ``signoff run`` at every corner, with five attempts on
       M1, Mp and the Vp pull-up (doc/stage.rst, section 3; the rows miss
       at tt and the slow corners, ``buck:spec:stage_vclk_at_mn_on*``).
       Converter bench rows vclk_at_mn_on, _10ma and _30ma at every corner
       (``buck:spec:vclk_at_mn_on*``).
   * - 2
     - The PWM polarity was inconsistent. With the NAND falling at the fixed
       edge, either LX rose on the moving edge or duty_pct measured the
       off-time, which falls as Vctrl rises. Row duty_monotonic then failed
       in every sample.
     - high
     - Vctrl delays the rise of line B. The NAND output falls at the rise of
       B and rises at the fixed fall of A. The taper path does not invert, so
       the PWM high time is the Mp on-time. It rises with Vctrl, and LX rises
       at a fixed time.
     - PWM bench with the duty rising over the sweep at every corner
       (``buck:spec:duty_monotonic*``). Converter bench with the LX rising
       edge within 10 ps over the Vctrl range, which is not a row of the
       specification yet. The locked pending list holds
       ``buck:spec:lx_edge*`` for it, and it waits on
       ``unbuilt:schematic:buck``. The PWM bench's runs are in section 10.
   * - 3
     - A NAND of two reshaped clocks limits the on-time to the window
       widths. A stretch made of plain gate delay moves by x0.6 to x2.8 over
       the corners. At ff_hot, 183 ps limits the on-time to about 68 %, and
       at ss_cold, 850 ps keeps line A from ever falling.
     - medium
     - The window widths and the Vctrl delay come from edges starved from
       the bias mirror. The PWM targets are derived at each corner from row
       vout_high with the mode-2 fall counted (about 72 % at ss_hot and 39 %
       at the ff corners). Case 2.2 shows that the windows still need limits
       of their own.
     - PWM bench at every corner (``buck:spec:duty_low*``,
       ``buck:spec:duty_high*``). Targets of the sizing study (section 7 of
       doc/sizing.rst) against the open-loop bench (``buck:spec:vout_high*``).
   * - 4
     - With a bound of 0, row duty_monotonic is decided by simulator noise
       where Vctrl is below threshold. A 50 mV step there moves an edge by
       femtoseconds, which is the size of a crossing-time error.
     - medium
     - Vctrl enters through a degenerated device that carries a standing
       current, so the delay moves over the whole range. The row requires at
       least 0.05 points a step (0.5 ps).
     - Row duty_monotonic over 40 samples (``buck:spec:duty_monotonic*``).
       tests/pwm_bench.test compares the smallest step with the timing
       error of the bench (section 10).
   * - 5
     - A bench that voids itself on drift turns a fault into a crash, which
       is not a catch. With mp_eighth, VOUT slews for longer than the run,
       and the dead-time faults move VOUT by 75 mV to 125 mV at a fixed
       Vctrl.
     - high
     - No bench voids itself on drift. The drift is printed and held by the
       binding rows settled and settled_openloop, so a faulted run still
       prints the row that it must fail.
     - The stage bench prints drift_mv and never voids on it. Under the
       stage dead-time faults of ``signoff run`` every run printed its
       rows (doc/stage.rst, section 3). Fault runs dead_time_zvs and
       mp_eighth (``unbuilt:fault:dead_time_zvs``,
       ``unbuilt:fault:mp_eighth``). Rows settled and settled_openloop
       (``buck:spec:settled*``).
   * - 6
     - With M1 gated from Vdr, Mp is already off before M1 conducts, so the
       fault gives no overlap of Mp and Mn. The earlier measure,
       min(i(VIN), i(PGND)) at all times, counted the drain junction charge
       of Mp (about 0.4 pC) as shoot-through. The result of the fault then
       depended on the extracted drain area.
     - high
     - Shoot-through is counted only while Vp is below VIN - 0.3 V and Vn is
       above 0.3 V. If the fault then does not fail row shoot_through, the
       miss is listed with this analysis and the design is not changed.
     - tests/figures.test, cases of overlapping and separate current
       pulses inside and outside the gate window. Fault run
       stage_dead_time_shoot of ``signoff run``: not caught, 0 fC gated
       against 465 fC ungated at ff_hot and 20 mA, with the analysis in
       doc/stage.rst, section 3 (``buck:faults:stage_dead_time_shoot``).
       Fault run dead_time_shoot on the converter
       (``unbuilt:fault:dead_time_shoot``).
   * - 7
     - Cf is made of accumulated pfet_01v8 gates and takes its charge
       through the n-well (1700 ohm/sq). With taps only at the edge of the
       array, its impedance at 1 GHz is about 6 ohm and the ripple is well
       over 100 mV. The extracted netlist has an ideal body node and still
       shows about 8 mV.
     - high
     - An n+ tap is placed beside every source and drain strip, and no gate
       is more than 2 um from n+. The cf_impedance bench adds the well
       resistance for the drawn tap pitch and holds the impedance below
       0.5 ohm.
     - cf_impedance bench, compared with a hand calculation of the well
       resistance (``unbuilt:bench:cf_impedance``,
       ``unbuilt:layout:cf_array``).
   * - 8
     - Pin2 was counted as Cclk plus a small chain while ref_clock copied Mp
       and Mn, and row eff_effective was estimated only at 20 mA. At 10 mA
       the terms of the plan gave about 47 %.
     - medium
     - ref_clock is sized as the clock buffer of the island (100 ps edges on
       Cclk at tt) instead of a copy of the stage, so the converter is
       charged for the gate it adds. Row eff_effective is checked at 10, 20
       and 30 mA in the sizing study and in the bench.
     - ref_clock is drawn (schem/ref_clock.sch) with 400 um and 1800 um in
       its output stage on its own cclk_array. The reference bench gives a
       93 ps rise and 84 ps fall at tt and Pin2 of 18.7 mW to 34.6 mW over
       the corners (``make characterise``, doc/cells.rst section 3, stretch
       row ref_edges in ``signoff run``). tests/cells.test holds its Pin2
       at tt within 20 % of the sizing model. Pin2 of the model against
       the stage deck at tt and 20 mA (tests/stage.test). See finding
       5.1. Row eff_effective at three loads (``buck:spec:eff_effective*``).
   * - 9
     - The stretch row eff_raw (at least 45 %) cannot be met at any Mp that
       holds row vout_high. The best width (about 650 um) gives about 44 %
       and fails vout_high at ss_hot. About 950 um, the least width that
       holds it, gives 41 % to 43 %.
     - medium
     - None to the design. The stretch row stays and is expected to print as
       unmet. Mp is optimised between rows vout_high and eff_effective.
     - Sizing study (section 4 of doc/sizing.rst: 36.5 % at tt and 20 mA
       in the model). The
       converter bench prints eff_raw, which as a stretch row gates nothing
       and has no pending item.
   * - 10
     - The guard-ring check had nothing to find. The primitives drew flat
       into the edit cell and the delay lines were not cells, so
       guard_ring_gone either passed or a correct layout failed.
     - medium
     - power_switch places its device array in a subcell named by the caller
       (mp, mn), and this part is built. Each delay line is to be a cell, and
       the check takes the list of cells that must be guarded.
     - Check tests with no listed cell, with one unguarded cell among
       several, and on the built switch_core and pwm
       (``unbuilt:check:guard_ring``). Fault guard_ring_gone
       (``unbuilt:fault:guard_ring_gone``).
   * - 11
     - The CI budget left out the fault runs. With each dead-time fault
       re-running 15 converter runs, the total came to about 116
       core-minutes, or 58 minutes on 2 cores.
     - high
     - Rows vclk_at_mn_on and shoot_through are written once for each load,
       so each dead-time fault runs 5. signoff runs simulations in parallel
       on this machine, which brings the total to about 70 core-minutes, or
       35 minutes on 2 cores. Each issue that adds a bench times it.
     - The time of each signoff run, recorded in the closing note of each
       issue and in the figures of the README. With the stage bench, one
       stage run at ss_cold took 13.6 s on one core and the whole
       ``signoff run`` 73 s on 8 cores (doc/stage.rst, section 5). This is
       a record and has no pending item.


2  Second review of the plan
============================

The second review worked from the plan and the specification table alone,
and nothing was simulated for it. Its two cases are listed below.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 2.1
     - Nothing checks that the 0.6 V rows are measured at 0.6 V. The
       converter bench starts from a stored Vctrl and simulates at most
       25 ns. If a layout change makes the stored value give 0.65 V, the
       integrator (100 ns loop time constant) pulls the 50 mV error down at
       about 0.5 mV/ns. The drift over the measured periods is then about
       2 mV and row settled can pass, and an integrator stuck at its limit
       shows no drift at all. At 10 mA with 6.3 mW of net loss, the
       efficiency is 6.0/12.3 = 49 % at 0.60 V, which fails row
       eff_effective, but 6.5/12.8 = 51 % at 0.65 V, which passes. Ripple,
       ZVS and shoot-through would be read at the wrong point as well.
     - high
     - The project's signoff configuration adds a binding row,
       settled_vout (figure converter.vout_v, 0.595 V to 0.605 V, at 10, 20
       and 30 mA and at every corner). A run away from 0.600 V fails that
       row. The bench does not void itself, in line with the first design
       review, finding 5.
     - Not simulated, because the converter bench is not built yet. The
       row waits on it (``buck:spec:settled*``).
   * - 2.2
     - The PWM windows cannot give the required duty range. At the low end,
       line A is high for 75 % of the period and the widths move by up to
       20 %, so A can shrink to 60 %. The NAND output is low only while A is
       high, so the duty cannot go below 40 % against the 35 % of row
       duty_low. At the high end, a 72 % on-time with A falling at 0.75 T
       needs B to rise at 0.47 T. A 75 % window then makes B fall at 1.22 T,
       but A rises again at 1.00 T, so the NAND output goes low for another
       220 ps inside the Mp on-time and leaves 50 % instead of 72 %. The plan
       requires B to fall after A but sets no latest time for that edge. If
       A widens to 90 %, only 100 ps remain for it.
     - high
     - The rise and fall of B are timed separately. At every corner A must
       be high for at least 67 % of the period, and B must fall after the
       fall of A and before its next rise. The project's configuration adds
       two binding rows for the PWM bench. Row duty_low_window_a holds
       pwm.window_a_pct at 67 or more. Row duty_high_b_fall holds
       pwm.b_fall_margin_ps at 0 or more, where the figure is the lesser of
       the two margins of the fall of B (after the fall of A, and before the
       next rise of A).
     - The case holds for the plan. An ngspice deck of two ideal windows
       and a NAND (benches/review/pwm_windows.sp, run by tests/review.test
       in ``make test``) gives 40.0 %, 50.0 % and 72.0 % for the three
       windows above, as the hand figures do. The PWM bench's rows
       duty_low_window_a and duty_high_b_fall are given in section 10
       (``buck:spec:duty_low_window_a*``, ``buck:spec:duty_high_b_fall*``).


3  Findings from the layout of switch_core
==========================================

The findings below came up while switch_core was drawn and signed off.

.. list-table:: Findings from the layout work
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 3.1
     - With Mp in 4 rows of 50 fingers, each row is 32 um wide and the
       middle of the array lies more than 15 um from the n-tap ring. Magic's
       full deck reported 32 violations of LU.3 (p-diffusion to n-tap).
     - high
     - Mp is drawn in 8 rows of 25 fingers and the Vp inverter's pull-up in
       2 rows of 25, so no row is wider than 16 um. The row counts are in
       design/sizes.tcl.
     - drc of switch_core in ``signoff run``.
   * - 3.2
     - The gates of all Mp rows meet the landing strip through one met1
       bar. At 0.5 um wide and about 80 um long it was about 20 ohm in
       series with 4.5 pF of gate, about 30 ps of distributed RC on Vp.
     - medium
     - The bar is 1.5 um wide, about 7 ohm. The drive of Vp is judged with
       the converter bench after extraction.
     - ``buck:spec:vclk_at_mn_on*``, ``buck:spec:shoot_through*``.
   * - 3.3
     - xschem writes "?" for a size that design/sizes.tcl lacks, breaks the
       netlist line and still exits 0.
     - medium
     - scripts/netlist.sh fails on any "=?" value and on a missing .subckt
       or .ends. A pin left open is already refused by xschem's own check
       (exit status 10), which the script passes on.
     - tests/netlist.test, with the cases in tests/cases/netlist.
   * - 3.4
     - switch_core alone takes 9,098 um2 (figure switch_core.area_um2 of
       ``signoff run``), against 6,000 um2 that the plan's area budget gives
       the whole of buck_stage with its taper chain. The stack of six rings
       in one column and the trunk channel cost most of it.
     - low
     - None yet. The area row is a stretch row at 150,000 um2 for the whole
       converter, and the buck_stage layout will place the switch core
       anew. With the sizes of the sizing study (Mp of 2400 um) the cell
       takes 12,383 um2 in the signoff run of that change.
     - Stretch row area (``unbuilt:layout:buck``).



4  Later reviews of the plan
============================

Findings 12 to 24 keep their own numbers and came from a review of the
revised plan and from schematic runs made for it (the stage with ideal
capacitors and a bench integrator holding 0.6 V, and an FO4 chain at the
five corners).

.. list-table:: Findings of the later reviews
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The stage rows had no pending key. In the order of work of that
       plan, buck_stage had no layout until step 7, so each stage row failed
       as 'no layout yet'. The locked pending list held no stage key and the
       project may not add one, so every landing from step 3 on would have
       ended in SIGNOFF FAIL.
     - high
     - The locked pending list has wildcard keys for the stage rows, the
       Cclk charge and the Cf capacitance, and the project narrows each of
       them to exact keys. signoff lock was run on a list with one narrowed
       stage key.
     - Lock check of ``signoff run`` in CI. ``buck:spec:cclk_charge`` and
       ``buck:spec:cf_capacitance`` are narrowed to exact keys in
       signoff/pending, so their schematic items gate CI (``signoff lock``
       passes). ``buck:spec:stage*`` is narrowed to one key a stage row,
       exact where the schematic item passes and ``ROW*`` where it misses,
       and ``signoff lock`` passes on that list.
   * - 13
     - The window of line A could not meet its own rule. A 75 % window made
       wholly of starved delay that moves by 20 % is 600 ps at the fast
       corners, so the duty cannot go below 40 % and rows duty_low and
       duty_low_window_a fail. A target of 84 % is longer than the period at
       the slow corners, so the rule on the fall of B fails and the on-time
       collapses to 50 %.
     - high
     - Each window is the 500 ps high half of the clock plus a starved
       extension of about 250 ps. A 20 % move is then about 50 ps, and A
       stays between 70 % and 80 % of the period. At Vctrl = 0, B must rise
       after A, or the low end of the sweep goes flat.
     - PWM bench rows duty_low_window_a, duty_high_b_fall, duty_low and
       duty_monotonic at every corner and over 40 samples
       (``buck:spec:duty_low*``, ``buck:spec:duty_high*``,
       ``buck:spec:duty_monotonic*``). The runs are in section 10.
   * - 14
     - Correct negative readings failed the stage bench. Only the converter
       bench listed vclk_at_mn_on_mv under as_printed. A weak M1 reads
       -0.20 V to -0.13 V at ff_cold and -0.15 V at ss_hot, which signoff
       fails against a lone maximum.
     - high
     - The stage bench lists vclk_at_mn_on_mv under as_printed as well.
     - Stage rows stage_vclk_at_mn_on, _10ma and _30ma on the schematic
       in ``signoff run``: the readings of -393 mV to -109 mV at ff_cold
       and ff_hot pass (doc/stage.rst, section 2).
   * - 15
     - The dead-time and mp_eighth faults could not be caught before step 7
       of that plan, because their rows already fail as 'no layout yet' and
       a fault must turn a passing item into a failing one. A fault on a
       stage row of three loads cost 15 runs.
     - medium
     - While a cell has no layout, a fault names the schematic item of its
       row (spec:vclk_at_mn_on/schematic), which was tried on this machine.
       The stage rows that faults target hold one load each. The two stage
       faults are counted in the budget, which comes to 95 core-minutes.
     - Converter faults dead_time_zvs, dead_time_shoot and mp_eighth on the
       schematic items (``unbuilt:fault:dead_time_zvs``,
       ``unbuilt:fault:dead_time_shoot``, ``unbuilt:fault:mp_eighth``).
       Stage faults stage_dead_time_zvs and stage_dead_time_shoot on
       spec:stage_vclk_at_mn_on/schematic and
       spec:stage_shoot_through/schematic in ``signoff run``, 5 runs each
       (``buck:faults:stage_dead_time_zvs``,
       ``buck:faults:stage_dead_time_shoot``).
   * - 16
     - A stage efficiency limit of 55 % credited the PWM with 5 points at
       every load. With row eff_effective met exactly, Pin1 - Pin2 = 2 Pout.
       Without 1 mW of PWM the stage then reads 54.5 % at 10 mA but 51.4 %
       at 30 mA, so a design that meets eff_effective at 52 % and 30 mA
       failed the stage row.
     - medium
     - The stage row holds 50 %, which is a necessary condition, and row
       eff_effective binds on the converter.
     - Stage row stage_eff_effective in ``signoff run``: 76 % to 166 % at
       20 mA and 30 mA, void at ff_cold and ff_hot with 10 mA (finding 7.5,
       ``buck:spec:stage_eff_effective*``). Converter row eff_effective
       (``buck:spec:eff_effective*``).
   * - 17
     - The plan assumed that Mn always turns on once M1 trips, and sized M1
       only for the level of LX at turn-on. At 0.6 V the 5 ohm of the
       inductor and the resistance of Mp keep Mp on for 65 % to 80 % of the
       period. With Mp of 1000 um at tt and 20 mA, the off-time was 235 ps
       to 250 ps and Vn peaked at 0.09 V to 0.39 V for every M1 tried
       (pfet_01v8 40 to 200 um, pfet_01v8_lvt 40 to 100 um). Mn never
       turned on, LX freewheeled at about -0.25 V and row vclk_at_mn_on had
       no figure. Mp of 1600 um at 30 mA gave an off-time of 200 ps to
       210 ps with the same result. Mp of 1600 um at 20 mA (335 ps) and of
       2400 um (408 ps) turned Mn on with LX at -0.16 V to +0.02 V.
     - high
     - The off-time of Mp must cover the mode-2 fall and the delay from M1
       to Mn at every corner and load (section 4.1 of the plan). The width
       of Mp is then tied to row vclk_at_mn_on as well as to rows
       eff_effective and vout_high. The stage bench prints mp_off_ps, and a
       period without a Vn crossing failed the run until finding 20. Rows
       that no sizing within the topology can hold stay pending with three
       recorded attempts.
     - Sizing study (sections 4 and 5 of doc/sizing.rst), for the off-time at
       every corner and load. The stage bench prints mp_off_ps at every
       corner and load, and rows stage_vclk_at_mn_on, _10ma and _30ma miss
       at tt and the slow corners with five attempts recorded
       (doc/stage.rst, sections 2 and 3, ``buck:spec:stage_vclk_at_mn_on*``).
       Converter rows vclk_at_mn_on
       (``buck:spec:vclk_at_mn_on*``).
   * - 18
     - The FO4 figures in section 2 of the plan were about three times too
       fast. The plan quoted 46 ps at tt, while a chain of five FO4
       inverters gives a 148 ps rise at tt and 543 ps at ss_cold with
       pfet_01v8 pull-ups, and 280 ps to 288 ps at ss_cold and ss_hot with
       pfet_01v8_lvt. A taper chain of four stages at fanout 3.5 with
       pfet_01v8_lvt pull-ups gave edges of about 300 ps at ss_hot. At
       ss_cold the Vp inverter reached only 0.5 V to 0.7 V inside an off
       pulse of 300 ps, and Mp never turned off.
     - high
     - The FO4 table in section 2 of the plan was replaced by the measured
       one. Section 4.2 sets the fanout of the chain by the edges at the
       slow corners (fanout near 3 or less, pfet_01v8_lvt or paired
       pull-ups) and sizes the Vp pull-up for the off-time.
     - Chain bench at every corner (``make characterise``, doc/cells.rst
       section 2). Its Vp edges are 120 ps to 235 ps and its least
       off pulse 210 ps to 380 ps. Stage bench at ss_cold and ss_hot in
       ``signoff run``: mp_off_ps of 146 ps to 541 ps, and Mn does not
       turn on (doc/stage.rst, ``buck:spec:stage_vclk_at_mn_on*``). The
       PWM bench gives no figure at the same corners (finding 10.3). See
       finding 6.1.
   * - 19
     - The converter bench starts from a stored steady state and cannot see
       a second operating mode. At tt, 30 mA and Mp of 1600 um, a weak M1
       settled with Mp on for about 80 % of the period, an off-time of
       200 ps, Mn never on and LX freewheeling at -0.35 V. An M1 of
       pfet_01v8_lvt 300 um in the same stage turned Mn on at +26 mV. A
       stage that works from its stored state can still latch in the diode
       mode.
     - high
     - A bench that enters the operating point from the diode side is
       added (finding 21).
     - Recovery bench rows on the buck schematic, then on the extracted
       layout (``buck:spec:recovery*`` in the locked pending list,
       ``unbuilt:schematic:buck``). The recovery bench itself is not built
       and has no pending key of its own.
   * - 20
     - A period without a Vn crossing voided the whole run. One expected
       miss of row vclk_at_mn_on at 30 mA then also removed eff_effective,
       shoot_through_30ma, settled and settled_vout, which failed without a
       figure. The dead-time faults became crashes at ss_cold, where M1
       gated from Vdr has 0.19 V of overdrive and Vn needs 0.6 ns to 1 ns
       to reach 0.45 V against an off-time of 200 ps to 350 ps. A crash is
       not a catch.
     - high
     - A period without a crossing counts as VIN for vclk_at_mn_on_mv, so
       row vclk_at_mn_on fails with a figure and the other figures of the
       run stand. mn_missed_periods is printed.
     - tests/figures.test, cases with a Vn that never crosses in one and
       in every measured period. tests/stage_bench.test, cases
       stage_bench-3.*, with the Vn probe on VSS. In ``signoff run`` the
       stage runs at tt and the slow corners read VIN with five missed
       periods while their other rows stand, and the stage dead-time
       faults ran as rows, not crashes (doc/stage.rst). Converter bench
       (``buck:spec:vclk_at_mn_on*``, ``unbuilt:schematic:buck``).
   * - 21
     - The start-up bench, which ran from rest, could not find the trap.
       From Vctrl = 0 the off-time is at least 650 ps, Mn turns on and a
       slow integrator follows the ZVS branch. A design with a ZVS off-time
       of 240 ps, a diode-mode off-time of 215 ps and a turn-on need of
       225 ps passes both the converter and the start-up bench, and latches
       after a load step from 10 mA to 30 mA.
     - high
     - The recovery bench enters from the diode side. It starts from the
       stored state with Vn held low by a bench switch for 3 periods, then
       releases it and runs 25 ns at 30 mA. The sizing rule uses the
       diode-mode off-time.
     - Recovery rows recovery_vout and recovery_vclk_at_mn_on at every
       corner (``buck:spec:recovery*`` in the locked pending list). The
       recovery bench is not built and has no pending key of its own.
   * - 22
     - The start-up bench was counted at 2 minutes a run, but 200 ns at the
       rate of the converter bench takes at least 8 minutes. That is
       40 core-minutes, 135 in all, or 68 minutes on 2 cores.
     - high
     - The recovery bench runs 25 ns from the stored state, about 1 minute.
       The total is about 100 core-minutes.
     - The time of each bench, recorded in the closing notes and in the
       figures of the README. This is a record and has no pending item.
   * - 23
     - Row vout_high and the PWM targets assumed ZVS at the highest duty.
       At ss_hot and 72 % on-time the off-time is about 280 ps, of which the
       fall takes about 155 ps, and at tt Mn did not turn on even with
       90 ps more slack. Freewheeling there costs about 23 mV of LX mean, so
       VOUT is about 0.68 V unless the duty rises to about 74 %.
     - medium
     - The study derives the targets of row vout_high and the least Mp with
       diode freewheeling at the top of the duty range.
     - Sizing study (section 7 of doc/sizing.rst). Open-loop bench row
       vout_high (``buck:spec:vout_high*``).
   * - 24
     - A fanout near 3 does not carry the shortest pulse. Edges scale with
       the fanout plus about one, so the 300 ps edge at fanout 3.5 becomes
       267 ps at fanout 3 and 200 ps at fanout 2, which is as long as the
       shortest off-time at ss_hot.
     - medium
     - The chain bench reports the least pulse that reaches the Vp rail at
       each corner, and the study takes it as a floor on the off-time,
       through the width of Mp. Rows that still miss stay pending with
       their analysis.
     - Chain bench at every corner (``make characterise``, doc/cells.rst
       section 2). The study
       reads its least off pulse from doc/cells/pulses.tcl and counts a
       turn-on only where the diode-mode off-time covers it
       (doc/sizing/operating.rst, tests/loss.test cases loss-8.*). At
       ss_cold and ss_hot the pulse is longer than the off-time at 20 mA
       and 30 mA, see finding 6.1.


5  Findings of the sizing study
===============================

The findings below came up in the sizing study (doc/sizing.rst). Their
runs are those of ``make -j5 study`` named in that report.

.. list-table:: Findings of the sizing study
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 5.1
     - The reference buffer sized for 100 ps edges on Cclk at tt needs
       450 um of nfet_01v8_lvt and 2032 um of pfet_01v8_lvt with a chain of
       eight stages, and draws Pin2 of about 24 mW at tt. A converter with
       Mp of 1600 um and the light Vp inverter draws less than that at
       10 mA in the model, so Pin1 - Pin2 is not positive and row
       eff_effective has no value. The bench of the plan fails such a run,
       so a converter that wastes more power would pass the row where an
       efficient one fails it.
     - high
     - None to the limit or the definition, which are the specification's
       and the plan's. The sweep counts those cases apart instead of
       holding them against a candidate. The chosen stage keeps Pin1 above
       Pin2 at 10 mA at every corner in the model, by 2 mW at tt.
     - Sizing study (section 4 of doc/sizing.rst). Converter bench row
       eff_effective at 10 mA (``buck:spec:eff_effective*``).
   * - 5.2
     - No M1 holds row vclk_at_mn_on at both ends. Three attempts on the
       chosen stage (the device and width of M1, its length, the load on
       Vn) gave either 97 mV or less at the fast corners and 10 mA with no
       turn-on at the slow corners, or a turn-on at the slow corners and
       10 mA with 274 mV to 399 mV at the fast corners. At the slow corners
       and 30 mA the off pulse at Vp is 50 ps to 160 ps and no M1 turns Mn
       on.
     - high
     - M1 of pfet_01v8 40/0.15 is kept for the fast corners and tt. The
       rows that miss at the slow corners stay pending, with the three
       attempts as their record. A level sensor on LX would change the
       topology and is not taken.
     - Transient runs of sizing/frontier.tcl (doc/sizing/frontier.txt).
       Converter bench rows vclk_at_mn_on, _10ma and _30ma
       (``buck:spec:vclk_at_mn_on*``).
   * - 5.3
     - The loss model gives an off-time about 70 ps longer than the stage
       deck at ss_cold and 30 mA (190 ps against 121 ps), because the slow
       chain edges there are only partly counted. A turn-on or row
       vout_high read from the model alone at the slow corners would be
       optimistic.
     - medium
     - The transient runs decide every turn-on at the slow corners. Row
       vout_high at ss_hot, which holds in the model by 38 ps of off pulse,
       is left to the open-loop bench.
     - tests/stage.test (the model against the deck at tt and 20 mA).
       Open-loop bench row vout_high (``buck:spec:vout_high*``).
   * - 5.4
     - The stage deck does not settle at ss_hot and 30 mA for any M1 tried.
       The off pulse at Vp is close to being swallowed by the chain, and
       the bench integrator swings between periods with and without it, so
       after 100 periods the mean inductor current is still 0.7 mA to
       1.3 mA below the load and the duty control is still moving.
     - medium
     - The study reports those runs as undecided, never as a pass. The
       stage and converter benches will meet the same case, where the
       settled rows fail them.
     - Stage rows stage_settled and stage_vout, which ``make state`` now
       meets from trimmed starts (finding 7.3), and rows settled and
       settled_vout (``buck:spec:settled*``).
   * - 5.5
     - The chain and the Vp inverter stretch the Mp on-time beyond the duty
       of the PWM pulse by 1.4 points at ff_hot and 10 mA, 11 points at tt
       and 20 mA and 26 points at ss_cold and 30 mA. PWM targets taken as
       the on-times of row 6 would ask the generator for more duty than the
       stage needs at the slow corners. In a first-cut deck with a P:N
       ratio of 2.5 in the chain, kept only as a scratch run, the stretch
       at ss_cold was larger still.
     - medium
     - The chain uses a P:N ratio of 3.5. The PWM targets are the on-times
       less the measured stretch (section 7 of doc/sizing.rst).
     - PWM bench rows duty_low and duty_high (``buck:spec:duty_low*``,
       ``buck:spec:duty_high*``) and the open-loop bench
       (``buck:spec:vout_low*``, ``buck:spec:vout_high*``).
   * - 5.6
     - The plan gives saturation currents at ss_cold of 10 uA/um for
       pfet_01v8 and 35 uA/um for pfet_01v8_lvt. The device tables, taken
       at VDS equal to VDD, give 12.4 and 42.3 uA/um.
     - low
     - None to the tables. The plan's figures are closer to VDS of VDD/2
       in a one-off run that the project does not keep, and the two
       comparisons stay as listed misses.
     - tests/gmid.test, cases gmid-2.4 and gmid-2.5 (listed misses).


6  Findings of the capacitor arrays, chain and reference
========================================================

The findings below came up while the capacitor arrays, the taper chain and
the reference buffer were drawn and characterised (doc/cells.rst). Their
runs are those of ``make characterise`` and ``make -j5 study`` named in
that document and in doc/sizing.rst.

.. list-table:: Findings of the cells
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 6.1
     - The taper chain and the Vp inverter need an off pulse of 320 ps at
       ss_cold and 380 ps at ss_hot before Vp reaches 90 % of VDD. The
       diode-mode off-time of the chosen stage at 0.6 V is shorter than that
       at 20 mA and 30 mA at both slow corners, so Vp does not reach its rail
       there, Mp is not fully off at ss_hot (threshold 0.19 V) and Mn cannot
       be turned on in time.
     - high
     - Six chain designs within the plan's rule were run (doc/cells.rst,
       section 2). A fanout of 2 instead of 3 gains 20 ps to 30 ps and is
       drawn. No chain carries less than about 340 ps at ss_hot. The study
       counts a turn-on only where the off-time covers the measured pulse,
       and rows that miss stay pending.
     - Chain bench (``make characterise``), doc/sizing/operating.rst
       (margin column). Stage rows in ``signoff run``, which miss at the
       slow corners (``buck:spec:stage_vclk_at_mn_on*``) and converter
       rows vclk_at_mn_on and shoot_through at the slow corners
       (``buck:spec:vclk_at_mn_on*``, ``buck:spec:shoot_through*``).
   * - 6.2
     - With the chain's pulses as floors, the study's rule chose Mp of
       2000 um, which ties 2400 um on turn-ons in the model and has the
       better raw efficiency. In the stage deck at tt and 20 mA its off-time
       was 351 ps and Mn never turned on, where 2400 um gave 380 ps and
       -303 mV.
     - high
     - The study confirmed its choice in the stage deck at tt and 20 mA and
       took the first candidate by rank whose settled run turned Mn on in
       every measured period, which kept 2400 um. That step is now part of
       the row-by-row choice.
     - The confirmation run is replaced by the study's row-by-row choice
       in transient runs at every corner and load (doc/sizing/rows.txt,
       finding 29), which ``make -j5 study`` writes. Stage rows
       stage_vclk_at_mn_on_tt and stage_vclk_at_mn_on in ``signoff run``.
   * - 6.3
     - The chain's fall delay is longer than its rise delay at every corner,
       by 9 ps at tt and up to 18 ps at ff_hot. P:N ratios of 3.0 and 4.0
       moved the worst case by less than 5 ps.
     - low
     - None yet. The chain bench prints the skew at every corner. A skew
       of 18 ps moves the Mp on-time by the same amount,
       which the stage bench's duty control absorbs.
     - Chain bench in ``make characterise`` (doc/cells.rst, section 2).
   * - 6.4
     - Cf of 500 pF at 0.45 V and tt takes 71,500 um2 of gate at the 7.3
       fF/um2 that the bench reads, against the plan's 60,000 um2 at Cox.
       With an n+ tap beside every strip the array will exceed its area
       budget of 75,000 um2.
     - medium
     - None to the capacitance. The layout of cf_array will report its
       area, and the area budget is taken up again then.
     - Capacitance bench (row cf_capacitance). Layout of cf_array
       (``unbuilt:layout:cf_array``).
   * - 6.5
     - The schematic netlists were written for LVS and carried no junction
       areas, so every schematic item of signoff ran without drain
       junction capacitance or body diodes.
     - medium
     - Fixed with finding 7.1. Each device now has an lvs_format of its own
       that writes ad, as, pd and ps for each finger, from the kit's shared
       diffusions of the whole device. netgen's kit set-up ignores them, and
       LVS of switch_core passes. The least pulses of the chain rose by
       10 ps to 20 ps and Pin2 at tt from 24.9 mW to 25.9 mW.
     - tests/cells.test, case cells-1.3. ``make characterise``
       (doc/cells.rst). ``signoff run``, lvs:switch_core.
   * - 6.6
     - The study's decks load the kit's sky130.lib.spice, while signoff
       loads its combined continuous models. A first version of the second
       chain deck in tests/cells.test used the former and read the chain's
       delays 30 ps to 45 ps shorter than the chain bench, and its least
       pulse 10 ps shorter.
     - medium
     - The second chain deck takes its models from the chain bench's own
       run. The study's figures keep the other library, so its off-times
       and floors can differ from the benches by that much.
     - tests/cells.test, cases cells-4.*.
   * - 6.7
     - An unescaped brace inside a tcleval() attribute ends xschem's record
       of the instance, and xschem netlists the symbol's default sizes (W=1,
       nf=1) with exit status 0.
     - medium
     - scripts/netlist.sh fails when xschem's log reports a skipped record.
     - tests/netlist.test, case netlist-11.
   * - 6.8
     - The reference search of the study found 350 um of nfet within 100 ps
       at tt, while the reference bench gave a 101 ps rise for it.
     - low
     - Superseded by finding 25. The reference is searched on its 20 %
       to 70 % edges in the stage deck, and the stretch row ref_edges is
       replaced by rows stage_ref_rise and stage_ref_fall.
     - Rows stage_ref_rise and stage_ref_fall in ``signoff run``.
       tests/cells.test, cases cells-5.2 and cells-5.3.

7  Findings of the power stage
==============================

The findings below came up while buck_stage and its bench were drawn and
run (doc/stage.rst). Their runs are those of ``signoff run`` and
``make state`` named in that document.

.. list-table:: Findings of the power stage
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 7.1
     - The kit's models set rbodymod = 1 with 50 ohm body resistors per
       instance, which nf does not scale. cf_array drawn as one instance
       with nf = 3575 had 24.7 ohm in series at every frequency and fell
       from 541 pF at 1 MHz to 11 pF at 1.35 GHz, so Vout swung 0.6 V peak
       to peak in the first stage run. Mp, Mn and cclk_array had the same
       50 ohm in their body and junction paths.
     - high
     - Every transistor of the schematics is drawn as its fingers (W of one
       finger, nf = 1, m fingers), which is what extraction gives. An AC
       run of cf_array then read 541 pF and 6.9 mohm, flat to 3 GHz. The
       sizing study's decks (sizing/stage.tcl) still draw one instance
       with nf, so its stage figures carry the error.
     - tests/cells.test, case cells-1.3. Stage rows stage_ripple and
       stage_vout in ``signoff run``. The study's decks are not changed
       yet.
   * - 7.2
     - A netlist of a cell depended only on its own schematic, while
       xschem writes each subcell's .subckt into the netlist of every cell
       that uses it. Under the dead-time patch make rebuilt
       switch_core.spice but kept the old switch_core inside
       buck_stage.spice, so the first fault runs simulated the correct M1
       and reported no catch.
     - high
     - Every netlist depends on every schematic (mk/netlist.mk).
     - tests/netlist.test, cases netlist-12 and netlist-13. Fault runs
       stage_dead_time_zvs and stage_dead_time_shoot, whose figures now
       differ from the design's (+630 mV against -109 mV at ff_hot).
   * - 7.3
     - The stage bench cannot start from a DC operating point. The chain
       holds 0.5 ns to 1 ns of PWM history, so the first periods kick Vout
       by up to 60 mV, and the stage's output resistance in the diode mode
       (about 30 ohm at tt and 20 mA) lets the kick decay over tens of ns.
       From states stored at the end of 120 ns runs, the drift over the
       measured periods was 2.4 mV to 7.5 mV at every corner.
     - high
     - ``make state`` adds start rounds that run the bench itself and trim
       the stored start Vout and duty. The drift is at most 0.09 mV and
       Vout 0.5994 V to 0.6003 V wherever the run stands.
     - Stage rows stage_settled and stage_vout in ``signoff run``
       (doc/stage.rst, section 2).
   * - 7.4
     - Mn never turns on at tt with 20 mA and 30 mA and at ss_cold and
       ss_hot at every load. The off-time is 368 ps at tt and 20 mA, where
       M1 of pfet_01v8 40/0.15 lifts Vn to about 0.4 V only, and 146 ps
       to 319 ps at the slow corners with 20 mA and 30 mA, shorter than the
       chain's least off pulse (340 ps and 390 ps). The study predicted a
       turn-on at tt (-300 mV) from a deck without MOS loads, junctions or
       finger-drawn devices.
     - high
     - Six attempts within the topology are recorded in doc/stage.rst,
       section 3. An M1 of pfet_01v8_lvt 60/0.35 holds the row in 10 of 15
       cases, including tt, against 7 of 15 for the drawn M1 (finding
       7.8). No attempt turns Mn on at the slow corners with 20 mA or
       30 mA. The rows stay pending.
     - Stage rows stage_vclk_at_mn_on, _10ma and _30ma in ``signoff run``
       (``buck:spec:stage_vclk_at_mn_on*``).
   * - 7.5
     - At ff_cold and ff_hot with 10 mA the stage draws less than the
       reference buffer (Pin1 - Pin2 = -0.8 mW and -5.5 mW), so the bench
       prints no efficiency, signoff voids the run and every 10 mA stage
       row has no figure at those corners. Pin2 is 19.5 mW to 35.6 mW,
       three to five times the 7.2 mW of Cclk, because the output stage of
       ref_clock (pull-up 1800 um at 0.35 um) carries more gate than Cclk
       and its chain conducts through its slow edges at the fast corners.
     - high
     - None in this change. A leaner reference buffer would lower Pin2 and
       make row eff_effective bind, and it changes ref_clock and the
       study's reference, which needs its own review.
     - Stage rows at 10 mA in ``signoff run`` (doc/stage.rst, section 4,
       ``buck:spec:stage_*`` rows with a 10 mA condition).
   * - 7.6
     - The stage's operating point made a plain op stall in gmin stepping
       under the dead-time patch at ff_cold, because the integrator node
       has no DC path without its .ic. One fault run ran 13 minutes before
       it was stopped.
     - medium
     - The bench reads the corner from the first point of a 2 ps transient,
       which takes the .ic, in place of an op. The run then took 13.7 s.
     - Fault runs of ``signoff run`` at every corner.
   * - 7.7
     - At ff_hot and 10 mA the duty that holds 0.6 V is 23.7 %, a PWM pulse
       of 237 ps against the chain's least on pulse of 240 ps, so Mp is on
       for 199 ps only, and the off-time is 32 % above the study's.
     - low
     - None yet. The PWM rows will read the same narrow pulse at the low
       end of the duty range.
     - Stage bench at ff_hot and 10 mA (doc/stage.rst, section 4).
   * - 7.8
     - Taking the M1 of attempt 2 (pfet_01v8_lvt 60/0.35) into the sizing
       study, with the study's stage deck drawn in fingers, makes the study
       choose Mp of 2000 um with the strong Vp inverter and a ten-stage
       chain (12 turn-ons of 15 in the model, worst raw efficiency 16.6 %
       against 19.4 % for the drawn light/2400). On the stage bench that
       design held row stage_vclk_at_mn_on in 10 of 15 cases, the same as
       attempt 2 alone, with 6 mW to 8 mW more Pin1.
     - medium
     - None in this change. Either design moves the study's inputs, and
       the study's choice moves Mp, its drivers, the chain and the layout
       of switch_core, so it is left to the review with these figures.
       The study's deck change of finding 7.1 comes with it.
     - Attempts 2 and 6 in doc/stage.rst, section 3, run in scratch copies
       of the tree that the project does not keep.


8  Third review of the plan
===========================

Findings 25 to 32 keep their own numbers. They came from the third review
of the plan, which read the stage bench and ran reference buffers and the
stage's LX edges beside it (schematic decks at the five corners on the
sign-off models), and from the review of the plan as revised for them.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - The reference buffer flattered row eff_effective. It was asked only
       for 100 ps edges, so ref_clock drew 25.9 mW at tt, 3.6 times the
       7.2 mW of Cclk itself, where the buffer of the reference design drew
       1.1 times. Its edges were 96 ps and 82 ps against LX's 77 ps and
       191 ps. The stage read 76 % to 166 % effective at 20 mA and 30 mA,
       and Pin1 - Pin2 was negative at ff_cold and ff_hot with 10 mA, which
       voided every stage row there.
     - high
     - The reference gives the island's rising edge and the stage's own
       fall, in a fixed topology, with the least Pin2 among designs that
       pass. The stage bench prints pin2_floor_mw and eff_floor_pct.
     - Rows stage_ref_rise (59.5 ps at tt) and stage_ref_fall (1.01) on
       the schematic in ``signoff run``. No stage run is void, and row
       stage_eff_effective reads 56.7 % to 75.0 % at every corner and load
       (doc/stage.rst, section 4). pin2_floor_mw against the charge of row
       cclk_charge in tests/stage_bench.test.
   * - 26
     - The plan gave no figure for the room that M1 and Mn have at the slow
       corners and let the study pick M1 by the number of cases held. At
       ss_hot and 30 mA an ideal Mp leaves an off-time of 386 ps, the drawn
       stage 199 ps, and its LX fall alone takes about 240 ps.
     - high
     - The plan gives the sum with the measured figures, and M1 is chosen
       row by row (finding 29).
     - doc/stage.rst, section 3: the sum at ss_cold and ss_hot with
       20 mA and 30 mA beside the bench (``make stage-tables``, held to
       the plan's own figures by tests/state.test, cases state-6.*).
       Stage rows stage_vclk_at_mn_on and stage_vclk_at_mn_on_30ma miss
       at the slow corners (``buck:spec:stage_vclk_at_mn_on/schematic``,
       ``buck:spec:stage_vclk_at_mn_on_30ma/schematic``).
   * - 27
     - The study's decks loaded the kit's sky130.lib.spice and drew each
       switch as one instance with nf fingers, while signoff loads the
       combined continuous models and the schematics draw fingers with
       junctions. Chain delays differed by 30 ps to 45 ps at tt, and the
       study predicted a turn-on at tt with 20 mA and 30 mA that the stage
       bench did not see.
     - medium
     - The study's decks load signoff's models and draw every device as
       its fingers with junctions and the MOS clock load.
     - ``make -j5 study`` (doc/sizing.rst, section 1). tests/loss.test,
       case loss-7.8, and tests/stage.test, case stage-1.1, hold the deck's
       model lines and finger drawing. The model against the finger-drawn
       deck at tt and 20 mA in tests/stage.test, cases stage-3.*.
   * - 28
     - "No faster than LX, then least power" has no answer, because slower
       edges always cost less. A buffer with 400 ps edges draws about
       10 mW and row eff_effective reads 37 % at tt and 10 mA, while the
       first reference with its pull-down weakened to a 191 ps fall met the
       same rule and read far above 100 %.
     - high
     - The topology is fixed and only the output widths are free. The rise
       at tt lies within 54 ps to 60 ps (the island's requirement), the
       fall at tt within 5 % of LX's, and rows hold both. LX's own rise is
       held to the island's requirement at tt.
     - Rows stage_lx_rise (44 ps), stage_ref_rise and stage_ref_fall on
       the schematic in ``signoff run``. The reference search in
       doc/sizing/reference.txt.
   * - 29
     - Row vclk_at_mn_on at 20 mA has about 20 ps left at ss_hot after the
       measured fall, so no M1 on the bench held a whole row-3 row, and the
       dead-time faults named the 20 mA row, which fails without the fault.
       Counting cases held (7 against 10 of 15) does not follow the rows,
       which pass only at all five corners.
     - high
     - M1 is chosen row by row with the 10 mA row first. Row 3 must hold at
       tt at every load (row stage_vclk_at_mn_on_tt of the project's own),
       and the dead-time faults point at the row-3 row that holds without
       them.
     - The study's row-by-row choice (doc/sizing/rows.txt, tests/rows.test).
       Row stage_vclk_at_mn_on_tt holds on the schematic (143 mV, -10 mV
       and -97 mV). Fault stage_dead_time_zvs is caught on it in
       ``signoff run``. The 10 mA row misses at ff_cold and ff_hot
       (``buck:spec:stage_vclk_at_mn_on_10ma/schematic``).
   * - 30
     - The sum of the plan's section 4.1 subtracted the ideal 128 ps fall
       where the measured fall is about 240 ps, timed the off-time from
       VIN/2 where Mp conducts until about VIN - 0.3 V, gave three
       different diode-mode penalties and used 3.4 mV/ps for a fall of
       2.8 mV/ps at ff_hot and 10 mA.
     - medium
     - The sum is rewritten with the measured figures and one penalty.
     - doc/stage.rst, section 3 (room table), and tests/state.test, case
       state-6.1, which holds the sum to 614 ps on, 128 ps fall and 386 ps
       off at ss_hot and 30 mA.
   * - 31
     - lx_fall_ps was not defined. Against VIN the 90 % level lies inside
       the sag of LX across Mp (112 mV to 128 mV at tt and 20 mA, 178 mV
       at ss_hot and 30 mA), so the fall could read about 420 ps, and
       against LX's extremes the undershoot moved it by about 12 % with M1
       alone.
     - medium
     - Edges are timed between 20 % and 70 % of the supply. LX's fall is
       the first falling pass after Vp rises through VIN/2, its rise the
       first rising pass after Vp falls through VIN/2, and the undershoot
       is printed apart.
     - tests/figures.test, cases ``figures-9.*``, and tests/measure.test,
       cases ``measure-lx-*``, on synthetic waveforms with a sag and an
       undershoot. lx_min_mv is printed apart.
   * - 32
     - A fanout-4 reference with pfet_01v8 pull-ups cannot carry the clock
       at ss_cold (FO4 rise 543 ps against a 500 ps half-period), and
       pfet_01v8_lvt at a fanout of 4 failed at ss_hot (a stage reached
       0.91 V), so row eff_effective at those corners would be judged
       against a buffer that the island could not use.
     - medium
     - The reference's chain uses pfet_01v8_lvt pull-ups at a fanout of 3
       and a pfet_01v8 output pull-up, and every stage must swing fully
       within a 500 ps half-period at all five corners. A run without an
       output crossing fails.
     - The reference bench at every corner (``make characterise``,
       doc/cells.rst section 3: least stage swing 97 % to 101 %), and the
       corner check of sizing/reference.tcl. tests/edges.test and
       tests/cells.test, case cells-5.3.


9  Findings of the reference and the row-by-row choice
======================================================

The findings below came up while the reference buffer was redrawn and the
sizing study was moved to the sign-off models and to a choice made row by
row (doc/sizing.rst, doc/stage.rst). Their runs are the ``make -j5 study``
and ``signoff run`` named in those documents.

.. list-table:: Findings of the reference and the study
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 9.1
     - The first versions of the LX edge figures failed a run in which LX
       misses its 20 % or 70 % crossing. At ss_cold and ss_hot with 30 mA
       the chain swallows the off pulse and LX never falls, so the study's
       runs there had no efficiency, row eff_effective was undecided for
       every candidate and the study could not choose. In the stage bench
       the same rule would have voided every stage row at those cases, as
       finding 20 showed for Vn.
     - high
     - A missing LX crossing counts in lx_edge_missed_periods and leaves
       only the LX edges and the fall ratio out, in the bench and in the
       study. The edge measures are in the stage bench's may_fail list. A
       missing crossing of the reference output still voids the run.
     - tests/figures.test, cases figures-9.13 and 9.15.
       tests/measure.test, cases measure-study-1 and 2. No stage run of
       ``signoff run`` is void.
   * - 9.2
     - Against the fair reference, the study's first choices held row 3 at
       tt but missed row eff_effective at 10 mA at the fast corners (46.9 %
       and 47.9 % for Mp of 2400 um with M1 of pfet_01v8_lvt 60/0.35), and
       the narrower stages that hold row eff_effective miss row 3 at tt
       with 30 mA.
     - medium
     - The study shortlists designs by the model's row eff_effective and
       raw efficiency and holds row eff_effective in the transient runs.
       Mp of 2000 um with a fanout-3 chain holds both (55.8 % to 70.7 % in
       the study).
     - doc/sizing/rows.txt. Row stage_eff_effective on the schematic in
       ``signoff run`` (56.7 % to 75.0 %).
   * - 9.3
     - The drawn design holds row 3 at tt with 10 mA by 7 mV (143 mV), and
       the reference's rise at tt sits 0.5 ps inside its band (59.5 ps),
       because the least-power rule lands at the slow end of the band. A
       small change of the stage or of the extraction can move either past
       its limit.
     - medium
     - None in this change. Both rows gate CI on the schematic, and the
       reference is searched again by ``make study`` whenever the stage
       changes.
     - Rows stage_vclk_at_mn_on_tt and stage_ref_rise in ``signoff run``.
   * - 9.4
     - The loss model keeps M1 fixed at pfet_01v8 40/0.15, so its LX column
       in doc/sizing/operating.rst and doc/stage/timing.rst does not
       describe the drawn M1 of pfet_01v8_lvt 104/0.35.
     - low
     - None to the model. The transient runs decide row 3, and the
       documents say which M1 each column holds.
     - doc/sizing/rows.txt, doc/stage.rst section 2.
   * - 9.5
     - pin2_floor_mw reads 7.9 mW at tt against 7.25 mW from the charge of
       row cclk_charge, because the reference output overshoots both rails
       and the copy of the clock load counts its charge over the whole
       swing.
     - low
     - None. The floor follows its definition, and it gates nothing.
     - tests/stage_bench.test, case stage_bench-2.6.
   * - 9.6
     - The chosen taper chain has six stages at a fanout of 2.27, against
       the chain rule of a fanout of at most 2 in the plan's section 4.2
       and doc/cells.rst. Its least off pulse is 10 ps to 20 ps longer,
       which the slow corners can least afford.
     - medium
     - The study chooses the fanout limit among 2 and 3 with the other
       sizes. The drawn chain has the fanout-3 rule's six stages, and the
       slow-corner rows that it affects miss with any chain tried.
     - Chain bench (``make characterise``, doc/cells.rst section 2).
       doc/sizing/rows.txt.


10  Findings of the PWM generator
=================================

The findings below came up while the first PWM generator was drawn and
its bench written. Their runs are the ``signoff run`` of that change and
the corner sweeps recorded in the PWM document of that change (section
5), which the rebuild on the bias loop replaced (section 13). The covers
name the state after the rebuild.

.. list-table:: Findings of the PWM generator
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 10.1
     - A single degenerated device on Vctrl cannot move the delay over the
       whole range at 1.14 V. A pfet with a threshold of 0.4 V to 0.6 V is
       off for Vctrl above about 0.6 V to 0.75 V, and its subthreshold
       current there moved the ramp by femtoseconds a step, which is the
       case of finding 4. An nfet alone is off at the low end in the same
       way.
     - high
     - Change of the plan's section 4.3: Vctrl drives a degenerated pfet
       and a degenerated nfet into one lvt diode that carries a standing
       current. The pfet's share adds to the ramp current over the lower
       part of the range and the nfet's share takes from it over the upper
       part, so one of them is always conducting.
     - Row duty_monotonic and duty_monotonic_corners. After the rebuild
       Vctrl enters as charge (finding 33), and the least step reads 0.14
       to 0.49 points at the corners and at least 0.32 over the samples,
       against 0.05.
   * - 10.2
     - The nfet_03v3_nvt model changes bin at L = 0.6 um, and the diode's
       gate voltage moved from 0.135 V to 0.192 V between a deck that set
       L through a subcircuit parameter and the netlist that set it
       directly. The two decks of one circuit gave windows 5 points apart.
     - medium
     - Every native device is drawn at L = 0.55 um, inside one bin, and
       the sizes are tuned on the netlist that signoff runs.
     - The rebuilt generator has no native device (finding 35), and its
       sizes are tuned on the netlist that signoff runs.
   * - 10.3
     - At ss_cold and ss_hot the internal window of each line is longer
       than the period. The stretch ramp's detector takes about 200 ps on
       a slow ramp at ss_cold against about 140 ps at tt, so the window's
       fall path ends about 610 ps after the clock's fall, and the
       rise-delay stage's reset has under 170 ps. Line A then never falls
       and the run gives no figure. Narrower windows leave ff_hot below
       67 %.
     - high
     - None found in that change. The rebuild locks every window to the
       period (findings 33 and 13.2).
     - Every PWM row at ss_cold and ss_hot, met on the schematic after
       the rebuild (doc/pwm.rst, section 4).
   * - 10.4
     - Mismatch at tt voids 7 of 40 samples, where line B never rises at
       Vctrl = 0, and spreads duty_mid by 6.8 points (sigma) over the
       other 33. The Vctrl path is a sum and a difference of small
       currents in devices of a few square micrometres.
     - high
     - None found in that change. After the rebuild Vctrl enters as
       charge on a MIM capacitor.
     - Rows duty_low to duty_monotonic and duty_sigma over 40 samples,
       met after the rebuild with duty_mid's sigma at 1.61 points.
   * - 10.5
     - A row with samples runs at tt alone, so the locked PWM rows do not
       hold the corners that the plan's section 2 asks for.
     - medium
     - Each PWM row is written again without samples (rows ending in
       _corners), and row duty_low_b_rise holds B's rise after A at
       Vctrl = 0 at tt over the samples and at every corner.
     - ``signoff run``, rows ending in _corners.
   * - 10.6
     - The generator draws 0.77 mW at tt and 1.08 mW at ff_hot, which counts
       in Pin1 and takes about 3 points from row eff_effective at 10 mA.
     - medium
     - After the rebuild the generator draws 0.51 mW at tt and 0.65 mW
       at ff_hot. The figure is printed as pwm_power_uw.
     - PWM bench, doc/pwm.rst, section 4.

The findings of the earlier reviews that the PWM bench now covers are
listed below with the runs that cover them.

.. list-table:: Earlier findings and the PWM runs
   :header-rows: 1
   :widths: 10 50 40

   * - No.
     - What the run shows
     - Run
   * - 2
     - After the rebuild the duty rises with Vctrl at every corner, from
       29.0 % to 78.3 % at tt and from 24.5 % to 67.2 % at ss_hot.
     - PWM bench in ``signoff run``, rows duty_monotonic and
       duty_monotonic_corners.
   * - 3
     - After the rebuild every delay is a ramp on VB, and line A's high
       time is held by the loop at 73.1 % to 77.6 % at the corners and
       71.6 % to 77.3 % over the samples.
     - Rows duty_low, duty_high and their _corners rows.
   * - 4
     - The least step over the sweep is 0.14 to 0.49 points at the
       corners and 0.32 to 0.50 over the samples. tests/pwm_bench.test
       holds the bench's timing error under 0.05 ps against the least step
       of 0.5 ps.
     - Row duty_monotonic; tests/pwm_bench.test, case pwm_bench-1.1.
   * - 13
     - After the rebuild S's window is the clock's high half plus a ramp
       on VB, and B's ramp starts at S's rise. B rises after A at
       Vctrl = 0 by 49.8 ps to 67.2 ps at the corners and by 46.8 ps to
       81.4 ps over the samples.
     - Rows duty_low_window_a, duty_low_b_rise and their _corners rows.
   * - 2.2
     - After the rebuild B falls after A's fall and before A's next rise
       with margins of 30.6 ps to 94.4 ps at the corners and 26.2 ps to
       68.5 ps over the samples (finding 13.1).
     - Rows duty_high_b_fall and duty_high_b_fall_corners;
       tests/pwm.test on synthetic waveforms.


11  Findings of the whole converter
===================================

The findings below came up while buck was drawn and its converter,
open-loop and recovery benches written (doc/converter.rst). Their runs are
the ``signoff run`` of that change and the attempts of doc/converter.rst,
section 6.

.. list-table:: Findings of the whole converter
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 11.1
     - The operating point at t = 0 holds the PWM generator as if the clock
       had been low forever, and the taper chain holds the PWM level of
       t = 0 where the real chain carries the edge of 0.8 ns earlier. In an
       early run of the recovery deck at tt and 30 mA that stored Vout,
       inductor current and Vctrl alone, Mp stayed on for the first 3 ns
       and Vout rose by about 150 mV, so the integrator started from a
       kick.
     - medium
     - The stored state holds every node of the PWM generator and of the
       driver path up to Vp and Vn, set with .ic and sampled one period
       before the end of a run (benches/lib/pwm_state.tcl).
     - Converter bench at tt and 20 mA: 0.41 mV of drift from the stored
       state; tests/pwm_state.test.
   * - 11.2
     - At Vctrl = VIN the PWM low pulse is shorter than the least pulse
       that the taper chain carries. Vp reaches 0.86 V at tt (a rerun of
       the open-loop deck with its waveforms written out), and LX
       falls only to 675 mV at tt, 855 mV at ff_cold and 1118 mV at
       ff_hot, so LX has no edge through VIN/2 and the island's clock
       stops. Rows vout_high and vout_high_tt are met only because
       Mp is nearly always on.
     - high
     - None in this change. The row lx_edge_shift has no figure at any
       corner and stays pending.
     - Open-loop bench, row lx_edge_shift (``buck:spec:lx_edge_shift``).
   * - 11.3
     - The PWM generator's least duty is 33.8 % at ff_cold and 42.2 % at
       ff_hot, above the duty that holds 0.6 V at 10 mA there. Vctrl rests
       at 0 V and Vout reads 0.654 V and 0.942 V. At ff_hot and 10 mA the
       inductor current is too small to pull LX down within the off-time,
       M1 trips at 566 mV and LX never falls below 431 mV.
     - high
     - None in this change. Attempts 1 to 3 of doc/converter.rst, section
       6, are recorded. The wider rise-delay pull-up of attempt 3 moves the
       duty range down at the fast corners and loses tt.
     - Rows settled_vout, vclk_at_mn_on_10ma and vout_low
       (``buck:spec:settled_vout/schematic`` and the others).
   * - 11.4
     - At ss_cold and ss_hot the PWM generator gives no pulse (finding
       10.3), so Mp stays off, Mn holds LX near 0 V and the load pulls Vout
       to -0.154 V and -0.186 V. With no Vp crossing the converter and
       recovery runs have no frame and are void.
     - high
     - None in this change. A stage order in each delay line with the
       rise-delay stage first, whose ramp then resets in the clock's low
       half, gave a figure at every corner but a duty span of 6 to 17
       points (doc/converter.rst, section 6, attempt 4).
     - Every converter and recovery row at ss_cold and ss_hot.
   * - 11.5
     - The recovery bench's stored Vn (0.98 V at ff_hot and 30 mA) fought
       the bench switch at t = 0, so the run did not start in the diode
       mode.
     - medium
     - The recovery deck sets the stored Vn to 0 V, and fails where Vn
       rises above 0.3 V during the hold.
     - Recovery bench at ff_hot: Vn at most 13.1 mV during the hold.
   * - 11.6
     - vout_high misses at ss_cold and ss_hot without a fault, so
       mp_eighth had no passing item to fail.
     - medium
     - Row vout_high_tt of the project's own holds row 6's high end at tt,
       and mp_eighth points at it, as dead_time_zvs points at
       vclk_at_mn_on_tt.
     - Faults mp_eighth and dead_time_zvs in ``signoff run``, both caught.
   * - 11.7
     - state::log passed over a failed measure of an allowed name even
       where its vector was missing, and so did the log judge of
       tests/figures.test, where signoff voids such a run.
     - medium
     - Both void a run whose allowed measure reports a missing vector.
     - tests/openloop.test, cases 5.1 to 5.3.
   * - 11.8
     - Row 3 fails at tt with the extracted switch_core, and row 5 under
       mismatch at ss_cold and ss_hot, where documents claimed both held.
     - high
     - None here. Documents and pending reasons now say so.
     - No bench runs either case.

The findings of the earlier reviews that the converter benches now cover
are listed below with the runs that cover them.

.. list-table:: Earlier findings and the converter runs
   :header-rows: 1
   :widths: 10 50 40

   * - No.
     - What the run shows
     - Run
   * - 2
     - LX's rising edge sits 66 ps after the clock at tt with Vctrl at 0 V,
       and has no edge at Vctrl = VIN (finding 11.2), so the shift has no
       figure.
     - Open-loop bench, row lx_edge_shift.
   * - 5
     - No converter or open-loop run voids itself for drift. The converter
       prints at most 0.92 mV and the open loop at most 0.25 mV where the
       PWM generator works. dead_time_zvs and mp_eighth are caught by rows.
     - Rows settled, settled_openloop; faults dead_time_zvs and mp_eighth.
   * - 6
     - dead_time_shoot is not caught. shoot_through misses at the slow
       corners without the fault, and on the stage bench the fault moved
       no charge into the gated window.
     - Fault dead_time_shoot (``buck:faults:dead_time_shoot``).
   * - 11
     - A whole ``signoff run`` took 7 min 18 s on 8 cores and 43.0
       core-minutes, about 22 minutes on 2 cores.
     - doc/converter.rst, section 8.
   * - 17
     - Mn turns on at tt at every load on the converter bench (147 mV,
       -9 mV and -97 mV) with Mp's off-time of 575 ps, 384 ps and 242 ps.
     - Converter bench, rows vclk_at_mn_on_tt and vclk_at_mn_on*.
   * - 19, 21
     - Entering from the diode side at 30 mA, the converter finds the ZVS
       branch again at tt, ff_cold and ff_hot (Mn on at -97 mV, -3 mV and
       84 mV). The slow corners give no pulse.
     - Recovery bench, rows recovery_vout and recovery_vclk_at_mn_on.
   * - 20
     - A period without a Vn crossing counts as VIN in figures.inc. No
       converter run where the PWM generator works missed one.
     - Converter bench, mn_missed_periods.
   * - 22
     - One recovery run lasts 25 ns, and one converter run of the same
       length took 30.2 s at tt on one core.
     - doc/converter.rst, section 8.
   * - 23
     - Row 6's high end reads 0.969 V to 1.087 V where the PWM generator
       works, with LX not falling to VIN/2 (finding 11.2), and -0.154 V and
       -0.186 V at the slow corners.
     - Open-loop bench, rows vout_high and vout_high_tt.


12  Fourth review of the plan
=============================

Findings 33 to 41 keep their own numbers. They came from the fourth
review of the plan, which read the PWM generator and the whole converter
on the schematic and ran a prototype generator on a bias loop at the five
corners and over 40 samples, from the review of the plan as revised for
them, and from runs after that revision.

.. list-table:: Findings of the fourth review
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - Each line's window came from its own starved ramp on a
       resistor-referenced current, which moves about 2.7 times between
       ss_cold and ff_hot. At the slow corners the windows outgrew the
       period and the output had no pulse, at ff_hot the least duty was
       42 %, and under mismatch B's fall landed from 1024 ps before A's
       fall to 58 ps after it.
     - high
     - The generator is rebuilt on one bias voltage locked to the period
       (doc/pwm.rst, section 1), with the loop on line A's high time in
       place of the plan's replica (finding 13.2).
     - Row 5 and its _corners rows met on the schematic at every corner
       and in 40 of 40 samples at tt (doc/pwm.rst, section 4).
   * - 34
     - At Vctrl = VIN the PWM's low pulse was shorter than what the stage
       carries, so LX fell only to 675 mV at tt and the island's clock
       stops there.
     - high
     - LX must cross VIN/2 both ways at both ends of Vctrl. Not drawn in
       this change: the generator's top end is 67 % to 78 %.
     - Row lx_edge_shift (``buck:spec:lx_edge_shift/schematic``).
   * - 35
     - The first generator used nfet_01v8 capacitors and an nfet_03v3_nvt
       mirror, which the specification keeps for the reference.
     - medium
     - Only nfet_01v8_lvt, pfet_01v8_lvt at L of at least 0.35 um,
       pfet_01v8, MIM capacitors and a high_po resistor.
     - tests/netlist.test, cases netlist-15 to netlist-18
       (scripts/device_types.tcl on the built pwm, buck_stage and buck).
   * - 36
     - A widener at the chain's input would cap the duty 3.7 to 3.9
       points short of what holds 0.6 V at 30 mA at the slow corners, and
       can only move LX's rising edge.
     - high
     - No widener. Any clamp sits inside pwm, timed from S.
     - Not drawn in this change (``buck:spec:lx_edge_shift/schematic``).
   * - 37
     - No row could catch a dead bias loop. From a stored VB a loop with
       its pump's bias removed held VB on its capacitor and row 5 passed.
     - high
     - The lock bench starts VB at VDD and every other node at rest, locks
       for 40 ns and sweeps. The fault pump_bias_open removes the pump's
       bias resistor.
     - Rows pwm_lock_duty_low, pwm_lock_duty_high and
       pwm_lock_duty_monotonic at every corner. pump_bias_open is caught
       on pwm_lock_duty_low, with the output stopped low at four corners
       and high at ss_cold.
   * - 38
     - Vctrl is a switched-capacitor load, and through 20 kohm the
       prototype's duty read 36.4 % to 53.0 %.
     - medium
     - A MOS hold capacitor of about 2 pF on VCTRL inside delay_vctrl.
       The pin's mean current is about 10 uA at VDD (0.1 V across
       10 kohm).
     - Rows pwm_source_low, pwm_source_high, pwm_source_change and
       pwm_source_settled at tt: 29.97 % and 72.38 % at the ends, 0.021
       points of change between periods.
   * - 39
     - A stored VB alone is not a locked start, and the first points of a
       sweep at ss_hot moved by up to 1 point while VB relocked.
     - medium
     - Every node of pwm and of its load is stored at one clock phase
       (benches/pwm_state.inc), and vb_drift_mv is read within each hold.
     - Rows pwm_settled and pwm_settled_corners: 0.09 mV to 0.18 mV at
       the corners and at most 0.35 mV over the samples, against 1 mV.
   * - 40
     - A random draw deleted the right side of the VSS tap ring around
       the Vp inverter's nfet in switch_core, and drc, lvs and pex passed.
     - medium
     - The guard-ring check lists every subcell that a layout script
       guards.
     - None yet. ``draw:switch_core:vpn_ring_side`` and
       ``draw:switch_core:ring_side`` stand in signoff/pending until the
       check exists (``unbuilt:check:guard_ring``).
   * - 41
     - At ss_hot LX stops crossing VIN/2 above about 63 % duty on the
       stage bench, below the 65 % that row 5 asks of the PWM output.
     - high
     - The stage must carry a 65 % low pulse at ss_hot and ff_hot, and a
       clamp in pwm sets the top. Not drawn in this change.
     - Rows lx_edge_shift, eff_effective and vout_high at every corner.


13  Findings of the rebuilt PWM generator
=========================================

The findings below came up while the generator was rebuilt on the bias
loop (doc/pwm.rst). Their runs are the scratch decks of doc/pwm.rst,
section 5, and the ``signoff run`` of that change.

.. list-table:: Findings of the rebuilt PWM generator
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 13.1
     - In the prototype B fell 6 ps to 25 ps before A at the fast corners
       and 10 ps before it at tt with Vctrl = 0, and B's fall moved by
       17 ps over the sweep, because the injection node's return to Vctrl
       pulled B's ramp down. The output's rise, and LX's, would then
       follow B.
     - high
     - Both lines are reset from one WB, and B's output has a weak
       pull-down (0.42 um at L = 0.25 um).
     - Rows duty_high_b_fall and duty_high_b_fall_corners: 30.6 ps to
       94.4 ps at the corners and at least 26.2 ps over the samples.
   * - 13.2
     - The plan's loop locked a replica ramp and left the stretch and
       line A outside it. S's high time spread from 676 ps to 789 ps over
       the corners and the least duty from 24 % to 34 %.
     - high
     - The pump is gated by line A, so A's own high time is held (73 % to
       78 % at the corners). Change of the plan's section 4.3, item 1.
     - Rows duty_low_window_a and duty_low_window_a_corners; the lock
       bench.
   * - 13.3
     - S is low for about 250 ps, and at ss_hot WB, which resets line B,
       reached only 0.83 V to 0.99 V inside that pulse with an lvt
       pull-up, so the run gave no figure.
     - medium
     - A pfet_01v8 pull-up in parallel with the lvt one.
     - Every PWM row at ss_hot.
   * - 13.4
     - At ss_cold the transmission gate that holds the injection node at
       Vctrl has both devices near threshold near mid-rail, and the node
       does not settle within S's low time, so the duty flattens between
       0.4 VDD and 0.65 VDD.
     - medium
     - None in this change. The least step is 0.14 points against 0.05.
     - Row duty_monotonic_corners at ss_cold.
   * - 13.5
     - At high Vctrl B's rise lands after the next clock rise, outside a
       frame that starts at the clock's rise, and at the slow corners A
       rises after the clock's fall.
     - medium
     - The post step finds each point's edges from the clock's fall in
       its measured period (doc/pwm.rst, section 3.1).
     - tests/pwm.test on synthetic sweeps with B rising after the next
       clock rise and before A.
   * - 13.6
     - The stored states of the converter and open-loop benches held the
       nodes of the generator before its rebuild, and every converter run
       was void.
     - medium
     - The node lists are read from the built netlists, and the states
       are written again with ``make converter-state``.
     - tests/pwm_state.test; the converter runs of doc/converter.rst.
   * - 13.7
     - At Vctrl = 0 the rebuilt generator's high pulse at ss_cold and
       ss_hot (250 ps and 245 ps) is shorter than the least on pulse that
       the taper chain carries to Vp (290 ps and 370 ps, doc/cells.rst),
       so Mp never turns on, LX stops and the load pulls VOUT to -0.154 V
       and -0.186 V. Row vout_low is met there only in figure. This is
       the low end of finding 41: at ss_hot the stage carries neither a
       35 % high pulse nor a 65 % low one.
     - high
     - None in this change. The generator's ends and the stage's least
       pulses are the next step of the plan (LX switching at both ends of
       Vctrl).
     - Row lx_edge_shift (``buck:spec:lx_edge_shift/schematic``); the
       open-loop bench's missed periods at Vctrl = 0 (doc/converter.rst,
       section 3).
