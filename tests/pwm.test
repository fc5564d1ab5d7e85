# ------------------------------------------------------------------------
# pwm.test   PWM generator figures on synthetic sweeps
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) pwm]
set cases [file join $root tests cases pwm]
set script [file join $root benches lib pwm.tcl]
file delete -force $work
file mkdir $work
source $script

# The command-line cases set these themselves
unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)

# ------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------

# Times are in ps and the period is 1000 ps. Each point is held for hold
# periods from start, and the periods before start belong to point 0.
# In every period, relative to the clock's rising crossing:
#   clk  rises at 0 and falls at 500, 50 ps edges
#   a    rises at a_rise and falls at a_fall, after the next clock rise
#   b    rises at b_rise (620 + 20 i unless given) and falls at b_fall
#   pwm  falls at b_rise + 20 and rises at a_fall + 20, or with a duty
#        given, rises at a_fall + 20 and stays high for duty % of the period
#   ivdd holds base and adds a triangle 100 ps wide of height peak at 200
# a, b and pwm have 20 ps edges. vb starts each hold at vb_level and
# climbs by vb_slope each period, and steps to the next point's level in
# the last 10 ps of the hold. Every crossing of VDD/2 lies at the middle
# of its linear edge. A parameter is one value, or a list with one value
# for each point.
set defaults {
    points    5
    hold      4
    start     0
    end       {}
    a_rise    560
    a_fall    1300
    b_rise    {}
    b_fall    1350
    duty      {}
    base      50e-6
    peak      1e-3
    vb_level  0.36
    vb_slope  0
    stuck     {}
    steps     {7 3 13 5 11}
}
set vdd 1.2

proc per_point {values i} {
    if {[llength $values] > 1} {
        return [lindex $values $i]
    }
    return $values
}

# Corners of a logic signal from its events {time high}, each edge ramp
# ps either side of the event. An event that keeps the level is dropped,
# and a signal without events stays low.
proc edges_to_corners {events ramp} {
    if {[llength $events] == 0} {
        return {-1e6 0.0 1e9 0.0}
    }
    set corners {}
    set level 0
    set previous {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time high
        if {$high == $level} continue
        if {$previous ne "" && $time - $previous < 2 * $ramp} {
            error "events at $previous ps and $time ps overlap"
        }
        lappend corners [expr {$time - $ramp}] [expr {$level * $::vdd}] \
            [expr {$time + $ramp}] [expr {$high * $::vdd}]
        set level $high
        set previous $time
    }
    return $corners
}

proc pwl {times values t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $times $i]
    set va [lindex $values $i]
    expr {$va + ($t - $ta) / ([lindex $times $i+1] - $ta) * ([lindex $values $i+1] - $va)}
}

# Writes the columns, each a corner list, as wrdata would on a grid that
# cycles through steps and holds every corner, and reads them back
proc write_sweep {name end steps signals} {
    set times {}
    set t 0.0
    set i 0
    while {$t < $end} {
        lappend times $t
        set t [expr {$t + [lindex $steps [expr {$i % [llength $steps]}]]}]
        incr i
    }
    lappend times $end
    set shapes {}
    foreach {signal corners} $signals {
        set corner_times {}
        set corner_values {}
        foreach {time value} $corners {
            lappend corner_times $time
            lappend corner_values $value
            if {$time >= 0 && $time <= $end} {
                lappend times $time
            }
        }
        lappend shapes [list $corner_times $corner_values]
    }

    set file [file join $::work $name.txt]
    set channel [open $file w]
    puts $channel [join [concat time [dict keys $signals]] "  "]
    foreach t [lsort -real -unique $times] {
        set row [format %.12e [expr {$t * 1e-12}]]
        foreach shape $shapes {
            append row [format "  %.12e" [pwl {*}$shape $t]]
        }
        puts $channel $row
    }
    close $channel
    return [measure::read $file]
}

