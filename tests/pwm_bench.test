# ------------------------------------------------------------------------
# pwm_bench.test   PWM benches against their time step and ngspice measures
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) pwm_bench]
file delete -force $work
file mkdir $work
cd $root
set config signoff/buck.toml
source [file join $root benches lib pwm.tcl]
unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

# Each bench at tt through signoff sim, for its deck with models, cells
# and includes in place. signoff sim exits 1 where a row misses, so only
# the deck is taken from it.
proc deck_folder {bench args} {
    set sim [file join $::work sim_$bench]
    catch {exec signoff sim $::config $bench --schematic --corner tt {*}$args --out $sim \
        > [file join $::work sim_$bench.txt] 2>@1}
    set folder [lindex [glob -nocomplain -type d [file join $sim spec $bench *]] 0]
    if {$folder eq "" || ![file exists [file join $folder run.sp]]} {
        error "signoff sim left no $bench deck under $sim"
    }
    return $folder
}

# A copy of a deck with its text edited by pattern and replacement pairs,
# each of which must match once, run in a folder of its own
proc edited_run {name folder edits} {
    set copy [file join $::work $name]
    file mkdir $copy
    file copy -force [file join $folder cells.spice] $copy
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] \
        [file join $copy .spiceinit]
    set channel [open [file join $folder run.sp]]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $edits {
        if {[regsub $pattern $text $replacement text] != 1} {
            error "$name: '$pattern' is not once in the deck"
        }
    }
    set channel [open [file join $copy run.sp] w]
    puts -nonewline $channel $text
    close $channel
    exec sh -c "cd '$copy' && exec ngspice -b run.sp > run.log 2>&1"
    return $copy
}

# Values that the deck printed as "check_NAME = VALUE"
proc checks {log names} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found {}
    foreach name $names {
        if {![regexp "check_$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$log has no $name"
        }
        dict set found $name $value
    }
    return $found
}

# A run that fails leaves its message, which each case that reads the run
# then fails with
proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [dict create error $result]
    }
    return $result
}

proc need {run args} {
    if {[dict exists $run error]} {
        error [dict get $run error]
    }
    return [dict get $run {*}$args]
}

set folder [attempt {dict create path [deck_folder pwm --samples 0]}]
set settings [pwm::parse {-period 1e-9 -points 3 -hold 4 -start 8.25e-9 -vdd 1.2}]
set sweep_checks {low_ps inside_ps window_ps power_uw vb_mv vb_drift_mv}

# Point 2 holds from 16.25 ns to 20.25 ns and its measured period starts
# at the clock's rise near 18.3 ns. Each later crossing is searched after
# the one before. The output falls at B's rise, which comes after the
# next clock rise at high Vctrl, so its low pulse is timed whole and must
# end inside the hold.
proc sweep_measures {} {
    return [join {
        {meas tran clk_rise when v(clk)=0.6 rise=1 from=18n}
        {let period_end = clk_rise + 1e-9}
        {let period_before = clk_rise - 1e-9}
        {meas tran pwm_fall when v(pwm)=0.6 fall=1 from=$&clk_rise}
        {meas tran pwm_rise when v(pwm)=0.6 rise=1 from=$&pwm_fall}
        {meas tran a_rise when v(xpwm.a)=0.6 rise=1 from=$&clk_rise}
        {meas tran a_fall when v(xpwm.a)=0.6 fall=1 from=$&a_rise}
        {meas tran iavg avg i(vvdd) from=$&clk_rise to=$&period_end}
        {meas tran vb_now avg v(xpwm.vb) from=$&clk_rise to=$&period_end}
        {meas tran vb_prior avg v(xpwm.vb) from=$&period_before to=$&clk_rise}
        {let power_uw = -iavg * 1.2 * 1e6}
        {let low_ps = (pwm_rise - pwm_fall) * 1e12}
        {let inside_ps = (20.25e-9 - pwm_rise) * 1e12}
        {let window_ps = (a_fall - a_rise) * 1e12}
        {let vb_mv = vb_now * 1e3}
        {let vb_drift_mv = abs(vb_now - vb_prior) * 1e3}
        {let check_low_ps = low_ps}
        {let check_inside_ps = inside_ps}
        {let check_window_ps = window_ps}
        {let check_power_uw = power_uw}
        {let check_vb_mv = vb_mv}
        {let check_vb_drift_mv = vb_drift_mv}
        {print check_low_ps check_inside_ps check_window_ps}
        {print check_power_uw check_vb_mv check_vb_drift_mv}
    } \n]
}

