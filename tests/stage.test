# ------------------------------------------------------------------------
# stage.test   Stage decks of the sizing study and the model at one point
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) stage]
file delete -force $work
file mkdir $work
cd $root
source [file join $root sizing loss.tcl]
source [file join $root sizing stage.tcl]
namespace eval :: [list source [file join $root design sizes.tcl]]

set corners [corners::load [file join $root signoff buck.limits.toml]]
set typical [dict merge [dict get $corners tt] {name tt}]
set case [dict create corner $typical sizes $sizes iload 0.02 vout 0.6 ctrl 0.5]

# A copy of the case with one value changed
proc changed {args} {
    set copy $::case
    dict set copy {*}$args
    return $copy
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100 * $tolerance}] % of $expected"
}

# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

# Two fingers of 5 um share one drain and have two sources, so the
# device's 1.45 um2 of drain and 2.9 um2 of source split over m = 2.
test stage-1.1 {each finger carries its share of the junctions of the whole device} -body {
    stage::device mn lx vn pgnd vss nfet_01v8_lvt 0.15 10 2
} -result {xmn lx vn pgnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5.0000 nf=1 ad=0.7250 as=1.4500 pd=5.2900 ps=10.5800 m=2}

test stage-1.2 {a device the deck does not know fails} -body {
    stage::device m1 vn lx vp vdd nfet_03v3_nvt 0.5 10 2
} -returnCodes error -result {unknown device nfet_03v3_nvt for m1}

test stage-1.3 {a case without a load fails} -body {
    stage::deck [dict remove $case iload]
} -returnCodes error -result {case has no iload}

test stage-1.4 {a starting duty just past the clamp fails} -body {
    list [catch {stage::deck [changed ctrl 0.981]}] [catch {stage::deck [changed ctrl 0.979]}]
} -result {1 0}

test stage-1.5 {a chain with an odd number of stages fails} -body {
    stage::deck [changed sizes chain stages 5]
} -returnCodes error -result {chain needs an even number of stages, not 5}

test stage-1.6 {an unknown drive fails} -body {
    stage::deck [changed drive pulse]
} -returnCodes error -result {unknown drive pulse}

test stage-1.7 {a kit folder without sky130A fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::work nokit]
    set status [catch {stage::deck $case} message]
    set ::env(PDK_ROOT) $saved
    list $status [string match "no combined models of sky130A under *nokit" $message]
} -result {1 1}

test stage-1.8 {the deck holds the stage, the reference and the inductor} -body {
    set text [stage::deck $case]
    list [regexp -line {^xmp lx vp vin vin } $text] [regexp -line {^xrp rout rin vref vref } $text] \
        [regexp -line {^xl lx lxl vss filter_inductor$} $text] [regexp {\.include ".*filter_inductor.spice"} $text]
} -result {1 1 1 1}

# ------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------

proc fake_run {name log waves} {
    set folder [file join $::work $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    if {$waves} {
        close [open [file join $folder wave.txt] w]
    }
    return $folder
}

test stage-2.1 {an error line in the log fails the run} -body {
    stage::check_log [fake_run error "Circuit: x\nError: unknown subckt: xq1\n" 1]
} -returnCodes error -match glob -result {*ngspice: Error: unknown subckt: xq1}

test stage-2.2 {an aborted transient fails the run} -body {
    stage::check_log [fake_run aborted "doAnalyses: TRAN:  Timestep too small\n" 1]
} -returnCodes error -match glob -result {*Timestep too small*}

test stage-2.3 {a run without waveforms fails} -body {
    stage::check_log [fake_run empty "Circuit: x\n" 0]
} -returnCodes error -match glob -result {*wrote no waveforms}

test stage-2.4 {a clean log passes} -body {
    stage::check_log [fake_run clean "Circuit: x\nNo. of Data Rows : 100\n" 1]
} -result {}

# ------------------------------------------------------------------------
# Model against the transient run
# ------------------------------------------------------------------------

# One transient run of the chosen stage at tt and 20 mA, and the loss
# model at the same point. The bounds catch a factor of 2, a swapped sign
# of the Mn turn-on reading and a lost supply.
set transient {}
set model {}
proc point {} {
    if {$::transient ne ""} return
    set folder [lindex [stage::run_all [list [changed periods 40]] [file join $::work point] 1] 0]
    set message [stage::failure $folder]
    if {$message ne ""} {
        error $message
    }
    set ::transient [stage::figures $folder $::case]
    set ::model [loss::figures [gmid::read [file join $::root build sizing gmid tt.tcl]] $::sizes 0.6 0.02]
    foreach {name model transient} {
        "Mp off-time (ps)"       off_ps            mp_off_ps
        "Pin1 (mW)"              pin1_mw           pin1_mw
        "Pin2 (mW)"              pin2_mw           pin2_mw
        "LX at Mn turn-on (mV)"  vclk_at_mn_on_mv  vclk_at_mn_on_mv
    } {
        puts [format "%-24s model %8.1f  transient %8.1f" $name \
            [dict get $::model $model] [dict get $::transient $transient]]
    }
}

test stage-3.1 {the transient run settles at the load} -body {
    point
    list [expr {abs([dict get $transient il_ma] - 20) < 0.5}] [expr {abs([dict get $transient ctrl_change]) < 0.005}]
} -result {1 1}

test stage-3.2 {Mp off-time, model against transient} -body {
    point
    near [dict get $model off_ps] [dict get $transient mp_off_ps] 0.25
} -result ok

test stage-3.3 {Pin1, model against transient} -body {
    point
    near [dict get $model pin1_mw] [dict get $transient pin1_mw] 0.15
} -result ok

test stage-3.4 {Pin2, model against transient} -body {
    point
    near [dict get $model pin2_mw] [dict get $transient pin2_mw] 0.15
} -result ok

test stage-3.5 {LX at Mn turn-on, model against transient, within 100 mV} -body {
    point
    set difference [expr {[dict get $model vclk_at_mn_on_mv] - [dict get $transient vclk_at_mn_on_mv]}]
    expr {abs($difference) <= 100 ? "ok" : "model [dict get $model vclk_at_mn_on_mv] mV, transient [dict get $transient vclk_at_mn_on_mv] mV"}
} -result ok

cleanupTests
