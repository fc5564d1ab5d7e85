# ------------------------------------------------------------------------
# measure.tcl   Stage and converter figures from wrdata waveforms
# ------------------------------------------------------------------------

namespace eval measure {
    # Printed order, and the columns that each figure needs
    variable figures {
        vout_v             {vout}
        drift_mv           {vout}
        ripple_pct         {vout}
        pin1_mw            {iin ivdd}
        pin2_mw            {iref}
        pout_mw            {vout}
        eff_raw_pct        {vout iin ivdd}
        eff_effective_pct  {vout iin ivdd iref}
        vclk_at_mn_on_mv   {vn lx}
        mn_missed_periods  {vn lx}
        mp_off_ps          {vp}
        lx_min_mv          {lx}
        shoot_through_pct  {iin ipgnd vp vn}
        duty_pct           {pwm}
    }

    # Command-line options and their defaults, {} where required
    variable options {
        -period  {}
        -count   5
        -vin     {}
        -vdd     {}
        -iload   {}
    }

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

proc measure::read {file} {
    variable number
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] ne ""} {
            lappend lines $line_number $line
        }
    }
    if {[llength $lines] == 0} {
        error "$file: empty file"
    }

    # Header
    set names [regexp -all -inline {\S+} [lindex $lines 1]]
    set numeric 1
    foreach name $names {
        if {![regexp "^$number\$" $name]} {
            set numeric 0
        }
    }
    if {$numeric} {
        error "$file: line [lindex $lines 0] is not a header of vector names"
    }
    if {[lindex $names 0] ne "time"} {
        error "$file: the scale is '[lindex $names 0]', not time"
    }
    foreach name $names {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "$file: vector $name appears twice in the header"
        }
    }
    set width [llength $names]
    set columns [lrepeat $width {}]

    # Rows
    set row_pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set previous {}
    foreach {line_number line} [lrange $lines 2 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp $row_pattern $line]} {
            foreach field $fields {
                if {![regexp "^$number\$" $field]} {
                    error "$file: line $line_number: '$field' is not a number"
                }
            }
        }
        if {[llength $fields] != $width} {
            error "$file: line $line_number has [llength $fields] fields, the header $width"
        }
        set values {}
        foreach field $fields {
            set value [expr {double($field)}]
            if {abs($value) > 1e300} {
                error "$file: line $line_number: '$field' is out of range"
            }
            lappend values $value
        }
        set time [lindex $values 0]
        if {$previous ne "" && $time <= $previous} {
            error "$file: line $line_number: time $time is not after $previous"
        }
        set previous $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $values $i]
        }
    }
    if {$previous eq ""} {
        error "$file: no data rows under the header"
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

# ------------------------------------------------------------------------
# Windows and waveform helpers
# ------------------------------------------------------------------------

proc measure::positive {name value} {
    if {![string is double -strict $value] || !($value > 0)} {
        error "$name must be a positive number, not '$value'"
    }
    return $value
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name in the waveform data"
    }
    return [dict get $data $name]
}

# Measured periods, oldest first. The first window may start up to a
# millionth of a period before the first point, because tend - COUNT*T
# carries rounding when the run is exactly COUNT periods long.
proc measure::windows {data period count} {
    positive period $period
    if {![string is integer -strict $count] || $count < 1} {
        error "count must be a whole number of at least 1, not '$count'"
    }
    set times [column $data time]
    if {[llength $times] < 2} {
        error "the waveform has fewer than two time points"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$end - $count * $period < $start - 1e-6 * $period} {
        set covered [expr {($end - $start) / $period}]
        error [format "the run covers %.3f periods of %g s, fewer than the %d measured" \
            $covered $period $count]
    }
    set result {}
    for {set k $count} {$k >= 1} {incr k -1} {
        set t0 [expr {max($start, $end - $k * $period)}]
        set t1 [expr {$end - ($k - 1) * $period}]
        lappend result [list $t0 $t1]
    }
    return $result
}

proc measure::at {times values index t} {
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $times $index]
    set tb [lindex $times $index+1]
    set va [lindex $values $index]
    set vb [lindex $values $index+1]
    return [expr {$va + ($t - $ta) / ($tb - $ta) * ($vb - $va)}]
}

