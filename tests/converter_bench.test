# ------------------------------------------------------------------------
# converter_bench.test   Converter bench against hand figures and the study
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) converter_bench]
file delete -force $work
file mkdir $work
cd $root
set config signoff/buck.toml
source [file join $root benches lib stage_sheet.tcl]

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

# Figures of a run, or the reason that it has none, which each case that
# reads a figure of that run then fails with
proc read_log {pattern allowed} {
    set logs [glob -nocomplain $pattern]
    if {[llength $logs] != 1} {
        return [dict create error "[llength $logs] logs match $pattern"]
    }
    set run [state::log [lindex $logs 0] $allowed]
    if {[llength [dict get $run errors]]} {
        return [dict create error "[lindex $logs 0]: [lindex [dict get $run errors] 0]"]
    }
    return [dict create figures [dict get $run figures]]
}

proc figure {run name} {
    if {[dict exists $run error]} {
        error [dict get $run error]
    }
    if {![dict exists $run figures $name]} {
        error "the run printed no $name"
    }
    return [dict get $run figures $name]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [format "%g is not within %.1f %% of %g" $value [expr {100 * $tolerance}] $expected]
}

proc study {corner load key} {
    set table [stage_sheet::study [file join $::root doc sizing operating.rst]]
    if {![dict exists $table $corner $load]} {
        error "the study has no row for $corner at $load mA"
    }
    return [dict get $table $corner $load $key]
}

# The converter at tt with 20 mA and 10 mA, and the PWM generator's sweep
# at tt, each through signoff sim and run side by side. At 10 mA the duty
# is far from 50 %, so a swapped sense shows. signoff sim exits 1 where a
# row misses, so each run is judged from its own log.
set edges {vn_cross lx_fall_end lx_fall_start lx_rise_end lx_rise_start}
set sim [file join $work converter]
set light_sim [file join $work converter_10ma]
set pwm_sim [file join $work pwm]
set commands [list \
    "signoff sim $config converter --schematic --corner tt --at iload=20m --out $sim > $work/converter.txt 2>&1" \
    "signoff sim $config converter --schematic --corner tt --at iload=10m --out $light_sim > $work/converter_10ma.txt 2>&1" \
    "signoff sim $config pwm --schematic --corner tt --samples 0 --out $pwm_sim > $work/pwm.txt 2>&1"]
catch {exec sh -c "[join $commands { & }] & wait"}
set nominal [read_log [file join $sim spec converter * run.log] $edges]
set light [read_log [file join $light_sim spec converter * run.log] $edges]
set sweep [read_log [file join $pwm_sim spec pwm tt post.log] {}]

# The generator's power at tt in mW, from the same PWM run. The study
# leaves the generator out of Pin1.
proc pwm_power {} {
    expr {[figure $::sweep pwm_power_uw] / 1000.0}
}

# Duty of the sweep at one Vctrl, between its 25 points
proc sweep_duty {vctrl} {
    set step [expr {1.2 / 24}]
    set below [expr {min(23, int($vctrl / $step))}]
    set low [figure $::sweep [format duty_p%02d_pct $below]]
    set high [figure $::sweep [format duty_p%02d_pct [expr {$below + 1}]]]
    expr {$low + ($high - $low) * ($vctrl / $step - $below)}
}

# ------------------------------------------------------------------------
# Figures of the run
# ------------------------------------------------------------------------

test converter_bench-1.1 {the bench prints every converter figure} -body {
    figure $nominal vout_v
    set missing {}
    foreach name {vout_v drift_mv ripple_pct pin1_mw pin2_mw pout_mw eff_effective_pct
            eff_raw_pct pin2_floor_mw eff_floor_pct lx_rise_ps lx_fall_ps ref_rise_ps
            ref_fall_ps ref_fall_ratio vclk_at_mn_on_mv mn_missed_periods mp_off_ps
            lx_min_mv shoot_through_pct duty_pct vctrl_v iin_ma idd_ma iref_ma iload_ma} {
        if {![dict exists $nominal figures $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

# Hand figures from the mean currents of the three supplies at 1.2 V
test converter_bench-1.2 {effective efficiency follows from the mean supply currents} -body {
    set pin1 [expr {1.2 * ([figure $nominal iin_ma] + [figure $nominal idd_ma])}]
    set pin2 [expr {1.2 * [figure $nominal iref_ma]}]
    set pout [expr {[figure $nominal vout_v] * [figure $nominal iload_ma]}]
    list [within [figure $nominal eff_effective_pct] [expr {100 * $pout / ($pin1 - $pin2)}] 0.005] \
        [within [figure $nominal pin1_mw] $pin1 0.005] \
        [within [figure $nominal pin2_mw] $pin2 0.005] \
        [within [figure $nominal iload_ma] 20 0.001]
} -result {ok ok ok ok}

test converter_bench-1.3 {an efficiency off by half or by Pin2 left out is outside that tolerance} -body {
    set pin1 [expr {1.2 * ([figure $nominal iin_ma] + [figure $nominal idd_ma])}]
    set pin2 [expr {1.2 * [figure $nominal iref_ma]}]
    set pout [expr {[figure $nominal vout_v] * [figure $nominal iload_ma]}]
    set hand [expr {100 * $pout / ($pin1 - $pin2)}]
    set eff [figure $nominal eff_effective_pct]
    list [expr {[within [expr {$eff / 2}] $hand 0.005] ne "ok"}] \
        [expr {[within [expr {100 * $pout / $pin1}] $hand 0.005] ne "ok"}]
} -result {1 1}

# ------------------------------------------------------------------------
# Against the study and the PWM bench
# ------------------------------------------------------------------------

test converter_bench-2.1 {Pin1 is within 15 % of the study's with the generator's power} -body {
    within [figure $nominal pin1_mw] [expr {[study tt 20 pin1] + [pwm_power]}] 0.15
} -result ok

test converter_bench-2.2 {Pin2 is within 20 % of the study's reference power} -body {
    within [figure $nominal pin2_mw] [study tt 20 pin2] 0.2
} -result ok

test converter_bench-2.3 {the duty at the bench's Vctrl is within 2 points of the PWM sweep} -body {
    set result {}
    foreach run [list $nominal $light] {
        set duty [figure $run duty_pct]
        set expected [sweep_duty [figure $run vctrl_v]]
        lappend result [expr {abs($duty - $expected) <= 2 ? "ok" : "duty $duty % against the sweep's $expected %"}]
    }
    set result
} -result {ok ok}

test converter_bench-2.4 {the off-time at 10 mA read as the duty misses the sweep} -body {
    set duty [expr {100 - [figure $light duty_pct]}]
    expr {abs($duty - [sweep_duty [figure $light vctrl_v]]) > 2}
} -result 1

cleanupTests
