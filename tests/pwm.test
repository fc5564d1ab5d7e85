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
#   a    rises at a_rise and falls at a_fall, 20 ps edges
#   b    rises at b_rise (120 + 20 i unless given) and falls at b_fall
#   pwm  falls at b_rise + 20 and rises at a_fall + 20, or with a duty
#        given, rises at a_fall + 20 and stays high for duty % of the period
#   ivdd holds base and adds a triangle 100 ps wide of height peak at 200
# Every crossing of VDD/2 lies at the middle of its linear edge. A
# parameter is one value, or a list with one value for each point.
set defaults {
    points  5
    hold    4
    start   0
    end     {}
    a_rise  60
    a_fall  810
    b_rise  {}
    b_fall  860
    duty    {}
    base    50e-6
    peak    1e-3
    stuck   {}
    steps   {7 3 13 5 11}
}
set vdd 1.2

proc per_point {values i} {
    if {[llength $values] > 1} {
        return [lindex $values $i]
    }
    return $values
}

# Corners of a logic signal from its events {time high}, each edge ramp
# ps either side of the event. An event that keeps the level is dropped.
proc edges_to_corners {events ramp} {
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
        set rise_b [expr {$b_rise eq "" ? 120 + 20 * $i : [per_point $b_rise $i]}]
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

    write_sweep $name $end $steps [list \
        clk   [edges_to_corners [dict get $events clk] 25] \
        vctrl $vctrl \
        a     [edges_to_corners [dict get $events a] 10] \
        b     [edges_to_corners [dict get $events b] 10] \
        pwm   [edges_to_corners [dict get $events pwm] 10] \
        ivdd  $ivdd]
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

test pwm-starts-3 {the least sweep of 3 points and a hold of 2 is measured} -body {
    rounded [pwm::figures [sweep least points 3 hold 2 start 1000] [settings 3 2 1e-9]]
} -result {duty_min_pct 31.00 duty_max_pct 35.00 duty_rise_min_pct 2.00 duty_mid_pct 33.00 window_a_pct 75.00 b_fall_margin_ps 50.00 b_rise_lead_ps 60.00 b_rise_span_ps 40.00 pwm_power_uw 120.00 duty_p00_pct 31.00 duty_p01_pct 33.00 duty_p02_pct 35.00}

# ------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------

proc edge_times {data settings index} {
    dict map {name time} [pwm::point_edges $data $settings $index] {format %.3f [expr {$time * 1e12}]}
}

test pwm-edges-1 {edges of the first and last points, anchored on the clock} -body {
    list [edge_times $plain [settings] 0] [edge_times $plain [settings] 4]
} -result {{t0 2000.000 a_rise 2060.000 a_fall 2810.000 a_next 3060.000 b_rise 2120.000 b_fall 2860.000} {t0 18000.000 a_rise 18060.000 a_fall 18810.000 a_next 19060.000 b_rise 18200.000 b_fall 18860.000}}

test pwm-edges-2 {B rising after A and before A at Vctrl = 0} -body {
    lmap first {120 40} {
        set data [sweep lead_$first b_rise [list $first 140 160 180 200]]
        pick [pwm::figures $data [settings]] b_rise_lead_ps b_rise_span_ps
    }
} -result {{60.00 80.00} {-20.00 160.00}}

test pwm-edges-3 {B falling after A's fall and before it} -body {
    lmap fall {{860 860 860 860 860} {860 860 790 860 860}} {
        pick [pwm::figures [sweep fall_[lindex $fall 2] b_fall $fall] [settings]] b_fall_margin_ps
    }
} -result {50.00 -20.00}

test pwm-edges-4 {a B window still high at A's next rise gives a negative margin} -body {
    lmap fall {{860 860 860 860 1080} {1080 860 860 860 860}} {
        pick [pwm::figures [sweep late_[lsearch $fall 1080] b_fall $fall] [settings]] b_fall_margin_ps
    }
} -result {-20.00 -20.00}

test pwm-edges-5 {the span of B's rise follows the clock, rising or falling} -body {
    lmap rises {{120 130 150 180 220} {220 180 150 130 120}} {
        set data [sweep span_[lindex $rises 0] b_rise $rises]
        pick [pwm::figures $data [settings]] b_rise_lead_ps b_rise_span_ps
    }
} -result {{60.00 100.00} {160.00 -100.00}}

test pwm-edges-6 {the narrowest window of A is taken wherever it sits} -body {
    lmap falls {{810 780 810 810 810} {810 810 810 810 780}} {
        pick [pwm::figures [sweep narrow_[lsearch $falls 780] a_fall $falls] [settings]] window_a_pct
    }
} -result {72.00 72.00}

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
} -returnCodes error -result {b has no rise between 6e-09 s and 8e-09 s in point 1}

test pwm-miss-4 {a never falling fails} -body {
    pwm::figures [sweep a_high stuck {{a fall 10000 12000}}] [settings]
} -returnCodes error -result {a has no fall between 1.006e-08 s and 1.2e-08 s in point 2}

