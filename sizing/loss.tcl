# ------------------------------------------------------------------------
# loss.tcl   Mp sweep, row targets and device sizes
# ------------------------------------------------------------------------

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
foreach file {sizing/corners.tcl sizing/table.tcl sizing/model.tcl sizing/inputs.tcl} {
    source [file join $study::root $file]
}

# ------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------

# Fingers that a width needs at the device's finger width
proc study::fingers {device w} {
    global fingering
    if {![dict exists $fingering $device]} {
        error "no fingering for $device"
    }
    return [expr {max(1, int(ceil($w / double([dict get $fingering $device finger]) - 1e-9)))}]
}

# Whole fingers in equal rows
proc study::device {device w l} {
    global fingering
    set nf [fingers $device $w]
    set per_row [dict get $fingering $device per_row]
    set rows [expr {int(ceil($nf / double($per_row)))}]
    set nf [expr {$rows * int(ceil($nf / double($rows)))}]
    set w [expr {$nf * [dict get $fingering $device finger]}]
    return [dict create device $device w $w l $l nf $nf rows $rows]
}

# Chain from the PWM input to the load on Vdr, by the chain rule at tt
proc study::chain {table load} {
    global chain_rule
    set n $loss::chain_n
    set p $loss::chain_p
    set ratio [dict get $chain_rule ratio]
    set per_n [expr {[loss::value $table $n qg_w] / [dict get $table vdd]}]
    set per_p [expr {[loss::value $table $p qg_w] / [dict get $table vdd]}]
    set first [expr {[dict get $chain_rule input] / ($per_n + $ratio * $per_p)}]
    set gain [expr {$load / [dict get $chain_rule input]}]
    set stages [expr {int(ceil(log($gain) / log([dict get $chain_rule fanout_max])))}]
    set stages [expr {max(2, $stages + $stages % 2)}]
    set fanout [expr {pow($gain, 1.0 / $stages)}]
    return [dict create stages $stages fanout [format %.3f $fanout] \
        first_wn [format %.3f [expr {max(0.42, $first)}]] ratio $ratio]
}

# Reference buffer: output stage at the reference P:N ratio, and a chain
# by the chain rule for the output stage's gate
proc study::reference {typical wn} {
    global reference
    set ratio [dict get $reference ratio]
    set wp [expr {8 * int(ceil($ratio * $wn / 8.0))}]
    set n [list device nfet_01v8_lvt l 0.15]
    set p [list device pfet_01v8_lvt l 0.35]
    set load [expr {($wn * [loss::value $typical $n qg_w] + $wp * [loss::value $typical $p qg_w])
        / [dict get $typical vdd]}]
    return [dict create wn $wn wp $wp chain [chain $typical $load]]
}

# Cclk from the gate charge per width of each half at tt
proc study::cclk {typical} {
    global arrays
    set cclk [dict get $arrays cclk]
    set l [dict get $cclk l]
    set n [dict get $cclk n]
    set p [dict get $cclk p]
    set per_w [expr {[loss::value $typical [list device $n l $l] qg_w]
        + [loss::value $typical [list device $p l $l] qg_w]}]
    set w [expr {[dict get $cclk charge] / $per_w}]
    return [dict create n [device $n $w $l] p [device $p $w $l]]
}

proc study::cf {} {
    global arrays
    set cf [dict get $arrays cf]
    return [device [dict get $cf device] [dict get $cf w] [dict get $cf l]]
}

# Width and fingers of each chain stage, for the schematics
proc study::chain_stages {chain} {
    set result $chain
    foreach key {wn wp nfn nfp} {
        dict set result $key {}
    }
    foreach {wn wp} [loss::chain_widths $chain] {
        foreach type {n p} device {nfet_01v8_lvt pfet_01v8_lvt} w [list $wn $wp] {
            dict lappend result w$type [format %.2f $w]
            dict lappend result nf$type [fingers $device $w]
        }
    }
    return $result
}

# Sizes of one candidate, with the chain drawn for tt
proc study::candidate {typical w_mp drivers} {
    global fixed_sizes reference
    set sizes [dict create]
    dict set sizes mp [device pfet_01v8_lvt $w_mp 0.35]
    dict set sizes vpp [device pfet_01v8_lvt [expr {[dict get $drivers vpp] * $w_mp}] 0.35]
    dict set sizes vpn [device nfet_01v8_lvt [expr {[dict get $drivers vpn] * $w_mp}] 0.15]
    foreach name {mn m2 m1} {
        set fixed [dict get $fixed_sizes $name]
        dict set sizes $name [device [dict get $fixed device] [dict get $fixed w] [dict get $fixed l]]
    }
    set load [expr {([dict get $sizes vpp w] * [loss::value $typical [dict get $sizes vpp] qg_w]
        + [dict get $sizes vpn w] * [loss::value $typical [dict get $sizes vpn] qg_w]
        + [dict get $sizes m2 w] * [loss::value $typical [dict get $sizes m2] qg_w])
        / [dict get $typical vdd]}]
    dict set sizes chain [chain $typical $load]
    dict set sizes ref [reference $typical [dict get $reference wn]]
    dict set sizes cclk [cclk $typical]
    dict set sizes cf [cf]
    return $sizes
}

