# ------------------------------------------------------------------------
# pwm.tcl   PWM generator figures from a Vctrl sweep
# ------------------------------------------------------------------------

if {![namespace exists ::measure]} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
}

namespace eval pwm {
    # Command-line options other than -start, {} where required
    variable options {
        -period  {}
        -points  {}
        -hold    {}
        -vdd     {}
    }

    variable columns {clk vctrl a b pwm ivdd}
}

# ------------------------------------------------------------------------
# Sweep schedule
# ------------------------------------------------------------------------

# Nominal start of each point's measured period, the last but one of its
# hold, so that every trailing edge of that period still sees its own Vctrl
proc pwm::starts {settings} {
    dict with settings {}
    measure::positive -period ${-period}
    measure::positive -vdd ${-vdd}
    if {![string is integer -strict ${-points}] || ${-points} < 3 || ${-points} % 2 == 0} {
        error "-points must be an odd whole number of at least 3, not '${-points}'"
    }
    if {![string is integer -strict ${-hold}] || ${-hold} < 2} {
        error "-hold must be a whole number of at least 2, not '${-hold}'"
    }
    if {![string is double -strict ${-start}] || ${-start} < 0} {
        error "-start must be a number of at least 0, not '${-start}'"
    }
    set result {}
    for {set i 0} {$i < ${-points}} {incr i} {
        lappend result [expr {${-start} + ($i * ${-hold} + ${-hold} - 2) * ${-period}}]
    }
    return $result
}

proc pwm::hold_end {settings index} {
    dict with settings {}
    return [expr {${-start} + ($index + 1) * ${-hold} * ${-period}}]
}

# ------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------

# Rising and falling crossings of the logic signals at VDD/2, found once
# for the whole run
proc pwm::crossings {data vdd} {
    set times [measure::column $data time]
    set level [expr {0.5 * $vdd}]
    set result [dict create]
    foreach name {clk a b} {
        set values [measure::column $data $name]
        foreach sense {rise fall} {
            dict set result $name $sense [measure::crossing_times $times $values $level $sense]
        }
    }
    return $result
}

# First crossing of a sense at or after one time and before another
proc pwm::first_edge {crossings name sense after before index} {
    set times [dict get $crossings $name $sense]
    set k [lsearch -sorted -real -bisect $times $after]
    if {$k < 0 || [lindex $times $k] < $after} {
        incr k
    }
    set t [lindex $times $k]
    if {$t eq "" || $t >= $before} {
        error [format "%s has no %s between %.6g s and %.6g s in point %d" \
            $name $sense $after $before $index]
    }
    return $t
}

# Edges of one point's measured period, as a dict of times. The search
# ends with the point's hold, so that an edge missing in this point is
# never taken from the next one.
proc pwm::point_edges {data settings index {crossings {}}} {
    if {[dict size $crossings] == 0} {
        set crossings [crossings $data [dict get $settings -vdd]]
    }
    set period [dict get $settings -period]
    set nominal [lindex [starts $settings] $index]
    if {$nominal eq ""} {
        error "no point $index in a sweep of [dict get $settings -points]"
    }
    set end [hold_end $settings $index]

    set t0 [first_edge $crossings clk rise [expr {$nominal - 0.5 * $period}] \
        [expr {$nominal + 0.5 * $period}] $index]
    set last [lindex [measure::column $data time] end]
    if {$last < $t0 + $period} {
        error [format "the run ends at %.6g s, inside the measured period of point %d" \
            $last $index]
    }

    set a_rise [first_edge $crossings a rise $t0 $end $index]
    set a_fall [first_edge $crossings a fall $a_rise $end $index]
    set a_next [first_edge $crossings a rise $a_fall $end $index]
    set b_rise [first_edge $crossings b rise $t0 $end $index]
    set b_fall [first_edge $crossings b fall $b_rise $end $index]
    return [dict create t0 $t0 a_rise $a_rise a_fall $a_fall a_next $a_next \
        b_rise $b_rise b_fall $b_fall]
}

# Vctrl must sit within half a step of the point's own value, or -start
# and -hold do not match the deck. The check starts half a period after
# the anchor, because with a hold of 2 the anchor is the clock edge at
# which the deck steps Vctrl.
proc pwm::check_vctrl {data settings index t0 t1} {
    set vdd [dict get $settings -vdd]
    set step [expr {$vdd / ([dict get $settings -points] - 1)}]
    set expected [expr {$index * $step}]
    lassign [measure::slice $data {vctrl} $t0 $t1] times values
    set worst 0.0
    foreach t $times value $values {
        if {abs($value - $expected) > $worst} {
            set worst [expr {abs($value - $expected)}]
            set worst_time $t
            set worst_value $value
        }
    }
    if {$worst > 0.5 * $step} {
        error [format "vctrl is %.4g V at %.6g s in point %d, more than half a step from %.4g V" \
            $worst_value $worst_time $index $expected]
    }
}

# ------------------------------------------------------------------------
# Duty and power
# ------------------------------------------------------------------------

