# ------------------------------------------------------------------------
# cells.test   Capacitor arrays, taper chain and reference buffer
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) cells]
set cases [file join $root tests cases cells]
file delete -force $work
file mkdir $work
cd $root
source [file join $root benches lib datasheet.tcl]
source [file join $root benches lib edges.tcl]
source [file join $root sizing loss.tcl]
namespace eval :: [list source [file join $root design sizes.tcl]]
set table [gmid::read [file join $root build sizing gmid tt.tcl]]
set config signoff/buck.toml

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [format "%g is not within %.0f %% of %g" $value [expr {100 * $tolerance}] $expected]
}

# Figures of one bench at tt, through signoff sim on the schematic
proc simulate {bench} {
    set file [file join $::work $bench.txt]
    exec signoff sim $::config $bench --schematic --corner tt > $file 2>@1
    return [datasheet::read_sim $file $bench]
}

# ------------------------------------------------------------------------
# Schematics against design/sizes.tcl
# ------------------------------------------------------------------------

# Transistors inside the cell's own .subckt
proc devices {cell} {
    set channel [open [file join $::root build netlist $cell.spice]]
    set text [read $channel]
    close $channel
    if {![regexp "\n\\.subckt $cell (.*?)\n\\.ends" $text -> body]} {
        error "no .subckt $cell in the netlist"
    }
    return [regexp -all -line {^XM} $body]
}

test cells-1.1 {the taper chain has an inverter for every stage of the sizes} -body {
    expr {[devices taper_chain] == 2 * [size chain stages]}
} -result 1

test cells-1.2 {the reference buffer has its chain and an output inverter} -body {
    expr {[devices ref_clock] == 2 * [dict get [size ref chain] stages] + 2}
} -result 1

# The model's body resistors are not scaled by nf, so a wide device must
# be drawn as fingers with m, each with its share of the junctions.
proc wide_instances {cell} {
    set channel [open [file join $::root build netlist $cell.spice]]
    set text [read $channel]
    close $channel
    set wrong {}
    foreach line [split $text \n] {
        if {![string match "XM*" $line]} continue
        if {![regexp {nf=1 } $line] || ![regexp { ad=[0-9.]+ as=[0-9.]+ pd=[0-9.]+ ps=[0-9.]+ m=[0-9]+} $line]} {
            lappend wrong [lindex $line 0]
        }
    }
    return $wrong
}

test cells-1.3 {every transistor of the schematics is a finger with junctions and m} -body {
    set wrong {}
    foreach cell {switch_core cclk_array cf_array taper_chain ref_clock buck_stage} {
        foreach name [wide_instances $cell] {
            lappend wrong $cell/$name
        }
    }
    set wrong
} -result {}

# ------------------------------------------------------------------------
# Capacitance bench against the hand figures
# ------------------------------------------------------------------------

# The hand figures take the channel at Cox above threshold and the
# overlaps, so they sit within about 15 % of the bench.
set caps [simulate caps]

test cells-2.1 {Cclk charge is within 15 % of the hand figure} -body {
    near [datasheet::figure $caps tt cclk_charge_pc] [datasheet::cclk_hand $sizes $table 1.2] 0.15
} -result ok

test cells-2.2 {Cf at 0.6 V is within 15 % of the hand figure} -body {
    near [datasheet::figure $caps tt cf_pf] [datasheet::cf_hand $sizes] 0.15
} -result ok

test cells-2.3 {a hand figure of half the width is outside the tolerance} -body {
    set half [dict replace $sizes cf [dict replace [dict get $sizes cf] w [expr {[size cf w] / 2.0}]]]
    near [datasheet::figure $caps tt cf_pf] [datasheet::cf_hand $half] 0.15
} -match glob -result {* is not within 15 % of *}

test cells-2.4 {an array device without oxide figures fails} -body {
    set other [dict replace $sizes cf [dict replace [dict get $sizes cf] device pfet_01v8_lvt]]
    datasheet::cf_hand $other
} -returnCodes error -result {no oxide figures for pfet_01v8_lvt}

# ------------------------------------------------------------------------
# Reading signoff sim
# ------------------------------------------------------------------------

test cells-3.1 {figures are read by bench and place} -body {
    set runs [datasheet::read_sim [file join $cases sim_good.txt] chain]
    list [dict keys $runs] [datasheet::figure $runs ss_cold least_off_pulse_ps]
} -result {{tt ss_cold} 320}

test cells-3.2 {a failed run is an error, never a short table} -body {
    datasheet::read_sim [file join $cases sim_failed.txt] chain
} -returnCodes error -match glob -result {*ss_hot: 'the post of bench chain exited with 1*' is not a figure}

test cells-3.3 {a garbled figure is an error} -body {
    datasheet::read_sim [file join $cases sim_garbled.txt] chain
} -returnCodes error -match glob -result {*'chain_rise_ps=6o4.8' is not a figure}

test cells-3.4 {a file without the bench is an error} -body {
    datasheet::read_sim [file join $cases sim_good.txt] ref
} -returnCodes error -match glob -result {*no figures of bench ref}

