# ------------------------------------------------------------------------
# report.tcl   Tables of the sizing report from the study's runs
# ------------------------------------------------------------------------

namespace eval report {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $report::root sizing loss.tcl]

proc report::number {value format} {
    if {$value eq ""} {
        return "n/a"
    }
    return [format $format $value]
}

# reStructuredText simple table from a header row and data rows
proc report::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# Candidates: row 6 at the high end against the floor at the worst
# corner, turn-ons, and the worst raw efficiency
proc report::candidates {results limits} {
    set rows {}
    set names [dict keys [dict get $results [lindex [dict keys $results] 0]]]
    foreach name $names {
        lassign [study::score $results $name $limits] holds turn_on worst undefined
        set margin 1e9
        set at {}
        dict for {corner result} $results {
            set r [dict get $result $name]
            set value [expr {[dict get $r row6 high off_ps] - [dict get $r floor_ps]}]
            if {$value < $margin} {
                set margin $value
                set at $corner
            }
        }
        lappend rows [list $name [format %.0f $margin] $at $turn_on [format %.1f $worst] $undefined \
            [expr {$holds ? "yes" : "no"}]]
    }
    table {candidate "row 6 margin (ps)" "at" "turn-ons of 15" "worst raw eff (%)" "Pin1 < Pin2" "holds rows 2 and 6"} $rows
}

# Every corner and load of one candidate
proc report::operating {results name} {
    set rows {}
    dict for {corner result} $results {
        set r [dict get $result $name]
        dict for {load figures} [dict get $r load] {
            lappend rows [list $corner [format %.0f [expr {1000 * $load}]] \
                [number [dict get $figures on_pct] %.1f] \
                [number [dict get $figures off_diode_ps] %.0f] \
                [number [expr {[dict exists $r chain_floor_ps] ? [dict get $r chain_floor_ps] : ""}] %.0f] \
                [number [expr {[dict exists $figures margin_ps] ? [dict get $figures margin_ps] : ""}] %.0f] \
                [number [dict get $figures t_on_ps] %.0f] \
                [number [dict get $figures vclk_at_mn_on_mv] %.0f] \
                [number [dict get $figures pin1_mw] %.1f] \
                [number [dict get $figures pin2_mw] %.1f] \
                [number [dict get $figures eff_effective_pct] %.0f] \
                [number [dict get $figures eff_raw_pct] %.1f]]
        }
    }
    table {corner "load (mA)" "on (%)" "off, diode (ps)" "chain pulse (ps)" "margin (ps)" \
        "Mn on at (ps)" "LX at Mn on (mV)" \
        "Pin1 (mW)" "Pin2 (mW)" "eff (%)" "raw eff (%)"} $rows
}

# Row 6 targets: Mp on-time for each end at 20 mA
proc report::targets {results name} {
    set rows {}
    dict for {corner result} $results {
        set r [dict get $result $name]
        lappend rows [list $corner \
            [format %.1f [dict get $r row6 low on_pct]] \
            [format %.1f [dict get $r row6 high on_pct]] \
            [format %.0f [dict get $r row6 high off_ps]] \
            [format %.0f [dict get $r floor_ps]]]
    }
    table {corner "on-time for 0.45 V (%)" "on-time for 0.70 V (%)" "off pulse at 0.70 V (ps)" "least off pulse (ps)"} $rows
}

# Device figures at every corner, from the gm/ID tables
proc report::devices {tables} {
    set rows {}
    foreach file $tables {
        set table [gmid::read $file]
        foreach device {nfet_01v8_lvt/0.15 pfet_01v8_lvt/0.35 pfet_01v8/0.15} {
            lappend rows [list [dict get $table corner] $device \
                [format %.3f [gmid::scalar $table $device vt]] \
                [format %.0f [gmid::scalar $table $device ron_w]] \
                [format %.1f [expr {1e6 * [gmid::scalar $table $device idsat_w]}]] \
                [format %.2f [expr {1e15 * [gmid::scalar $table $device qg_w]}]] \
                [format %.3f [expr {1e15 * [gmid::scalar $table $device cdd_off_w]}]]]
        }
    }
    table {corner device "Vt (V)" "Ron W (ohm um)" "Idsat/W (uA/um)" "Qg/W (fC/um)" "Cdd off/W (fF/um)"} $rows
}

# report.tcl FOLDER EVAL...: one file a table, for the candidate of
# design/sizes.tcl
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2} {
        puts stderr "usage: tclsh sizing/report.tcl FOLDER EVAL..."
        exit 2
    }
    if {[catch {
        set folder [lindex $argv 0]
        set results [study::load_results [lrange $argv 1 end]]
        set limits [file join $report::root signoff buck.limits.toml]
        # The candidate is the one that design/sizes.tcl was written for,
        # which the stage deck confirmed, not the model's first choice.
        set channel [open [file join $report::root design sizes.tcl]]
        set text [read $channel]
        close $channel
        if {![regexp {\(candidate ([^)]+)\)} $text -> name]} {
            error "design/sizes.tcl names no candidate"
        }
        if {![dict exists $results tt $name]} {
            error "candidate $name of design/sizes.tcl is not in the evaluations"
        }
        set banner ".. Written by sizing/report.tcl from the runs of make study, do not edit.\n\n"
        study::write [file join $folder candidates.rst] "$banner[report::candidates $results $limits]\n"
        study::write [file join $folder operating.rst] \
            "${banner}Candidate $name.\n\n[report::operating $results $name]\n"
        study::write [file join $folder targets.rst] \
            "${banner}Candidate $name.\n\n[report::targets $results $name]\n"
        set tables [lmap corner [dict keys $results] {file join $report::root build sizing gmid $corner.tcl}]
        study::write [file join $folder devices.rst] "$banner[report::devices $tables]\n"
    } message]} {
        puts stderr "report: $message"
        exit 1
    }
}