proc sweep {name args} {
    set options [dict merge $::defaults $args]
    dict with options {}
    set span [expr {$hold * 1000}]
    if {$end eq ""} {
        set end [expr {$start + $points * $span}]
    }
    set last_period [expr {int(ceil($end / 1000.0))}]

    # Events of the logic signals, and ivdd's corners
    set events {clk {} a {} b {} pwm {}}
    set ivdd [list -1000 $base]
    for {set k -1} {$k <= $last_period} {incr k} {
        set origin [expr {1000.0 * $k}]
        set i [expr {max(0, min($points - 1, int(floor(($origin - $start) / $span))))}]
        set rise_a [per_point $a_rise $i]
        set fall_a [per_point $a_fall $i]
        set rise_b [expr {$b_rise eq "" ? 620 + 20 * $i : [per_point $b_rise $i]}]
        set fall_b [per_point $b_fall $i]
        dict lappend events clk [list $origin 1] [list [expr {$origin + 500}] 0]
        dict lappend events a [list [expr {$origin + $rise_a}] 1] [list [expr {$origin + $fall_a}] 0]
        dict lappend events b [list [expr {$origin + $rise_b}] 1] [list [expr {$origin + $fall_b}] 0]
        if {$duty eq ""} {
            dict lappend events pwm [list [expr {$origin + $rise_b + 20}] 0] \
                [list [expr {$origin + $fall_a + 20}] 1]
        } else {
            set high [expr {$origin + $fall_a + 20}]
            dict lappend events pwm [list $high 1] \
                [list [expr {$high + 10.0 * [per_point $duty $i]}] 0]
        }
        set height [expr {$base + [per_point $peak $i]}]
        lappend ivdd [expr {$origin + 200}] $base [expr {$origin + 250}] $height \
            [expr {$origin + 300}] $base
    }

    # Stuck signals, {signal rise|fall|both from to}, lose those events
    # inside the span
    foreach entry $stuck {
        lassign $entry signal sense from to
        dict set events $signal [lmap event [dict get $events $signal] {
            lassign $event time high
            set inside [expr {$time >= $from && $time < $to}]
            if {$inside && ($sense eq "both" || ($sense eq "rise") == $high)} continue
            set event
        }]
    }

    # Vctrl steps at the hold boundaries
    set vctrl {-1000 0.0}
    for {set i 1} {$i < $points} {incr i} {
        set boundary [expr {$start + $i * $span}]
        lappend vctrl [expr {$boundary - 5}] [expr {($i - 1) * $::vdd / ($points - 1)}] \
            [expr {$boundary + 5}] [expr {$i * $::vdd / ($points - 1)}]
    }

    # VB, linear through each hold
    set vb {}
    set last_time [expr {max($end, $start + $points * $span) + 1000}]
    for {set i 0} {$i < $points} {incr i} {
        set from [expr {$i == 0 ? -1000.0 : $start + $i * $span}]
        set to [expr {$i == $points - 1 ? $last_time : $start + ($i + 1) * $span - 10}]
        foreach t [list $from $to] {
            lappend vb $t [expr {[per_point $vb_level $i] + [per_point $vb_slope $i]
                * ($t - $start - $i * $span) / 1000.0}]
        }
    }

    write_sweep $name $end $steps [list \
        clk   [edges_to_corners [dict get $events clk] 25] \
        vctrl $vctrl \
        a     [edges_to_corners [dict get $events a] 10] \
        b     [edges_to_corners [dict get $events b] 10] \
        pwm   [edges_to_corners [dict get $events pwm] 10] \
        ivdd  $ivdd \
        vb    $vb]
}

proc settings {{points 5} {hold 4} {start 0}} {
    dict create -period 1e-9 -points $points -hold $hold -start $start -vdd $::vdd
}

proc rounded {figures {format %.2f}} {
    dict map {name value} $figures {format $format $value}
}

proc pick {figures args} {
    lmap name $args {format %.2f [dict get $figures $name]}
}

# Error message of a script that must fail
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, result $message"
}

# A row's verdict on a figure as printed
proc row {value limit sense} {
    set printed [measure::format_value $value]
    set held [expr {$sense eq "min" ? $printed >= $limit : $printed <= $limit}]
    list $printed [expr {$held ? "pass" : "fail"}]
}

# Source runs: the clock of the sweeps with its rises at 100 ps past each
# ns, pwm rising 320 ps after the clock and high for duty % of each period
# (none where the duty is -), and vctrl climbing by slope each period from
# v0. The run ends half a period after the last whole period.
proc source_run {name duties v0 slope} {
    set count [llength $duties]
    set end [expr {1000 * $count + 600}]
    set clk {}
    set pwm {}
    for {set k 0} {$k <= $count} {incr k} {
        set origin [expr {1000.0 * $k + 100}]
        lappend clk [list $origin 1] [list [expr {$origin + 500}] 0]
        if {$k < $count && [lindex $duties $k] ne "-"} {
            set rise [expr {$origin + 320}]
            lappend pwm [list $rise 1] [list [expr {$rise + 10.0 * [lindex $duties $k]}] 0]
        }
    }
    set vctrl [list -1000 [expr {$v0 - $slope}] [expr {$end + 1000}] \
        [expr {$v0 + $slope * ($end + 1000) / 1000.0}]]
    write_sweep $name $end {7 3 13 5 11} [list \
        clk   [edges_to_corners $clk 25] \
        vctrl $vctrl \
        pwm   [edges_to_corners $pwm 10]]
}

proc source_settings {{count 10}} {
    dict create -period 1e-9 -count $count -vdd $::vdd
}

set plain [sweep plain]

# ------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------

test pwm-starts-1 {measured periods are the last but one of each hold} -body {
    lmap settings [list [settings 3 4 0] [settings 3 2 1e-9] [dict replace [settings 3 3] -period 2e-9]] {
        lmap start [pwm::starts $settings] {format %.4g $start}
    }
} -result {{2e-09 6e-09 1e-08} {1e-09 3e-09 5e-09} {2e-09 8e-09 1.4e-08}}

test pwm-starts-2 {an even or short sweep, a short hold and a negative start fail} -body {
    list [failure {pwm::starts [settings 4]}] [failure {pwm::starts [settings 1]}] \
        [failure {pwm::starts [settings 5.0]}] [failure {pwm::starts [settings 5 1]}] \
        [failure {pwm::starts [settings 5 2.5]}] [failure {pwm::starts [settings 5 4 -1e-9]}]
} -result {{-points must be an odd whole number of at least 3, not '4'} {-points must be an odd whole number of at least 3, not '1'} {-points must be an odd whole number of at least 3, not '5.0'} {-hold must be a whole number of at least 2, not '1'} {-hold must be a whole number of at least 2, not '2.5'} {-start must be a number of at least 0, not '-1e-9'}}

