# ------------------------------------------------------------------------
# edges.tcl   Chain and clock buffer figures from wrdata waveforms
# ------------------------------------------------------------------------

if {![namespace exists ::measure]} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
}

namespace eval edges {
    # Command-line options of each bench, {} where required
    variable options {
        chain {-vdd {} -train {}}
        ref   {-vdd {} -period {} -count 5}
    }

    # Share of the swing that counts as the rail, for Vp in the chain
    # bench and for every stage of the reference buffer
    variable full 0.9
}

# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

# Interpolated crossings of a level, as {time rise|fall}, oldest first
proc edges::crossings {times values level} {
    set result {}
    set ta [lindex $times 0]
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        if {($va < $level && $vb >= $level) || ($va >= $level && $vb < $level)} {
            set t [expr {$ta + ($level - $va) / ($vb - $va) * ($tb - $ta)}]
            lappend result [list $t [expr {$vb > $va ? "rise" : "fall"}]]
        }
        set ta $tb
        set va $vb
    }
    return $result
}

# First crossing of a direction at or after a time, or an error
proc edges::next {data name level direction after {before {}}} {
    set times [measure::column $data time]
    foreach crossing [crossings $times [measure::column $data $name] $level] {
        lassign $crossing t sense
        if {$sense eq $direction && $t >= $after && ($before eq "" || $t < $before)} {
            return $t
        }
    }
    set span [expr {$before eq "" ? "" : [format " and before %.4g s" $before]}]
    error [format "%s has no %s through %g V after %.4g s%s" $name $direction $level $after $span]
}

# ------------------------------------------------------------------------
# Delays and edges
# ------------------------------------------------------------------------

# Input edge at half swing to the next output edge of the given sense
proc edges::delay {data input output vdd in_sense out_sense after} {
    set half [expr {0.5 * $vdd}]
    set t_in [next $data $input $half $in_sense $after]
    set t_out [next $data $output $half $out_sense $t_in]
    return [expr {$t_out - $t_in}]
}

# 10-90 % time of the first edge of a sense that starts after a time. An
# edge that turns back through its start level before it ends is an error.
proc edges::transition {data name vdd sense after} {
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    if {$sense eq "rise"} {
        lassign [list $low $high fall] near far back
    } else {
        lassign [list $high $low rise] near far back
    }
    set t_near [next $data $name $near $sense $after]
    set t_far [next $data $name $far $sense $t_near]
    if {![catch {next $data $name $near $back $t_near $t_far}]} {
        error [format "%s %s from %.4g s turns back before it ends" $name $sense $t_near]
    }
    return [expr {$t_far - $t_near}]
}

# ------------------------------------------------------------------------
# Pulse train
# ------------------------------------------------------------------------

# Pulses of an input inside a span, as {start end width}. A low pulse
# falls and rises again, a high pulse rises and falls.
proc edges::pulses {data name level polarity t0 t1} {
    set times [measure::column $data time]
    set first [expr {$polarity eq "low" ? "fall" : "rise"}]
    set result {}
    set start {}
    foreach crossing [crossings $times [measure::column $data $name] $level] {
        lassign $crossing t sense
        if {$t < $t0 || $t >= $t1} continue
        if {$sense eq $first} {
            set start $t
        } elseif {$start ne ""} {
            lappend result [list $start $t [expr {$t - $start}]]
            set start {}
        }
    }
    return $result
}