# Time points of one window with interpolated ends, then one value list
# for each named column.
proc measure::slice {data names t0 t1} {
    set times [column $data time]
    set first [lsearch -sorted -real -bisect $times $t0]
    set last [lsearch -sorted -real -bisect $times $t1]
    if {$first < 0} {
        set first 0
    }
    if {[lindex $times $last] >= $t1} {
        incr last -1
    }

    set result [list [concat $t0 [lrange $times $first+1 $last] $t1]]
    foreach name $names {
        set values [column $data $name]
        lappend result [concat [at $times $values $first $t0] \
            [lrange $values $first+1 $last] [at $times $values $last $t1]]
    }
    return $result
}

proc measure::integral {times values} {
    set sum 0.0
    set ta [lindex $times 0]
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
        set ta $tb
        set va $vb
    }
    return $sum
}

# Time spent above a level, with the crossings interpolated
proc measure::time_above {times values level} {
    set sum 0.0
    set ta [lindex $times 0]
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        if {$va > $level && $vb > $level} {
            set sum [expr {$sum + $tb - $ta}]
        } elseif {$va > $level || $vb > $level} {
            set fraction [expr {($level - $va) / ($vb - $va)}]
            if {$vb > $level} {
                set sum [expr {$sum + (1.0 - $fraction) * ($tb - $ta)}]
            } else {
                set sum [expr {$sum + $fraction * ($tb - $ta)}]
            }
        }
        set ta $tb
        set va $vb
    }
    return $sum
}

proc measure::means {data name period count} {
    set result {}
    foreach window [windows $data $period $count] {
        lassign $window t0 t1
        lassign [slice $data [list $name] $t0 $t1] times values
        lappend result [expr {[integral $times $values] / ($t1 - $t0)}]
    }
    return $result
}

proc measure::span_mean {data name period count} {
    set windows [windows $data $period $count]
    set t0 [lindex $windows 0 0]
    set t1 [lindex $windows end 1]
    lassign [slice $data [list $name] $t0 $t1] times values
    return [expr {[integral $times $values] / ($t1 - $t0)}]
}

proc measure::span_values {data name period count} {
    set windows [windows $data $period $count]
    lassign [slice $data [list $name] [lindex $windows 0 0] [lindex $windows end 1]] \
        times values
    return $values
}

