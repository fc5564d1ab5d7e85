# ------------------------------------------------------------------------
# rows.test   Row-by-row choice and the attempts report
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) rows]
file delete -force $work
file mkdir $work
cd $root
source [file join $root sizing loss.tcl]
source [file join $root sizing rows.tcl]

set cases [file join $root tests cases rows]
set limits {row3 150 row2 50}
set plan [rows::plan {tt ss_cold ss_hot ff_cold ff_hot} {0.01 0.02 0.03}]

# One settled run: LX at Mn on in mV, effective and raw efficiency in %
proc run {{vclk -50} {effective 60} {raw 40}} {
    set pout 12.0
    set pin1 [expr {100 * $pout / $raw}]
    dict create duty_pct 50 mp_off_ps 300 vclk_at_mn_on_mv $vclk mn_missed_periods 0 \
        pout_mw $pout pin1_mw $pin1 pin2_mw [expr {$pin1 - 100 * $pout / $effective}] settled 1
}

# Fifteen holding runs, with changes as {corner load} figures
proc record {{changes {}}} {
    set result [dict create]
    dict for {key cases} $::plan {
        foreach case $cases {
            dict set result $case [run]
        }
    }
    dict for {case figures} $changes {
        dict set result $case $figures
    }
    return $result
}

proc assessed {changes} {
    rows::assess $::plan {row6 1} [record $changes] $::limits
}

# Ranking of two candidates, given in both orders
proc both {a b} {
    set first [rows::ranking [dict create a [assessed $a] b [assessed $b]]]
    set second [rows::ranking [dict create b [assessed $b] a [assessed $a]]]
    list [lindex $first 0] [lindex $second 0]
}

# Runner over canned records: name -> {case figures}, where a case that
# a record lacks holds
proc canned {records batch} {
    set result {}
    foreach job $batch {
        lassign $job name corner load
        set case [list $corner $load]
        if {[dict exists $records $name $case]} {
            lappend result [dict get $records $name $case]
        } else {
            lappend result [run]
        }
    }
    return [concat $result [llength $batch]]
}

proc candidates {names} {
    set result [dict create]
    foreach name $names {
        dict set result $name {row6 1 sizes {}}
    }
    return $result
}

proc search {names records {budget 250}} {
    rows::search [candidates $names] $::plan $::limits [list canned $records] $budget
}

# ------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------

test rows-1.1 {row 3 just past 150 mV fails and at 150 mV holds} -body {
    list [rows::zvs [run 150.1] 150] [rows::zvs [run 150.0] 150] [rows::zvs [run -400] 150]
} -result {fails holds holds}

test rows-1.2 {a period without a turn-on reads VIN and fails} -body {
    rows::zvs [dict replace [run 1200] mn_missed_periods 3] 150
} -result fails

test rows-1.3 {an error, an unsettled run or a missing figure is undecided} -body {
    list [rows::zvs {error "ngspice: timestep too small"} 150] \
        [rows::zvs [dict replace [run] settled 0] 150] \
        [rows::zvs [dict remove [run] settled] 150] \
        [rows::zvs [dict remove [run] vclk_at_mn_on_mv] 150] \
        [rows::zvs [dict replace [run] vclk_at_mn_on_mv nan] 150]
} -result {undecided undecided undecided undecided undecided}

test rows-1.4 {row 2 just below 50 % fails and at 50 % holds} -body {
    list [rows::efficient [run -50 49.99] 50] [rows::efficient [run -50 50.0] 50] \
        [rows::efficient [run -50 50.01] 50]
} -result {fails holds holds}

test rows-1.5 {row 2 without a figure is undecided} -body {
    list [rows::efficient [dict replace [run] pin2_mw 30.0] 50] \
        [rows::efficient [dict replace [run] pin2_mw 31.0] 50] \
        [rows::efficient [dict remove [run] pin2_mw] 50] \
        [rows::efficient [dict replace [run] settled 0] 50] \
        [rows::efficient {error "no waveforms"} 50]
} -result {undecided undecided undecided undecided undecided}

