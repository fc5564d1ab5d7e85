# ------------------------------------------------------------------------
# loss.test   Loss model, sweep choice and sizes writer
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) loss]
file delete -force $work
file mkdir $work
cd $root
source [file join $root sizing loss.tcl]
source [file join $root sizing frontier.tcl]
source [file join $root sizing reference.tcl]

set cases [file join $root tests cases loss]
set limits [file join $root signoff buck.limits.toml]
set tt [gmid::read [file join $root build sizing gmid tt.tcl]]

# The first-cut stage of the plan, with the chosen reference buffer
set base {
    mp    {device pfet_01v8_lvt  w 1600  l 0.35  nf 200  rows 8}
    mn    {device nfet_01v8_lvt  w 400   l 0.15  nf 80   rows 2}
    vpp   {device pfet_01v8_lvt  w 400   l 0.35  nf 50   rows 2}
    vpn   {device nfet_01v8_lvt  w 200   l 0.15  nf 40   rows 1}
    m1    {device pfet_01v8      w 100   l 0.15  nf 20   rows 1}
    m2    {device nfet_01v8_lvt  w 80    l 0.15  nf 16   rows 1}
    chain {stages 6 fanout 2.45 first_wn 1 ratio 2.5}
    ref   {wn 450 wp 2032 chain {stages 8 fanout 2.19 first_wn 0.84 ratio 4.5}}
    cclk  {n {device nfet_01v8_lvt w 2400 l 0.15 nf 480 rows 12}
           p {device pfet_01v8 w 2400 l 0.15 nf 480 rows 20}}
    cf    {device pfet_01v8 w 17875 l 4 nf 3575 rows 143}
}

# A copy of the base sizes with one value changed
proc changed {args} {
    set sizes $::base
    dict set sizes {*}$args
    return $sizes
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100 * $tolerance}] % of $expected"
}

# ------------------------------------------------------------------------
# Devices and lumped values
# ------------------------------------------------------------------------

test loss-1.1 {a missing device fails} -body {
    loss::stage $tt [dict remove $base m2]
} -returnCodes error -result {sizes have no m2}

test loss-1.2 {a width of zero fails} -body {
    loss::stage $tt [changed mn w 0]
} -returnCodes error -match glob -result {width of mn is not positive*}

test loss-1.3 {a device that the tables do not hold fails} -body {
    loss::stage $tt [changed m1 l 0.2]
} -returnCodes error -match glob -result {*unknown device 'pfet_01v8/0.2'*}

# Rp is the on-resistance per um over the width, and the VDD charge
# holds Mp's gate charge
test loss-1.4 {Rp and Mp's gate charge against the table} -body {
    set lumped [loss::stage $tt $base]
    set ron [gmid::scalar $tt pfet_01v8_lvt/0.35 ron_w]
    set qg [gmid::scalar $tt pfet_01v8_lvt/0.35 qg_w]
    list [near [dict get $lumped rp] [expr {$ron / 1600}] 1e-9] \
        [near [dict get $lumped qgate_mp] [expr {$qg * 1600}] 1e-9] \
        [expr {[dict get $lumped qvdd] > [dict get $lumped qgate_mp]}]
} -result {ok ok 1}

# Cclk alone is 5 pF, so the clock node is a little above it
test loss-1.5 {LX capacitance is Cclk, the pad and the drains} -body {
    set clx [dict get [loss::stage $tt $base] clx]
    list [expr {$clx > 5.22e-12}] [expr {$clx < 6.5e-12}]
} -result {1 1}

test loss-1.6 {a chain with an odd number of stages fails} -body {
    loss::chain_widths {stages 5 fanout 2 first_wn 1 ratio 3}
} -returnCodes error -result {chain needs an even number of stages, not 5}

test loss-1.7 {a chain without a fanout fails} -body {
    loss::chain_widths {stages 4 first_wn 1 ratio 3}
} -returnCodes error -result {chain has no fanout}

test loss-1.8 {chain widths grow by the fanout} -body {
    lmap value [loss::chain_widths {stages 4 fanout 2 first_wn 1 ratio 3}] {format %g $value}
} -result {1 3 2 6 4 12 8 24}

# ------------------------------------------------------------------------
# Conduction
# ------------------------------------------------------------------------

test loss-2.1 {below the first VDS of the grid the current is linear} -body {
    set at_grid [loss::conduct $tt nfet_01v8_lvt/0.15 1 1.0 0.05]
    set half [loss::conduct $tt nfet_01v8_lvt/0.15 1 1.0 0.025]
    near $half [expr {$at_grid / 2}] 1e-9
} -result ok