# Duties of 32, 34 and 36 %: the output is high from A's fall at 320 ps
# to B's rise at 640, 660 and 680 ps
test pwm-starts-3 {the least sweep of 3 points and a hold of 2 is measured} -body {
    rounded [pwm::figures [sweep least points 3 hold 2 start 1000] [settings 3 2 1e-9]]
} -result {duty_min_pct 32.00 duty_max_pct 36.00 duty_rise_min_pct 2.00 duty_mid_pct 34.00 window_a_pct 74.00 b_fall_margin_ps 50.00 b_rise_lead_ps 60.00 b_rise_span_ps 40.00 pwm_power_uw 120.00 vb_v 0.36 vb_min_v 0.36 vb_drift_mv 0.00 duty_p00_pct 32.00 duty_p01_pct 34.00 duty_p02_pct 36.00}

# ------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------

proc edge_times {data settings index} {
    dict map {name time} [pwm::point_edges $data $settings $index] {format %.3f [expr {$time * 1e12}]}
}

test pwm-edges-1 {edges of the first and last points, framed on the clock's fall} -body {
    list [edge_times $plain [settings] 0] [edge_times $plain [settings] 4]
} -result {{t0 2000.000 t_f 2500.000 a_prev 2300.000 a_rise 2560.000 a_fall 3300.000 a_next 3560.000 b_rise 2620.000 b_fall 3350.000} {t0 18000.000 t_f 18500.000 a_prev 18300.000 a_rise 18560.000 a_fall 19300.000 a_next 19560.000 b_rise 18700.000 b_fall 19350.000}}

test pwm-edges-2 {B rising after A and before A at Vctrl = 0} -body {
    lmap first {620 540} {
        set data [sweep lead_$first b_rise [list $first 640 660 680 700]]
        pick [pwm::figures $data [settings]] b_rise_lead_ps b_rise_span_ps
    }
} -result {{60.00 80.00} {-20.00 160.00}}

# At 1050 ps and 1150 ps B rises after the next clock rise. The B rise
# that ends in the measured period belongs to the period before and must
# not be taken.
test pwm-edges-3 {B rising after the next clock rise is found in its own period} -body {
    set data [sweep late_b b_rise {620 700 850 1050 1150}]
    list [dict get [edge_times $data [settings] 3] b_rise] \
        [pick [pwm::figures $data [settings]] b_rise_span_ps b_fall_margin_ps \
            duty_p02_pct duty_p03_pct duty_p04_pct]
} -result {15050.000 {530.00 50.00 55.00 75.00 85.00}}

test pwm-edges-4 {B falling before A's fall, at the first point or a later one} -body {
    lmap fall {{1350 1350 1280 1350 1350} {1280 1350 1350 1350 1350}} {
        pick [pwm::figures [sweep fall_[lsearch $fall 1280] b_fall $fall] [settings]] b_fall_margin_ps
    }
} -result {-20.00 -20.00}

# A rises again at 1560 ps
test pwm-edges-5 {B falling after A's next rise gives a negative margin} -body {
    lmap fall {{1350 1350 1350 1350 1580} {1580 1350 1350 1350 1350}} {
        pick [pwm::figures [sweep after_[lsearch $fall 1580] b_fall $fall] [settings]] b_fall_margin_ps
    }
} -result {-20.00 -20.00}

test pwm-edges-6 {the span of B's rise follows the clock's fall, rising or falling} -body {
    lmap rises {{620 630 650 680 720} {720 680 650 630 620}} {
        set data [sweep span_[lindex $rises 0] b_rise $rises]
        pick [pwm::figures $data [settings]] b_rise_lead_ps b_rise_span_ps
    }
} -result {{60.00 100.00} {160.00 -100.00}}

test pwm-edges-7 {the narrowest window of A is taken wherever it sits} -body {
    lmap falls {{1300 1270 1300 1300 1300} {1300 1300 1300 1300 1270}} {
        pick [pwm::figures [sweep narrow_[lsearch $falls 1270] a_fall $falls] [settings]] window_a_pct
    }
} -result {71.00 71.00}

# ------------------------------------------------------------------------
# Missing edges
# ------------------------------------------------------------------------

test pwm-miss-1 {pwm stuck high through one point fails} -body {
    pwm::figures [sweep pwm_high stuck {{pwm fall 4000 8000}}] [settings]
} -returnCodes error -result {pwm does not cross 0.6 V between 6e-09 s and 7e-09 s in point 1}

test pwm-miss-2 {pwm stuck low through one point fails} -body {
    pwm::figures [sweep pwm_low stuck {{pwm rise 12000 16000}}] [settings]
} -returnCodes error -result {pwm does not cross 0.6 V between 1.4e-08 s and 1.5e-08 s in point 3}

# b rises again in point 2, which must not stand in for point 1
test pwm-miss-3 {b never rising in one point fails} -body {
    pwm::figures [sweep b_low stuck {{b both 4000 8000}}] [settings]
} -returnCodes error -result {b has no rise between 6.3e-09 s and 8e-09 s in point 1}

test pwm-miss-4 {a never falling fails} -body {
    pwm::figures [sweep a_high stuck {{a fall 10500 12000}}] [settings]
} -returnCodes error -result {a has no fall between 1.056e-08 s and 1.2e-08 s in point 2}

test pwm-miss-5 {b never falling and a never rising again fail} -body {
    list [failure {pwm::figures [sweep b_high stuck {{b fall 3000 4000}}] [settings]}] \
        [failure {pwm::figures [sweep a_low stuck {{a rise 19000 20000}}] [settings]}]
} -result {{b has no fall between 2.62e-09 s and 4e-09 s in point 0} {a has no rise between 1.93e-08 s and 2e-08 s in point 4}}

test pwm-miss-6 {a clock without a rising edge near the measured period fails} -body {
    pwm::figures [sweep no_clock stuck {{clk both 13000 14600}}] [settings]
} -returnCodes error -result {clk has no rise between 1.35e-08 s and 1.45e-08 s in point 3}