proc measure::largest {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc measure::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

# ------------------------------------------------------------------------
# Output rail
# ------------------------------------------------------------------------

proc measure::vout_v {data period count} {
    return [span_mean $data vout $period $count]
}

proc measure::drift_mv {data period count} {
    set means [means $data vout $period $count]
    return [expr {abs([lindex $means end] - [lindex $means 0]) * 1e3}]
}

proc measure::ripple_pct {data period count} {
    set mean [vout_v $data $period $count]
    if {!($mean > 0)} {
        error "mean vout is $mean V, so the ripple has no reference"
    }
    set values [span_values $data vout $period $count]
    return [expr {([largest $values] - [least $values]) / $mean * 100.0}]
}

# ------------------------------------------------------------------------
# Power and efficiency
# ------------------------------------------------------------------------

proc measure::pin1_mw {data period count vin vdd} {
    positive vin $vin
    positive vdd $vdd
    set iin [span_mean $data iin $period $count]
    set ivdd [span_mean $data ivdd $period $count]
    return [expr {($vin * $iin + $vdd * $ivdd) * 1e3}]
}

proc measure::pin2_mw {data period count vdd} {
    positive vdd $vdd
    return [expr {$vdd * [span_mean $data iref $period $count] * 1e3}]
}

proc measure::pout_mw {data period count iload} {
    positive iload $iload
    return [expr {[vout_v $data $period $count] * $iload * 1e3}]
}

proc measure::eff_raw_pct {data period count vin vdd iload} {
    set pin1 [pin1_mw $data $period $count $vin $vdd]
    if {!($pin1 > 0)} {
        error "pin1 is $pin1 mW, not positive"
    }
    return [expr {100.0 * [pout_mw $data $period $count $iload] / $pin1}]
}

proc measure::eff_effective_pct {data period count vin vdd iload} {
    set pin1 [pin1_mw $data $period $count $vin $vdd]
    set pin2 [pin2_mw $data $period $count $vdd]
    if {!($pin1 - $pin2 > 0)} {
        error "pin1 - pin2 is [format %.6g [expr {$pin1 - $pin2}]] mW, not positive"
    }
    return [expr {100.0 * [pout_mw $data $period $count $iload] / ($pin1 - $pin2)}]
}

# ------------------------------------------------------------------------
# Switch timing
# ------------------------------------------------------------------------

# LX at every rising crossing of Vn through the level, in mV, one list for
# each measured period. The largest of a period is kept, so a second
# crossing after ringing on Vn can only raise the figure.
proc measure::mn_turn_on {data period count level} {
    set result {}
    foreach window [windows $data $period $count] {
        lassign [slice $data {vn lx} {*}$window] times vn lx
        set found {}
        set ta [lindex $times 0]
        set va [lindex $vn 0]
        set xa [lindex $lx 0]
        foreach tb [lrange $times 1 end] vb [lrange $vn 1 end] xb [lrange $lx 1 end] {
            if {$va < $level && $level <= $vb} {
                set fraction [expr {($level - $va) / ($vb - $va)}]
                lappend found [expr {($xa + $fraction * ($xb - $xa)) * 1e3}]
            }
            set ta $tb
            set va $vb
            set xa $xb
        }
        if {[llength $found]} {
            lappend result [largest $found]
        } else {
            lappend result {}
        }
    }
    return $result
}

proc measure::vclk_at_mn_on_mv {data period count vin {level 0.45}} {
    positive vin $vin
    set readings {}
    foreach reading [mn_turn_on $data $period $count $level] {
        if {$reading eq ""} {
            set reading [expr {$vin * 1e3}]
        }
        lappend readings $reading
    }
    return [largest $readings]
}

proc measure::mn_missed_periods {data period count {level 0.45}} {
    set missed 0
    foreach reading [mn_turn_on $data $period $count $level] {
        if {$reading eq ""} {
            incr missed
        }
    }
    return $missed
}

# A window of exactly one period that cuts a high pulse holds both of its
# pieces, so the time above the level is the pulse width wherever the
# window starts.
proc measure::mp_off_ps {data period count vin} {
    positive vin $vin
    set widths {}
    foreach window [windows $data $period $count] {
        lassign [slice $data {vp} {*}$window] times values
        lappend widths [expr {[time_above $times $values [expr {$vin / 2.0}]] * 1e12}]
    }
    return [least $widths]
}

proc measure::duty_pct {data period count vdd} {
    positive vdd $vdd
    set sum 0.0
    set windows [windows $data $period $count]
    foreach window $windows {
        lassign [slice $data {pwm} {*}$window] times values
        set sum [expr {$sum + [time_above $times $values [expr {$vdd / 2.0}]] / $period}]
    }
    return [expr {100.0 * $sum / [llength $windows]}]
}

proc measure::lx_min_mv {data period count} {
    return [expr {[least [span_values $data lx $period $count]] * 1e3}]
}

# ------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------

# Edges are timed between 20 % and 70 % of the supply, clear of the sag
# of LX across Mp and of its undershoot below 0 V.
namespace eval measure {
    variable edge_levels {0.2 0.7}
}

# Interpolated crossings of a level in one direction, oldest first
proc measure::crossing_times {times values level sense} {
    set result {}
    set ta [lindex $times 0]
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        if {($sense eq "rise" && $va < $level && $vb >= $level)
                || ($sense eq "fall" && $va > $level && $vb <= $level)} {
            lappend result [expr {$ta + ($level - $va) / ($vb - $va) * ($tb - $ta)}]
        }
        set ta $tb
        set va $vb
    }
    return $result
}

# Levels of an edge in the order it passes them, {near far}
proc measure::edge_levels {supply sense} {
    variable edge_levels
    set levels [lmap share $edge_levels {expr {$share * $supply}}]
    return [expr {$sense eq "rise" ? $levels : [lreverse $levels]}]
}

# LX edges in ps, mean over the measured periods. A period's edge is
# the first pass through the band after Vp crosses VIN/2 the other way
# that ends inside the period. Its trigger may lie in the period before,
# and its start is the last crossing of the near level after the
# trigger, so a sag or ringing before the edge does not count.
proc measure::lx_edge_ps {data period count vin sense} {
    positive vin $vin
    set times [column $data time]
    set lx [column $data lx]
    set trigger [expr {$sense eq "rise" ? "fall" : "rise"}]
    set events [crossing_times $times [column $data vp] [expr {$vin / 2.0}] $trigger]
    lassign [edge_levels $vin $sense] near far
    set near_times [crossing_times $times $lx $near $sense]
    set far_times [crossing_times $times $lx $far $sense]
    set edges {}
    foreach window [windows $data $period $count] {
        lassign $window t0 t1
        set edge {}
        foreach event $events {
            if {$event < $t0 - $period} continue
            if {$event >= $t1} break
            set index [lsearch -sorted -real -bisect $far_times $event]
            if {$index < 0 || [lindex $far_times $index] < $event} {
                incr index
            }
            set end [lindex $far_times $index]
            if {$end eq "" || $end < $t0 || $end >= $t1} continue
            set start {}
            foreach t $near_times {
                if {$t > $end} break
                if {$t >= $event} {
                    set start $t
                }
            }
            if {$start eq ""} {
                error [format "lx has no %s through %g V between %.4g s and %.4g s" \
                    $sense $near $event $end]
            }
            set edge [expr {$end - $start}]
            break
        }
        if {$edge eq ""} {
            error [format "lx has no %s through %g V and %g V after vp's %s that ends between %.4g s and %.4g s" \
                $sense $near $far $trigger $t0 $t1]
        }
        lappend edges $edge
    }
    return [expr {1e12 * [mean $edges]}]
}

