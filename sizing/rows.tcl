# ------------------------------------------------------------------------
# rows.tcl   Row-by-row choice of the stage in transient runs
# ------------------------------------------------------------------------

namespace eval rows {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Row-3 rows in the order of the ranking
    variable keys {tt 10 20 30}
}

if {![namespace exists ::frontier]} {
    namespace eval :: [list source [file join $rows::root sizing frontier.tcl]]
}

# ------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------

# A run with an error, without a settled integrator or without the
# figure that a row reads is undecided, and an undecided run holds no row.
proc rows::decided {figures names} {
    if {[dict exists $figures error]} {
        return 0
    }
    if {![dict exists $figures settled] || [dict get $figures settled] ne "1"} {
        return 0
    }
    foreach name $names {
        if {![finite $figures $name]} {
            return 0
        }
    }
    return 1
}

proc rows::finite {figures name} {
    if {![dict exists $figures $name]} {
        return 0
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e30}} small]} {
        return 0
    }
    return $small
}

# Row 3: a period without a turn-on reads VIN, so the figure alone
# decides
proc rows::zvs {figures limit} {
    if {![decided $figures vclk_at_mn_on_mv]} {
        return undecided
    }
    expr {[dict get $figures vclk_at_mn_on_mv] <= $limit ? "holds" : "fails"}
}

# Effective efficiency in %, empty where Pin1 does not exceed Pin2 and
# the bench prints none
proc rows::effective {figures} {
    foreach name {pout_mw pin1_mw pin2_mw} {
        if {![finite $figures $name]} {
            return ""
        }
    }
    set spent [expr {[dict get $figures pin1_mw] - [dict get $figures pin2_mw]}]
    if {$spent <= 0} {
        return ""
    }
    return [expr {100.0 * [dict get $figures pout_mw] / $spent}]
}

proc rows::raw {figures} {
    foreach name {pout_mw pin1_mw} {
        if {![finite $figures $name]} {
            return ""
        }
    }
    if {[dict get $figures pin1_mw] <= 0} {
        return ""
    }
    return [expr {100.0 * [dict get $figures pout_mw] / [dict get $figures pin1_mw]}]
}

proc rows::efficient {figures limit} {
    if {![decided $figures {pout_mw pin1_mw pin2_mw}]} {
        return undecided
    }
    set value [effective $figures]
    if {$value eq ""} {
        return undecided
    }
    expr {$value >= $limit ? "holds" : "fails"}
}

# ------------------------------------------------------------------------
# Rows of one candidate
# ------------------------------------------------------------------------

# Cases of each row-3 row: tt at every load, then each load at the other
# corners. A row of the specification passes only at all five corners,
# so a load row holds only where tt holds that load as well.
proc rows::plan {corners loads} {
    set others [lsearch -all -inline -not -exact $corners tt]
    set plan [dict create tt [lmap load $loads {list tt $load}]]
    foreach load $loads {
        dict set plan [format %.0f [expr {1000 * $load}]] [lmap corner $others {list $corner $load}]
    }
    return $plan
}

proc rows::row_cases {plan key} {
    if {$key eq "tt"} {
        return [dict get $plan tt]
    }
    set load [lindex [dict get $plan $key] 0 1]
    return [concat [list [list tt $load]] [dict get $plan $key]]
}

# held, missed, undecided, or open while a case has not run
proc rows::state {record cases check limit} {
    set open 0
    set undecided 0
    foreach case $cases {
        if {![dict exists $record $case]} {
            set open 1
            continue
        }
        switch -- [$check [dict get $record $case] $limit] {
            fails     {return missed}
            undecided {set undecided 1}
        }
    }
    if {$undecided} {
        return undecided
    }
    expr {$open ? "open" : "held"}
}