test rows-1.6 {raw efficiency is Pout over Pin1} -body {
    list [format %.1f [rows::raw [run -50 60 41]]] [rows::raw {pout_mw 12}]
} -result {41.0 {}}

# ------------------------------------------------------------------------
# Rows and ranking
# ------------------------------------------------------------------------

test rows-2.1 {the rows of fifteen holding runs} -body {
    set a [assessed {}]
    list {*}[lmap key {tt 10 20 30 row2 row6 complete eligible} {dict get $a $key}]
} -result {held held held held held held 1 1}

# Each load row holds tt at its own load as well
test rows-2.2 {a miss at tt and 20 mA takes the tt row and the 20 mA row} -body {
    set a [assessed [dict create {tt 0.02} [run 151]]]
    lmap key {tt 10 20 30 eligible} {dict get $a $key}
} -result {missed held missed held 0}

test rows-2.3 {an undecided run holds no row} -body {
    set a [assessed [dict create {ss_hot 0.01} [dict replace [run] settled 0]]]
    lmap key {tt 10 20 30 row2 eligible} {dict get $a $key}
} -result {held undecided held held undecided 0}

test rows-2.4 {row 2 just below 50 % at one case fails the condition} -body {
    set a [assessed [dict create {ff_hot 0.03} [run -50 49.9]]]
    lmap key {row2 eligible dead} {dict get $a $key}
} -result {missed 0 1}

test rows-2.5 {the tt row ranks first, both orders} -body {
    both [dict create {ss_hot 0.01} [run 200]] [dict create {tt 0.02} [run 200]]
} -result {a a}

test rows-2.6 {the 10 mA row ranks over the 20 and 30 mA rows, both orders} -body {
    both [dict create {ss_hot 0.02} [run 200] {ss_hot 0.03} [run 200]] \
        [dict create {ss_hot 0.01} [run 200]]
} -result {a a}

test rows-2.7 {the 20 mA row ranks over the 30 mA row, both orders} -body {
    both [dict create {ss_cold 0.03} [run 200]] [dict create {ss_cold 0.02} [run 200]]
} -result {a a}

test rows-2.8 {the 30 mA row decides between equal rows, both orders} -body {
    list [both {} [dict create {ff_cold 0.03} [run 200]]] \
        [both [dict create {ff_cold 0.03} [run 200]] {}]
} -result {{a a} {b b}}

test rows-2.9 {equal rows go to the better worst raw efficiency, both orders} -body {
    list [both [dict create {ss_cold 0.01} [run -50 60 39]] [dict create {ff_hot 0.03} [run -50 60 38]]] \
        [both [dict create {ss_cold 0.01} [run -50 60 38]] [dict create {ff_hot 0.03} [run -50 60 39]]]
} -result {{a a} {b b}}

# One poor case outweighs many good ones
test rows-2.10 {the raw efficiency is the worst over corners and loads} -body {
    set a [dict create {ss_cold 0.01} [run -50 60 30]]
    set b [dict create]
    foreach case [dict get $plan tt] {
        dict set b $case [run -50 60 35]
    }
    both $a $b
} -result {b b}

test rows-2.11 {a candidate that meets the conditions ranks over one that holds more rows} -body {
    both [dict create {ss_hot 0.01} [run 200]] [dict create {ss_hot 0.02} [run -50 49]]
} -result {a a}

test rows-2.12 {row 6 missed in the model fails the condition} -body {
    set a [rows::assess $plan {row6 0} [record] $limits]
    lmap key {row6 eligible dead} {dict get $a $key}
} -result {missed 0 1}

# ------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------

test rows-3.1 {every candidate runs tt, and only those holding it run the other corners} -body {
    set outcome [search {a b c} [dict create b [dict create {tt 0.03} [run 300]]]]
    list [dict get $outcome chosen] [dict size [dict get $outcome records a]] \
        [dict size [dict get $outcome records b]] [dict size [dict get $outcome records c]]
} -result {a 15 3 15}