proc study::candidates {typical} {
    global candidates
    set result {}
    foreach w_mp [dict get $candidates mp_widths] {
        dict for {name drivers} [dict get $candidates drivers] {
            dict set result $name/$w_mp [candidate $typical $w_mp $drivers]
        }
    }
    return $result
}

# ------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------

# Every load at 0.6 V, and the on-times that give the row 6 ends at
# 20 mA. The low end is read with M1 working and the high end with Mn
# freewheeling, as it does at the top of the duty range.
proc study::evaluate {table sizes} {
    global study
    set vout [dict get $study vout]
    set limits [file join $::study::root [dict get $study limits]]
    set result [dict create]
    foreach load [dict get $study loads] {
        dict set result load $load [loss::figures $table $sizes $vout $load]
    }
    set lumped [loss::stage $table $sizes]
    set load [dict get $study row6_load]
    foreach {end row bound mode} {low vout_low max zvs high vout_high min diode} {
        set level [corners::limit $limits $row $bound]
        set point [loss::operating_point $table $lumped $level $load $mode]
        dict set result row6 $end [dict create vout $level \
            on_pct [expr {100 * [dict get $point on_fraction]}] \
            off_ps [expr {1e12 * [dict get $point off]}]]
    }

    # Least off pulse, timed at VIN/2, that takes Vp to the rail and back:
    # half of each full-swing edge
    dict set result floor_ps [expr {0.5e12 * ([dict get $lumped vp_rise] + [dict get $lumped vp_fall])}]
    return $result
}

# The chain bench gives the least off pulse of the drawn chain and Vp
# inverter at each corner. Other candidates scale it by their Vp
# inverter's floor against the drawn one's, and a load keeps Mn's
# turn-on only where the diode-mode off-time covers that pulse.
proc study::apply_chain {results pulses corner} {
    foreach key {candidate corners} {
        if {![dict exists $pulses $key]} {
            error "chain pulses have no $key"
        }
    }
    set drawn [dict get $pulses candidate]
    if {![dict exists $results $drawn]} {
        error "chain pulses were measured on $drawn, which is not a candidate"
    }
    if {![dict exists $pulses corners $corner least_off_pulse_ps]} {
        error "chain pulses have no least_off_pulse_ps at $corner"
    }
    set measured [dict get $pulses corners $corner least_off_pulse_ps]
    if {![string is double -strict $measured] || $measured <= 0} {
        error "least off pulse at $corner is not a positive number: '$measured'"
    }
    set scale [expr {$measured / [dict get $results $drawn floor_ps]}]
    dict for {name result} $results {
        set floor [expr {$scale * [dict get $result floor_ps]}]
        dict set result chain_floor_ps $floor
        dict for {load figures} [dict get $result load] {
            set off [dict get $figures off_diode_ps]
            dict set figures margin_ps [expr {$off eq "" ? "" : $off - $floor}]
            dict set figures swallowed [expr {$off eq "" || $off < $floor}]
            dict set result load $load $figures
        }
        dict set results $name $result
    }
    return $results
}

# ------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------

# Row 6 holds where the on-time that gives its high end leaves an off
# pulse the Vp inverter can carry, and row 2 where the effective
# efficiency holds at every load. Where Pin1 is below Pin2 the effective
# efficiency has no value, which the score counts apart and does not
# hold against the candidate, because a wasteful stage would otherwise
# win. Among candidates that hold both at every corner, the one with Mn
# turning on at the most corners and loads is taken, and then the one
# with the best worst-case raw efficiency.
proc study::score {results name limits} {
    set holds 1
    set turn_on 0
    set worst 1e9
    set undefined 0
    set efficiency [corners::limit $limits eff_effective min]
    dict for {corner result} $results {
        set r [dict get $result $name]
        if {[dict get $r row6 high off_ps] < [dict get $r floor_ps]} {
            set holds 0
        }
        dict for {load figures} [dict get $r load] {
            set eff [dict get $figures eff_effective_pct]
            if {$eff eq ""} {
                incr undefined
            } elseif {$eff < $efficiency} {
                set holds 0
            }
            set worst [expr {min($worst, [dict get $figures eff_raw_pct])}]
            if {![dict get $figures missed]
                    && !([dict exists $figures swallowed] && [dict get $figures swallowed])} {
                incr turn_on
            }
        }
    }
    return [list $holds $turn_on $worst $undefined]
}