test loss-2.2 {reverse or zero bias carries nothing} -body {
    list [loss::conduct $tt nfet_01v8_lvt/0.15 1 -0.2 0.5] \
        [loss::conduct $tt nfet_01v8_lvt/0.15 1 0.8 -0.1]
} -result {0.0 0.0}

test loss-2.3 {a gate voltage just past the grid fails} -body {
    loss::conduct $tt pfet_01v8/0.15 1 1.801 0.5
} -returnCodes error -match glob -result {*outside the grid*}

test loss-2.4 {the grid's last gate voltage is read} -body {
    expr {[loss::conduct $tt pfet_01v8/0.15 1 1.8 0.5] > 0}
} -result 1

# ------------------------------------------------------------------------
# Period and operating point
# ------------------------------------------------------------------------

# With Vn low, Mn's channel still conducts a little once LX is below its
# source, so LX settles above the junction's drop
test loss-3.1 {in the diode mode Mn never turns on and LX stays above the junction drop} -body {
    set lumped [loss::stage $tt $base]
    set result [loss::period $tt $lumped 0.6 0.03 300e-12 diode]
    set lx_min [dict get $result lx_min]
    list [dict get $result t_on] [expr {$lx_min >= -[loss::diode $tt] && $lx_min < -0.1}]
} -result {{} 1}

test loss-3.2 {a wide M1 turns Mn on inside a long off-time} -body {
    set sizes [changed m1 w 400]
    set lumped [loss::stage $tt $sizes]
    set result [loss::period $tt $lumped 0.6 0.02 500e-12 zvs]
    expr {[dict get $result t_on] ne "" && [dict get $result t_on] < 500e-12}
} -result 1

test loss-3.3 {a load out of reach fails} -body {
    loss::operating_point $tt [loss::stage $tt $base] 0.6 1.0 diode
} -returnCodes error -match glob -result {the load of 1.0 A is out of reach*}

test loss-3.4 {the operating point carries the load} -body {
    set point [loss::operating_point $tt [loss::stage $tt $base] 0.6 0.02 diode]
    near [dict get $point mean_current] 0.02 1e-3
} -result ok

# The on-time grows with the load and with Vout, whichever is asked first
test loss-3.5 {on-time rises with the load, both orders} -body {
    set lumped [loss::stage $tt $base]
    set result {}
    foreach loads {{0.01 0.03} {0.03 0.01}} {
        set on {}
        foreach load $loads {
            dict set on $load [dict get [loss::operating_point $tt $lumped 0.6 $load diode] on_fraction]
        }
        lappend result [expr {[dict get $on 0.03] > [dict get $on 0.01]}]
    }
    set result
} -result {1 1}

# Hand figure: with the least reference buffer, Pin2 is the clock load
# alone, Cclk V^2 f = 5 pF 1.44 V^2 1 GHz = 7.20 mW, plus the 7 % of
# crossover current that the model adds
test loss-3.6 {reference power against Cclk V^2 f} -body {
    set least [changed ref {wn 0.42 wp 0.42 chain {stages 2 fanout 1 first_wn 0.42 ratio 1}}]
    near [loss::reference_power $tt $least] [expr {1.07 * 7.2e-3}] 0.03
} -result ok

test loss-3.7 {the reference needs its sizes} -body {
    loss::reference_power $tt [dict remove $base ref]
} -returnCodes error -result {sizes have no ref}

# ------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------

# Two candidates at one corner, with the figures that the choice reads
proc result {floor off missed efficiency {raw 40}} {
    set load {}
    foreach value $efficiency {
        dict set load [llength $load] [dict create eff_effective_pct $value \
            eff_raw_pct $raw missed $missed]
    }
    dict create floor_ps $floor row6 [dict create high [dict create off_ps $off]] load $load
}

test loss-4.1 {an off pulse just below the floor fails row 6} -body {
    list [lindex [study::score [dict create tt [dict create a [result 280 279 0 {60 60}]]] a $limits] 0] \
        [lindex [study::score [dict create tt [dict create a [result 280 281 0 {60 60}]]] a $limits] 0]
} -result {0 1}

test loss-4.2 {an efficiency just below the limit fails row 2} -body {
    list [lindex [study::score [dict create tt [dict create a [result 200 300 0 {49.9 60}]]] a $limits] 0] \
        [lindex [study::score [dict create tt [dict create a [result 200 300 0 {50.1 60}]]] a $limits] 0]
} -result {0 1}