# Cases of a row that do not hold, as text
proc rows::where {record cases check limit} {
    set result {}
    foreach case $cases {
        if {[dict exists $record $case]} {
            set verdict [$check [dict get $record $case] $limit]
            if {$verdict ne "holds"} {
                lassign $case corner load
                lappend result [format "%s %.0f mA %s" $corner [expr {1000 * $load}] \
                    [expr {$verdict eq "fails" ? "missed" : "undecided"}]]
            }
        }
    }
    return [join $result ", "]
}

# Limits: row3 (mV) and row2 (%). Candidate: row6 (0 or 1).
proc rows::assess {plan candidate record limits} {
    variable keys
    set result [dict create]
    set every {}
    foreach key $keys {
        dict set result $key [state $record [row_cases $plan $key] rows::zvs [dict get $limits row3]]
    }
    dict for {key cases} $plan {
        lappend every {*}$cases
    }
    dict set result row2 [state $record $every rows::efficient [dict get $limits row2]]
    dict set result where_tt [where $record [row_cases $plan tt] rows::zvs [dict get $limits row3]]
    dict set result where_row2 [where $record $every rows::efficient [dict get $limits row2]]
    dict set result row6 [expr {[dict get $candidate row6] ? "held" : "missed"}]
    set worst ""
    dict for {case figures} $record {
        set value [raw $figures]
        if {$value ne "" && ($worst eq "" || $value < $worst)} {
            set worst $value
        }
    }
    dict set result eff_raw $worst
    set complete 1
    foreach case $every {
        if {![dict exists $record $case]} {
            set complete 0
        }
    }
    dict set result complete $complete
    dict set result eligible [expr {[dict get $result row6] eq "held"
        && [dict get $result row2] eq "held" && [dict get $result tt] eq "held"}]
    dict set result dead [expr {[dict get $result row6] ne "held"
        || [dict get $result row2] in {missed undecided} || [dict get $result tt] in {missed undecided}}]
    return $result
}

# Ranking keys: exact, or the best that the open rows can still reach
proc rows::key {assessment {bound 0}} {
    variable keys
    set result [list [dict get $assessment eligible]]
    foreach key $keys {
        set state [dict get $assessment $key]
        lappend result [expr {$state eq "held" || ($bound && $state eq "open")}]
    }
    set worst [dict get $assessment eff_raw]
    if {$bound && ![dict get $assessment complete]} {
        if {$worst eq ""} {
            set worst 1e9
        }
        lset result 0 [expr {![dict get $assessment dead]}]
    }
    lappend result $worst
    return $result
}

# Negative where a is the better key. No efficiency ranks last.
proc rows::compare {a b} {
    foreach x [lrange $a 0 end-1] y [lrange $b 0 end-1] {
        if {$x != $y} {
            return [expr {$x > $y ? -1 : 1}]
        }
    }
    set x [lindex $a end]
    set y [lindex $b end]
    if {$x eq $y} {
        return 0
    }
    if {$x eq ""} {
        return 1
    }
    if {$y eq ""} {
        return -1
    }
    if {$x == $y} {
        return 0
    }
    expr {$x > $y ? -1 : 1}
}

# Names, best first: those meeting rows 2 and 6 and the tt row, then
# the row-3 rows in order, then the worst raw efficiency
proc rows::ranking {assessments {bound 0}} {
    set keyed {}
    dict for {name assessment} $assessments {
        lappend keyed [list $name [key $assessment $bound]]
    }
    set order [lsort -command {apply {{a b} {rows::compare [lindex $a 1] [lindex $b 1]}}} $keyed]
    return [lmap item $order {lindex $item 0}]
}

# What the candidate misses of the conditions, as text
proc rows::misses {assessment} {
    set result {}
    foreach {key label} {row6 "row 6" row2 "row 2" tt "row 3 at tt"} {
        set state [dict get $assessment $key]
        if {$state eq "open"} {
            lappend result "$label not run"
        } elseif {$state ne "held" && [dict exists $assessment where_$key]} {
            lappend result "$label $state ([dict get $assessment where_$key])"
        } elseif {$state ne "held"} {
            lappend result "$label $state"
        }
    }
    return [join $result ", "]
}

