# ------------------------------------------------------------------------
# frontier.tcl   Attempts on the chosen stage at every case
# ------------------------------------------------------------------------

namespace eval frontier {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Attempts that the study does not choose among, as changes to the
    # chosen sizes. M1 is tried at two lengths and as a pfet_01v8 and a
    # pfet_01v8_lvt in parallel, half the chosen width each. Mn sets the
    # load on Vn. The last attempt widens Mp by a third and its Vp
    # pull-up by two thirds with the chain kept.
    variable attempts {
        m1_l45      {m1 {l 0.45}}
        m1_l70      {m1 {l 0.7}}
        m1_parallel {m1 {device pfet_01v8_lvt l 0.35 share 0.5} m1b {device pfet_01v8 l 0.15 share 0.5}}
        mn250       {mn {w 250}}
        mn600       {mn {w 600}}
        mp_vpp      {mp {scale 1.333} vpp {scale 1.667}}
    }

    # A run has settled when the mean inductor current is within this of
    # the load and the duty control moved less than this over the
    # measured periods
    variable settle {current 0.5e-3 control 0.005}
    variable periods 50
    variable jobs 3
}

foreach file {sizing/corners.tcl sizing/table.tcl sizing/stage.tcl sizing/loss.tcl} {
    source [file join $frontier::root $file]
}

# Finger counts and rows follow the width, as the sizing writes them
proc frontier::apply {sizes changes} {
    dict for {name size} $changes {
        set device [study::device [dict get $size device] [dict get $size w] [dict get $size l]]
        dict set sizes $name $device
    }
    return $sizes
}

# One attempt on the chosen sizes. A change holds the keys it moves:
# device, w, l, scale (of the width) or share (of M1's width).
proc frontier::variant {sizes changes} {
    set full {}
    dict for {name change} $changes {
        set from [expr {[dict exists $sizes $name] ? $name : "m1"}]
        set size [dict merge [dict get $sizes $from] $change]
        if {[dict exists $change scale]} {
            dict set size w [expr {[dict get $sizes $from w] * [dict get $change scale]}]
        }
        if {[dict exists $change share]} {
            dict set size w [expr {[dict get $sizes m1 w] * [dict get $change share]}]
        }
        dict set full $name [dict filter $size key device w l]
    }
    return [apply $sizes $full]
}

# Starting duty of the PWM pulse from the load, corner and the previous
# run where there is one
proc frontier::start {corner load} {
    set shift [dict get {tt 0 ss_cold 0.06 ss_hot 0.06 ff_cold -0.04 ff_hot -0.04} $corner]
    return [expr {0.52 + ($load - 0.02) * 4 + $shift}]
}

proc frontier::settled {figures load} {
    variable settle
    expr {abs([dict get $figures il_ma] / 1000.0 - $load) <= [dict get $settle current]
        && abs([dict get $figures ctrl_change]) <= [dict get $settle control]}
}

# Runs the cases and returns their figures, each with its settled flag,
# and the number of stage runs. A run that has not settled is run once
# more from the duty where it ended.
proc frontier::run_cases {runs base jobs} {
    set results [pass $runs [file join $base first] $jobs]
    set count [llength $runs]

    set again {}
    set index {}
    set i 0
    foreach case $runs result $results {
        if {![dict exists $result error] && ![settled $result [dict get $case iload]]} {
            set control [expr {min(0.95, max(0.05, [dict get $result ctrl_end]))}]
            lappend again [dict replace $case ctrl $control]
            lappend index $i
        }
        incr i
    }
    if {[llength $again]} {
        foreach i $index result [pass $again [file join $base second] $jobs] {
            lset results $i $result
        }
        incr count [llength $again]
    }
    set final {}
    foreach case $runs result $results {
        if {![dict exists $result error]} {
            dict set result settled [settled $result [dict get $case iload]]
        }
        lappend final $result
    }
    return [list $final $count]
}