test pwm-miss-7 {a clock without a fall in the hold fails} -body {
    pwm::figures [sweep no_fall stuck {{clk fall 14000 16000}}] [settings]
} -returnCodes error -result {clk has no fall between 1.4e-08 s and 1.6e-08 s in point 3}

test pwm-miss-8 {a never falling before its first rise fails} -body {
    set data [sweep no_prev points 3 hold 2 start 1000 stuck {{a both -2000 1400}}]
    pwm::figures $data [settings 3 2 1e-9]
} -returnCodes error -result {a has no fall before 1.56e-09 s in point 0}

# The last point's A rises again at 19.56 ns
test pwm-miss-9 {a run ending 1 ps before the last trailing edge fails, 1 ps after passes} -body {
    list [failure {pwm::figures [sweep short end 19559] [settings]}] \
        [pick [pwm::figures [sweep long end 19561] [settings]] b_fall_margin_ps]
} -result {{a has no rise between 1.93e-08 s and 2e-08 s in point 4} 50.00}

test pwm-miss-10 {a run ending inside the last measured period fails} -body {
    pwm::figures [sweep inside end 18500] [settings]
} -returnCodes error -result {the run ends at 1.85e-08 s, inside the measured period of point 4}

test pwm-miss-11 {a -start or -hold that does not match the deck fails on Vctrl} -body {
    list [failure {pwm::figures $plain [settings 5 4 1e-9]}] \
        [failure {pwm::figures [sweep hold_5 hold 5] [settings]}]
} -result {{vctrl is 0.3 V at 4.005e-09 s in point 0, more than half a step from 0 V} {vctrl is 0.6 V at 1.45e-08 s in point 3, more than half a step from 0.9 V}}

test pwm-miss-12 {a run without a column fails} -body {
    lmap name {clk vctrl a b pwm ivdd vb} {
        failure {pwm::figures [dict remove $plain $name] [settings]}
    }
} -result {{no column clk in the waveform data} {no column vctrl in the waveform data} {no column a in the waveform data} {no column b in the waveform data} {no column pwm in the waveform data} {no column ivdd in the waveform data} {no column vb in the waveform data}}

# ------------------------------------------------------------------------
# Duty and power
# ------------------------------------------------------------------------

# ivdd holds 50 uA and adds a triangle of 100 ps and 1, 3 or 2 mA, so the
# mean is 50 uA + peak / 20 and the power at 1.2 V is 120, 240 or 180 uW.
test pwm-duty-1 {a 40 % pulse and the greatest power} -body {
    set data [sweep forty points 3 duty 40 peak {1e-3 3e-3 2e-3}]
    set points [pwm::points $data [settings 3]]
    list [lmap point $points {format %.2f [dict get $point duty]}] \
        [lmap point $points {format %.2f [expr {1e6 * [dict get $point power]}]}] \
        [pick [pwm::figures $data [settings 3]] duty_min_pct duty_max_pct pwm_power_uw]
} -result {{40.00 40.00 40.00} {120.00 240.00 180.00} {40.00 40.00 240.00}}

test pwm-duty-2 {duty of one period on its own} -body {
    set points [pwm::points $plain [settings]]
    lmap point $points {
        format %.2f [pwm::duty $plain $vdd [dict get $point t0] 1e-9 "point 0"]
    }
} -result {32.00 34.00 36.00 38.00 40.00}

test pwm-duty-3 {the least step is found in both orders of unequal steps} -body {
    list [format %.2f [pwm::least_step {30 31 31.3 33.3}]] \
        [format %.2f [pwm::least_step {30 32 32.3 33.3}]]
} -result {0.30 0.30}

test pwm-duty-4 {a falling step gives a negative least rise} -body {
    list [format %.2f [pwm::least_step {30 31 30.5 32}]] \
        [pick [pwm::figures [sweep falling duty {40 45 44 50 55}] [settings]] duty_rise_min_pct]
} -result {-0.50 -1.00}

test pwm-duty-5 {the least step needs two duties} -body {
    list [failure {pwm::least_step {40}}] [failure {pwm::least_step {}}]
} -result {{a step needs at least two duties, not 1} {a step needs at least two duties, not 0}}

test pwm-duty-6 {steps of 1.0, 0.3 and 2.0 points in both orders on the sweep} -body {
    lmap duties {{40 41 41.3 43.3 45} {40 42 42.3 43.3 45}} {
        pick [pwm::figures [sweep steps_[lindex $duties 1] duty $duties] [settings]] \
            duty_rise_min_pct
    }
} -result {0.30 0.30}

test pwm-duty-7 {greatest, least and mid duty with unequal values in both orders} -body {
    lmap duties {{33 61 47 52 40} {40 52 47 61 33}} {
        pick [pwm::figures [sweep order_[lindex $duties 0] duty $duties] [settings]] \
            duty_min_pct duty_max_pct duty_mid_pct
    }
} -result {{33.00 61.00 47.00} {33.00 61.00 47.00}}