proc measure::lx_rise_ps {data period count vin} {
    return [lx_edge_ps $data $period $count $vin rise]
}

proc measure::lx_fall_ps {data period count vin} {
    return [lx_edge_ps $data $period $count $vin fall]
}

# Edges of the reference buffer's output, one a measured period: the
# pass whose far crossing is the first in the period. Its near crossing
# may lie in the period before.
proc measure::ref_edge_ps {data period count vdd sense {name rout}} {
    positive vdd $vdd
    set times [column $data time]
    set values [column $data $name]
    lassign [edge_levels $vdd $sense] near far
    set far_times [crossing_times $times $values $far $sense]
    set near_times [crossing_times $times $values $near $sense]
    set edges {}
    foreach window [windows $data $period $count] {
        lassign $window t0 t1
        set far_time {}
        foreach t $far_times {
            if {$t >= $t0 && $t < $t1} {
                set far_time $t
                break
            }
        }
        if {$far_time eq ""} {
            error [format "%s has no %s through %g V between %.4g s and %.4g s" \
                $name $sense $far $t0 $t1]
        }
        set near_time {}
        foreach t $near_times {
            if {$t <= $far_time} {
                set near_time $t
            }
        }
        if {$near_time eq ""} {
            error [format "%s has no %s through %g V before %.4g s" $name $sense $near $far_time]
        }
        lappend edges [expr {$far_time - $near_time}]
    }
    return [expr {1e12 * [mean $edges]}]
}

proc measure::ref_rise_ps {data period count vdd {name rout}} {
    return [ref_edge_ps $data $period $count $vdd rise $name]
}

proc measure::ref_fall_ps {data period count vdd {name rout}} {
    return [ref_edge_ps $data $period $count $vdd fall $name]
}

proc measure::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ------------------------------------------------------------------------
# Shoot-through
# ------------------------------------------------------------------------

# Charge of min(iin, ipgnd) while both switches conduct. Every segment is
# split where a current crosses the other or zero, or a gate crosses its
# level, so the integrand is linear on each piece and the gate is
# constant, and the sum is exact for the interpolated waveforms.
proc measure::overlap_charge {times iin ipgnd vp vn vp_level vn_level} {
    set charge 0.0
    set n [llength $times]
    for {set i 0} {$i < $n - 1} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        set a [list [lindex $iin $i] [lindex $ipgnd $i] [lindex $vp $i] [lindex $vn $i]]
        set b [list [lindex $iin $i+1] [lindex $ipgnd $i+1] [lindex $vp $i+1] [lindex $vn $i+1]]

        set cuts {0.0 1.0}
        foreach {fa fb} [list \
                [expr {[lindex $a 0] - [lindex $a 1]}] [expr {[lindex $b 0] - [lindex $b 1]}] \
                [lindex $a 0] [lindex $b 0] \
                [lindex $a 1] [lindex $b 1] \
                [expr {[lindex $a 2] - $vp_level}] [expr {[lindex $b 2] - $vp_level}] \
                [expr {[lindex $a 3] - $vn_level}] [expr {[lindex $b 3] - $vn_level}]] {
            if {($fa < 0 && $fb > 0) || ($fa > 0 && $fb < 0)} {
                lappend cuts [expr {$fa / ($fa - $fb)}]
            }
        }
        set cuts [lsort -real -unique $cuts]

        set previous {}
        foreach s $cuts {
            if {$previous ne ""} {
                set middle [expr {0.5 * ($previous + $s)}]
                set gate_p [expr {[lindex $a 2] + $middle * ([lindex $b 2] - [lindex $a 2])}]
                set gate_n [expr {[lindex $a 3] + $middle * ([lindex $b 3] - [lindex $a 3])}]
                if {$gate_p < $vp_level && $gate_n > $vn_level} {
                    set sum 0.0
                    foreach u [list $previous $s] {
                        set current [expr {min([lindex $a 0] + $u * ([lindex $b 0] - [lindex $a 0]),
                                               [lindex $a 1] + $u * ([lindex $b 1] - [lindex $a 1]))}]
                        set sum [expr {$sum + max(0.0, $current)}]
                    }
                    set charge [expr {$charge + 0.5 * $sum * ($s - $previous) * ($tb - $ta)}]
                }
            }
            set previous $s
        }
    }
    return $charge
}