# a leads on the 10 mA row, c waits, and c is taken up once a misses row 2
test rows-3.2 {a candidate set aside is taken up when the leader misses a condition} -body {
    set records [dict create \
        a [dict create {ff_hot 0.03} [run -50 49.9]] \
        c [dict create {ss_hot 0.01} [run 200]]]
    set outcome [search {a c} $records]
    list [dict get $outcome chosen] [dict size [dict get $outcome records c]] \
        [dict get $outcome assessments c 10]
} -result {c 15 missed}

test rows-3.3 {a candidate that cannot reach the leader is not run further} -body {
    set records [dict create b [dict create {ss_hot 0.01} [run 200]]]
    set outcome [search {a b} $records]
    list [dict get $outcome chosen] [dict size [dict get $outcome records b]] [dict get $outcome used]
} -result {a 7 22}

test rows-3.4 {an undecided run never holds a row, whatever made it so} -body {
    set result {}
    foreach figures [list {error "ngspice: singular matrix"} [dict replace [run] settled 0] \
            [dict remove [run] vclk_at_mn_on_mv]] {
        set outcome [search {a b} [dict create a [dict create {ss_cold 0.01} $figures] \
            b [dict create {ss_hot 0.03} [run 200]]]]
        lappend result [dict get $outcome chosen]
    }
    set result
} -result {b b b}

test rows-3.5 {no candidate meeting the conditions fails and names the best} -body {
    set records [dict create \
        a [dict create {tt 0.03} [run 400]] \
        b [dict create {tt 0.01} [run 200] {ss_hot 0.02} [run -50 45]]]
    set outcome [search {a b} $records]
    list [dict get $outcome chosen] [rows::failure $outcome]
} -result {{} {No candidate meets rows 2 and 6 and row 3 at tt. The best, a, has row 2 not run, row 3 at tt missed (tt 30 mA missed).}}

test rows-3.6 {a choice past the budget fails} -body {
    set outcome [search {a b} {} 20]
    list [dict get $outcome chosen] [dict get $outcome reason] [dict get $outcome used]
} -result {{} budget 14}

test rows-3.7 {a runner that loses a result fails} -body {
    rows::search [candidates a] $plan $limits {apply {{batch} {list 1}}} 250
} -returnCodes error -result {the runner returned 0 results for 3 runs}

test rows-3.8 {the report lists every run and the ranking} -body {
    set outcome [search {a b} [dict create b [dict create {tt 0.01} [run 200]]]]
    set text [rows::report $outcome [candidates {a b}]]
    list [llength [regexp -all -inline -line {^[ab]\s+\S+\s+\d+ } $text]] \
        [regexp {1 a\s+held\s+held\s+held\s+held\s+held\s+held} $text] \
        [regexp {2 b\s+missed\s+missed\s+open} $text] [regexp {Chosen: a,} $text]
} -result {18 1 1 1}

# ------------------------------------------------------------------------
# Journal
# ------------------------------------------------------------------------

test rows-4.1 {a report from the journal makes the same choice} -body {
    set records [dict create b [dict create {ss_cold 0.02} [run 200]]]
    set outcome [search {a b} $records]
    set file [file join $work journal.tcl]
    study::write $file [rows::journal_text $outcome [candidates {a b}]]
    lassign [rows::read_journal $file] read runs
    set again [rows::search $read $plan $limits [list rows::replay $runs] [llength $runs]]
    list [dict get $again chosen] [expr {[dict get $again records] eq [dict get $outcome records]}]
} -result {a 1}