test loss-4.3 {equal raw efficiency goes to the candidate with more turn-ons, both orders} -body {
    set a [result 200 300 0 {60 60}]
    set b [result 200 300 1 {90 90}]
    list [study::shortlist [dict create tt [dict create a $a b $b]] $limits 2] \
        [study::shortlist [dict create tt [dict create b $b a $a]] $limits 2]
} -result {{a b} {a b}}

test loss-4.4 {the better worst raw efficiency is listed first, whatever the turn-ons, both orders} -body {
    set a [result 200 300 0 {60 70} 38]
    set b [result 200 300 1 {65 66} 41]
    list [study::shortlist [dict create tt [dict create a $a b $b]] $limits 1] \
        [study::shortlist [dict create tt [dict create b $b a $a]] $limits 1]
} -result {b b}

test loss-4.5 {a candidate 1 ps short of row 6 is left off the shortlist} -body {
    set a [result 280 279 0 {60 60}]
    set b [result 280 280 1 {60 60}]
    list [study::shortlist [dict create tt [dict create a $a b $b]] $limits 2] \
        [study::shortlist [dict create tt [dict create a $a]] $limits 2]
} -result {b {}}

# Row 2 comes from the stage runs, which carry the reference buffer
test loss-4.7 {a model efficiency below row 2 keeps the candidate on the shortlist} -body {
    study::shortlist [dict create tt [dict create a [result 200 300 0 {40 40}]]] $limits 4
} -result a

test loss-4.8 {a candidate that holds row 2 in the model is listed first, both orders} -body {
    set a [result 200 300 1 {60 60} 30]
    set b [result 200 300 0 {49.9 60} 40]
    list [study::shortlist [dict create tt [dict create a $a b $b]] $limits 2] \
        [study::shortlist [dict create tt [dict create b $b a $a]] $limits 2]
} -result {{a b} {a b}}

test loss-4.6 {an undefined efficiency is counted apart and does not fail row 2} -body {
    set score [study::score [dict create tt [dict create a [result 200 300 0 {{} 60}]]] a $limits]
    list [lindex $score 0] [lindex $score 3]
} -result {1 1}

# ------------------------------------------------------------------------
# Sizes and command line
# ------------------------------------------------------------------------

# 1601 um is 201 fingers of 8 um, which need 9 rows of at most 25 and
# are rounded up to 9 rows of 23
test loss-5.1 {a width is rounded up to whole fingers in equal rows} -body {
    list [study::device pfet_01v8_lvt 1601 0.35] [study::device pfet_01v8_lvt 1600 0.35]
} -result {{device pfet_01v8_lvt w 1656 l 0.35 nf 207 rows 9} {device pfet_01v8_lvt w 1600 l 0.35 nf 200 rows 8}}

test loss-5.2 {a device without fingering fails} -body {
    study::device nfet_03v3_nvt 10 0.5
} -returnCodes error -result {no fingering for nfet_03v3_nvt}

test loss-5.3 {the written sizes read back through the size proc} -body {
    set file [file join $::work sizes.tcl]
    study::write $file [study::sizes_text [dict replace $base ref [reference::buffer $tt 190 1900]] test]
    set interp [interp create]
    $interp eval [list source $file]
    set result [list [$interp eval {size mp w}] [$interp eval {size m1 device}] \
        [$interp eval {size chain stages}]]
    interp delete $interp
    set result
} -result {1600 pfet_01v8 6}

test loss-5.4 {an evaluation of the wrong corner fails} -body {
    study::main [list evaluate ss_cold [file join $root build sizing gmid tt.tcl] \
        [file join $root build sizing gmid tt.tcl] [file join $::work none.tcl]]
} -returnCodes error -match glob -result {*holds corner tt, not ss_cold}

test loss-5.5 {a garbled evaluation file fails the choice} -body {
    study::main [list choose [file join $cases garbled.tcl] \
        -typical [file join $root build sizing gmid tt.tcl] -sizes [file join $::work sizes.tcl] \
        -report [file join $::work rows.txt]]
} -returnCodes error -match glob -result {*is not an evaluation of loss.tcl}

test loss-5.9 {a choice without its report fails} -body {
    study::main [list choose [file join $cases garbled.tcl] \
        -typical [file join $root build sizing gmid tt.tcl] -sizes [file join $::work sizes.tcl]]
} -returnCodes error -match glob -result {usage: loss.tcl choose*}