# Edges of the PWM output are exponential with a 20 ps time constant and
# are sampled on a fixed grid. The fall moves by 0.5 ps from point to
# point, the smallest step that row duty_monotonic must see.
proc exponential_duties {step} {
    set duties {}
    for {set k 0} {$k < 12} {incr k} {
        set fall [expr {500.37 + 0.5 * $k}]
        set top [expr {$::vdd * (1.0 - exp(-($fall - 100.0) / 20.0))}]
        set times {}
        set values {}
        for {set t 0.0} {$t <= 1000.0} {set t [expr {$t + $step}]} {
            lappend times [expr {$t * 1e-12}]
            if {$t < 100.0} {
                lappend values 0.0
            } elseif {$t < $fall} {
                lappend values [expr {$::vdd * (1.0 - exp(-($t - 100.0) / 20.0))}]
            } else {
                lappend values [expr {$top * exp(-($t - $fall) / 20.0)}]
            }
        }
        lappend duties [pwm::duty [dict create time $times pwm $values] $::vdd 0.0 1e-9 "point $k"]
    }
    lmap low [lrange $duties 0 end-1] high [lrange $duties 1 end] {expr {$high - $low}}
}

test pwm-duty-8 {interpolation resolves a 0.5 ps step on 2 ps samples, not on 10 ps} -body {
    lmap step {2.0 10.0} {
        set errors [lmap rise [exponential_duties $step] {expr {abs($rise - 0.05)}}]
        expr {[measure::largest $errors] < 0.002}
    }
} -result {1 0}

# ------------------------------------------------------------------------
# Bias voltage
# ------------------------------------------------------------------------

# The measured period of each point is the third of its hold, so its mean
# is the hold's level plus 2.5 slopes, and the period before it sits one
# slope lower.
test pwm-vb-1 {mean and least VB over the points} -body {
    set data [sweep levels vb_level {0.36 0.361 0.359 0.362 0.3605}]
    set figures [pwm::figures $data [settings]]
    lmap name {vb_v vb_min_v vb_drift_mv} {format %.4f [dict get $figures $name]}
} -result {0.3605 0.3590 0.0000}

test pwm-vb-2 {the largest drift of unequal drifts in both orders, of either sense} -body {
    lmap slopes {{0.0001 -0.0006 0.0002 0 0.0003} {0.0003 0 0.0002 -0.0006 0.0001}} {
        set figures [pwm::figures [sweep drift_[lsearch $slopes -0.0006] vb_slope $slopes] [settings]]
        format "%.4f %.4f" [dict get $figures vb_drift_mv] [dict get $figures vb_v]
    }
} -result {{0.6000 0.3600} {0.6000 0.3600}}

test pwm-vb-3 {each point's drift is the change from the period before its measured one} -body {
    set points [pwm::points [sweep slopes vb_slope {0.0001 0.0002 0.0003 0.0004 0.0005}] [settings]]
    lmap point $points {
        format "%.5f %.5f" [dict get $point vb_before] [dict get $point vb]
    }
} -result {{0.36015 0.36025} {0.36030 0.36050} {0.36045 0.36075} {0.36060 0.36100} {0.36075 0.36125}}

# The data of plain cut to start at 1.5 ns, half way through the period
# before the first measured one
test pwm-vb-4 {a first point without a whole period of VB before it fails} -body {
    set times [dict get $plain time]
    set first [lsearch -sorted -real -bisect $times 1.5e-9]
    pwm::figures [dict map {name values} $plain {lrange $values $first end}] [settings]
} -returnCodes error -result {vb has no data at 1e-09 s}

# ------------------------------------------------------------------------
# Lock mode
# ------------------------------------------------------------------------

test pwm-lock-1 {the lock run prints the duty figures alone} -body {
    rounded [pwm::figures $plain [settings] lock]
} -result {duty_min_pct 32.00 duty_max_pct 40.00 duty_rise_min_pct 2.00 duty_mid_pct 36.00 duty_p00_pct 32.00 duty_p01_pct 34.00 duty_p02_pct 36.00 duty_p03_pct 38.00 duty_p04_pct 40.00}

test pwm-lock-2 {an output held high reads 100 % and one held low 0 %} -body {
    list [rounded [pwm::figures [sweep lock_high stuck {{pwm fall 4000 8000}}] [settings] lock]] \
        [rounded [pwm::figures [sweep lock_low stuck {{pwm rise 12000 16000}}] [settings] lock]]
} -result {{duty_min_pct 32.00 duty_max_pct 100.00 duty_rise_min_pct -64.00 duty_mid_pct 36.00 duty_p00_pct 32.00 duty_p01_pct 100.00 duty_p02_pct 36.00 duty_p03_pct 38.00 duty_p04_pct 40.00} {duty_min_pct 0.00 duty_max_pct 40.00 duty_rise_min_pct -36.00 duty_mid_pct 36.00 duty_p00_pct 32.00 duty_p01_pct 34.00 duty_p02_pct 36.00 duty_p03_pct 0.00 duty_p04_pct 40.00}}

# A dead loop that holds the output high from the start, with A and B
# standing still
test pwm-lock-3 {a dead loop reads 100 % at every point and no rise} -body {
    set data [sweep dead stuck {{pwm fall -2000 30000} {a both -2000 30000} {b both -2000 30000}}]
    pick [pwm::figures $data [settings] lock] duty_min_pct duty_max_pct duty_rise_min_pct
} -result {100.00 100.00 0.00}

test pwm-lock-4 {the lock run reads no a, b, ivdd or vb but needs clk, vctrl and pwm} -body {
    list [pick [pwm::figures [dict remove $plain a b ivdd vb] [settings] lock] duty_min_pct] \
        {*}[lmap name {clk vctrl pwm} {failure {pwm::figures [dict remove $plain $name] [settings] lock}}]
} -result {32.00 {no column clk in the waveform data} {no column vctrl in the waveform data} {no column pwm in the waveform data}}