test rows-4.2 {a garbled journal fails} -body {
    rows::read_journal [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl:4 is not a record of rows.tcl}

test rows-4.3 {a journal run of an unknown candidate fails} -body {
    rows::read_journal [file join $cases stranger.tcl]
} -returnCodes error -match glob -result {*stranger.tcl:3 is not a record of rows.tcl}

test rows-4.4 {a missing journal fails} -body {
    rows::read_journal [file join $work none.tcl]
} -returnCodes error -match glob -result {*none.tcl*}

test rows-4.5 {a replay that lacks a run fails} -body {
    rows::replay {{a tt 0.01 {}}} {{a tt 0.02}}
} -returnCodes error -result {the journal has no run of a tt 0.02}

# ------------------------------------------------------------------------
# Candidates and attempts
# ------------------------------------------------------------------------

set sizes {
    mp    {device pfet_01v8_lvt  w 2400  l 0.35  nf 300  rows 12}
    mn    {device nfet_01v8_lvt  w 400   l 0.15  nf 80   rows 2}
    vpp   {device pfet_01v8_lvt  w 600   l 0.35  nf 75   rows 3}
    vpn   {device nfet_01v8_lvt  w 300   l 0.15  nf 60   rows 2}
    m1    {device pfet_01v8_lvt  w 64    l 0.35  nf 8    rows 1}
    m2    {device nfet_01v8_lvt  w 80    l 0.15  nf 16   rows 1}
}

test rows-5.1 {every design meets every M1 option} -body {
    set result [rows::candidates {d/1 e/2} [dict create d/1 $sizes e/2 $sizes] {d/1 1 e/2 0}]
    list [dict size $result] [dict get $result {d/1 lvt60_l50} sizes m1] [dict get $result {e/2 p40} row6]
} -result {12 {device pfet_01v8_lvt w 64 l 0.5 nf 8 rows 1} 0}

test rows-5.2 {the parallel pull-up splits M1's width over two devices} -body {
    set variant [frontier::variant $sizes [dict get $frontier::attempts m1_parallel]]
    list [dict get $variant m1] [dict get $variant m1b]
} -result {{device pfet_01v8_lvt w 32 l 0.35 nf 4 rows 1} {device pfet_01v8 w 35 l 0.15 nf 7 rows 1}}

test rows-5.3 {a wider Mp with a stronger Vp pull-up} -body {
    set variant [frontier::variant $sizes [dict get $frontier::attempts mp_vpp]]
    list [dict get $variant mp w] [dict get $variant vpp w] [dict get $variant mn w]
} -result {3200 1008 400}

test rows-5.4 {the second pull-up is drawn from Vp to Vn, gated by LX} -body {
    set core [stage::core [frontier::variant $sizes [dict get $frontier::attempts m1_parallel]]]
    list [llength [regexp -all -inline -line {^xm1b vn lx vp vdd sky130_fd_pr__pfet_01v8 .* m=7$} $core]] \
        [llength [regexp -all -inline -line {^xm1b} [stage::core $sizes]]]
} -result {1 0}

test rows-5.5 {the attempts report reads 150 mV as held and 150.1 mV as missed} -body {
    set corners {tt {} ss_cold {} ss_hot {} ff_cold {} ff_hot {}}
    set table {}
    foreach name {a b} vclk {150.0 150.1} {
        dict for {key cases} $plan {
            foreach case $cases {
                lappend table [list $name {*}$case [run [expr {$case eq {ff_hot 0.01} ? $vclk : -50}]]]
            }
        }
    }
    lappend table [list c tt 0.01 {error "no waveforms"}]
    set text [frontier::report $table $corners {0.01 0.02 0.03} $limits]
    list [regexp {\na\s+held\s+held\s+held\s+held\s+held\s+15 of 15} $text] \
        [regexp {\nb\s+held\s+missed\s+held\s+held\s+held\s+14 of 15} $text] \
        [regexp {c\s+tt\s+10\s+error: no waveforms} $text] \
        [regexp {\nc\s+undecided\s+undecided\s+open\s+open\s+undecided\s+0 of 1} $text]
} -result {1 1 1 1}

cleanupTests