# ------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------

# Candidates: name -> {row6 0|1 sizes SIZES}. The runner takes a list of
# {name corner load} and returns {figures... runs}, with the number of
# stage runs it made. Every candidate runs tt at every load first. After
# that only the candidates whose reachable rank equals the best one run
# their next load, so a candidate is set aside while it cannot reach the
# leader and taken up again if the leader later misses a condition. The
# search ends when the best reachable candidate has run every case.
proc rows::search {candidates plan limits runner budget} {
    set records [dict create]
    dict for {name candidate} $candidates {
        dict set records $name [dict create]
    }
    set journal {}
    set used 0
    set stages [dict keys $plan]
    while 1 {
        set assessments [dict create]
        dict for {name record} $records {
            dict set assessments $name [assess $plan [dict get $candidates $name] $record $limits]
        }
        set live [dict filter $assessments script {name assessment} {
            expr {![dict get $assessment dead]}
        }]
        if {[dict size $live] == 0} {
            return [dict create chosen "" records $records journal $journal used $used \
                assessments $assessments reason conditions]
        }
        set order [ranking $live 1]
        set best [lindex $order 0]
        if {[dict get $live $best complete]} {
            return [dict create chosen $best records $records journal $journal used $used \
                assessments $assessments reason ""]
        }

        # Next load of every open candidate that ties the best on the
        # rows and still ranks above every finished one
        set top [lrange [key [dict get $live $best] 1] 0 end-1]
        set batch {}
        foreach name $order {
            set assessment [dict get $live $name]
            if {[dict get $assessment complete]} {
                break
            }
            if {[lrange [key $assessment 1] 0 end-1] ne $top} {
                continue
            }
            set record [dict get $records $name]
            foreach stage $stages {
                set cases [lmap case [dict get $plan $stage] {
                    expr {[dict exists $record $case] ? [continue] : $case}
                }]
                if {[llength $cases]} {
                    foreach case $cases {
                        lappend batch [list $name {*}$case]
                    }
                    break
                }
            }
        }
        if {$used + [llength $batch] > $budget} {
            return [dict create chosen "" records $records journal $journal used $used \
                assessments $assessments reason budget leader $best waiting [llength $batch]]
        }
        set answer [{*}$runner $batch]
        set runs [lindex $answer end]
        set figures [lrange $answer 0 end-1]
        if {[llength $figures] != [llength $batch]} {
            error "the runner returned [llength $figures] results for [llength $batch] runs"
        }
        incr used $runs
        foreach job $batch result $figures {
            lassign $job name corner load
            dict set records $name [list $corner $load] $result
            lappend journal [list $name $corner $load $result]
        }
    }
}

# ------------------------------------------------------------------------
# Stage runs
# ------------------------------------------------------------------------

# Stage deck runs of a batch, with the second pass of the frontier runs
# for those that did not settle
proc rows::stage_runner {candidates corners base jobs clock batch} {
    variable batches
    if {![info exists batches]} {
        set batches 0
    }
    set cases {}
    foreach job $batch {
        lassign $job name corner load
        set values [dict merge [dict get $corners $corner] [dict create name $corner]]
        lappend cases [dict create corner $values sizes [dict get $candidates $name sizes] \
            iload $load vout 0.6 ctrl [frontier::start $corner $load] periods $frontier::periods]
    }
    set folder [file join $base [format batch%02d [incr batches]]]
    set start [clock milliseconds]
    lassign [frontier::run_cases $cases $folder $jobs] results runs
    upvar #0 $clock elapsed
    set elapsed [expr {$elapsed + ([clock milliseconds] - $start) / 1000.0}]
    return [concat $results [list $runs]]
}

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

proc rows::number {value format} {
    if {$value eq "" || ![string is double -strict $value]} {
        return -
    }
    return [format $format $value]
}

