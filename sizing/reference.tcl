# ------------------------------------------------------------------------
# reference.tcl   Output widths of the reference clock buffer
# ------------------------------------------------------------------------

namespace eval reference {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Stage deck runs: load, length, settling and runs at a time
    variable load     0.02
    variable periods  40
    variable settle   {current 0.5e-3 control 0.005}
    variable jobs     3

    # Rows that set the output widths at tt
    variable rows     {rise stage_ref_rise ratio stage_ref_fall}
}

foreach file {sizing/loss.tcl sizing/stage.tcl} {
    source [file join $reference::root $file]
}
namespace eval :: [list source [file join $reference::root benches lib edges.tcl]]

# ------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------

proc reference::buffer {table wn wp} {
    return [study::reference $table $wn $wp]
}

# Bands of the rise and of the fall ratio, from the project's own rows
proc reference::bands {config} {
    variable rows
    set bands {}
    dict for {name row} $rows {
        dict set bands $name [list [corners::limit $config $row min] [corners::limit $config $row max]]
    }
    return $bands
}

# 1 where the rise and the fall ratio are both inside their bands
proc reference::passes {figures bands} {
    foreach {name key} {rise ref_rise_ps ratio ref_fall_ratio} {
        lassign [dict get $bands $name] low high
        set value [dict get $figures $key]
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            return 0
        }
    }
    return 1
}

# The passing try with the least Pin2, from a list of dicts with wn, wp,
# pass and pin2_mw
proc reference::least {tries} {
    set chosen {}
    foreach try $tries {
        if {![dict get $try pass]} continue
        if {$chosen eq "" || [dict get $try pin2_mw] < [dict get $chosen pin2_mw]} {
            set chosen $try
        }
    }
    if {$chosen eq ""} {
        error "no output stage tried holds both edge rows at tt"
    }
    return $chosen
}

# Widths for the middle of both bands, from the try nearest to it. The
# rise scales with the pull-up and the fall with the pull-down.
proc reference::aim {tries bands} {
    lassign [dict get $bands rise] low high
    set rise [expr {0.5 * ($low + $high)}]
    lassign [dict get $bands ratio] low high
    set ratio [expr {0.5 * ($low + $high)}]
    set best {}
    foreach try $tries {
        set miss [expr {abs(log([dict get $try ref_rise_ps] / $rise))
            + abs(log([dict get $try ref_fall_ratio] / $ratio))}]
        if {$best eq "" || $miss < [lindex $best 0]} {
            set best [list $miss $try]
        }
    }
    set try [lindex $best 1]
    return [list [expr {[dict get $try wn] * [dict get $try ref_fall_ratio] / $ratio}] \
        [expr {[dict get $try wp] * [dict get $try ref_rise_ps] / $rise}]]
}