test pwm-lock-5 {the sweep still fails on the output held high} -body {
    pwm::figures [sweep lock_sweep stuck {{pwm fall -2000 30000}}] [settings]
} -returnCodes error -result {pwm does not cross 0.6 V between 2e-09 s and 3e-09 s in point 0}

# ------------------------------------------------------------------------
# Source mode
# ------------------------------------------------------------------------

# The first two of twelve periods lie outside the last ten and must not
# count. Over the last ten the low end's duties change by 0.4 points at
# most and the high end's by 0.6, and vctrl moves by nine slopes between
# the first and last of them.
set low_last {30 30.2 30.1 30.4 30 30.3 30.1 30 30.2 30.1}
set high_last {66 66.3 66.2 66.5 66.4 66.1 66.7 66.2 66.3 66.4}
set low_duties [concat {10 50} $low_last]
set high_duties [concat {90 10} $high_last]

test pwm-source-1 {means, largest change and pin drift over the last ten periods} -body {
    set low [source_run source_low $low_duties 0.08 0.0001]
    set high [source_run source_high $high_duties 1.1 -0.00005]
    rounded [pwm::source_figures $low $high [source_settings]]
} -result {source_low_pct 30.14 source_high_pct 66.31 source_change_pct 0.60 source_drift_mv 0.90}

test pwm-source-2 {the larger change and drift are taken from either end} -body {
    set low [source_run swap_low [concat {10 50} [lmap d $high_last {expr {$d - 36}}]] 0.08 -0.00005]
    set high [source_run swap_high [concat {90 10} [lmap d $low_last {expr {$d + 36}}]] 1.1 0.0001]
    rounded [pwm::source_figures $low $high [source_settings]]
} -result {source_low_pct 30.31 source_high_pct 66.14 source_change_pct 0.60 source_drift_mv 0.90}

test pwm-source-3 {each run's own figures} -body {
    set run [pwm::source_run [source_run single $low_duties 0.08 0.0001] [source_settings]]
    list [lmap duty [dict get $run duties] {format %.2f $duty}] \
        [format "%.3f %.3f %.3f" [dict get $run mean] [dict get $run change] [dict get $run drift]]
} -result {{30.00 30.20 30.10 30.40 30.00 30.30 30.10 30.00 30.20 30.10} {30.140 0.400 0.900}}

test pwm-source-4 {a run with fewer whole periods than asked fails, naming its end} -body {
    set low [source_run few_low {30 30.1 30.2} 0.08 0]
    set high [source_run few_high $high_duties 1.1 0]
    pwm::source_figures $low $high [source_settings]
} -returnCodes error -result {low end: the run holds 3 whole periods from a clock rise, fewer than 10}

test pwm-source-5 {a stuck output fails in source mode} -body {
    set high [source_run stuck_high [lreplace $high_duties 7 7 -] 1.1 0]
    set low [source_run stuck_low $low_duties 0.08 0]
    pwm::source_figures $low $high [source_settings]
} -returnCodes error -result {high end: pwm does not cross 0.6 V between 7.1e-09 s and 8.1e-09 s in period 5 of the last 10}

test pwm-source-6 {a source run without a column fails} -body {
    set low [source_run column_low $low_duties 0.08 0]
    set high [source_run column_high $high_duties 1.1 0]
    lmap name {clk vctrl pwm} {
        failure {pwm::source_figures $low [dict remove $high $name] [source_settings]}
    }
} -result {{high end: no column clk in the waveform data} {high end: no column vctrl in the waveform data} {high end: no column pwm in the waveform data}}

test pwm-source-7 {a change needs two periods} -body {
    list [failure {pwm::largest_change {30}}] \
        [failure {pwm::source_run [source_run one $low_duties 0.08 0] [source_settings 1]}]
} -result {{a change needs at least two values, not 1} {-count must be at least 2 for a change between periods, not 1}}

# ------------------------------------------------------------------------
# Limits of the rows
# ------------------------------------------------------------------------

test pwm-row-1 {window_a_pct at 66.9 % and 67.1 % against a minimum of 67} -body {
    lmap fall {1229 1231} {
        row [dict get [pwm::figures [sweep window_$fall a_fall $fall] [settings]] window_a_pct] 67 min
    }
} -result {{66.9 fail} {67.1 pass}}

# A falls at 1300 ps and rises again at 1560 ps
test pwm-row-2 {b_fall_margin_ps at -1 ps and +1 ps on either side of B's fall} -body {
    lmap fall {1299 1301 1561 1559} {
        row [dict get [pwm::figures [sweep margin_$fall b_fall $fall] [settings]] b_fall_margin_ps] 0 min
    }
} -result {{-1 fail} {1 pass} {-1 fail} {1 pass}}

test pwm-row-3 {duty_rise_min_pct at 0.04 and 0.06 against a minimum of 0.05} -body {
    lmap duties {{40 40.04 41 42 43} {40 40.06 41 42 43}} {
        row [dict get [pwm::figures [sweep rise_[lindex $duties 1] duty $duties] [settings]] \
            duty_rise_min_pct] 0.05 min
    }
} -result {{0.04 fail} {0.06 pass}}

test pwm-row-4 {duty_min_pct at 35.1 % and 34.9 % against a maximum of 35} -body {
    lmap duties {{35.1 45 50 55 70} {34.9 45 50 55 70}} {
        row [dict get [pwm::figures [sweep low_[lindex $duties 0] duty $duties] [settings]] \
            duty_min_pct] 35 max
    }
} -result {{35.1 fail} {34.9 pass}}

