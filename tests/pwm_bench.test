# ------------------------------------------------------------------------
# pwm_bench.test   PWM bench against its time step and ngspice measures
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

# The bench at tt through signoff sim, for its deck with models and cells
# in place. signoff sim exits 1 where a row misses, so only the deck is
# taken from it.
set sim [file join $work sim]
catch {exec signoff sim $config pwm --schematic --corner tt --samples 0 --out $sim \
    > [file join $work sim.txt] 2>@1}
set folder [lindex [glob -nocomplain -type d [file join $sim spec pwm *]] 0]
if {$folder eq "" || ![file exists [file join $folder run.sp]]} {
    error "signoff sim left no pwm deck under $sim"
}

# The deck cut to three points, with a time step and ngspice's own
# measures of the last point's measured period added
proc short_run {name step} {
    global folder work
    set copy [file join $work $name]
    file mkdir $copy
    file copy -force [file join $folder cells.spice] $copy
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] \
        [file join $copy .spiceinit]
    set channel [open [file join $folder run.sp]]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} [list \
        {points=25} {points=3} \
        {(?n)^tran \S+ \S+$} "tran $step 15n" \
        {(?n)^wrdata .*$} "&\n[string map {& \\&} [measures]]"] {
        if {[regsub $pattern $text $replacement text] != 1} {
            error "$name: '$pattern' is not once in the deck"
        }
    }
    set channel [open [file join $copy run.sp] w]
    puts -nonewline $channel $text
    close $channel
    exec sh -c "cd '$copy' && exec ngspice -b run.sp > run.log 2>&1"
    set settings [pwm::parse {-period 1e-9 -points 3 -hold 4 -start 3e-9 -vdd 1.2}]
    return [dict create \
        figures [pwm::figures [measure::read [file join $copy pwm.txt]] $settings] \
        log [file join $copy run.log]]
}

# Point 2 holds from 11 ns and its measured period starts at the clock's
# rise near 13 ns. Each later crossing is searched after the one before,
# and the output's high pulse must end inside that period.
proc measures {} {
    return [join {
        {meas tran clk_rise when v(clk)=0.6 rise=1 from=12.9n}
        {meas tran pwm_rise when v(pwm)=0.6 rise=1 from=$&clk_rise}
        {meas tran pwm_fall when v(pwm)=0.6 fall=1 from=$&pwm_rise}
        {meas tran a_rise when v(xpwm.a)=0.6 rise=1 from=$&clk_rise}
        {meas tran a_fall when v(xpwm.a)=0.6 fall=1 from=$&a_rise}
        {meas tran iavg avg i(vvdd) from=$&clk_rise to=$&clk_rise+1e-9}
        {let power_uw = -iavg * 1.2 * 1e6}
        {let high_ps = (pwm_fall - pwm_rise) * 1e12}
        {let inside_ps = (clk_rise + 1e-9 - pwm_fall) * 1e12}
        {let window_ps = (a_fall - a_rise) * 1e12}
        {echo "check high_ps = $&high_ps"}
        {echo "check inside_ps = $&inside_ps"}
        {echo "check window_ps = $&window_ps"}
        {echo "check power_uw = $&power_uw"}
    } \n]
}

proc checks {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found {}
    foreach name {high_ps inside_ps window_ps power_uw} {
        if {![regexp "check $name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$log has no $name"
        }
        dict set found $name $value
    }
    return $found
}

# The bench's own step against 1 ps
if {![regexp -line {^tran (\S+) \S+$} [exec cat [file join $folder run.sp]] -> bench_step]} {
    error "the pwm deck has no tran line"
}
set coarse [short_run bench $bench_step]
set fine [short_run fine 1p]

# ------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------

# Design review finding 4: the least duty step of row duty_monotonic is
# 0.05 points, 0.5 ps of a 1 ns period. The bench's own step moves no
# point by more than a tenth of that against a 1 ps step.
test pwm_bench-1.1 {the bench's time step moves every duty by under 0.05 ps} -body {
    set worst 0.0
    foreach index {00 01 02} {
        set a [dict get $coarse figures duty_p${index}_pct]
        set b [dict get $fine figures duty_p${index}_pct]
        set worst [expr {max($worst, abs($a - $b) * 10.0)}]
    }
    expr {$worst < 0.05 ? "ok" : "timing error $worst ps"}
} -result ok

test pwm_bench-1.2 {the timing error is under the least step of 0.5 ps} -body {
    set a [dict get $coarse figures duty_rise_min_pct]
    set b [dict get $fine figures duty_rise_min_pct]
    expr {abs($a - $b) * 10.0 < 0.5 ? "ok" : "least step moved by [expr {abs($a - $b) * 10.0}] ps"}
} -result ok

# The post step's duty and window against ngspice's own crossings of the
# same period
test pwm_bench-2.1 {duty of the last point against ngspice's measure} -body {
    set found [checks [dict get $coarse log]]
    if {[dict get $found inside_ps] <= 0} {
        error "the high pulse ends after the measured period"
    }
    set duty [dict get $coarse figures duty_p02_pct]
    set hand [expr {[dict get $found high_ps] / 10.0}]
    expr {abs($duty - $hand) < 0.05 ? "ok" : "post $duty against ngspice $hand"}
} -result ok

test pwm_bench-2.2 {window of line A against ngspice's measure} -body {
    set window [dict get [checks [dict get $coarse log]] window_ps]
    set figure [dict get $coarse figures window_a_pct]
    # The figure is the least over three points, and A is fixed
    expr {abs($figure - $window / 10.0) < 0.1 ? "ok" : "post $figure against ngspice [expr {$window / 10.0}]"}
} -result ok

# The post step's power of the last point against ngspice's mean of the
# supply current over the same period
test pwm_bench-2.3 {power of the last point against ngspice's measure} -body {
    set data [measure::read [file join [file dirname [dict get $coarse log]] pwm.txt]]
    set settings [pwm::parse {-period 1e-9 -points 3 -hold 4 -start 3e-9 -vdd 1.2}]
    set t0 [dict get [pwm::point_edges $data $settings 2] t0]
    set post [expr {1e6 * [pwm::power $data 1.2 $t0 1e-9]}]
    set hand [dict get [checks [dict get $coarse log]] power_uw]
    expr {abs($post - $hand) < 0.01 * $hand ? "ok" : "post $post uW against ngspice $hand uW"}
} -result ok

test pwm_bench-2.4 {duty rises with Vctrl at tt} -body {
    set figures [dict get $coarse figures]
    expr {[dict get $figures duty_p02_pct] > [dict get $figures duty_p00_pct] ? "ok" : "no rise"}
} -result ok

cleanupTests