# The deck cut to three points at a time step, with ngspice's own
# measures of the last point's measured period added. The run's length
# follows the number of points.
proc short_run {name step} {
    set copy [edited_run $name [need $::folder path] [list \
        {points=25} {points=3} \
        {(?n)^tran \S+ \$&run_stop$} [string cat "tran $step " {$\&run_stop}] \
        {(?n)^wrdata .*$} "&\n[string map {& \\&} [sweep_measures]]"]]
    set data [measure::read [file join $copy pwm.txt]]
    return [dict create data $data \
        figures [pwm::figures $data $::settings] \
        points [pwm::points $data $::settings] \
        checks [checks [file join $copy run.log] $::sweep_checks]]
}

# The bench's own step against 1 ps
proc bench_step {} {
    if {![regexp -line {^tran (\S+) \$&run_stop$} [exec cat [file join [need $::folder path] run.sp]] -> step]} {
        error "the pwm deck has no tran line to the run's stop"
    }
    return $step
}
set coarse [attempt {short_run bench [bench_step]}]
set fine [attempt {short_run fine 1p}]

# ------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------

# Design review finding 4: the least duty step of row duty_monotonic is
# 0.05 points, 0.5 ps of a 1 ns period. The bench's own step moves no
# point by more than a tenth of that against a 1 ps step.
test pwm_bench-1.1 {the bench's time step moves every duty by under 0.05 ps} -body {
    set worst 0.0
    foreach index {00 01 02} {
        set a [need $coarse figures duty_p${index}_pct]
        set b [need $fine figures duty_p${index}_pct]
        set worst [expr {max($worst, abs($a - $b) * 10.0)}]
    }
    expr {$worst < 0.05 ? "ok" : "timing error $worst ps"}
} -result ok

test pwm_bench-1.2 {the timing error is under the least step of 0.5 ps} -body {
    set a [need $coarse figures duty_rise_min_pct]
    set b [need $fine figures duty_rise_min_pct]
    expr {abs($a - $b) * 10.0 < 0.5 ? "ok" : "least step moved by [expr {abs($a - $b) * 10.0}] ps"}
} -result ok

# The post step's duty and window against ngspice's own crossings of the
# same period. The output repeats from period to period within a hold, so
# its duty is one less its low pulse over the period.
test pwm_bench-2.1 {duty of the last point against ngspice's measure} -body {
    set found [need $coarse checks]
    if {[dict get $found inside_ps] <= 0} {
        error "the low pulse ends after the hold"
    }
    set duty [need $coarse figures duty_p02_pct]
    set hand [expr {100.0 - [dict get $found low_ps] / 10.0}]
    expr {abs($duty - $hand) < 0.05 ? "ok" : "post $duty against ngspice $hand"}
} -result ok

test pwm_bench-2.2 {window of line A against ngspice's measure} -body {
    set window [need $coarse checks window_ps]
    set figure [need $coarse figures window_a_pct]
    # The figure is the least over three points, and A is fixed
    expr {abs($figure - $window / 10.0) < 0.1 ? "ok" : "post $figure against ngspice [expr {$window / 10.0}]"}
} -result ok

# The post step's power of the last point against ngspice's mean of the
# supply current over the same period
test pwm_bench-2.3 {power of the last point against ngspice's measure} -body {
    set point [lindex [need $coarse points] 2]
    set post [expr {1e6 * [dict get $point power]}]
    set hand [need $coarse checks power_uw]
    expr {abs($post - $hand) < 0.01 * $hand ? "ok" : "post $post uW against ngspice $hand uW"}
} -result ok

test pwm_bench-2.4 {duty rises with Vctrl at tt} -body {
    set figures [need $coarse figures]
    expr {[dict get $figures duty_p02_pct] > [dict get $figures duty_p00_pct] ? "ok" : "no rise"}
} -result ok

# VB of the last point and its change from the period before, against
# ngspice's means of the same two periods. The cut sweep steps Vctrl by
# 0.6 V, so the change is far above the noise of either integral. The
# means of VB, which ripples within the period, differ by about 0.01 mV
# between ngspice's integral and the post's, and are held within 0.05 mV.
# A drift of half or twice the figure, or one taken from the period
# after, falls outside.
test pwm_bench-2.5 {VB and its drift at the last point against ngspice's means} -body {
    set point [lindex [need $coarse points] 2]
    set found [need $coarse checks]
    set post [expr {1e3 * abs([dict get $point vb] - [dict get $point vb_before])}]
    set hand [dict get $found vb_drift_mv]
    set mean [expr {1e3 * [dict get $point vb]}]
    list [expr {abs($post - $hand) <= 0.05 * $hand ? "ok" : "post $post mV against ngspice $hand mV"}] \
        [expr {abs($mean - [dict get $found vb_mv]) < 0.05 ? "ok" : "post $mean mV against ngspice [dict get $found vb_mv] mV"}] \
        [expr {[need $coarse figures vb_drift_mv] >= $post - 1e-9 ? "ok" : "the figure is below the point's drift"}]
} -result {ok ok ok}