proc study::choose {results limits} {
    set order [ranking $results $limits]
    if {[llength $order] == 0} {
        error "no candidate holds rows 2 and 6 at every corner"
    }
    return [lindex $order 0]
}

# Candidates that hold rows 2 and 6, best first
proc study::ranking {results limits} {
    set scored {}
    set names [dict keys [dict get $results [lindex [dict keys $results] 0]]]
    foreach name $names {
        set score [score $results $name $limits]
        if {[lindex $score 0]} {
            lappend scored [list $name $score]
        }
    }
    set order [lsort -command [list apply {{a b} {
        if {[study::better [lindex $a 1] [lindex $b 1]]} {return -1}
        if {[study::better [lindex $b 1] [lindex $a 1]]} {return 1}
        return 0
    }}] $scored]
    return [lmap item $order {lindex $item 0}]
}

# The model reads the off-time long (finding 5.3 of the design review), so
# the choice is confirmed in the stage deck at tt and 20 mA with the fixed
# M1: the first candidate by rank whose settled run turns Mn on in every
# measured period is taken. Returns the name and one line a run.
proc study::confirm {results limits typical base} {
    variable root
    if {![namespace exists ::frontier]} {
        namespace eval :: [list source [file join $root sizing frontier.tcl]]
    }
    set corners [corners::load $limits]
    set corner [dict merge [dict get $corners tt] {name tt}]
    set lines {}
    foreach name [ranking $results $limits] {
        set sizes [dict remove [dict get [candidates $typical] $name] ref]
        set case [dict create corner $corner sizes $sizes iload 0.02 vout 0.6 \
            ctrl [frontier::start tt 0.02] periods $frontier::periods]
        set result [lindex [frontier::pass [list $case] [file join $base $name] 1] 0]
        if {![dict exists $result error] && ![frontier::settled $result 0.02]} {
            set control [expr {min(0.95, max(0.05, [dict get $result ctrl_end]))}]
            set result [lindex [frontier::pass [list [dict replace $case ctrl $control]] \
                [file join $base $name again] 1] 0]
        }
        if {[dict exists $result error]} {
            error "stage run of $name failed: [dict get $result error]"
        }
        set settled [frontier::settled $result 0.02]
        set missed [dict get $result mn_missed_periods]
        lappend lines [format "%-12s mp_off %4.0f ps  vclk_at_mn_on %5.0f mV  missed %d  %s" $name \
            [dict get $result mp_off_ps] [dict get $result vclk_at_mn_on_mv] $missed \
            [expr {$settled ? "settled" : "not settled"}]]
        if {$settled && $missed == 0} {
            return [list $name $lines]
        }
    }
    error "no candidate turns Mn on at tt and 20 mA in the stage deck"
}

proc study::better {score other} {
    lassign $score holds turn_on worst
    lassign $other other_holds other_turn_on other_worst
    if {$turn_on != $other_turn_on} {
        return [expr {$turn_on > $other_turn_on}]
    }
    return [expr {$worst > $other_worst}]
}

# ------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------

# Evaluations of every corner, by corner
proc study::load_results {files} {
    set results [dict create]
    foreach file $files {
        set channel [open $file]
        set data [read $channel]
        close $channel
        if {[catch {dict get $data corner} corner] || [catch {dict get $data result} result]} {
            error "$file is not an evaluation of loss.tcl"
        }
        dict set results $corner $result
    }
    return $results
}