test pwm-row-5 {duty_max_pct at 64.9 % and 65.1 % against a minimum of 65} -body {
    lmap duties {{30 45 50 55 64.9} {30 45 50 55 65.1}} {
        row [dict get [pwm::figures [sweep high_[lindex $duties end] duty $duties] [settings]] \
            duty_max_pct] 65 min
    }
} -result {{64.9 fail} {65.1 pass}}

test pwm-row-6 {vb_drift_mv at 1.01 mV and 0.99 mV against a maximum of 1} -body {
    lmap slope {0.00101 0.00099} {
        row [dict get [pwm::figures [sweep vb_$slope vb_slope $slope] [settings]] vb_drift_mv] 1 max
    }
} -result {{1.01 fail} {0.99 pass}}

# Ten periods alternate by the change, and vctrl climbs by the drift
test pwm-row-7 {source change and drift just past and inside their limits} -body {
    set result {}
    foreach {change slope} {0.51 0.000224 0.49 0.000221} {
        set duties [lrepeat 10 30]
        for {set k 1} {$k < 10} {incr k 2} {
            lset duties $k [expr {30 + $change}]
        }
        set low [source_run limit_$change $duties 0.08 $slope]
        set high [source_run limit_high_$change [lrepeat 10 66] 1.1 0]
        set figures [pwm::source_figures $low $high [source_settings]]
        lappend result [row [dict get $figures source_change_pct] 0.5 max] \
            [row [dict get $figures source_drift_mv] 2 max]
    }
    set result
} -result {{0.51 fail} {2.016 fail} {0.49 pass} {1.989 pass}}

test pwm-row-8 {source ends at 35.1 % and 64.9 % fail, 34.9 % and 65.1 % pass} -body {
    set result {}
    foreach {low_duty high_duty} {35.1 64.9 34.9 65.1} {
        set figures [pwm::source_figures [source_run end_$low_duty [lrepeat 10 $low_duty] 0.08 0] \
            [source_run end_$high_duty [lrepeat 10 $high_duty] 1.1 0] [source_settings]]
        lappend result [row [dict get $figures source_low_pct] 35 max] \
            [row [dict get $figures source_high_pct] 65 min]
    }
    set result
} -result {{35.1 fail} {64.9 fail} {34.9 pass} {65.1 pass}}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

