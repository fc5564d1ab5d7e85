# ------------------------------------------------------------------------
# pwm.tcl   PWM generator figures from a Vctrl sweep
# ------------------------------------------------------------------------

if {![namespace exists ::measure]} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
}

namespace eval pwm {
    # Command-line options of each mode other than -start and -mode, {}
    # where required
    variable options {
        sweep   {-period {} -points {} -hold {} -vdd {}}
        lock    {-period {} -points {} -hold {} -vdd {}}
        source  {-period {} -count 10 -vdd {}}
    }

    # Columns that each mode reads
    variable columns {
        sweep   {clk vctrl a b pwm ivdd vb}
        lock    {clk vctrl pwm}
        source  {clk vctrl pwm}
    }

    # A's rise is searched from this share of the period before the
    # clock's fall, the earliest that any corner gives
    variable a_lead 0.35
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
proc pwm::crossings {data vdd {names {clk a b}}} {
    set times [measure::column $data time]
    set level [expr {0.5 * $vdd}]
    set result [dict create]
    foreach name $names {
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

# Last crossing of a sense before a time
proc pwm::last_edge {crossings name sense before index} {
    set times [dict get $crossings $name $sense]
    set k [lsearch -sorted -real -bisect $times $before]
    if {$k >= 0 && [lindex $times $k] >= $before} {
        incr k -1
    }
    if {$k < 0} {
        error [format "%s has no %s before %.6g s in point %d" $name $sense $before $index]
    }
    return [lindex $times $k]
}

# Clock rise that anchors a point's measured period
proc pwm::anchor {data settings index crossings} {
    set period [dict get $settings -period]
    set nominal [lindex [starts $settings] $index]
    if {$nominal eq ""} {
        error "no point $index in a sweep of [dict get $settings -points]"
    }
    set t0 [first_edge $crossings clk rise [expr {$nominal - 0.5 * $period}] \
        [expr {$nominal + 0.5 * $period}] $index]
    set last [lindex [measure::column $data time] end]
    if {$last < $t0 + $period} {
        error [format "the run ends at %.6g s, inside the measured period of point %d" \
            $last $index]
    }
    return $t0
}

# Edges of one point, as a dict of times. Line A rises near the clock's
# fall and falls after the next clock rise, and B rises between A's rise
# and A's fall, after the next clock rise at high Vctrl. Each edge is
# therefore framed on the clock's fall, t_f, and on A's fall before it,
# a_prev, so that a B rising ahead of A is still found. The search ends
# with the point's hold, so that an edge missing in this point is never
# taken from the next one.
proc pwm::point_edges {data settings index {crossings {}}} {
    variable a_lead
    if {[dict size $crossings] == 0} {
        set crossings [crossings $data [dict get $settings -vdd]]
    }
    set period [dict get $settings -period]
    set t0 [anchor $data $settings $index $crossings]
    set nominal [lindex [starts $settings] $index]
    set end [hold_end $settings $index]

    set t_f [first_edge $crossings clk fall $nominal $end $index]
    set a_rise [first_edge $crossings a rise [expr {$t_f - $a_lead * $period}] $end $index]
    set a_prev [last_edge $crossings a fall $a_rise $index]
    set a_fall [first_edge $crossings a fall $a_rise $end $index]
    set a_next [first_edge $crossings a rise $a_fall $end $index]
    set b_rise [first_edge $crossings b rise $a_prev $end $index]
    set b_fall [first_edge $crossings b fall $b_rise $end $index]
    return [dict create t0 $t0 t_f $t_f a_prev $a_prev a_rise $a_rise a_fall $a_fall \
        a_next $a_next b_rise $b_rise b_fall $b_fall]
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
# Duty, power and bias
# ------------------------------------------------------------------------

# An output that does not cross VDD/2 inside the period is stuck, and a
# stuck output has no duty, unless held is set: a dead bias loop stops
# the output high or low, and the lock run must then print that level as
# its duty rather than stop.
proc pwm::duty {data vdd t0 period where {held 0}} {
    set level [expr {0.5 * $vdd}]
    set t1 [expr {$t0 + $period}]
    lassign [measure::slice $data {pwm} $t0 $t1] times values
    set count [expr {[llength [measure::crossing_times $times $values $level rise]]
        + [llength [measure::crossing_times $times $values $level fall]]}]
    if {$count == 0} {
        if {!$held} {
            error [format "pwm does not cross %g V between %.6g s and %.6g s in %s" \
                $level $t0 $t1 $where]
        }
        return [expr {[lindex $values 0] > $level ? 100.0 : 0.0}]
    }
    return [expr {100.0 * [measure::time_above $times $values $level] / $period}]
}

# Mean supply power over one period, in W
proc pwm::power {data vdd t0 period} {
    lassign [measure::slice $data {ivdd} $t0 [expr {$t0 + $period}]] times values
    return [expr {$vdd * [measure::integral $times $values] / $period}]
}

proc pwm::mean {data name t0 t1} {
    if {$t0 < [lindex [measure::column $data time] 0]} {
        error [format "%s has no data at %.6g s" $name $t0]
    }
    lassign [measure::slice $data [list $name] $t0 $t1] times values
    return [expr {[measure::integral $times $values] / ($t1 - $t0)}]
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

# Largest change between neighbouring values, in either sense
proc pwm::largest_change {values} {
    if {[llength $values] < 2} {
        error "a change needs at least two values, not [llength $values]"
    }
    return [measure::largest [lmap previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        expr {abs($next - $previous)}
    }]]
}

# ------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------

# Edges, duty, power and VB of every point, one dict each. The lock run
# reads the duty alone.
proc pwm::points {data settings {mode sweep}} {
    variable columns
    foreach name [dict get $columns $mode] {
        measure::column $data $name
    }
    set vdd [dict get $settings -vdd]
    set period [dict get $settings -period]
    set names [expr {$mode eq "sweep" ? {clk a b} : {clk}}]
    set crossings [crossings $data $vdd $names]
    set result {}
    for {set i 0} {$i < [llength [starts $settings]]} {incr i} {
        if {$mode eq "sweep"} {
            set point [point_edges $data $settings $i $crossings]
            set t0 [dict get $point t0]
            set t1 [measure::largest [list [expr {$t0 + $period}] \
                [dict get $point a_next] [dict get $point b_fall]]]
        } else {
            set t0 [anchor $data $settings $i $crossings]
            set point [dict create t0 $t0]
            set t1 [expr {$t0 + $period}]
        }
        check_vctrl $data $settings $i [expr {$t0 + 0.5 * $period}] $t1
        dict set point duty [duty $data $vdd $t0 $period "point $i" [expr {$mode eq "lock"}]]
        if {$mode eq "sweep"} {
            dict set point power [power $data $vdd $t0 $period]
            dict set point vb [mean $data vb $t0 [expr {$t0 + $period}]]
            dict set point vb_before [mean $data vb [expr {$t0 - $period}] $t0]
        }
        lappend result $point
    }
    return $result
}

proc pwm::duty_figures {duties} {
    set figures [dict create \
        duty_min_pct       [measure::least $duties] \
        duty_max_pct       [measure::largest $duties] \
        duty_rise_min_pct  [least_step $duties] \
        duty_mid_pct       [lindex $duties [expr {([llength $duties] - 1) / 2}]]]
    set i 0
    foreach value $duties {
        dict set figures [format duty_p%02d_pct $i] $value
        incr i
    }
    return $figures
}

proc pwm::figures {data settings {mode sweep}} {
    set period [dict get $settings -period]
    set points [points $data $settings $mode]
    set duties [lmap point $points {dict get $point duty}]
    set by_point [duty_figures $duties]
    if {$mode eq "lock"} {
        return $by_point
    }

    # B's rise is timed from each point's own clock fall
    set windows {}
    set margins {}
    set delays {}
    set means {}
    set drifts {}
    foreach point $points {
        dict with point {}
        lappend windows [expr {100.0 * ($a_fall - $a_rise) / $period}]
        lappend margins [expr {min($b_fall - $a_fall, $a_next - $b_fall)}]
        lappend delays [expr {$b_rise - $t_f}]
        lappend means $vb
        lappend drifts [expr {abs($vb - $vb_before)}]
    }
    set first [lindex $points 0]

    set figures [dict create]
    foreach name {duty_min_pct duty_max_pct duty_rise_min_pct duty_mid_pct} {
        dict set figures $name [dict get $by_point $name]
    }
    dict set figures window_a_pct      [measure::least $windows]
    dict set figures b_fall_margin_ps  [expr {1e12 * [measure::least $margins]}]
    dict set figures b_rise_lead_ps    [expr {1e12 * ([dict get $first b_rise] - [dict get $first a_rise])}]
    dict set figures b_rise_span_ps    [expr {1e12 * ([lindex $delays end] - [lindex $delays 0])}]
    dict set figures pwm_power_uw      [expr {1e6 * [measure::largest [lmap point $points {dict get $point power}]]}]
    dict set figures vb_v              [measure::mean $means]
    dict set figures vb_min_v          [measure::least $means]
    dict set figures vb_drift_mv       [expr {1e3 * [measure::largest $drifts]}]
    return [dict merge $figures $by_point]
}

# ------------------------------------------------------------------------
# Source figures
# ------------------------------------------------------------------------

# Duty of each of the last count whole periods of a run, each from a
# clock rise, and Vctrl's mean over the first and last of them
proc pwm::source_run {data settings} {
    variable columns
    foreach name [dict get $columns source] {
        measure::column $data $name
    }
    set vdd [dict get $settings -vdd]
    set period [dict get $settings -period]
    set count [dict get $settings -count]
    if {$count < 2} {
        error "-count must be at least 2 for a change between periods, not $count"
    }
    set last [lindex [measure::column $data time] end]
    set rises [dict get [crossings $data $vdd {clk}] clk rise]
    set whole [lmap t $rises {
        if {$t + $period > $last} continue
        set t
    }]
    if {[llength $whole] < $count} {
        error "the run holds [llength $whole] whole periods from a clock rise, fewer than $count"
    }
    set anchors [lrange $whole end-[expr {$count - 1}] end]
    set duties {}
    set k 0
    foreach t0 $anchors {
        lappend duties [duty $data $vdd $t0 $period "period $k of the last $count"]
        incr k
    }
    set first [lindex $anchors 0]
    set final [lindex $anchors end]
    return [dict create duties $duties \
        mean [measure::mean $duties] \
        change [largest_change $duties] \
        drift [expr {1e3 * abs([mean $data vctrl $final [expr {$final + $period}]]
            - [mean $data vctrl $first [expr {$first + $period}]])}]]
}

# Vctrl through its source resistance at 0 V and at VDD
proc pwm::source_figures {low high settings} {
    set runs {}
    foreach {end data} [list low $low high $high] {
        if {[catch {source_run $data $settings} run]} {
            error "$end end: $run"
        }
        dict set runs $end $run
    }
    return [dict create \
        source_low_pct     [dict get $runs low mean] \
        source_high_pct    [dict get $runs high mean] \
        source_change_pct  [expr {max([dict get $runs low change], [dict get $runs high change])}] \
        source_drift_mv    [expr {max([dict get $runs low drift], [dict get $runs high drift])}]]
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# measure::parse holds every value but -count positive, and -start may be
# 0, so -start and -mode are taken out here. -start is checked with the
# schedule, and the source run has none.
proc pwm::parse {arguments} {
    variable options
    set rest {}
    set start 0
    set mode sweep
    for {set i 0} {$i < [llength $arguments]} {incr i 2} {
        set name [lindex $arguments $i]
        set pair [lrange $arguments $i $i+1]
        if {$name in {-start -mode}} {
            if {[llength $pair] < 2 || [string index [lindex $pair 1] 0] eq "-"
                    && ![string is double -strict [lindex $pair 1]]} {
                error "option $name has no value"
            }
            set [string range $name 1 end] [lindex $pair 1]
            continue
        }
        if {[lindex $pair 1] in {-start -mode}} {
            error "option $name has no value"
        }
        lappend rest {*}$pair
    }
    if {![dict exists $options $mode]} {
        error "-mode must be sweep, lock or source, not '$mode'"
    }
    if {$mode eq "source" && "-start" in $arguments} {
        error "unknown option '-start' in source mode"
    }
    set settings [measure::parse $rest [dict get $options $mode] " in $mode mode"]
    dict set settings -mode $mode
    if {$mode ne "source"} {
        dict set settings -start $start
        starts $settings
    }
    return $settings
}

proc pwm::main {arguments} {
    set usage "usage: pwm.tcl FILE -period S -points N -hold N ?-start S? -vdd V ?-mode sweep|lock?\n       pwm.tcl LOW HIGH -mode source -period S ?-count N? -vdd V"
    set files {}
    while {[llength $arguments] && [string index [lindex $arguments 0] 0] ne "-"} {
        set arguments [lassign $arguments file]
        lappend files $file
    }
    if {[llength $files] == 0} {
        error $usage
    }
    set located {}
    foreach file $files {
        lassign [measure::post_inputs $file $arguments] file options
        lappend located $file
    }
    set settings [parse $options]
    set mode [dict get $settings -mode]
    set wanted [expr {$mode eq "source" ? 2 : 1}]
    if {[llength $located] != $wanted} {
        error "$mode mode reads $wanted file[expr {$wanted > 1 ? "s" : ""}], not [llength $located]\n$usage"
    }
    if {$mode eq "source"} {
        set figures [source_figures [measure::read [lindex $located 0]] \
            [measure::read [lindex $located 1]] $settings]
    } else {
        set figures [figures [measure::read [lindex $located 0]] $settings $mode]
    }
    measure::print_figures $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pwm::main $argv} message]} {
        puts stderr "pwm.tcl: $message"
        exit 1
    }
}