# An output that does not cross VDD/2 inside the period is stuck, and a
# stuck output has no duty.
proc pwm::duty {data vdd t0 period index} {
    set level [expr {0.5 * $vdd}]
    set t1 [expr {$t0 + $period}]
    lassign [measure::slice $data {pwm} $t0 $t1] times values
    set count [expr {[llength [measure::crossing_times $times $values $level rise]]
        + [llength [measure::crossing_times $times $values $level fall]]}]
    if {$count == 0} {
        error [format "pwm does not cross %g V between %.6g s and %.6g s in point %d" \
            $level $t0 $t1 $index]
    }
    return [expr {100.0 * [measure::time_above $times $values $level] / $period}]
}

# Mean supply power over one period, in W
proc pwm::power {data vdd t0 period} {
    lassign [measure::slice $data {ivdd} $t0 [expr {$t0 + $period}]] times values
    return [expr {$vdd * [measure::integral $times $values] / $period}]
}

# Least rise between neighbouring points, negative where the duty falls
proc pwm::least_step {duties} {
    if {[llength $duties] < 2} {
        error "a step needs at least two duties, not [llength $duties]"
    }
    set steps [lmap previous [lrange $duties 0 end-1] next [lrange $duties 1 end] {
        expr {$next - $previous}
    }]
    return [measure::least $steps]
}

# ------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------

# Edges, duty and power of every point, one dict each
proc pwm::points {data settings} {
    variable columns
    foreach name $columns {
        measure::column $data $name
    }
    set vdd [dict get $settings -vdd]
    set period [dict get $settings -period]
    set crossings [crossings $data $vdd]
    set result {}
    for {set i 0} {$i < [llength [starts $settings]]} {incr i} {
        set point [point_edges $data $settings $i $crossings]
        set t0 [dict get $point t0]
        set t1 [measure::largest [list [expr {$t0 + $period}] \
            [dict get $point a_next] [dict get $point b_fall]]]
        check_vctrl $data $settings $i [expr {$t0 + 0.5 * $period}] $t1
        dict set point duty [duty $data $vdd $t0 $period $i]
        dict set point power [power $data $vdd $t0 $period]
        lappend result $point
    }
    return $result
}

proc pwm::figures {data settings} {
    set period [dict get $settings -period]
    set points [points $data $settings]
    set duties [lmap point $points {dict get $point duty}]

    # B's rise is timed from each point's own clock edge
    set windows {}
    set margins {}
    set delays {}
    foreach point $points {
        dict with point {}
        lappend windows [expr {100.0 * ($a_fall - $a_rise) / $period}]
        lappend margins [expr {min($b_fall - $a_fall, $a_next - $b_fall)}]
        lappend delays [expr {$b_rise - $t0}]
    }
    set first [lindex $points 0]

    set figures [dict create \
        duty_min_pct       [measure::least $duties] \
        duty_max_pct       [measure::largest $duties] \
        duty_rise_min_pct  [least_step $duties] \
        duty_mid_pct       [lindex $duties [expr {([llength $duties] - 1) / 2}]] \
        window_a_pct       [measure::least $windows] \
        b_fall_margin_ps   [expr {1e12 * [measure::least $margins]}] \
        b_rise_lead_ps     [expr {1e12 * ([dict get $first b_rise] - [dict get $first a_rise])}] \
        b_rise_span_ps     [expr {1e12 * ([lindex $delays end] - [lindex $delays 0])}] \
        pwm_power_uw       [expr {1e6 * [measure::largest [lmap point $points {dict get $point power}]]}]]
    set i 0
    foreach value $duties {
        dict set figures [format duty_p%02d_pct $i] $value
        incr i
    }
    return $figures
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# measure::parse holds every value but -count positive, and -start may be
# 0, so -start is taken out here and checked with the schedule.
proc pwm::parse {arguments} {
    variable options
    set rest {}
    set start 0
    for {set i 0} {$i < [llength $arguments]} {incr i 2} {
        set name [lindex $arguments $i]
        set pair [lrange $arguments $i $i+1]
        if {$name eq "-start"} {
            if {[llength $pair] < 2 || [dict exists $options [lindex $pair 1]]} {
                error "option -start has no value"
            }
            set start [lindex $pair 1]
            continue
        }
        if {[lindex $pair 1] eq "-start"} {
            error "option $name has no value"
        }
        lappend rest {*}$pair
    }
    set settings [measure::parse $rest $options]
    dict set settings -start $start
    starts $settings
    return $settings
}

proc pwm::main {arguments} {
    set usage "usage: pwm.tcl FILE -period S -points N -hold N ?-start S? -vdd V"
    set arguments [lassign $arguments file]
    if {$file eq "" || [string index $file 0] eq "-"} {
        error $usage
    }
    lassign [measure::post_inputs $file $arguments] file arguments
    set settings [parse $arguments]
    set figures [figures [measure::read $file] $settings]
    measure::print_figures $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pwm::main $argv} message]} {
        puts stderr "pwm.tcl: $message"
        exit 1
    }
}