proc cli {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# 25 points of 50 mV, B rising 2 ps later at each, so the duty climbs by
# 0.2 points a step from 32 % to 36.8 %
set rises {}
for {set i 0} {$i < 25} {incr i} {
    lappend rises [expr {620 + 2 * $i}]
}
set full [sweep full points 25 start 2000 b_rise $rises]
set full_file [file join $work full.txt]
set full_options {-period 1e-9 -points 25 -hold 4 -start 2e-9}

test pwm-cli-1 {a sweep of 25 points prints every figure as name = number} -body {
    lassign [cli $full_file {*}$full_options -vdd 1.2] status output
    set lines [split $output \n]
    foreach line $lines {
        if {![regexp {^\w+ = -?[0-9]+(\.[0-9]+)?$} $line]} {
            return "unparsed line '$line'"
        }
    }
    list $status [llength $lines] [lrange $lines 0 11] [lindex $lines end]
} -result {0 37 {{duty_min_pct = 32} {duty_max_pct = 36.8} {duty_rise_min_pct = 0.2} {duty_mid_pct = 34.4} {window_a_pct = 74} {b_fall_margin_ps = 50} {b_rise_lead_ps = 60} {b_rise_span_ps = 48} {pwm_power_uw = 120} {vb_v = 0.36} {vb_min_v = 0.36} {vb_drift_mv = 0.000000}} {duty_p24_pct = 36.8}}

# The run starts in the project root, which holds no full.txt. With
# SIGNOFF_VDD at 0.6 V a -vdd of 1.2 V must win.
test pwm-cli-2 {SIGNOFF_DIR and SIGNOFF_VDD stand in for the folder and -vdd, good file or bad} -setup {
    set here [pwd]
    cd $root
} -body {
    set bare [cli full.txt {*}$full_options -vdd 1.2]
    set env(SIGNOFF_DIR) $work
    set env(SIGNOFF_VDD) 1.2
    set signoff [cli full.txt {*}$full_options]
    set env(SIGNOFF_VDD) 0.6
    set given [cli full.txt {*}$full_options -vdd 1.2]
    set absolute [cli $full_file {*}$full_options -vdd 1.2]
    set env(SIGNOFF_DIR) $cases
    set garbled [cli garbled.txt {*}$full_options]
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    set plain_run [cli $full_file {*}$full_options -vdd 1.2]
    list $bare [lindex $plain_run 0] [expr {$signoff eq $plain_run}] \
        [expr {$given eq $plain_run}] [expr {$absolute eq $plain_run}] $garbled
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    cd $here
} -match glob -result {{1 {pwm.tcl: full.txt: no such file}} 0 1 1 1 {1 {pwm.tcl: *garbled.txt: line 4: '0.0.6' is not a number}}}

test pwm-cli-3 {a missing file fails} -body {
    cli [file join $work no_such_file.txt] {*}$full_options -vdd 1.2
} -match glob -result {1 {pwm.tcl: *no_such_file.txt: no such file}}

test pwm-cli-4 {a garbled file and an empty file fail} -body {
    list [cli [file join $cases garbled.txt] {*}$full_options -vdd 1.2] \
        [cli [file join $cases empty.txt] {*}$full_options -vdd 1.2]
} -match glob -result {{1 {pwm.tcl: *garbled.txt: line 4: '0.0.6' is not a number}} {1 {pwm.tcl: *empty.txt: empty file}}}

test pwm-cli-5 {an even or short sweep and a short hold fail} -body {
    list [cli $full_file -period 1e-9 -points 24 -hold 4 -vdd 1.2] \
        [cli $full_file -period 1e-9 -points 1 -hold 4 -vdd 1.2] \
        [cli $full_file -period 1e-9 -points 25 -hold 1 -vdd 1.2]
} -result {{1 {pwm.tcl: -points must be an odd whole number of at least 3, not '24'}} {1 {pwm.tcl: -points must be an odd whole number of at least 3, not '1'}} {1 {pwm.tcl: -hold must be a whole number of at least 2, not '1'}}}

test pwm-cli-6 {-start is optional, may be 0, and needs a value} -body {
    list [lindex [cli [file join $work plain.txt] -period 1e-9 -points 5 -hold 4 -vdd 1.2] 0] \
        [lindex [cli [file join $work plain.txt] -start 0 -period 1e-9 -points 5 -hold 4 -vdd 1.2] 0] \
        [cli $full_file -period 1e-9 -points 25 -hold 4 -vdd 1.2 -start] \
        [cli $full_file -start -period 1e-9 -points 25 -hold 4 -vdd 1.2] \
        [cli $full_file -period -start 1e-9 -points 25 -hold 4 -vdd 1.2]
} -result {0 0 {1 {pwm.tcl: option -start has no value}} {1 {pwm.tcl: option -start has no value}} {1 {pwm.tcl: option -period has no value}}}

set usage_text "usage: pwm.tcl FILE -period S -points N -hold N ?-start S? -vdd V ?-mode sweep|lock?\n       pwm.tcl LOW HIGH -mode source -period S ?-count N? -vdd V"
set usage "pwm.tcl: $usage_text"

test pwm-cli-7 {no file, an unknown option, or a missing option fails} -body {
    list [cli] [cli -period 1e-9 -points 25 -hold 4 -vdd 1.2] \
        [cli $full_file {*}$full_options -vdd 1.2 -count 5] \
        [cli $full_file -period 1e-9 -points 25 -vdd 1.2] \
        [cli $full_file {*}$full_options]
} -result [list [list 1 $usage] [list 1 $usage] {1 {pwm.tcl: unknown option '-count' in sweep mode}} {1 {pwm.tcl: option -hold is required}} {1 {pwm.tcl: option -vdd is required}}]

test pwm-cli-8 {a sweep with a stuck output prints no figure} -body {
    sweep stuck_cli stuck {{pwm fall 8000 12000}}
    cli [file join $work stuck_cli.txt] -period 1e-9 -points 5 -hold 4 -vdd 1.2
} -result {1 {pwm.tcl: pwm does not cross 0.6 V between 1e-08 s and 1.1e-08 s in point 2}}

test pwm-cli-9 {the lock mode prints the duty figures of a stuck output} -body {
    lassign [cli [file join $work stuck_cli.txt] -mode lock -period 1e-9 -points 5 -hold 4 -vdd 1.2] \
        status output
    list $status [lrange [split $output \n] 0 3] [llength [split $output \n]]
} -result {0 {{duty_min_pct = 32} {duty_max_pct = 100} {duty_rise_min_pct = -62} {duty_mid_pct = 100}} 9}

test pwm-cli-10 {an unknown mode and a mode without a value fail} -body {
    list [cli [file join $work plain.txt] -mode nokit -period 1e-9 -points 5 -hold 4 -vdd 1.2] \
        [cli [file join $work plain.txt] -period 1e-9 -points 5 -hold 4 -vdd 1.2 -mode]
} -result {{1 {pwm.tcl: -mode must be sweep, lock or source, not 'nokit'}} {1 {pwm.tcl: option -mode has no value}}}

set source_low [file join $work source_low.txt]
set source_high [file join $work source_high.txt]

test pwm-cli-11 {the source mode reads both ends and prints four figures} -body {
    cli $source_low $source_high -mode source -period 1e-9 -count 10 -vdd 1.2
} -result {0 {source_low_pct = 30.14
source_high_pct = 66.31
source_change_pct = 0.6
source_drift_mv = 0.9}}

test pwm-cli-12 {the source mode fails on one file, a garbled or empty file and -start} -body {
    list [cli $source_low -mode source -period 1e-9 -vdd 1.2] \
        [cli $source_low [file join $cases garbled.txt] -mode source -period 1e-9 -vdd 1.2] \
        [cli [file join $cases empty.txt] $source_high -mode source -period 1e-9 -vdd 1.2] \
        [cli $source_low $source_high -mode source -period 1e-9 -vdd 1.2 -start 0] \
        [cli $source_low $source_high -period 1e-9 -points 5 -hold 4 -vdd 1.2]
} -match glob -result [list [list 1 "pwm.tcl: source mode reads 2 files, not 1\n$usage_text"] {1 {pwm.tcl: *garbled.txt: line 4: '0.0.6' is not a number}} {1 {pwm.tcl: *empty.txt: empty file}} {1 {pwm.tcl: unknown option '-start' in source mode}} [list 1 "pwm.tcl: sweep mode reads 1 file, not 2\n$usage_text"]]

test pwm-cli-13 {the source mode takes its files from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) $work
    set env(SIGNOFF_VDD) 1.2
    cli source_low.txt source_high.txt -mode source -period 1e-9
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result {0 {source_low_pct = 30.14
source_high_pct = 66.31
source_change_pct = 0.6
source_drift_mv = 0.9}}

cleanupTests