test loss-5.10 {candidates carry the fanout, and a larger fanout takes fewer stages} -body {
    set all [study::candidates $tt]
    set two [dict get $all light/2400/f2.0 chain]
    set three [dict get $all light/2400/f3.0 chain]
    list [dict size $all] [expr {[dict get $three stages] < [dict get $two stages]}] \
        [expr {[dict get $two fanout] <= 2.0}] [expr {[dict get $three fanout] <= 3.0}] \
        [expr {[dict get $all light/2400/f3.0 ref] eq [dict get $all light/2400/f2.0 ref]}]
} -result {20 1 1 1 1}

test loss-5.6 {a missing table fails} -body {
    study::main [list evaluate tt [file join $::work none.tcl] [file join $::work none.tcl] \
        [file join $::work out.tcl]]
} -returnCodes error -match glob -result {*none.tcl*}

test loss-5.7 {a limit row that the file lacks fails} -body {
    corners::limit $limits no_such_row min
} -returnCodes error -result "corners: $limits has 0 spec rows named no_such_row"

test loss-5.8 {a bound that the row lacks fails} -body {
    corners::limit $limits ripple min
} -returnCodes error -result "corners: spec row ripple of $limits has no min"

# ------------------------------------------------------------------------
# Reference buffer
# ------------------------------------------------------------------------

set bands {rise {54 60} ratio {0.95 1.05}}

test loss-7.1 {a rise or fall ratio just past either end of its band fails} -body {
    lmap pair {{53.9 1.0} {54 1.0} {60 1.0} {60.1 1.0} {57 0.949} {57 0.95} {57 1.05} {57 1.051}} {
        reference::passes [dict create ref_rise_ps [lindex $pair 0] ref_fall_ratio [lindex $pair 1]] $bands
    }
} -result {0 1 1 0 0 1 1 0}

test loss-7.2 {the passing stage with the least Pin2 is taken, in both orders} -body {
    set tries {
        {wn 160 wp 2000 pass 0 pin2_mw 14.0}
        {wn 170 wp 2100 pass 1 pin2_mw 14.7}
        {wn 165 wp 2100 pass 1 pin2_mw 14.6}
    }
    list [dict get [reference::least $tries] wn] [dict get [reference::least [lreverse $tries]] wn]
} -result {165 165}

test loss-7.3 {no passing stage is an error} -body {
    reference::least {{wn 160 wp 2000 pass 0 pin2_mw 14.0}}
} -returnCodes error -result {no output stage tried holds both edge rows at tt}

# The chain drives the output's gates from the chain rule's first stage
# with the least odd number of stages at a fanout of at most 3
test loss-7.4 {the reference chain follows the fanout rule up to the output gate} -body {
    set buffer [reference::buffer $tt 190 1900]
    set chain [dict get $buffer chain]
    set stages [dict get $chain stages]
    set per_n [loss::value $tt {device nfet_01v8_lvt l 0.15} qg_w]
    set per_p [loss::value $tt {device pfet_01v8_lvt l 0.35} qg_w]
    set first [expr {[dict get $chain first_wn] * ($per_n + 3.5 * $per_p)}]
    set load [expr {190 * [loss::value $tt {device nfet_01v8_lvt l 0.15} qg_w]
        + 1900 * [loss::value $tt {device pfet_01v8 l 0.15} qg_w]}]
    set gain [expr {$load / $first}]
    list [dict get $buffer wp] [dict get $buffer nfp] [expr {$stages % 2}] \
        [expr {pow(3.0, $stages - 2) < $gain && $gain <= pow(3.0, $stages)}] \
        [near [expr {pow([dict get $chain fanout], $stages)}] $gain 0.01] \
        [llength [dict get $chain wn]] [llength [dict get $chain nfp]]
} -result {1900 380 1 1 ok 5 5}

test loss-7.5 {output widths are rounded up to whole fingers} -body {
    set buffer [reference::buffer $tt 161 2091]
    list [dict get $buffer wn] [dict get $buffer nfn] [dict get $buffer wp] [dict get $buffer nfp]
} -result {165 33 2095 419}

test loss-7.6 {the search aims at the middle of both bands from the nearest try} -body {
    set tries {
        {wn 190 wp 1900 ref_rise_ps 62.7 ref_fall_ratio 0.9}
        {wn 400 wp 1000 ref_rise_ps 120 ref_fall_ratio 0.5}
    }
    lmap width [reference::aim $tries $bands] {format %.1f $width}
} -result {171.0 2090.0}

