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
named by its key in the pending list.


1  First review of the plan
===========================

The table below carries the eleven findings of the first design review in
their own numbering. Apart from switch_core (schematic, layout, and its DRC,
LVS and extraction in signoff) and the fault mn_straps_open, nothing is built
yet, so most covers are still pending items.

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
     - Sizing study at the bounding cases on the schematic
       (``unbuilt:study:loss``). Converter bench rows vclk_at_mn_on, _10ma
       and _30ma at every corner (``buck:spec:vclk_at_mn_on*``).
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
       edge within 10 ps over the Vctrl range, which is not a row and waits
       on ``unbuilt:schematic:pwm`` and ``unbuilt:schematic:buck``.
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
       ``buck:spec:duty_high*``). Targets of the sizing study against the
       open-loop bench (``unbuilt:study:loss``, ``buck:spec:vout_high*``).
   * - 4
     - With a bound of 0, row duty_monotonic is decided by simulator noise
       where Vctrl is below threshold. A 50 mV step there moves an edge by
       femtoseconds, which is the size of a crossing-time error.
     - medium
     - Vctrl enters through a degenerated device that carries a standing
       current, so the delay moves over the whole range. The row requires at
       least 0.05 points a step (0.5 ps).
     - Row duty_monotonic over 40 samples (``buck:spec:duty_monotonic*``).
       A test that compares the smallest step with the timing error of the
       bench comes with the PWM bench (``unbuilt:schematic:pwm``).
   * - 5
     - A bench that voids itself on drift turns a fault into a crash, which
       is not a catch. With mp_eighth, VOUT slews for longer than the run,
       and the dead-time faults move VOUT by 75 mV to 125 mV at a fixed
       Vctrl.
     - high
     - No bench voids itself on drift. The drift is printed and held by the
       binding rows settled and settled_openloop, so a faulted run still
       prints the row that it must fail.
     - Fault runs dead_time_zvs and mp_eighth
       (``unbuilt:fault:dead_time_zvs``, ``unbuilt:fault:mp_eighth``). Rows
       settled and settled_openloop (``buck:spec:settled*``).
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
     - Measurement tests with synthetic overlapping and non-overlapping
       pulses, written with the converter bench (``buck:spec:shoot_through*``).
       Fault run dead_time_shoot (``unbuilt:fault:dead_time_shoot``). A miss
       would stand under ``buck:faults:*``.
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
     - Pin2 of the sizing study against the converter bench at one point
       (``unbuilt:study:loss``, ``unbuilt:schematic:ref_clock``). Row
       eff_effective at three loads (``buck:spec:eff_effective*``).
   * - 9
     - The stretch row eff_raw (at least 45 %) cannot be met at any Mp that
       holds row vout_high. The best width (about 650 um) gives about 44 %
       and fails vout_high at ss_hot. About 950 um, the least width that
       holds it, gives 41 % to 43 %.
     - medium
     - None to the design. The stretch row stays and is expected to print as
       unmet. Mp is optimised between rows vout_high and eff_effective.
     - Sizing study (``unbuilt:study:gmid``, ``unbuilt:study:loss``). The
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
       issue and in the figures of the README. This is a record and has no
       pending item.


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
       windows above, as the hand figures do. The rows wait on the PWM
       bench, not built yet (``buck:spec:duty_low*``,
       ``buck:spec:duty_high*``, ``unbuilt:schematic:pwm``).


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
       anew.
     - Stretch row area (``unbuilt:layout:buck``).