test pwm_bench-2.6 {a drift off by two or taken from the next period is outside that tolerance} -body {
    set point [lindex [need $coarse points] 2]
    set hand [need $coarse checks vb_drift_mv]
    set drift [expr {1e3 * abs([dict get $point vb] - [dict get $point vb_before])}]
    set after [expr {1e3 * abs([pwm::mean [need $coarse data] vb \
        [expr {[dict get $point t0] + 1e-9}] [expr {[dict get $point t0] + 2e-9}]] - [dict get $point vb])}]
    lmap wrong [list [expr {2 * $drift}] [expr {0.5 * $drift}] $after] {
        expr {abs($wrong - $hand) > 0.05 * $hand}
    }
} -result {1 1 1}

# ------------------------------------------------------------------------
# Source bench
# ------------------------------------------------------------------------

# The pin's mean over the first and last of the ten measured periods of
# each end, by ngspice's own averages, after each end's data file
proc source_measures {end} {
    return [join [list \
        "meas tran ${end}_first when v(clk)=0.6 rise=1" \
        "meas tran ${end}_last when v(clk)=0.6 rise=10" \
        "let ${end}_first_end = ${end}_first + 1e-9" \
        "let ${end}_last_end = ${end}_last + 1e-9" \
        "meas tran ${end}_pin_first avg v(vctrl) from=\$&${end}_first to=\$&${end}_first_end" \
        "meas tran ${end}_pin_last avg v(vctrl) from=\$&${end}_last to=\$&${end}_last_end" \
        "let check_${end}_drift_mv = 1e3 * abs(${end}_pin_last - ${end}_pin_first)" \
        "let check_${end}_pin_mv = 1e3 * ${end}_pin_last" \
        "print check_${end}_drift_mv check_${end}_pin_mv"] \n]
}

set source_settings [dict create -period 1e-9 -count 10 -vdd 1.2]

proc source_bench {} {
    set copy [edited_run source [deck_folder pwm_source] [list \
        {(?n)^wrdata pwm_source_low.txt .*$} "&\n[string map {& \\&} [source_measures low]]" \
        {(?n)^wrdata pwm_source_high.txt .*$} "&\n[string map {& \\&} [source_measures high]]"]]
    set result [dict create copy $copy checks [checks [file join $copy run.log] \
        {low_drift_mv low_pin_mv high_drift_mv high_pin_mv}]]
    foreach end {low high} {
        dict set result $end [pwm::source_run \
            [measure::read [file join $copy pwm_source_$end.txt]] $::source_settings]
    }
    return $result
}
set source [attempt source_bench]

# The post's drift of each end against ngspice's averages of the same
# two periods. Each average of a pin near 0.1 V or 1.1 V differs between
# the two integrals by about 1 uV, so the drift is held within 5 % and
# 2 uV.
proc drift_agrees {post hand} {
    expr {abs($post - $hand) <= 0.05 * $hand + 0.002}
}

test pwm_bench-3.1 {the pin's drift at each end against ngspice's means} -body {
    lmap end {low high} {
        set post [need $source $end drift]
        set hand [need $source checks ${end}_drift_mv]
        expr {[drift_agrees $post $hand] ? "ok" : "$end: post $post mV against ngspice $hand mV"}
    }
} -result {ok ok}

test pwm_bench-3.2 {the pin sits near its source at each end, the two ends apart} -body {
    set low [need $source checks low_pin_mv]
    set high [need $source checks high_pin_mv]
    list [expr {$low > 0 && $low < 300}] [expr {$high > 900 && $high < 1200}]
} -result {1 1}

test pwm_bench-3.3 {a drift off by two is outside that tolerance at each end} -body {
    lmap end {low high} {
        set post [need $source $end drift]
        set hand [need $source checks ${end}_drift_mv]
        lmap wrong [list [expr {2 * $post}] [expr {0.5 * $post}]] {
            expr {![drift_agrees $wrong $hand]}
        }
    }
} -result {{1 1} {1 1}}

test pwm_bench-3.4 {the source figures take the larger drift of the two ends} -body {
    set figures [pwm::source_figures \
        [measure::read [file join [need $source copy] pwm_source_low.txt]] \
        [measure::read [file join [need $source copy] pwm_source_high.txt]] $source_settings]
    set larger [expr {max([need $source checks low_drift_mv], [need $source checks high_drift_mv])}]
    expr {[drift_agrees [dict get $figures source_drift_mv] $larger] ? "ok" : \
        "post [dict get $figures source_drift_mv] mV against ngspice $larger mV"}
} -result ok

cleanupTests