# Three widths of each device around a centre, apart by the step
proc reference::grid {wn wp step} {
    set pairs {}
    foreach k {-1 0 1} {
        foreach j {-1 0 1} {
            lappend pairs [list [expr {$wn * (1 + $k * $step)}] [expr {$wp * (1 + $j * $step)}]]
        }
    }
    return $pairs
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

proc reference::settled {figures} {
    variable load
    variable settle
    expr {abs([dict get $figures il_ma] / 1000.0 - $load) <= [dict get $settle current]
        && abs([dict get $figures ctrl_change]) <= [dict get $settle control]}
}

# Figures of each case. A run that has not settled is run once more
# from the duty where it ended, and one that still has not is an error.
proc reference::run {cases base} {
    variable jobs
    set results [lrepeat [llength $cases] {}]
    set pending [lsearch -all [lrepeat [llength $cases] 1] 1]
    foreach round {first again} {
        set batch [lmap index $pending {lindex $cases $index}]
        if {![llength $batch]} break
        set folders [stage::run_all $batch [file join $base $round] $jobs]
        set next {}
        foreach index $pending folder $folders case $batch {
            set message [stage::failure $folder]
            if {$message ne ""} {
                error $message
            }
            set figures [stage::figures $folder $case]
            lset results $index $figures
            if {![settled $figures]} {
                if {$round eq "again"} {
                    error [format "%s did not settle: %.2f mA, duty control moved %.4f" \
                        $folder [dict get $figures il_ma] [dict get $figures ctrl_change]]
                }
                set control [expr {min(0.95, max(0.05, [dict get $figures ctrl_end]))}]
                lset cases $index [dict replace $case ctrl $control]
                lappend next $index
            }
        }
        set pending $next
    }
    return $results
}

proc reference::case {sizes corner name ctrl} {
    variable load
    variable periods
    return [dict create corner [dict merge $corner [list name $name]] sizes $sizes \
        iload $load vout 0.6 ctrl $ctrl periods $periods]
}

# ------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------

# Every output stage tried at tt, as dicts of the widths, the buffer and
# its figures. Rounds run until one passes, and a last round at half the
# step closes in on the least Pin2 around the best of them.
proc reference::search {sizes corners table bands base} {
    global reference
    set tries {}
    set pairs [list [list [dict get $reference wn] [dict get $reference wp]]]
    set round 0
    while {1} {
        incr round
        set tries [concat $tries [tries $sizes $corners $table $bands $pairs $tries $round \
            [file join $base round$round]]]
        if {[lsearch -exact [lmap try $tries {dict get $try pass}] 1] >= 0 && $round > 1} {
            break
        }
        if {$round >= [dict get $reference rounds]} {
            return $tries
        }
        set pairs [grid {*}[aim $tries $bands] [dict get $reference step]]
    }
    set best [least $tries]
    set pairs [grid [dict get $best wn] [dict get $best wp] [expr {0.5 * [dict get $reference step]}]]
    incr round
    return [concat $tries [tries $sizes $corners $table $bands $pairs $tries $round \
        [file join $base round$round]]]
}

# One round of tries, without the output stages tried before. Widths
# are rounded to whole fingers, so two pairs can give the same stage.
proc reference::tries {sizes corners table bands pairs before round base} {
    set seen [lmap try $before {list [dict get $try wn] [dict get $try wp]}]
    set cases {}
    set buffers {}
    foreach pair $pairs {
        set buffer [buffer $table {*}$pair]
        set widths [list [dict get $buffer wn] [dict get $buffer wp]]
        if {$widths in $seen} continue
        lappend seen $widths
        lappend buffers $buffer
        lappend cases [case [dict replace $sizes ref $buffer] [dict get $corners tt] tt 0.52]
    }
    set result {}
    foreach buffer $buffers figures [run $cases $base] {
        set try [dict merge $figures [dict create round $round buffer $buffer \
            wn [dict get $buffer wn] wp [dict get $buffer wp]]]
        dict set try pass [passes $figures $bands]
        lappend result $try
    }
    return $result
}

# The chosen buffer at every corner. Every stage of its chain must come
# within edges::full of both rails in every measured period.
proc reference::corners {sizes corners base} {
    set shifts {tt 0 ss_cold 0.06 ss_hot 0.06 ff_cold -0.04 ff_hot -0.04}
    set cases {}
    dict for {name corner} $corners {
        if {![dict exists $shifts $name]} {
            error "no starting duty for corner $name"
        }
        lappend cases [case $sizes $corner $name [expr {0.52 + [dict get $shifts $name]}]]
    }
    set results [run $cases $base]
    set rows {}
    foreach name [dict keys $corners] figures $results {
        if {[dict get $figures ref_swing] < $edges::full} {
            error [format "at %s a stage of the reference chain comes only %.1f %% of the way to a rail" \
                $name [expr {100 * [dict get $figures ref_swing]}]]
        }
        lappend rows $name $figures
    }
    return $rows
}

# ------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------

proc reference::report {tries chosen checks sizes_file bands} {
    lassign [dict get $bands rise] rise_low rise_high
    lassign [dict get $bands ratio] ratio_low ratio_high
    set lines [list "Written by sizing/reference.tcl from $sizes_file, do not edit." ""]
    lappend lines "Output stages tried in the stage deck at tt and 20 mA. A stage passes with a" \
        "rise of $rise_low ps to $rise_high ps and a fall of $ratio_low to $ratio_high times LX's," \
        "both from 20 % to 70 % of the supply." ""
    set format "%-5s  %-6s  %-6s  %-6s  %-7s  %7s  %7s  %7s  %6s  %7s  %s"
    lappend lines [format $format round wn wp stages fanout rise_ps fall_ps lx_fall ratio pin2_mw result]
    foreach try $tries {
        set chain [dict get $try buffer chain]
        lappend lines [format "%-5d  %-6g  %-6g  %-6d  %-7s  %7.1f  %7.1f  %7.1f  %6.3f  %7.2f  %s" \
            [dict get $try round] [dict get $try wn] [dict get $try wp] \
            [dict get $chain stages] [dict get $chain fanout] \
            [dict get $try ref_rise_ps] [dict get $try ref_fall_ps] [dict get $try lx_fall_ps] \
            [dict get $try ref_fall_ratio] [dict get $try pin2_mw] \
            [expr {[dict get $try pass] ? "pass" : "fail"}]]
    }
    lappend lines "" [format "Chosen: wn %g um, wp %g um, the least Pin2 among the stages that pass." \
        [dict get $chosen wn] [dict get $chosen wp]] ""
    lappend lines "The chosen stage at every corner, 20 mA. Every stage of the chain must come" \
        "within [format %.0f [expr {100 * (1 - $edges::full)}]] % of both rails in every measured period." ""
    set format "%-8s  %7s  %7s  %7s  %11s"
    lappend lines [format $format corner rise_ps fall_ps pin2_mw least_swing]
    foreach {name figures} $checks {
        lappend lines [format "%-8s  %7.1f  %7.1f  %7.2f  %10.1f%%" $name \
            [dict get $figures ref_rise_ps] [dict get $figures ref_fall_ps] \
            [dict get $figures pin2_mw] [expr {100 * [dict get $figures ref_swing]}]]
    }
    return [join $lines \n]\n
}

# The sizes file in the study's own form, and the candidate it names
proc reference::study_sizes {sizes_file} {
    set channel [open $sizes_file]
    set text [read $channel]
    close $channel
    if {![regexp {\(candidate ([^)]+)\)} $text -> name]} {
        error "$sizes_file names no candidate"
    }
    set sizes $::sizes
    dict set sizes cclk [dict create n [dict get $sizes cclkn] p [dict get $sizes cclkp]]
    set sizes [dict remove $sizes cclkn cclkp]
    return [list $sizes $name $text]
}