test pwm-miss-5 {b never falling and a never rising again fail} -body {
    list [failure {pwm::figures [sweep b_high stuck {{b fall 2000 4000}}] [settings]}] \
        [failure {pwm::figures [sweep a_low stuck {{a rise 18000 20000}}] [settings]}]
} -result {{b has no fall between 2.12e-09 s and 4e-09 s in point 0} {a has no rise between 1.8e-08 s and 2e-08 s in point 4}}

test pwm-miss-6 {a clock without a rising edge near the measured period fails} -body {
    pwm::figures [sweep no_clock stuck {{clk both 13000 14600}}] [settings]
} -returnCodes error -result {clk has no rise between 1.35e-08 s and 1.45e-08 s in point 3}

# The last point's A rises again at 19.06 ns
test pwm-miss-7 {a run ending 1 ps before the last trailing edge fails, 1 ps after passes} -body {
    list [failure {pwm::figures [sweep short end 19059] [settings]}] \
        [pick [pwm::figures [sweep long end 19061] [settings]] b_fall_margin_ps]
} -result {{a has no rise between 1.881e-08 s and 2e-08 s in point 4} 50.00}

test pwm-miss-8 {a run ending inside the last measured period fails} -body {
    pwm::figures [sweep inside end 18500] [settings]
} -returnCodes error -result {the run ends at 1.85e-08 s, inside the measured period of point 4}

test pwm-miss-9 {a -start or -hold that does not match the deck fails on Vctrl} -body {
    list [failure {pwm::figures $plain [settings 5 4 1e-9]}] \
        [failure {pwm::figures [sweep hold_5 hold 5] [settings]}]
} -result {{vctrl is 0.3 V at 4.005e-09 s in point 0, more than half a step from 0 V} {vctrl is 0.6 V at 1.45e-08 s in point 3, more than half a step from 0.9 V}}

test pwm-miss-10 {a run without a column fails} -body {
    lmap name {clk vctrl a b pwm ivdd} {
        failure {pwm::figures [dict remove $plain $name] [settings]}
    }
} -result {{no column clk in the waveform data} {no column vctrl in the waveform data} {no column a in the waveform data} {no column b in the waveform data} {no column pwm in the waveform data} {no column ivdd in the waveform data}}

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
        format %.2f [pwm::duty $plain $vdd [dict get $point t0] 1e-9 0]
    }
} -result {31.00 33.00 35.00 37.00 39.00}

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
        lappend duties [pwm::duty [dict create time $times pwm $values] $::vdd 0.0 1e-9 $k]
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
# Limits of the rows
# ------------------------------------------------------------------------

test pwm-row-1 {window_a_pct at 66.9 % and 67.1 % against a minimum of 67} -body {
    lmap fall {729 731} {
        row [dict get [pwm::figures [sweep window_$fall a_fall $fall] [settings]] window_a_pct] 67 min
    }
} -result {{66.9 fail} {67.1 pass}}

# A falls at 810 ps and rises again at 1060 ps
test pwm-row-2 {b_fall_margin_ps at -1 ps and +1 ps on either side of B's fall} -body {
    lmap fall {809 811 1061 1059} {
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

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

proc cli {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# 25 points of 50 mV, B rising 2 ps later at each, so the duty climbs by
# 0.2 points a step from 31 % to 35.8 %
set rises {}
for {set i 0} {$i < 25} {incr i} {
    lappend rises [expr {120 + 2 * $i}]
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
    list $status [llength $lines] [lrange $lines 0 9] [lindex $lines end]
} -result {0 34 {{duty_min_pct = 31} {duty_max_pct = 35.8} {duty_rise_min_pct = 0.2} {duty_mid_pct = 33.4} {window_a_pct = 75} {b_fall_margin_ps = 50} {b_rise_lead_ps = 60} {b_rise_span_ps = 48} {pwm_power_uw = 120} {duty_p00_pct = 31}} {duty_p24_pct = 35.8}}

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

test pwm-cli-4 {a garbled file fails} -body {
    cli [file join $cases garbled.txt] {*}$full_options -vdd 1.2
} -match glob -result {1 {pwm.tcl: *garbled.txt: line 4: '0.0.6' is not a number}}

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

test pwm-cli-7 {no file, an unknown option, or a missing option fails} -body {
    list [cli] [cli -period 1e-9 -points 25 -hold 4 -vdd 1.2] \
        [cli $full_file {*}$full_options -vdd 1.2 -count 5] \
        [cli $full_file -period 1e-9 -points 25 -vdd 1.2] \
        [cli $full_file {*}$full_options]
} -result {{1 {pwm.tcl: usage: pwm.tcl FILE -period S -points N -hold N ?-start S? -vdd V}} {1 {pwm.tcl: usage: pwm.tcl FILE -period S -points N -hold N ?-start S? -vdd V}} {1 {pwm.tcl: unknown option '-count'}} {1 {pwm.tcl: option -hold is required}} {1 {pwm.tcl: option -vdd is required}}}

test pwm-cli-8 {a run with a stuck output prints no figure} -body {
    sweep stuck_cli stuck {{pwm fall 8000 12000}}
    cli [file join $work stuck_cli.txt] -period 1e-9 -points 5 -hold 4 -vdd 1.2
} -result {1 {pwm.tcl: pwm does not cross 0.6 V between 1e-08 s and 1.1e-08 s in point 2}}

cleanupTests
