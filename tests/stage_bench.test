# ------------------------------------------------------------------------
# stage_bench.test   Stage bench against hand figures and the study
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) stage_bench]
file delete -force $work
file mkdir $work
cd $root
set config signoff/buck.toml
source [file join $root benches lib stage_sheet.tcl]

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

# Figures of a bench log. Any error voids the run, except the failed Vn
# crossings that the bench lets fail.
proc read_log {log} {
    set run [state::log $log {vn_cross}]
    if {[llength [dict get $run errors]]} {
        error "$log: [lindex [dict get $run errors] 0]"
    }
    return [dict get $run figures]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the run printed no $name"
    }
    return [dict get $figures $name]
}

# The bench at tt and 20 mA through signoff sim, which also leaves its
# deck with the models, cells and includes in place. signoff sim exits 1
# where a row misses, so the run is judged from its own log.
set sim [file join $work sim]
catch {exec signoff sim $config stage --schematic --corner tt --at iload=20m --out $sim \
    > [file join $work sim.txt] 2>@1}
set folder [lindex [glob -type d [file join $sim spec stage *]] 0]
set nominal [read_log [file join $folder run.log]]

# Cclk charge of row cclk_charge at tt, from the caps bench
set caps_sim [file join $work caps]
catch {exec signoff sim $config caps --schematic --corner tt --out $caps_sim \
    > [file join $work caps.txt] 2>@1}
set caps [read_log [file join $caps_sim spec caps tt run.log]]

# A copy of that deck with one edit, run by ngspice in a folder of its own
proc rerun {name pattern replacement} {
    global folder work
    set copy [file join $work $name]
    file mkdir $copy
    file copy -force [file join $folder cells.spice] $copy
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] \
        [file join $copy .spiceinit]
    set channel [open [file join $folder run.sp]]
    set text [read $channel]
    close $channel
    if {[regsub -line -all $pattern $text $replacement text] == 0} {
        error "$name: '$pattern' is not in the deck"
    }
    set channel [open [file join $copy run.sp] w]
    puts -nonewline $channel $text
    close $channel
    exec sh -c "cd '$copy' && exec ngspice -b run.sp > run.log 2>&1"
    return [read_log [file join $copy run.log]]
}

# Study's figures at one corner and load, from its operating table
proc study {corner load key} {
    set table [stage_sheet::study [file join $::root doc sizing operating.rst]]
    if {![dict exists $table $corner $load]} {
        error "the study has no row for $corner at $load mA"
    }
    return [dict get $table $corner $load $key]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [format "%g is not within %.0f %% of %g" $value [expr {100 * $tolerance}] $expected]
}

# ------------------------------------------------------------------------
# Figures of the run
# ------------------------------------------------------------------------

