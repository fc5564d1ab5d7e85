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

# Chain from the PWM input to the load on Vdr, by the chain rule at tt,
# or with another largest fanout
proc study::chain {table load {fanout_max ""}} {
    global chain_rule
    if {$fanout_max eq ""} {
        set fanout_max [dict get $chain_rule fanout_max]
    }
    set n $loss::chain_n
    set p $loss::chain_p
    set ratio [dict get $chain_rule ratio]
    set per_n [expr {[loss::value $table $n qg_w] / [dict get $table vdd]}]
    set per_p [expr {[loss::value $table $p qg_w] / [dict get $table vdd]}]
    set first [expr {[dict get $chain_rule input] / ($per_n + $ratio * $per_p)}]
    set gain [expr {$load / [dict get $chain_rule input]}]
    set stages [expr {int(ceil(log($gain) / log($fanout_max)))}]
    set stages [expr {max(2, $stages + $stages % 2)}]
    set fanout [expr {pow($gain, 1.0 / $stages)}]
    return [dict create stages $stages fanout [format %.3f $fanout] \
        first_wn [format %.3f [expr {max(0.42, $first)}]] ratio $ratio]
}

# Reference buffer: an output inverter of whole fingers, nfet_01v8_lvt
# and pfet_01v8, and a taper chain from the chain rule's input to the
# output's gates. The chain takes the least odd number of stages whose
# fanout is within the reference's limit, so that the output follows the
# clock. Without widths the start of the search is taken.
proc study::reference {typical {wn {}} {wp {}}} {
    global reference chain_rule
    foreach key {wn wp} {
        if {[set $key] eq ""} {
            set $key [dict get $reference $key]
        }
        if {![string is double -strict [set $key]] || [set $key] <= 0} {
            error "reference output $key '[set $key]' is not a positive width"
        }
    }
    set out_n [list device nfet_01v8_lvt l 0.15]
    set out_p [list device pfet_01v8 l 0.15]
    set nfn [fingers nfet_01v8_lvt $wn]
    set nfp [fingers pfet_01v8 $wp]
    set wn [expr {$nfn * [finger_width nfet_01v8_lvt]}]
    set wp [expr {$nfp * [finger_width pfet_01v8]}]

    # Chain
    set vdd [dict get $typical vdd]
    set ratio [dict get $chain_rule ratio]
    set input [dict get $chain_rule input]
    set per_n [expr {[loss::value $typical $loss::chain_n qg_w] / $vdd}]
    set per_p [expr {[loss::value $typical $loss::chain_p qg_w] / $vdd}]
    set first [expr {max(0.42, $input / ($per_n + $ratio * $per_p))}]
    set load [expr {($wn * [loss::value $typical $out_n qg_w] + $wp * [loss::value $typical $out_p qg_w]) / $vdd}]
    set gain [expr {$load / ($first * ($per_n + $ratio * $per_p))}]
    set limit [dict get $reference fanout_max]
    set stages [expr {max(1, int(ceil(log($gain) / log($limit) - 1e-9)))}]
    if {$stages % 2 == 0} {
        incr stages
    }
    set fanout [expr {pow($gain, 1.0 / $stages)}]
    set chain [dict create stages $stages fanout [format %.3f $fanout] \
        first_wn [format %.3f $first] ratio $ratio wn {} wp {} nfn {} nfp {}]
    for {set index 0} {$index < $stages} {incr index} {
        set stage_n [expr {$first * pow($fanout, $index)}]
        set stage_p [expr {$stage_n * $ratio}]
        dict lappend chain wn [format %.2f $stage_n]
        dict lappend chain wp [format %.2f $stage_p]
        dict lappend chain nfn [fingers nfet_01v8_lvt $stage_n]
        dict lappend chain nfp [fingers pfet_01v8_lvt $stage_p]
    }
    return [dict create wn $wn wp $wp nfn $nfn nfp $nfp chain $chain]
}

