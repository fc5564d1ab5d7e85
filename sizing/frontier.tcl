# ------------------------------------------------------------------------
# frontier.tcl   Transient runs of M1 at the bounding cases
# ------------------------------------------------------------------------

namespace eval frontier {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Bounding cases. Mn turns on earliest at the fast corners and 10 mA,
    # and the off-time is shortest at the slow corners and 30 mA. The slow
    # corners are also run at 10 mA, where their off-time is longest.
    variable cases {
        ff_hot   0.01
        ff_cold  0.01
        tt       0.02
        ss_hot   0.01
        ss_hot   0.03
        ss_cold  0.01
        ss_cold  0.03
    }

    # Attempts that keep the topology: the device of M1, its length, and
    # the load on Vn through the width of Mn
    variable attempts {
        1 {
            p40        {m1 {device pfet_01v8      w 40   l 0.15}}
            p80        {m1 {device pfet_01v8      w 80   l 0.15}}
            lvt40      {m1 {device pfet_01v8_lvt  w 40   l 0.35}}
            lvt100     {m1 {device pfet_01v8_lvt  w 100  l 0.35}}
        }
        2 {
            p80_l25    {m1 {device pfet_01v8      w 80   l 0.25}}
            p160_l35   {m1 {device pfet_01v8      w 160  l 0.35}}
            lvt100_l50 {m1 {device pfet_01v8_lvt  w 100  l 0.5}}
        }
        3 {
            mn250      {mn {device nfet_01v8_lvt  w 250  l 0.15}}
            mn600      {mn {device nfet_01v8_lvt  w 600  l 0.15}}
        }
    }

    # A run has settled when the mean inductor current is within this of
    # the load and the duty control moved less than this over the
    # measured periods
    variable settle {current 0.5e-3 control 0.005}
    variable periods 50
    variable jobs 6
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

# Runs every attempt at every case. A run that has not settled is run
# once more from the duty where it ended.
proc frontier::run {sizes corners base} {
    variable cases
    variable attempts
    variable periods
    variable jobs
    set rows {}
    set runs {}
    dict for {attempt variants} $attempts {
        dict for {name changes} $variants {
            # The reference buffer only adds Pin2, which these runs do
            # not need
            set variant [dict remove [apply $sizes $changes] ref]
            foreach {corner load} $cases {
                set values [dict merge [dict get $corners $corner] [dict create name $corner]]
                set case [dict create corner $values sizes $variant iload $load vout 0.6 \
                    ctrl [start $corner $load] periods $periods]
                lappend rows [list $attempt $name $corner $load]
                lappend runs $case
            }
        }
    }
    set results [pass $runs [file join $base first] $jobs]

    # Second pass for the runs that did not settle
    set again {}
    set index {}
    foreach case $runs result $results i [lsearch -all $runs *] {
        if {[dict exists $result error] || [settled $result [dict get $case iload]]} continue
        set control [expr {min(0.95, max(0.05, [dict get $result ctrl_end]))}]
        lappend again [dict replace $case ctrl $control]
        lappend index $i
    }
    if {[llength $again]} {
        foreach i $index result [pass $again [file join $base second] $jobs] {
            lset results $i $result
        }
    }
    set table {}
    foreach row $rows case $runs result $results {
        if {![dict exists $result error]} {
            dict set result settled [settled $result [dict get $case iload]]
        }
        lappend table [list {*}$row $result]
    }
    return $table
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

proc frontier::report {table limit} {
    set lines {}
    lappend lines [format "%-7s %-11s %-8s %5s %8s %8s %8s %6s %8s %8s %s" \
        attempt variant corner load duty_pct mp_off vclk_mv missed pin1_mw il_ma settled]
    foreach row $table {
        lassign $row attempt name corner load result
        if {[dict exists $result error]} {
            lappend lines [format "%-7s %-11s %-8s %5.0f  error: %s" $attempt $name $corner \
                [expr {1000 * $load}] [lindex [split [dict get $result error] \n] 0]]
            continue
        }
        lappend lines [format "%-7s %-11s %-8s %5.0f %8.1f %8.0f %8.0f %6d %8.2f %8.2f %s" \
            $attempt $name $corner [expr {1000 * $load}] [dict get $result duty_pct] \
            [dict get $result mp_off_ps] [dict get $result vclk_at_mn_on_mv] \
            [dict get $result mn_missed_periods] [dict get $result pin1_mw] \
            [dict get $result il_ma] [expr {[dict get $result settled] ? "yes" : "no"}]]
    }

    # Row 3 at each end, and the cases that hold it, for each variant
    lappend lines ""
    lappend lines [format "%-11s %-30s %-30s %s" variant "fast corners, 10 mA" "slow corners, 30 mA" "cases held"]
    set summary [dict create]
    foreach row $table {
        lassign $row attempt name corner load result
        if {[dict exists $result error] || ![dict get $result settled]} {
            set verdict undecided
        } elseif {[dict get $result vclk_at_mn_on_mv] <= $limit} {
            set verdict holds
        } else {
            set verdict fails
        }
        if {![dict exists $summary $name]} {
            dict set summary $name [dict create fast {} slow {} held 0 cases 0]
        }
        dict with summary $name {
            incr cases
            if {$verdict eq "holds"} {
                incr held
            }
            if {[string match ff* $corner] && $load == 0.01} {
                lappend fast "$corner $verdict"
            }
            if {[string match ss* $corner] && $load == 0.03} {
                lappend slow "$corner $verdict"
            }
        }
    }
    dict for {name entry} $summary {
        lappend lines [format "%-11s %-30s %-30s %d of %d" $name [join [dict get $entry fast] ", "] \
            [join [dict get $entry slow] ", "] [dict get $entry held] [dict get $entry cases]]
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# frontier.tcl SIZES OUT: every attempt from the sizes file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh sizing/frontier.tcl SIZES OUT"
        exit 2
    }
    lassign $argv sizes_file out
    if {[catch {
        namespace eval :: [list source $sizes_file]
        set limits [file join $frontier::root signoff buck.limits.toml]
        set corners [corners::load $limits]
        set base [file join $frontier::root build sizing frontier]
        file delete -force $base
        set table [frontier::run $::sizes $corners $base]
        set text "Written by sizing/frontier.tcl (make study) from $sizes_file, do not edit.\n\n"
        append text [frontier::report $table [corners::limit $limits vclk_at_mn_on max]]
        study::write $out $text
        puts -nonewline $text
    } message]} {
        puts stderr "frontier: $message"
        exit 1
    }
}