test stage_bench-1.1 {the bench prints every stage figure} -body {
    set missing {}
    foreach name {vout_v drift_mv ripple_pct lx_min_mv vclk_at_mn_on_mv mn_missed_periods
            mp_off_ps shoot_through_fc shoot_through_pct duty_pct stretch_ps pin1_mw
            pin2_mw pout_mw eff_raw_pct eff_effective_pct lx_rise_ps lx_fall_ps
            ref_rise_ps ref_fall_ps ref_fall_ratio pin2_floor_mw eff_floor_pct} {
        if {![dict exists $nominal $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test stage_bench-1.2 {the efficiencies follow from the printed powers} -body {
    set pout [figure $nominal pout_mw]
    set pin1 [figure $nominal pin1_mw]
    set pin2 [figure $nominal pin2_mw]
    list [within [figure $nominal eff_raw_pct] [expr {100 * $pout / $pin1}] 0.001] \
        [within [figure $nominal eff_effective_pct] [expr {100 * $pout / ($pin1 - $pin2)}] 0.001] \
        [within $pout [expr {20 * [figure $nominal vout_v]}] 0.001]
} -result {ok ok ok}

test stage_bench-1.3 {the floor efficiency and the fall ratio follow from the printed figures} -body {
    set pout [figure $nominal pout_mw]
    set pin1 [figure $nominal pin1_mw]
    set floor [figure $nominal pin2_floor_mw]
    list [within [figure $nominal eff_floor_pct] [expr {100 * $pout / ($pin1 - $floor)}] 0.001] \
        [within [figure $nominal ref_fall_ratio] \
            [expr {[figure $nominal ref_fall_ps] / [figure $nominal lx_fall_ps]}] 0.001]
} -result {ok ok}

# ------------------------------------------------------------------------
# Against the study and hand figures
# ------------------------------------------------------------------------

# The study's on-time is Mp's, so the bench's duty is taken with the
# stretch from the PWM input to Mp.
test stage_bench-2.1 {Mp on-time is within 8 points of the study at tt, 20 mA} -body {
    set on [expr {[figure $nominal duty_pct] + [figure $nominal stretch_ps] / 10.0}]
    set predicted [study tt 20 on]
    expr {abs($on - $predicted) <= 8 ? "ok" : "on-time $on % against the study's $predicted %"}
} -result ok

test stage_bench-2.2 {Mp off-time is within 15 % of the study's diode-mode figure} -body {
    within [figure $nominal mp_off_ps] [study tt 20 off] 0.15
} -result ok

# Triangle ripple current into Cf: (VIN - Vout - I R) t_on / L peak to
# peak, and (that) / (8 f Cf) of ripple. Cf is the caps bench's 537 pF.
test stage_bench-2.3 {ripple is within 30 % of the hand figure} -body {
    set vout [figure $nominal vout_v]
    set on [expr {([figure $nominal duty_pct] / 100.0 + [figure $nominal stretch_ps] * 1e-3) * 1e-9}]
    set swing [expr {(1.2 - $vout - 5 * 0.02) * $on / 8e-9}]
    set ripple [expr {100 * $swing / (8 * 1e9 * 537e-12) / $vout}]
    within [figure $nominal ripple_pct] $ripple 0.3
} -result ok

test stage_bench-2.4 {Pin2 is within 20 % of the study's reference power} -body {
    within [figure $nominal pin2_mw] [study tt 20 pin2] 0.2
} -result ok

test stage_bench-2.5 {raw efficiency is within 20 % of the study at tt, 20 mA} -body {
    within [figure $nominal eff_raw_pct] [study tt 20 raw] 0.2
} -result ok

# Charge from 0 V to VDD times VDD times 1 GHz. The replica follows the
# overshoot of rout above VDD and below 0 V, so the bench reads higher.
proc floor_hand {} {
    expr {[figure $::caps cclk_charge_pc] * 1e-12 * 1.2 * 1e9 * 1e3}
}

test stage_bench-2.6 {the clock load floor is within 25 % of the Cclk charge at tt} -body {
    within [figure $nominal pin2_floor_mw] [floor_hand] 0.25
} -result ok

test stage_bench-2.7 {a floor of half or twice the bench's is outside that tolerance} -body {
    set floor [figure $nominal pin2_floor_mw]
    list [expr {[within [expr {$floor / 2}] [floor_hand] 0.25] ne "ok"}] \
        [expr {[within [expr {$floor * 2}] [floor_hand] 0.25] ne "ok"}]
} -result {1 1}

# ------------------------------------------------------------------------
# Probe of Vn
# ------------------------------------------------------------------------

# The VN label moved onto the VSS trunk leaves a probe that never rises.
set trunk [rerun vn_on_vss {^let probe_vn = .*$} {let probe_vn = v(vss)}]

test stage_bench-3.1 {a Vn probe on VSS reads VIN at Mn turn-on and misses every period} -body {
    list [format %g [figure $trunk vclk_at_mn_on_mv]] [format %g [figure $trunk mn_missed_periods]]
} -result {1200 5}

test stage_bench-3.2 {the row of the stage fails on that reading} -body {
    expr {[figure $trunk vclk_at_mn_on_mv] > 150}
} -result 1

test stage_bench-3.3 {the other figures still stand} -body {
    list [within [figure $trunk vout_v] [figure $nominal vout_v] 1e-6] \
        [within [figure $trunk mp_off_ps] [figure $nominal mp_off_ps] 1e-6]
} -result {ok ok}

cleanupTests