proc study::sizes_text {sizes name} {
    set lines {}
    lappend lines "# ------------------------------------------------------------------------"
    lappend lines "# sizes.tcl   Device sizes of the converter"
    lappend lines "# ------------------------------------------------------------------------"
    lappend lines ""
    lappend lines "# Written by sizing/loss.tcl (candidate $name), do not edit. W is the"
    lappend lines "# total width in um, nf the number of fingers, rows the number of finger"
    lappend lines "# rows in the layout."
    lappend lines ""
    lappend lines "set sizes \{"
    set devices {}
    foreach name {mp mn vpp vpn m1 m2} {
        lappend devices $name [dict get $sizes $name]
    }
    lappend devices cclkn [dict get $sizes cclk n] cclkp [dict get $sizes cclk p] cf [dict get $sizes cf]
    foreach {name size} $devices {
        lappend lines [format "    %-5s \{device %-14s w %-6g l %-5g nf %-4d rows %d\}" $name \
            [dict get $size device] [dict get $size w] [dict get $size l] \
            [dict get $size nf] [dict get $size rows]]
    }
    lappend lines [format "    %-5s \{%s\}" chain [chain_stages [dict get $sizes chain]]]
    set ref [dict get $sizes ref]
    foreach type {n p} device {nfet_01v8_lvt pfet_01v8_lvt} {
        dict set ref nf$type [fingers $device [dict get $ref w$type]]
    }
    dict set ref chain [chain_stages [dict get $ref chain]]
    lappend lines [format "    %-5s \{%s\}" ref $ref]
    lappend lines "\}"
    append text [join $lines \n] \n {
# Size lookup
proc size {device key} {
    return [dict get $::sizes $device $key]
}

# Width or fingers of one stage of the chain or of the reference
# buffer's chain, counted from 1 at the input
proc stage_size {group index key} {
    set chain [dict get $::sizes $group]
    if {$group eq "ref"} {
        set chain [dict get $chain chain]
    }
    return [lindex [dict get $chain $key] [expr {$index - 1}]]
}

# Width and junction figures of one finger, for schematics that draw each
# finger as a device of its own. The model's body resistors are not scaled
# by nf, so one wide instance would put 50 ohm in series with every body
# current. The junctions are those of the whole device with shared
# diffusions, split evenly over the fingers.
proc finger {width fingers key} {
    set unit [expr {double($width) / $fingers}]
    set drains  [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    switch -- $key {
        w  {set value $unit}
        ad {set value [expr {$drains * $unit * 0.29 / $fingers}]}
        as {set value [expr {$sources * $unit * 0.29 / $fingers}]}
        pd {set value [expr {2.0 * $drains * ($unit + 0.29) / $fingers}]}
        ps {set value [expr {2.0 * $sources * ($unit + 0.29) / $fingers}]}
        default {error "unknown finger figure $key"}
    }
    return [format %.4f $value]
}
}
    return $text
}

proc study::write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.part $file
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# evaluate CORNER TABLE TYPICAL OUT: every candidate at one corner
# choose OUT... -sizes FILE -report FILE: the choice from every corner
proc study::main {arguments} {
    global study
    set command [lindex $arguments 0]
    switch -- $command {
        evaluate {
            lassign [lrange $arguments 1 end] corner table_file typical_file out option pulses_file
            if {$out eq "" || ($option ne "" && ($option ne "-chain" || $pulses_file eq ""))
                    || [llength $arguments] > 7} {
                error "usage: loss.tcl evaluate CORNER TABLE TYPICAL OUT ?-chain FILE?"
            }
            set table [gmid::read $table_file]
            if {[dict get $table corner] ne $corner} {
                error "$table_file holds corner [dict get $table corner], not $corner"
            }
            set typical [gmid::read $typical_file]
            set result [dict create]
            dict for {name sizes} [candidates $typical] {
                dict set result $name [evaluate $table $sizes]
            }
            if {$option eq "-chain"} {
                set channel [open $pulses_file]
                set pulses [join [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*#}] \n]
                close $channel
                if {[catch {dict size $pulses}]} {
                    error "$pulses_file is not a dictionary of chain pulses"
                }
                set result [apply_chain $result $pulses $corner]
            }
            write $out "corner $corner\nresult [list $result]\n"
        }
        choose {
            set files {}
            set options {}
            foreach argument [lrange $arguments 1 end] {
                if {[string index $argument 0] eq "-" || [llength $options] % 2} {
                    lappend options $argument
                } else {
                    lappend files $argument
                }
            }
            if {![dict exists $options -sizes] || ![dict exists $options -typical] || ![llength $files]} {
                error "usage: loss.tcl choose OUT... -typical TABLE -sizes FILE ?-confirm REPORT?"
            }
            set results [load_results $files]
            set limits [file join $::study::root [dict get $study limits]]
            set typical [gmid::read [dict get $options -typical]]
            if {[dict exists $options -confirm]} {
                set report [dict get $options -confirm]
                set base [file join $::study::root build sizing confirm]
                file delete -force $base
                lassign [confirm $results $limits $typical $base] name lines
                write $report "Written by sizing/loss.tcl (make study), do not edit.\n\n[join $lines \n]\n"
            } else {
                set name [choose $results $limits]
            }
            set sizes [dict get [candidates $typical] $name]
            write [dict get $options -sizes] [sizes_text $sizes $name]
            puts "loss: chose $name, wrote [dict get $options -sizes]"
        }
        default {
            error "usage: loss.tcl evaluate|choose ..."
        }
    }
}

# The stage and frontier scripts source this file again while it runs, so
# the command line is taken only once.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && ![info exists ::study::started]} {
    set ::study::started 1
    if {[catch {study::main $argv} message]} {
        puts stderr "loss: $message"
        exit 1
    }
}