proc measure::shoot_through_pct {data period count vin iload {margin 0.3}} {
    positive vin $vin
    positive iload $iload
    set charges {}
    foreach window [windows $data $period $count] {
        lassign [slice $data {iin ipgnd vp vn} {*}$window] times iin ipgnd vp vn
        lappend charges [overlap_charge $times $iin $ipgnd $vp $vn \
            [expr {$vin - $margin}] $margin]
    }
    return [expr {100.0 * [largest $charges] / ($period * $iload)}]
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

proc measure::format_value {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        set text [format %.6f $value]
    }
    return $text
}

# Options and defaults come from the caller or this script's own list.
# The context names the bench in the error of an unknown option.
proc measure::parse {arguments {options {}} {context {}}} {
    if {[llength $options] == 0} {
        set options $::measure::options
    }
    set settings [dict create]
    foreach {name default} $options {
        dict set settings $name $default
    }
    for {set i 0} {$i < [llength $arguments]} {incr i 2} {
        set name [lindex $arguments $i]
        if {![dict exists $options $name]} {
            error "unknown option '$name'$context"
        }
        if {$i + 1 >= [llength $arguments] || [dict exists $options [lindex $arguments $i+1]]} {
            error "option $name has no value"
        }
        dict set settings $name [lindex $arguments $i+1]
    }
    dict for {name value} $settings {
        if {$value eq ""} {
            error "option $name is required"
        }
        if {$name eq "-count"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "-count must be a whole number of at least 1, not '$value'"
            }
        } else {
            positive $name $value
        }
    }
    return $settings
}

# File and options of a post step. Under signoff the run folder and VDD
# come from the environment.
proc measure::post_inputs {file arguments} {
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $file] eq "relative"} {
        set file [file join $::env(SIGNOFF_DIR) $file]
    }
    if {[info exists ::env(SIGNOFF_VDD)] && "-vdd" ni $arguments} {
        lappend arguments -vdd $::env(SIGNOFF_VDD)
    }
    return [list $file $arguments]
}

proc measure::print_figures {figures} {
    dict for {name value} $figures {
        puts "$name = [format_value $value]"
    }
}

proc measure::main {arguments} {
    variable figures
    set usage "usage: measure.tcl stage|converter FILE -period S -vin V -vdd V -iload A ?-count N?"
    if {[llength $arguments] < 2} {
        error $usage
    }
    set arguments [lassign $arguments bench file]
    if {$bench ni {stage converter}} {
        error "unknown bench '$bench'\n$usage"
    }
    set settings [parse $arguments]
    set data [read $file]

    set period [dict get $settings -period]
    set count [dict get $settings -count]
    set vin [dict get $settings -vin]
    set vdd [dict get $settings -vdd]
    set iload [dict get $settings -iload]
    set parameters [dict create \
        vout_v             {} \
        drift_mv           {} \
        ripple_pct         {} \
        pin1_mw            [list $vin $vdd] \
        pin2_mw            [list $vdd] \
        pout_mw            [list $iload] \
        eff_raw_pct        [list $vin $vdd $iload] \
        eff_effective_pct  [list $vin $vdd $iload] \
        vclk_at_mn_on_mv   [list $vin] \
        mn_missed_periods  {} \
        mp_off_ps          [list $vin] \
        lx_min_mv          {} \
        shoot_through_pct  [list $vin $iload] \
        duty_pct           [list $vdd]]

    # All figures are computed before any is printed, so that a failed
    # figure never leaves the others looking like a complete result.
    set lines {}
    foreach {name columns} $figures {
        set present 1
        foreach column $columns {
            if {![dict exists $data $column]} {
                set present 0
            }
        }
        if {!$present} continue
        if {[catch {$name $data $period $count {*}[dict get $parameters $name]} value]} {
            error "$name: $value"
        }
        lappend lines "$name = [format_value $value]"
    }
    if {[llength $lines] == 0} {
        error "$file: no figure can be computed from the columns [dict keys $data]"
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