# Every attempt at every corner and load
proc frontier::run {sizes corners loads base} {
    variable attempts
    variable periods
    variable jobs
    set rows {}
    set runs {}
    dict for {name changes} $attempts {
        set variant [variant $sizes $changes]
        dict for {corner values} $corners {
            foreach load $loads {
                set case [dict create corner [dict merge $values [dict create name $corner]] \
                    sizes $variant iload $load vout 0.6 ctrl [start $corner $load] periods $periods]
                lappend rows [list $name $corner $load]
                lappend runs $case
            }
        }
    }
    lassign [run_cases $runs $base $jobs] results count
    set table {}
    foreach row $rows result $results {
        lappend table [list {*}$row $result]
    }
    return [list $table $count]
}

proc frontier::pass {runs base jobs} {
    set folders [stage::run_all $runs $base $jobs]
    set results {}
    foreach folder $folders case $runs {
        set message [stage::failure $folder]
        if {$message ne ""} {
            lappend results [dict create error $message]
            continue
        }
        if {[catch {stage::figures $folder $case} figures]} {
            lappend results [dict create error $figures]
            continue
        }
        lappend results $figures
    }
    return $results
}

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

# One line a run, then the rows that each attempt holds
proc frontier::report {table corners loads limits} {
    if {![namespace exists ::rows]} {
        namespace eval :: [list source [file join $frontier::root sizing rows.tcl]]
    }
    set lines {}
    lappend lines [format "%-26s %-8s %4s %6s %6s %7s %6s %7s %7s %7s %7s %s" attempt corner mA \
        duty mp_off lx_on missed pin1 pin2 eff raw settled]
    lappend lines [format "%-26s %-8s %4s %6s %6s %7s %6s %7s %7s %7s %7s" "" "" "" % ps mV "" mW mW % %]
    set records [dict create]
    foreach row $table {
        lassign $row name corner load result
        lappend lines [rows::run_line $name $corner $load $result]
        dict set records $name [list $corner $load] $result
    }

    set plan [rows::plan [dict keys $corners] $loads]
    lappend lines "" [format "%-12s %-9s %-9s %-9s %-9s %-9s %12s %7s" \
        attempt tt "10 mA" "20 mA" "30 mA" "row 2" "row 3 cases" "raw %"]
    dict for {name record} $records {
        set a [rows::assess $plan {row6 1} $record $limits]
        set held 0
        dict for {case figures} $record {
            if {[rows::zvs $figures [dict get $limits row3]] eq "holds"} {
                incr held
            }
        }
        lappend lines [format "%-12s %-9s %-9s %-9s %-9s %-9s %12s %7s" $name \
            {*}[lmap key {tt 10 20 30 row2} {dict get $a $key}] "$held of [dict size $record]" \
            [rows::number [dict get $a eff_raw] %.1f]]
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# frontier.tcl SIZES OUT ?FOLDER?: every attempt on the sizes file, with
# the runs under FOLDER
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2 || $argc > 3} {
        puts stderr "usage: tclsh sizing/frontier.tcl SIZES OUT ?FOLDER?"
        exit 2
    }
    lassign $argv sizes_file out base
    if {[catch {
        namespace eval :: [list source $sizes_file]
        set limits_file [file join $frontier::root signoff buck.limits.toml]
        set corners [corners::load $limits_file]
        set loads [dict get $::study loads]
        if {$base eq ""} {
            set base [file join $frontier::root build sizing frontier]
        }
        file delete -force $base
        set start [clock milliseconds]
        lassign [frontier::run $::sizes $corners $loads $base] table count
        set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
        if {![namespace exists ::rows]} {
            source [file join $frontier::root sizing rows.tcl]
        }
        set text "Written by sizing/frontier.tcl from $sizes_file, do not edit.\n\n"
        append text [frontier::report $table $corners $loads [rows::limits $limits_file]]
        append text [format "\n%d stage runs in %.1f min, %d at a time.\n" $count $minutes $frontier::jobs]
        study::write $out $text
        puts -nonewline $text
    } message]} {
        puts stderr "frontier: $message"
        exit 1
    }
}