proc rows::run_line {name corner load figures} {
    set load_ma [format %.0f [expr {1000 * $load}]]
    if {[dict exists $figures error]} {
        return [format "%-26s %-8s %4s  error: %s" $name $corner $load_ma \
            [lindex [split [dict get $figures error] \n] 0]]
    }
    set settled [expr {[dict exists $figures settled] && [dict get $figures settled] eq "1" ? "yes" : "no"}]
    set values {}
    foreach {key format} {duty_pct %.1f mp_off_ps %.0f vclk_at_mn_on_mv %.0f mn_missed_periods %.0f
            pin1_mw %.2f pin2_mw %.2f} {
        lappend values [number [expr {[dict exists $figures $key] ? [dict get $figures $key] : ""}] $format]
    }
    format "%-26s %-8s %4s %6s %6s %7s %6s %7s %7s %7s %7s %s" $name $corner $load_ma {*}$values \
        [number [effective $figures] %.1f] [number [raw $figures] %.1f] $settled
}

proc rows::report {outcome candidates} {
    variable keys
    set lines {}
    lappend lines [format "%-26s %-8s %4s %6s %6s %7s %6s %7s %7s %7s %7s %s" candidate corner mA \
        duty mp_off lx_on missed pin1 pin2 eff raw settled]
    lappend lines [format "%-26s %-8s %4s %6s %6s %7s %6s %7s %7s %7s %7s" "" "" "" % ps mV "" mW mW % %]
    foreach entry [dict get $outcome journal] {
        lappend lines [run_line {*}$entry]
    }

    lappend lines "" [format "%4s %-26s %-9s %-9s %-9s %-9s %-9s %-6s %7s %5s" \
        rank candidate "tt" "10 mA" "20 mA" "30 mA" "row 2" "row 6" "raw %" runs]
    set assessments [dict get $outcome assessments]
    set rank 0
    foreach name [ranking $assessments] {
        set a [dict get $assessments $name]
        set cells [lmap key [list {*}$keys row2 row6] {dict get $a $key}]
        lappend lines [format "%4d %-26s %-9s %-9s %-9s %-9s %-9s %-6s %7s %5d" [incr rank] $name {*}$cells \
            [number [dict get $a eff_raw] %.1f] [dict size [dict get $outcome records $name]]]
    }
    lappend lines ""
    if {[dict get $outcome chosen] ne ""} {
        set name [dict get $outcome chosen]
        lappend lines "Chosen: $name, which meets rows 2 and 6 and row 3 at tt and holds\
            [held_rows [dict get $assessments $name]]."
    } else {
        lappend lines [failure $outcome]
    }
    if {[string match "* open *" " [join [dict values $assessments]] "]} {
        lappend lines "A row marked open was not run, because its candidate could no longer reach the leader."
    }
    return [join $lines \n]\n
}

proc rows::held_rows {assessment} {
    variable keys
    set held {}
    foreach key [lrange $keys 1 end] {
        if {[dict get $assessment $key] eq "held"} {
            lappend held "$key mA"
        }
    }
    if {![llength $held]} {
        return "no load row at every corner"
    }
    return "the [join $held {, }] row-3 rows at every corner"
}

proc rows::failure {outcome} {
    set assessments [dict get $outcome assessments]
    if {[dict get $outcome reason] eq "budget"} {
        set leader [dict get $outcome leader]
        return "No choice within [dict get $outcome used] stage runs: the leader $leader has open rows\
            and the next [dict get $outcome waiting] runs would pass the budget."
    }
    set best [lindex [ranking $assessments] 0]
    return "No candidate meets rows 2 and 6 and row 3 at tt. The best, $best, has\
        [misses [dict get $assessments $best]]."
}

# ------------------------------------------------------------------------
# Journal
# ------------------------------------------------------------------------

# One record a line: candidate NAME ROW6 SIZES, or run NAME CORNER LOAD
# FIGURES
proc rows::journal_text {outcome candidates} {
    set lines {}
    dict for {name candidate} $candidates {
        lappend lines [list candidate $name [dict get $candidate row6] [dict get $candidate sizes]]
    }
    foreach entry [dict get $outcome journal] {
        lappend lines [list run {*}$entry]
    }
    return [join $lines \n]\n
}