# Extreme of a column over each pulse's slot, which runs from its start
# to the next pulse's start. The last slot is as long as the one before.
proc edges::responses {data name pulses polarity} {
    set count [llength $pulses]
    if {$count < 2} {
        error "a train needs at least two pulses, not $count"
    }
    set end [lindex [measure::column $data time] end]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set t_start [lindex $pulses $k 0]
        if {$k + 1 < $count} {
            set t_end [lindex $pulses $k+1 0]
        } else {
            set t_end [expr {2 * $t_start - [lindex $pulses $k-1 0]}]
            if {$t_end > $end} {
                error [format "the run ends at %.4g s, inside the last pulse's slot" $end]
            }
        }
        lassign [measure::slice $data [list $name] $t_start $t_end] times values
        lappend result [expr {$polarity eq "low"
            ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
    }
    return $result
}

# Least width from which every wider pulse reached the rail, from lists
# of widths and of 0/1. Undecided ends are errors.
proc edges::least_pulse {widths reached} {
    if {[llength $widths] == 0} {
        error "no pulse was found in the train"
    }
    if {[llength $widths] != [llength $reached]} {
        error "[llength $widths] widths against [llength $reached] results"
    }
    set order [lsort -real -indices $widths]
    set sorted_widths [lmap i $order {lindex $widths $i}]
    set sorted_reached [lmap i $order {lindex $reached $i}]
    if {![lindex $sorted_reached end]} {
        error [format "the widest pulse, %.1f ps, does not reach the rail" \
            [expr {1e12 * [lindex $sorted_widths end]}]]
    }
    if {[lindex $sorted_reached 0]} {
        error [format "the narrowest pulse, %.1f ps, already reaches the rail" \
            [expr {1e12 * [lindex $sorted_widths 0]}]]
    }
    set least [lindex $sorted_widths end]
    for {set i [expr {[llength $order] - 1}]} {$i >= 0} {incr i -1} {
        if {![lindex $sorted_reached $i]} break
        set least [lindex $sorted_widths $i]
    }
    return $least
}

# Least input pulse of a polarity after which Vp reaches its rail: a low
# input pulse turns Mp off, so Vp must reach the high rail.
proc edges::least_input_pulse {data input vp vdd polarity t0 t1} {
    variable full
    set pulses [pulses $data $input [expr {0.5 * $vdd}] $polarity $t0 $t1]

    # Vp must rest at the far rail when each pulse starts, or the pulse's
    # result would hold the tail of the one before.
    set times [measure::column $data time]
    set values [measure::column $data $vp]
    foreach pulse $pulses {
        set start [lindex $pulse 0]
        set index [expr {max(0, [lsearch -sorted -real -bisect $times $start])}]
        set level [measure::at $times $values $index $start]
        if {($polarity eq "low" && $level > (1.0 - $full) * $vdd)
                || ($polarity eq "high" && $level < $full * $vdd)} {
            error [format "%s is %.3f V, not at rest, when the pulse at %.4g s starts" \
                $vp $level $start]
        }
    }
    set extremes [responses $data $vp $pulses $polarity]
    set reached {}
    foreach extreme $extremes {
        if {$polarity eq "low"} {
            lappend reached [expr {$extreme >= $full * $vdd}]
        } else {
            lappend reached [expr {$extreme <= (1.0 - $full) * $vdd}]
        }
    }
    return [least_pulse [lmap pulse $pulses {lindex $pulse 2}] $reached]
}

# ------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------

# Columns time input vdr vp. Low pulses run up to -train and high pulses
# after it. Delays and edges are those of the widest low pulse, which is
# followed by a slot at rest, so that a delay longer than the pulse is
# still paired with its own input edge.
proc edges::chain {data settings} {
    set vdd [dict get $settings -vdd]
    set train [dict get $settings -train]
    set times [measure::column $data time]
    set end [lindex $times end]
    if {$end <= $train} {
        error [format "the run ends at %.4g s, before the high pulses at %.4g s" $end $train]
    }
    set start [lindex $times 0]

    set half [expr {0.5 * $vdd}]
    set low_pulses [pulses $data input $half low $start $train]
    if {[llength $low_pulses] == 0} {
        error "no low pulse before -train"
    }
    lassign [lindex [lsort -real -index 2 $low_pulses] end] t_fall t_rise

    set rise [delay $data input vdr $vdd rise rise $t_rise]
    set fall [delay $data input vdr $vdd fall fall $t_fall]
    set figures [dict create \
        chain_rise_ps       [expr {1e12 * $rise}] \
        chain_fall_ps       [expr {1e12 * $fall}] \
        chain_skew_ps       [expr {1e12 * abs($rise - $fall)}]]
    foreach {name column sense after} [list \
        vdr_rise_ps vdr rise $t_rise  vdr_fall_ps vdr fall $t_fall \
        vp_fall_ps  vp  fall $t_rise  vp_rise_ps  vp  rise $t_fall] {
        dict set figures $name [expr {1e12 * [transition $data $column $vdd $sense $after]}]
    }
    dict set figures least_off_pulse_ps \
        [expr {1e12 * [least_input_pulse $data input vp $vdd low $start $train]}]
    dict set figures least_on_pulse_ps \
        [expr {1e12 * [least_input_pulse $data input vp $vdd high $train $end]}]
    return $figures
}

# Columns time, out, iref and the chain's stages (xref.s1 and on), as
# wrdata allv writes them. Edges and power are means over the last -count
# periods, and every stage must reach both rails in each of them.
proc edges::ref {data settings} {
    variable full
    set vdd [dict get $settings -vdd]
    set period [dict get $settings -period]
    set count [dict get $settings -count]
    set stages [lsort -dictionary [lsearch -all -inline -regexp [dict keys $data] {^xref\.s[0-9]+$}]]
    set swing [swing $data $stages $period $count $vdd]
    if {$swing < $full} {
        error [format "a stage of the chain reaches only %.1f %% of the way to a rail, not %.0f %%" \
            [expr {100 * $swing}] [expr {100 * $full}]]
    }
    return [dict create \
        ref_rise_ps  [measure::ref_rise_ps $data $period $count $vdd out] \
        ref_fall_ps  [measure::ref_fall_ps $data $period $count $vdd out] \
        ref_swing    $swing \
        pin2_mw      [measure::pin2_mw $data $period $count $vdd]]
}

# Least swing of named stages over the measured periods. A stage's swing
# in a period is the share of the supply by which it comes from the far
# rail towards the nearer of its two extremes: 1 reaches both rails, 0.9
# ends 10 % short of one of them.
proc edges::swing {data names period count vdd} {
    measure::positive vdd $vdd
    if {[llength $names] == 0} {
        error "the run holds no stage of the reference chain"
    }
    set least {}
    foreach name $names {
        foreach window [measure::windows $data $period $count] {
            lassign [measure::slice $data [list $name] {*}$window] times values
            set high [expr {[measure::largest $values] / $vdd}]
            set low [expr {1.0 - [measure::least $values] / $vdd}]
            set reach [expr {min($high, $low)}]
            if {$least eq "" || $reach < $least} {
                set least $reach
            }
        }
    }
    return $least
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

proc edges::parse {bench arguments} {
    variable options
    return [measure::parse $arguments [dict get $options $bench] " for $bench"]
}

proc edges::main {arguments} {
    variable options
    set usage "usage: edges.tcl chain|ref FILE OPTIONS"
    if {[llength $arguments] < 2} {
        error $usage
    }
    set arguments [lassign $arguments bench file]
    if {![dict exists $options $bench]} {
        error "unknown bench '$bench'\n$usage"
    }
    lassign [measure::post_inputs $file $arguments] file arguments
    set settings [parse $bench $arguments]
    set figures [$bench [measure::read $file] $settings]
    measure::print_figures $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {edges::main $argv} message]} {
        puts stderr "edges.tcl: $message"
        exit 1
    }
}