test cells-3.5 {a missing file is an error} -body {
    datasheet::read_sim [file join $cases no_such.txt] chain
} -returnCodes error -match glob -result {*no such file}

test cells-3.6 {a missing figure is an error} -body {
    datasheet::figure [datasheet::read_sim [file join $cases sim_good.txt] chain] ff_hot chain_rise_ps
} -returnCodes error -result {no chain_rise_ps at ff_hot}

# ------------------------------------------------------------------------
# Chain bench against single pulses
# ------------------------------------------------------------------------

# A second deck gives the chain three lone low pulses, the bench's least,
# 10 ps less and the bench's widest of 690 ps, and times the last one's
# edges with ngspice's own measures. Only the first pulse may take Vp to 90 % of VDD. The deck
# takes its models and cells from the bench's own run at tt.
set chain [simulate chain]
set least [datasheet::figure $chain tt least_off_pulse_ps]
set bench_run [file join $root build signoff buck.sim.chain spec chain tt]

proc second_deck {least} {
    set channel [open [file join $::bench_run run.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set end [lsearch -exact $lines ".include cells.spice"]
    if {$end < 0} {
        error "the bench's run deck includes no cells.spice"
    }
    set short [expr {$least - 10}]
    set text [concat [lrange $lines 0 $end] [list \
        "vvdd vdd 0 {vdd}" "vvss vss 0 0" \
        [format "vin in 0 pwl(0 1.2 1.47n 1.2 1.53n 0 %gp 0 %gp 1.2 4.47n 1.2 4.53n 0 %gp 0 %gp 1.2 7.47n 1.2 7.53n 0 8.16n 0 8.22n 1.2 11n 1.2)" \
            [expr {1470 + $least}] [expr {1530 + $least}] [expr {4470 + $short}] [expr {4530 + $short}]] \
        "xchain vdd vss in vdr taper_chain" \
        "xcore vdd vdd vss vss vdr vdd switch_core" \
        ".control" "set num_threads=1" "tran 1p 11n" \
        "meas tran peak_long max v(xcore.vp) from=1.4n to=4.4n" \
        "meas tran peak_short max v(xcore.vp) from=4.4n to=7.4n" \
        "meas tran fall_delay trig v(in) val=0.6 td=7n fall=1 targ v(vdr) val=0.6 td=7n fall=1" \
        "meas tran rise_delay trig v(in) val=0.6 td=7n rise=1 targ v(vdr) val=0.6 td=7n rise=1" \
        "meas tran vp_rise trig v(xcore.vp) val=0.12 td=7n rise=1 targ v(xcore.vp) val=1.08 td=7n rise=1" \
        ".endc" ".end"]]
    return [join $text \n]\n
}

proc second_run {least} {
    set folder [file join $::work second]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] \
        [file join $folder .spiceinit]
    file copy -force [file join $::bench_run cells.spice] $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [second_deck $least]
    close $channel
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    set result [dict create]
    foreach name {peak_long peak_short fall_delay rise_delay vp_rise} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} {
            error "second run printed no $name"
        }
        dict set result $name $value
    }
    return $result
}
set second [second_run $least]

test cells-4.1 {the least off pulse takes Vp to the rail on its own} -body {
    expr {[dict get $second peak_long] >= 0.9 * 1.2}
} -result 1

test cells-4.2 {10 ps less does not} -body {
    expr {[dict get $second peak_short] < 0.9 * 1.2}
} -result 1

test cells-4.3 {the fall delay matches ngspice's measure within 2 ps} -body {
    expr {abs([datasheet::figure $chain tt chain_fall_ps] - 1e12 * [dict get $second fall_delay]) <= 2}
} -result 1

test cells-4.4 {the rise delay matches ngspice's measure within 2 ps} -body {
    expr {abs([datasheet::figure $chain tt chain_rise_ps] - 1e12 * [dict get $second rise_delay]) <= 2}
} -result 1

test cells-4.5 {the Vp rise matches ngspice's measure within 2 ps} -body {
    expr {abs([datasheet::figure $chain tt vp_rise_ps] - 1e12 * [dict get $second vp_rise]) <= 2}
} -result 1

# ------------------------------------------------------------------------
# Reference buffer against the sizing study
# ------------------------------------------------------------------------

# The study's Pin2 counts Cclk as 5 pF and the gates and drains from the
# device tables.
set ref [simulate ref]

test cells-5.1 {Pin2 is within 20 % of the sizing study} -body {
    near [datasheet::figure $ref tt pin2_mw] [expr {1e3 * [loss::reference_power $table $sizes]}] 0.2
} -result ok

# The rise band is the stage row's, from 20 % to 70 % of VDD, and the
# bench itself fails when a stage of the chain does not swing
test cells-5.2 {the output rise lies in the stage_ref_rise band at tt} -body {
    set rise [datasheet::figure $ref tt ref_rise_ps]
    expr {$rise >= [corners::limit $config stage_ref_rise min] && $rise <= [corners::limit $config stage_ref_rise max]}
} -result 1

test cells-5.3 {every stage of the chain comes within 10 % of both rails at tt} -body {
    expr {[datasheet::figure $ref tt ref_swing] >= $edges::full}
} -result 1

cleanupTests
