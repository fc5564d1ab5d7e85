# ------------------------------------------------------------------------
# recovery.test   Hold check of the recovery bench on synthetic waveforms
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) recovery]
set include [file join $root benches lib recovery_hold.inc]
file delete -force $work
file mkdir $work

# A deck with Vn and LX as piecewise-linear sources (time in ns, volts),
# the include, and the log of its run
proc run {name vn lx {probes {}}} {
    set points {}
    foreach {time value} $vn {
        lappend points ${time}n $value
    }
    set lx_points {}
    foreach {time value} $lx {
        lappend lx_points ${time}n $value
    }
    if {$probes eq ""} {
        set probes "let probe_hold_vn = v(vn)\nlet probe_hold_lx = v(lx)"
    }
    set deck [file join $::work $name.sp]
    set channel [open $deck w]
    puts $channel "* $name"
    puts $channel "vvn vn 0 pwl([join $points { }])"
    puts $channel "vlx lx 0 pwl([join $lx_points { }])"
    puts $channel ".control"
    puts $channel "tran 1p 6n"
    puts $channel $probes
    puts $channel "let hold_end = 3e-9"
    puts $channel ".include $::include"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [file join $::work $name.log]
    catch {exec ngspice -b $deck > $log 2>@1}
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc value {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value]} {
        error "no $name in the log"
    }
    format %.1f $value
}

proc voided {text} {
    regexp -nocase -line {^.*error.*$} $text
}

# ------------------------------------------------------------------------
# Hold
# ------------------------------------------------------------------------

test recovery-1.1 {a Vn held at 0.29 V passes with its peak and LX's least value} -body {
    set text [run inside {0 0 1 0.29 2 0 6 0} {0 1 1 -0.4 2 1 6 1}]
    list [voided $text] [value $text hold_vn_max_mv] [value $text hold_lx_min_mv]
} -result {0 290.0 -400.0}

test recovery-1.2 {a Vn of 0.31 V during the hold voids the run} -body {
    voided [run past {0 0 1 0.31 2 0 6 0} {0 1 6 1}]
} -result 1

test recovery-1.3 {a Vn that rises after the hold does not count} -body {
    set text [run after {0 0 3.2 0 3.4 1.2 6 1.2} {0 1 6 1}]
    list [voided $text] [value $text hold_vn_max_mv]
} -result {0 0.0}

test recovery-1.4 {the peak is found at the start and at the end of the hold} -body {
    set early [run early {0 0.31 0.2 0 6 0} {0 1 6 1}]
    set late [run late {0 0 2.8 0 2.95 0.31 3.1 0 6 0} {0 1 6 1}]
    list [voided $early] [voided $late]
} -result {1 1}

test recovery-1.5 {a missing probe voids the run} -body {
    voided [run no_probe {0 0 6 0} {0 1 6 1} "let probe_hold_lx = v(lx)"]
} -result 1

# The deck lets the switch hold Vn from t = 0 by setting the stored Vn to
# 0 V, which only works while that parameter is a key of the converter's
# stored state and names the node that the switch holds.
test recovery-2.1 {the stored Vn that the deck clears is Vn's key in the converter state} -body {
    namespace eval :: [list source [file join $root benches lib pwm_state.tcl]]
    set channel [open [file join $root benches recovery.sp]]
    set deck [read $channel]
    close $channel
    regexp -line {^alterparam (\S+) = 0$} $deck -> key
    regexp -line {^shold (\S+) vss } $deck -> node
    set nodes [pwm_state::nodes converter]
    list [dict exists $nodes $key] [expr {"xdut.[dict get $nodes $key]" eq $node}]
} -result {1 1}

cleanupTests
