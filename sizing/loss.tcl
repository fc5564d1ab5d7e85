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

# Whole fingers in equal rows
proc study::device {device w l} {
    global fingering
    if {![dict exists $fingering $device]} {
        error "no fingering for $device"
    }
    set finger [dict get $fingering $device finger]
    set per_row [dict get $fingering $device per_row]
    set nf [expr {max(1, int(ceil($w / double($finger) - 1e-9)))}]
    set rows [expr {int(ceil($nf / double($per_row)))}]
    set nf [expr {$rows * int(ceil($nf / double($rows)))}]
    set w [expr {$nf * $finger}]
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
    dict set sizes ref $reference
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
            if {![dict get $figures missed]} {
                incr turn_on
            }
        }
    }
    return [list $holds $turn_on $worst $undefined]
}

proc study::choose {results limits} {
    set best {}
    set best_score {}
    set names [dict keys [dict get $results [lindex [dict keys $results] 0]]]
    foreach name $names {
        set score [score $results $name $limits]
        if {![lindex $score 0]} continue
        if {$best eq "" || [better $score $best_score]} {
            set best $name
            set best_score $score
        }
    }
    if {$best eq ""} {
        error "no candidate holds rows 2 and 6 at every corner"
    }
    return $best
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
    foreach device {mp mn vpp vpn m1 m2} {
        set size [dict get $sizes $device]
        lappend lines [format "    %-5s \{device %-14s w %-6g l %-5g nf %-4d rows %d\}" $device \
            [dict get $size device] [dict get $size w] [dict get $size l] \
            [dict get $size nf] [dict get $size rows]]
    }
    foreach group {chain ref} {
        set values {}
        dict for {key value} [dict get $sizes $group] {
            lappend values $key [expr {[llength $value] > 1 ? [list {*}$value] : $value}]
        }
        lappend lines [format "    %-5s \{%s\}" $group $values]
    }
    lappend lines "\}"
    lappend lines ""
    lappend lines "# Size lookup"
    lappend lines "proc size \{device key\} \{"
    lappend lines "    return \[dict get \$::sizes \$device \$key\]"
    lappend lines "\}"
    return [join $lines \n]\n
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
            lassign [lrange $arguments 1 end] corner table_file typical_file out
            if {$out eq ""} {
                error "usage: loss.tcl evaluate CORNER TABLE TYPICAL OUT"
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
                error "usage: loss.tcl choose OUT... -typical TABLE -sizes FILE"
            }
            set results [load_results $files]
            set limits [file join $::study::root [dict get $study limits]]
            set name [choose $results $limits]
            set typical [gmid::read [dict get $options -typical]]
            set sizes [dict get [candidates $typical] $name]
            write [dict get $options -sizes] [sizes_text $sizes $name]
            puts "loss: chose $name, wrote [dict get $options -sizes]"
        }
        default {
            error "usage: loss.tcl evaluate|choose ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "loss: $message"
        exit 1
    }
}