proc study::finger_width {device} {
    global fingering
    if {![dict exists $fingering $device]} {
        error "no fingering for $device"
    }
    return [dict get $fingering $device finger]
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
proc study::candidate {typical w_mp drivers {fanout_max ""}} {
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
    dict set sizes chain [chain $typical $load $fanout_max]
    dict set sizes ref [reference $typical [dict get $reference wn]]
    dict set sizes cclk [cclk $typical]
    dict set sizes cf [cf]
    return $sizes
}

# Named drivers/width/fanout, as light/2400/f2.0
proc study::candidates {typical} {
    global candidates
    set result {}
    foreach w_mp [dict get $candidates mp_widths] {
        dict for {name drivers} [dict get $candidates drivers] {
            foreach fanout [dict get $candidates fanouts] {
                dict set result [format %s/%s/f%.1f $name $w_mp $fanout] \
                    [candidate $typical $w_mp $drivers $fanout]
            }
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
# turn-on only where the diode-mode off-time covers that pulse. Sizes
# written before the fanout was a choice name the candidate without it,
# which is the chain rule's own fanout.
proc study::apply_chain {results pulses corner} {
    global chain_rule
    foreach key {candidate corners} {
        if {![dict exists $pulses $key]} {
            error "chain pulses have no $key"
        }
    }
    set drawn [dict get $pulses candidate]
    set full [format %s/f%.1f $drawn [dict get $chain_rule fanout_max]]
    if {![dict exists $results $drawn] && [llength [split $drawn /]] == 2
            && [dict exists $results $full]} {
        set drawn $full
    }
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
# win.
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

# Row 6 alone, at every corner
proc study::row6 {results name} {
    dict for {corner result} $results {
        set r [dict get $result $name]
        if {[dict get $r row6 high off_ps] < [dict get $r floor_ps]} {
            return 0
        }
    }
    return 1
}

# Designs that hold row 6, best first: those that hold row 2 in the
# model, then by the worst raw efficiency and the model's turn-ons. Row 2
# is decided in the stage runs, which carry the reference buffer, so a
# design that misses it in the model stays on the list. The turn-ons
# come last because the stage runs decide row 3 and the model reads the
# off-time long at the slow corners (finding 5.3 of the design review).
proc study::shortlist {results limits count} {
    set scored {}
    set names [dict keys [dict get $results [lindex [dict keys $results] 0]]]
    foreach name $names {
        if {[row6 $results $name]} {
            lappend scored [list $name [score $results $name $limits]]
        }
    }
    set order [lsort -command [list apply {{a b} {
        if {[study::better [lindex $a 1] [lindex $b 1]]} {return -1}
        if {[study::better [lindex $b 1] [lindex $a 1]]} {return 1}
        return 0
    }}] $scored]
    return [lrange [lmap item $order {lindex $item 0}] 0 [expr {$count - 1}]]
}

proc study::better {score other} {
    lassign $score holds turn_on worst
    lassign $other other_holds other_turn_on other_worst
    if {$holds != $other_holds} {
        return [expr {$holds > $other_holds}]
    }
    if {$worst != $other_worst} {
        return [expr {$worst > $other_worst}]
    }
    return [expr {$turn_on > $other_turn_on}]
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
    lappend lines "# Written by sizing/loss.tcl (candidate $name), do not edit."
    lappend lines "# W is the total width in um, nf the number of fingers, rows the number"
    lappend lines "# of finger rows in the layout."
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
    foreach key {wn wp nfn nfp chain} {
        if {![dict exists $ref $key]} {
            error "ref has no $key"
        }
    }
    lappend lines [format "    %-5s \{%s\}" ref $ref]
    foreach {name size} $::pwm_sizes {
        lappend lines [format "    %-14s \{device %-14s w %-5g l %g\}" $name \
            [dict get $size device] [dict get $size w] [dict get $size l]]
    }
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
}
    # The study's decks and the schematics share one finger rule
    if {![namespace exists ::stage]} {
        namespace eval :: [list source [file join $::study::root sizing stage.tcl]]
    }
    append text "proc finger \{[info args stage::finger]\} \{[info body stage::finger]\}\n"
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
# choose EVAL... -typical TABLE -sizes FILE -report FILE: the designs
# that the model ranks best, chosen row by row in the stage deck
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
            set usage "usage: loss.tcl choose EVAL... -typical TABLE -sizes FILE -report FILE ?-runs FOLDER?"
            if {[llength $options] % 2} {
                error $usage
            }
            foreach key [dict keys $options] {
                if {$key ni {-typical -sizes -report -runs}} {
                    error $usage
                }
            }
            if {![dict exists $options -sizes] || ![dict exists $options -typical]
                    || ![dict exists $options -report] || ![llength $files]} {
                error $usage
            }
            set results [load_results $files]
            set limits [file join $::study::root [dict get $study limits]]
            set typical [gmid::read [dict get $options -typical]]
            set designs [shortlist $results $limits [dict get $::row_choice keep]]
            if {![llength $designs]} {
                error "no candidate holds row 6 at every corner in the model"
            }
            if {![namespace exists ::rows]} {
                namespace eval :: [list source [file join $::study::root sizing rows.tcl]]
            }
            set all [candidates $typical]
            set row6 [dict create]
            foreach design $designs {
                dict set row6 $design 1
            }
            set base [file join $::study::root build sizing rows]
            if {[dict exists $options -runs]} {
                set base [dict get $options -runs]
            }
            lassign [rows::choose [rows::candidates $designs $all $row6] $limits $base] outcome text journal
            set report [dict get $options -report]
            write $report "Written by sizing/loss.tcl (choose), do not edit.\n\n$text"
            write [file join $base journal.tcl] $journal
            set name [dict get $outcome chosen]
            if {$name eq ""} {
                error "[rows::failure $outcome] See $report."
            }
            set design [lindex $name 0]
            set m1 [dict get $::m1_options [lindex $name 1]]
            set sizes [frontier::apply [dict get $all $design] [dict create m1 $m1]]
            write [dict get $options -sizes] [sizes_text $sizes $design]
            puts "loss: chose $name, wrote [dict get $options -sizes] and $report"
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