# Stage deck of the first-cut stage with a 190/1900 um reference
proc reference_deck {{buffer {}}} {
    if {$buffer eq ""} {
        set buffer [reference::buffer $::tt 190 1900]
    }
    set corner [dict merge [dict get [corners::load $::limits] ss_hot] {name ss_hot}]
    stage::deck [dict create corner $corner sizes [dict replace $::base ref $buffer] \
        iload 0.02 vout 0.6 ctrl 0.5]
}

test loss-7.7 {the deck draws the reference chain, a pfet_01v8 pull-up and both clock loads} -body {
    set text [reference_deck]
    list [llength [regexp -all -inline -line {^xrn[0-9] } $text]] \
        [regexp -line {^xrp rout rin vref vref sky130_fd_pr__pfet_01v8 l=0.15 w=5.0000 nf=1 .* m=380$} $text] \
        [regexp -line {^xrn5 rin r4 vss vss } $text] \
        [regexp -line {^xrcclkp vref rout vref vref sky130_fd_pr__pfet_01v8 .* m=480$} $text] \
        [regexp -line {^xcclkp vdd lx vdd vdd sky130_fd_pr__pfet_01v8 .* m=480$} $text] \
        [regexp -line {^c\S* lx } $text]
} -result {5 1 1 1 1 0}

test loss-7.8 {the deck loads signoff's models for the corner's process and res/cap} -body {
    set text [reference_deck]
    list [regexp -line {^\.include \S+/combined/continuous/parameters_fet_ss\.spice$} $text] \
        [regexp -line {^\.include \S+/combined/rescap/res_high__cap_high__lin\.spice$} $text] \
        [regexp -line {^\.param MC_MM_SWITCH=0$} $text] [regexp {sky130\.lib\.spice} $text]
} -result {1 1 1 0}

test loss-7.9 {a reference chain with an even number of stages or short lists fails} -body {
    set buffer [reference::buffer $tt 190 1900]
    list [catch {reference_deck [dict replace $buffer chain [dict replace [dict get $buffer chain] stages 4]]} odd] $odd \
        [catch {reference_deck [dict replace $buffer chain [dict replace [dict get $buffer chain] wn {1.26 3.61}]]} short] $short
} -result {1 {ref chain needs an odd number of stages matching its lists, not 4} 1 {ref chain lists are not all 5 long}}

test loss-7.10 {the written finger proc gives the deck's own figures} -body {
    set file [file join $::work finger.tcl]
    study::write $file [study::sizes_text [dict replace $base ref [reference::buffer $tt 190 1900]] test]
    set interp [interp create]
    $interp eval [list source $file]
    set result {}
    foreach key {w ad as pd ps} {
        lappend result [expr {[$interp eval [list finger 2095 419 $key]] eq [stage::finger 2095 419 $key]}]
    }
    interp delete $interp
    set result
} -result {1 1 1 1 1}

# ------------------------------------------------------------------------
# Chain pulses from the chain bench
# ------------------------------------------------------------------------

# Two candidates whose Vp inverters carry 200 ps and 100 ps in the model,
# each with one load whose diode-mode off-time is 300 ps
set evaluated {
    a/1 {floor_ps 200.0 load {0.02 {off_diode_ps 300.0 missed 0}}}
    b/1 {floor_ps 100.0 load {0.02 {off_diode_ps 300.0 missed 0}}}
}

proc pulses {candidate value} {
    return [dict create candidate $candidate corners [dict create tt [dict create least_off_pulse_ps $value]]]
}

test loss-8.1 {the drawn candidate takes the measured pulse, others scale by their floor} -body {
    set r [study::apply_chain $evaluated [pulses a/1 280] tt]
    list [dict get $r a/1 chain_floor_ps] [dict get $r b/1 chain_floor_ps]
} -result {280.0 140.0}

test loss-8.2 {the same with the other candidate drawn} -body {
    set r [study::apply_chain $evaluated [pulses b/1 140] tt]
    list [dict get $r a/1 chain_floor_ps] [dict get $r b/1 chain_floor_ps]
} -result {280.0 140.0}

test loss-8.3 {an off-time 1 ps short of the pulse is swallowed, 1 ps over is not} -body {
    set short [study::apply_chain $evaluated [pulses a/1 301] tt]
    set long [study::apply_chain $evaluated [pulses a/1 299] tt]
    list [dict get $short a/1 load 0.02 swallowed] [dict get $long a/1 load 0.02 swallowed] \
        [dict get $short a/1 load 0.02 margin_ps] [dict get $long a/1 load 0.02 margin_ps]
} -result {1 0 -1.0 1.0}