# New sizes text from new sizes. Every line but those that the pattern
# matches must come out as it was, so a change of the writer cannot slip
# into the file.
proc reference::replace {sizes_file sizes name old pattern what} {
    set text [study::sizes_text $sizes $name]
    set old_lines [lsearch -all -inline -not -regexp [split $old \n] $pattern]
    set new_lines [lsearch -all -inline -not -regexp [split $text \n] $pattern]
    if {$old_lines ne $new_lines} {
        error "rewriting $sizes_file would change more than its $what"
    }
    return $text
}

# New sizes text with the chosen ref entry
proc reference::rewrite {sizes_file buffer} {
    lassign [study_sizes $sizes_file] sizes name old
    return [replace $sizes_file [dict replace $sizes ref $buffer] $name $old \
        {^\s+ref\s} "ref entry"]
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# reference.tcl SIZES OUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh sizing/reference.tcl SIZES OUT"
        exit 2
    }
    lassign $argv sizes_file out
    if {[catch {
        namespace eval :: [list source $sizes_file]
        set root $reference::root
        set bands [reference::bands [file join $root signoff buck.toml]]
        set corners [corners::load [file join $root signoff buck.limits.toml]]
        set table [gmid::read [file join $root build sizing gmid tt.tcl]]
        set base [file join $root build sizing reference]
        file delete -force $base
        set tries [reference::search $::sizes $corners $table $bands [file join $base search]]
        set chosen [reference::least $tries]
        set sizes [dict replace $::sizes ref [dict get $chosen buffer]]
        set checks [reference::corners $sizes $corners [file join $base corners]]
        set text [reference::rewrite $sizes_file [dict get $chosen buffer]]
        study::write $out [reference::report $tries $chosen $checks $sizes_file $bands]
        study::write $sizes_file $text
        puts -nonewline [reference::report $tries $chosen $checks $sizes_file $bands]
    } message]} {
        puts stderr "reference: $message"
        exit 1
    }
}