proc rows::read_journal {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set candidates [dict create]
    set runs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$file:$number is not a record of rows.tcl"
        }
        set kind [lindex $line 0]
        if {$kind eq "candidate" && $count == 4 && [lindex $line 2] in {0 1}
                && ![catch {dict size [lindex $line 3]}]} {
            dict set candidates [lindex $line 1] [dict create row6 [lindex $line 2] sizes [lindex $line 3]]
        } elseif {$kind eq "run" && $count == 5 && [dict exists $candidates [lindex $line 1]]
                && [string is double -strict [lindex $line 3]] && ![catch {dict size [lindex $line 4]}]} {
            lappend runs [lrange $line 1 end]
        } else {
            error "$file:$number is not a record of rows.tcl"
        }
    }
    if {![dict size $candidates]} {
        error "$file holds no candidate"
    }
    return [list $candidates $runs]
}

# Runner that answers from a journal, for a report written again
proc rows::replay {runs batch} {
    set result {}
    foreach job $batch {
        set index [lsearch -exact [lmap run $runs {lrange $run 0 2}] $job]
        if {$index < 0} {
            error "the journal has no run of [join $job { }]"
        }
        lappend result [lindex $runs $index 3]
    }
    return [concat $result [llength $batch]]
}

# ------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------

proc rows::limits {file} {
    dict create row3 [corners::limit $file vclk_at_mn_on max] row2 [corners::limit $file eff_effective min]
}

# Designs from the model, crossed with the M1 options
proc rows::candidates {designs all_sizes row6} {
    global m1_options
    set result [dict create]
    foreach design $designs {
        dict for {option m1} $m1_options {
            set sizes [frontier::apply [dict get $all_sizes $design] [dict create m1 $m1]]
            dict set result "$design $option" [dict create row6 [dict get $row6 $design] \
                sizes $sizes design $design]
        }
    }
    return $result
}

# Runs the search and returns {outcome text journal}
proc rows::choose {candidates limits_file base} {
    global row_choice study
    set corners [corners::load $limits_file]
    set plan [plan [dict keys $corners] [dict get $study loads]]
    set limits [limits $limits_file]
    file delete -force $base
    set ::rows::elapsed 0.0
    set runner [list rows::stage_runner $candidates $corners $base [dict get $row_choice jobs] ::rows::elapsed]
    set outcome [search $candidates $plan $limits $runner [dict get $row_choice budget]]
    set text [report $outcome $candidates]
    set used [dict get $outcome used]
    if {$used} {
        append text [format "%d stage runs in %.1f min, %d at a time, about %.0f s of one core a run.\n" \
            $used [expr {$::rows::elapsed / 60}] [dict get $row_choice jobs] \
            [expr {$::rows::elapsed * [dict get $row_choice jobs] / $used}]]
    }
    return [list $outcome $text [journal_text $outcome $candidates]]
}

# rows.tcl report JOURNAL OUT: the report again from a journal
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3 || [lindex $argv 0] ne "report"} {
        puts stderr "usage: tclsh sizing/rows.tcl report JOURNAL OUT"
        exit 2
    }
    if {[catch {
        lassign [rows::read_journal [lindex $argv 1]] candidates runs
        set limits_file [file join $rows::root [dict get $study limits]]
        set corners [corners::load $limits_file]
        set plan [rows::plan [dict keys $corners] [dict get $study loads]]
        set outcome [rows::search $candidates $plan [rows::limits $limits_file] \
            [list rows::replay $runs] [llength $runs]]
        set text "Written by sizing/rows.tcl from [lindex $argv 1], do not edit.\n\n"
        append text [rows::report $outcome $candidates]
        study::write [lindex $argv 2] $text
    } message]} {
        puts stderr "rows: $message"
        exit 1
    }
}