test loss-8.4 {a swallowed pulse takes the turn-on out of the score} -body {
    set limits [file join $root signoff buck.limits.toml]
    set results [dict create tt [study::apply_chain $evaluated [pulses a/1 301] tt]]
    foreach name {a/1 b/1} {
        dict set results tt $name row6 {high {off_ps 400.0}}
        dict set results tt $name load 0.02 eff_effective_pct 60
        dict set results tt $name load 0.02 eff_raw_pct 40
    }
    list [lindex [study::score $results a/1 $limits] 1] [lindex [study::score $results b/1 $limits] 1]
} -result {0 1}

test loss-8.5 {pulses without a candidate fail} -body {
    study::apply_chain $evaluated {corners {tt {least_off_pulse_ps 280}}} tt
} -returnCodes error -result {chain pulses have no candidate}

test loss-8.6 {pulses of a candidate that is not in the sweep fail} -body {
    study::apply_chain $evaluated [pulses c/1 280] tt
} -returnCodes error -result {chain pulses were measured on c/1, which is not a candidate}

test loss-8.7 {pulses without the corner fail} -body {
    study::apply_chain $evaluated [pulses a/1 280] ss_hot
} -returnCodes error -result {chain pulses have no least_off_pulse_ps at ss_hot}

test loss-8.9 {pulses of a design named without its fanout take the chain rule's fanout} -body {
    set both {
        a/1/f2.0 {floor_ps 200.0 load {0.02 {off_diode_ps 300.0 missed 0}}}
        a/1/f3.0 {floor_ps 160.0 load {0.02 {off_diode_ps 300.0 missed 0}}}
    }
    set r [study::apply_chain $both [pulses a/1 280] tt]
    list [dict get $r a/1/f2.0 chain_floor_ps] [dict get $r a/1/f3.0 chain_floor_ps]
} -result {280.0 224.0}

test loss-8.8 {a pulse that is not a positive number fails} -body {
    list [catch {study::apply_chain $evaluated [pulses a/1 0] tt} m1] $m1 \
        [catch {study::apply_chain $evaluated [pulses a/1 2x0] tt} m2] $m2
} -result {1 {least off pulse at tt is not a positive number: '0'} 1 {least off pulse at tt is not a positive number: '2x0'}}

# ------------------------------------------------------------------------
# PWM entries of the sizes file
# ------------------------------------------------------------------------

namespace eval :: [list source [file join $root sizing pwm.tcl]]

# A copy of the committed sizes file, with one edit applied
proc sizes_copy {name {from ""} {to ""}} {
    set channel [open [file join $::root design sizes.tcl]]
    set text [read $channel]
    close $channel
    if {$from ne ""} {
        set text [string map [list $from $to] $text]
    }
    set file [file join $::work $name.tcl]
    study::write $file $text
    return $file
}

test loss-9.1 {the committed sizes file is the writer's output for sizing/inputs.tcl} -body {
    set file [sizes_copy committed]
    namespace eval :: [list source $file]
    set channel [open $file]
    set old [read $channel]
    close $channel
    expr {[pwm_sizes::rewrite $file] eq $old}
} -result 1

test loss-9.2 {a PWM entry that differs from the inputs is written over} -body {
    set file [sizes_copy pwm_edit "pwm_bcap       \{device cap_mim_m3_1   w 1.25" \
        "pwm_bcap       \{device cap_mim_m3_1   w 9.99"]
    namespace eval :: [list source $file]
    set text [pwm_sizes::rewrite $file]
    list [string match "*w 9.99*" [exec cat $file]] [string match "*w 9.99*" $text]
} -result {1 0}

# The writer lays out every line alike, so a line outside the PWM entries
# in another layout is one that a rewrite would change.
test loss-9.3 {a line outside the PWM entries that would change fails} -body {
    set file [sizes_copy mp_edit "mp    \{device pfet_01v8_lvt  w 2000   l" "mp    \{device pfet_01v8_lvt w 2000 l"]
    namespace eval :: [list source $file]
    pwm_sizes::rewrite $file
} -returnCodes error -match glob -result {rewriting * would change more than its PWM entries}

test loss-9.4 {a sizes file that names no candidate fails} -body {
    set file [sizes_copy nameless "(candidate " "(design "]
    namespace eval :: [list source $file]
    pwm_sizes::rewrite $file
} -returnCodes error -match glob -result {* names no candidate}

cleanupTests
