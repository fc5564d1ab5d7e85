# ------------------------------------------------------------------------
# measure.test   Waveform figures on synthetic and simulated runs
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) measure]
set cases [file join $root tests cases measure]
set script [file join $root benches lib measure.tcl]
file delete -force $work
file mkdir $work
source $script

# ------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------

# Times are whole picoseconds and the period is 1 ns. A signal is a list
# of one-period shapes, each a list of {ps value} corners from 0 to 1000,
# and period j takes shape j modulo their number.
set period 1e-9
set period_ps 1000

proc pwl {shapes t} {
    set j [expr {$t / $::period_ps}]
    set local [expr {$t - $j * $::period_ps}]
    set shape [lindex $shapes [expr {$j % [llength $shapes]}]]
    set last_t {}
    foreach {corner value} [concat {*}$shape] {
        if {$local == $corner} {
            return $value
        }
        if {$last_t ne "" && $local < $corner} {
            return [expr {$last_v + double($local - $last_t) / ($corner - $last_t) * ($value - $last_v)}]
        }
        set last_t $corner
        set last_v $value
    }
    return $last_v
}

proc constant {value t} {
    return $value
}

# Irregular steps through the run, with every corner of every shape added
# in every period, so the interpolated waveform is exact.
proc grid {end steps corners} {
    set times {}
    set t 0
    set i 0
    while {$t < $end} {
        lappend times $t
        incr t [lindex $steps [expr {$i % [llength $steps]}]]
        incr i
    }
    lappend times $end
    for {set start 0} {$start <= $end} {incr start $::period_ps} {
        foreach corner $corners {
            if {$start + $corner <= $end} {
                lappend times [expr {$start + $corner}]
            }
        }
    }
    return [lsort -integer -unique $times]
}

# Writes the signals as wrdata would and reads them back. Signals are
# name, command prefix pairs, each called with the time in ps.
proc wave {name end signals {steps {7 3 13 5 11}} {corners {}}} {
    foreach {signal command} $signals {
        if {[lindex $command 0] eq "pwl"} {
            foreach shape [lindex $command 1] {
                foreach point $shape {
                    lappend corners [lindex $point 0]
                }
            }
        }
    }
    set file [file join $::work $name.txt]
    set channel [open $file w]
    puts -nonewline $channel [format " %-15s" time]
    foreach {signal command} $signals {
        puts -nonewline $channel [format " %-15s" $signal]
    }
    puts $channel ""
    foreach t [grid $end $steps $corners] {
        puts -nonewline $channel [format " %.9e" [expr {$t * 1e-12}]]
        foreach {signal command} $signals {
            puts -nonewline $channel [format " %.12e" [{*}$command $t]]
        }
        puts $channel ""
    }
    close $channel
    return [measure::read $file]
}

proc round {value {digits 4}} {
    return [format %.${digits}f $value]
}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

test measure-read-1 {a wrdata table reads as columns under their names} -body {
    set data [wave read 2000 [list vout {constant 0.6} pwm {pwl {{{0 0} {500 1.2} {1000 0}}}}]]
    list [dict keys $data] [lindex [dict get $data time] 1] [lindex [dict get $data pwm] 1]
} -result {{time vout pwm} 7e-12 0.0168}

test measure-read-2 {a missing file fails} -body {
    measure::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no_such_file.txt: no such file}

test measure-read-3 {an empty file fails} -body {
    measure::read [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt: empty file}

test measure-read-4 {rows without a header fail} -body {
    measure::read [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*line 1 is not a header of vector names}

test measure-read-5 {a header without rows fails} -body {
    measure::read [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*no data rows under the header}

test measure-read-6 {a garbled number fails} -body {
    measure::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 3: '6.0O100000e-01' is not a number}

test measure-read-7 {a nan from the simulator fails} -body {
    measure::read [file join $cases nan.txt]
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test measure-read-8 {a ragged row fails} -body {
    measure::read [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*line 4 has 2 fields, the header 3}

test measure-read-9 {a time that does not increase fails} -body {
    measure::read [file join $cases time_back.txt]
} -returnCodes error -match glob -result {*line 4: time 2e-12 is not after 2e-12}

test measure-read-10 {a run shorter than the measured periods fails} -body {
    set data [wave short 4999 [list vout {constant 0.6}]]
    measure::vout_v $data $period 5
} -returnCodes error -match glob -result {the run covers 4.999 periods of 1e-09 s, fewer than the 5 measured}

test measure-read-11 {a run of exactly the measured periods is accepted} -body {
    set data [wave exact 5000 [list vout {constant 0.6}]]
    round [measure::vout_v $data $period 5]
} -result 0.6000

# ------------------------------------------------------------------------
# Output rail
# ------------------------------------------------------------------------

# 6 mV of sine on 0.6 V is 2 % peak to peak, with a mean of 0.6 V. The
# peaks at 250 ps and 750 ps are grid points.
test measure-rail-1 {sine ripple of known amplitude} -body {
    set data [wave sine 6000 [list vout {apply {{t} {
        expr {0.6 + 0.006 * sin(2 * acos(-1) * $t / 1000.0)}}}}] {1 2 3} {250 750}]
    list [round [measure::vout_v $data $period 5]] [round [measure::ripple_pct $data $period 5]] \
        [round [measure::drift_mv $data $period 5]]
} -result {0.6000 2.0000 0.0000}

# A rise of 0.5 mV/ns puts the first and last periods' means 4 ns apart,
# so the drift is 2 mV, and a fall reads the same.
test measure-rail-2 {ramp of known slope gives the drift} -body {
    set rise [wave ramp_up 6000 [list vout {apply {{t} {expr {0.6 + 0.5e-3 * $t / 1000.0}}}}]]
    set fall [wave ramp_down 6000 [list vout {apply {{t} {expr {0.6 - 0.5e-3 * $t / 1000.0}}}}]]
    list [round [measure::drift_mv $rise $period 5]] [round [measure::drift_mv $fall $period 5]] \
        [round [measure::vout_v $rise $period 5] 6]
} -result {2.0000 2.0000 0.601750}

test measure-rail-3 {a vout mean of zero leaves the ripple undefined} -body {
    set data [wave zero 6000 [list vout {constant 0.0}]]
    measure::ripple_pct $data $period 5
} -returnCodes error -match glob -result {mean vout is 0.0 V*}

# ------------------------------------------------------------------------
# Duty and Mp off-time
# ------------------------------------------------------------------------

# Edges of 50 ps cross 0.6 V at 125 ps and 525 ps, so the pulse is 400 ps
# high. A run ending at 6300 ps starts every window inside the pulse.
set pulse40 {{0 0} {100 0} {150 1.2} {500 1.2} {550 0} {1000 0}}

test measure-duty-1 {a 40 % pulse with finite edges} -body {
    set data [wave duty [expr {6 * $period_ps}] [list pwm [list pwl [list $pulse40]]]]
    round [measure::duty_pct $data $period 5 1.2] 3
} -result 40.000

test measure-duty-2 {the same pulse with windows that start mid-pulse} -body {
    set data [wave duty_shifted 6300 [list pwm [list pwl [list $pulse40]]]]
    round [measure::duty_pct $data $period 5 1.2] 3
} -result 40.000

test measure-duty-3 {the level is VDD/2, not a fixed 0.6 V} -body {
    set data [wave duty_vdd 6000 [list pwm [list pwl [list $pulse40]]]]
    round [measure::duty_pct $data $period 5 1.0] 3
} -result 40.833

# Vp above 0.6 V for 300 ps and for 250 ps
set vp300 {{0 0} {300 0} {350 1.2} {600 1.2} {650 0} {1000 0}}
set vp250 {{0 0} {300 0} {350 1.2} {550 1.2} {600 0} {1000 0}}

test measure-off-1 {Mp off-time takes the least period, 300 then 250 ps} -body {
    set data [wave off_a 3000 [list vp [list pwl [list $vp300 $vp300 $vp250]]]]
    round [measure::mp_off_ps $data $period 2 1.2] 3
} -result 250.000

test measure-off-2 {Mp off-time takes the least period, 250 then 300 ps} -body {
    set data [wave off_b 3000 [list vp [list pwl [list $vp250 $vp250 $vp300]]]]
    round [measure::mp_off_ps $data $period 2 1.2] 3
} -result 250.000

test measure-off-3 {Mp off-time with windows that cut the pulse} -body {
    set data [wave off_shifted 6450 [list vp [list pwl [list $vp300]]]]
    round [measure::mp_off_ps $data $period 5 1.2] 3
} -result 300.000

test measure-off-4 {the level is VIN/2, not a fixed 0.6 V} -body {
    set data [wave off_vin 6000 [list vp [list pwl [list $vp300]]]]
    round [measure::mp_off_ps $data $period 5 1.0] 3
} -result 308.333

# ------------------------------------------------------------------------
# LX at Mn turn-on
# ------------------------------------------------------------------------

# Vn rises from 0 at 300 ps to its peak at 400 ps while LX sits at -50 mV
proc vn_peak {peak} {
    return [list {0 0} {300 0} [list 400 $peak] {500 0} {1000 0}]
}
set lx_flat {{0 0} {50 1.2} {250 1.2} {350 -0.05} {450 -0.05} {500 0} {1000 0}}

proc turn_on {name count vn_shapes {lx_shapes {}}} {
    if {$lx_shapes eq ""} {
        set lx_shapes [list $::lx_flat]
    }
    set data [wave $name [expr {($count + 1) * $::period_ps}] \
        [list vn [list pwl $vn_shapes] lx [list pwl $lx_shapes]]]
    list [round [measure::vclk_at_mn_on_mv $data $::period $count 1.2] 3] \
        [measure::mn_missed_periods $data $::period $count]
}

test measure-mn-1 {Vn peaking at 0.451 V crosses} -body {
    turn_on peak451 5 [list [vn_peak 0.451]]
} -result {-50.000 0}

test measure-mn-2 {Vn peaking at 0.449 V misses and reads VIN} -body {
    turn_on peak449 5 [list [vn_peak 0.449]]
} -result {1200.000 5}

test measure-mn-3 {Vn reaching exactly 0.45 V counts as a crossing} -body {
    turn_on peak450 5 [list [vn_peak 0.45]]
} -result {-50.000 0}

test measure-mn-4 {one missed period among crossings} -body {
    list [turn_on missed_last 2 [list [vn_peak 0.451] [vn_peak 0.451] [vn_peak 0.449]]] \
         [turn_on missed_first 2 [list [vn_peak 0.451] [vn_peak 0.449] [vn_peak 0.451]]]
} -result {{1200.000 1} {1200.000 1}}

test measure-mn-5 {the missed reading follows VIN} -body {
    set data [wave peak449_vin [expr {3 * $period_ps}] \
        [list vn [list pwl [list [vn_peak 0.449]]] lx [list pwl [list $lx_flat]]]]
    round [measure::vclk_at_mn_on_mv $data $period 2 1.14] 3
} -result 1140.000

# Vn crosses 0.45 V at 350 ps, where LX sits at the shape's level
proc lx_at {level} {
    return [list {0 0} {50 1.2} {250 1.2} [list 350 $level] [list 450 $level] {500 0} {1000 0}]
}
set vn_fast {{0 0} {300 0} {400 0.9} {600 0.9} {650 0} {1000 0}}

test measure-mn-6 {the largest period wins, 100 mV then 50 mV} -body {
    turn_on lx_100_50 2 [list $vn_fast] [list [lx_at 0.1] [lx_at 0.1] [lx_at 0.05]]
} -result {100.000 0}

test measure-mn-7 {the largest period wins, 50 mV then 100 mV} -body {
    turn_on lx_50_100 2 [list $vn_fast] [list [lx_at 0.05] [lx_at 0.05] [lx_at 0.1]]
} -result {100.000 0}

# LX falls from 1.2 V at 300 ps to -0.2 V at 400 ps and recovers to 0 V at
# 450 ps. Vn crossing at 380 ps reads 1.2 - 1.4 * 0.8 = 0.08 V on the
# fall, and at 420 ps reads -0.2 + 0.2 * 20 / 50 = -0.12 V on the recovery.
set lx_dip {{0 0} {50 1.2} {300 1.2} {400 -0.2} {450 0} {1000 0}}
proc vn_at {time} {
    return [list {0 0} [list [expr {$time - 50}] 0] [list [expr {$time + 50}] 0.9] \
        {700 0.9} {750 0} {1000 0}]
}

test measure-mn-8 {Vn crossing before LX reaches its minimum} -body {
    set data [wave early 6000 [list vn [list pwl [list [vn_at 380]]] lx [list pwl [list $lx_dip]]]]
    list [round [measure::vclk_at_mn_on_mv $data $period 5 1.2] 3] \
        [round [measure::lx_min_mv $data $period 5] 3]
} -result {80.000 -200.000}

test measure-mn-9 {Vn crossing after LX reaches its minimum} -body {
    set data [wave late 6000 [list vn [list pwl [list [vn_at 420]]] lx [list pwl [list $lx_dip]]]]
    list [round [measure::vclk_at_mn_on_mv $data $period 5 1.2] 3] \
        [round [measure::lx_min_mv $data $period 5] 3]
} -result {-120.000 -200.000}

test measure-mn-10 {LX minimum takes the lowest period in either order} -body {
    set shallow {{0 0} {50 1.2} {300 1.2} {400 -0.1} {450 0} {1000 0}}
    set first [wave dip_a 3000 [list lx [list pwl [list $lx_dip $lx_dip $shallow]]]]
    set second [wave dip_b 3000 [list lx [list pwl [list $shallow $shallow $lx_dip]]]]
    list [round [measure::lx_min_mv $first $period 2] 3] [round [measure::lx_min_mv $second $period 2] 3]
} -result {-200.000 -200.000}

# Vn crosses at 350 ps with LX at -50 mV, dips, and crosses again at
# 550 ps with LX back at 0 V. The later, higher reading is kept, which
# does not depend on where the windows start.
test measure-mn-11 {a second crossing in the period that reads higher} -body {
    set vn {{0 0} {300 0} {400 0.9} {450 0.3} {650 0.6} {800 0.6} {850 0} {1000 0}}
    set lx {{0 0} {50 1.2} {250 1.2} {350 -0.05} {450 -0.05} {500 0} {1000 0}}
    set data [wave ringing 6000 [list vn [list pwl [list $vn]] lx [list pwl [list $lx]]]]
    list [round [measure::vclk_at_mn_on_mv $data $period 5 1.2] 3] \
        [measure::mn_missed_periods $data $period 5]
} -result {0.000 0}

# ------------------------------------------------------------------------
# Shoot-through
# ------------------------------------------------------------------------

# The VIN current rises over 100 to 200 ps and falls to 300 ps, the PGND
# current does the same 100 ps later. Their minimum is a triangle of
# peak/2 over 200 to 300 ps, 0.25 pC at a 10 mA peak, which is 1.25 % of
# 20 mA over 1 ns. Vp and Vn sit at their test levels over 150 to 350 ps.
proc currents {peak} {
    list [list {0 0} {100 0} [list 200 $peak] {300 0} {1000 0}] \
         [list {0 0} {200 0} [list 300 $peak] {400 0} {1000 0}]
}

proc shoot {name vp_level vn_level {peaks 0.01}} {
    set iin {}
    set ipgnd {}
    foreach peak $peaks {
        lassign [currents $peak] in pgnd
        lappend iin $in
        lappend ipgnd $pgnd
    }
    set vp [list {0 1.2} {100 1.2} [list 150 $vp_level] [list 350 $vp_level] {400 1.2} {1000 1.2}]
    set vn [list {0 0} {100 0} [list 150 $vn_level] [list 350 $vn_level] {400 0} {1000 0}]
    set count [expr {[llength $peaks] > 1 ? [llength $peaks] - 1 : 5}]
    set data [wave $name [expr {($count + 1) * $::period_ps}] [list \
        iin [list pwl $iin] ipgnd [list pwl $ipgnd] \
        vp [list pwl [list $vp]] vn [list pwl [list $vn]]]]
    round [measure::shoot_through_pct $data $::period $count 1.2 20e-3]
}

test measure-shoot-1 {both switches on: Vp at VIN - 0.31 V, Vn at 0.31 V} -body {
    shoot both_on 0.89 0.31
} -result 1.2500

test measure-shoot-2 {Vp at VIN - 0.29 V is not counted} -body {
    shoot vp_high 0.91 0.31
} -result 0.0000

test measure-shoot-3 {Vn at 0.29 V is not counted} -body {
    shoot vn_low 0.89 0.29
} -result 0.0000

test measure-shoot-4 {the largest period wins, 0.25 pC then 0.125 pC} -body {
    shoot larger_first 0.89 0.31 {0.01 0.01 0.005}
} -result 1.2500

test measure-shoot-5 {the largest period wins, 0.125 pC then 0.25 pC} -body {
    shoot larger_last 0.89 0.31 {0.005 0.005 0.01}
} -result 1.2500

test measure-shoot-6 {a negative minimum counts as zero} -body {
    set data [wave reverse 6000 [list iin {constant -0.01} ipgnd {constant 0.01} \
        vp {constant 0.0} vn {constant 1.2}]]
    round [measure::shoot_through_pct $data $period 5 1.2 20e-3]
} -result 0.0000

# ------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------

# Vp falls through VIN/2 at 100 ps and rises through it at 600 ps. LX
# starts rising at 120 ps from -0.1 V to 1.2 V, sags to 1.0 V across Mp,
# falls from 620 ps to -0.3 V and recovers to -0.1 V. The edges are
# linear, so 20 % to 70 % of 1.2 V is 0.6 V over the slope: a rise over
# 104 ps or 156 ps takes 48 ps or 72 ps, and a fall over 130 ps or 65 ps
# takes 60 ps or 30 ps.
set vp_edges {{0 1.2} {90 1.2} {110 0} {590 0} {610 1.2} {1000 1.2}}
proc lx_edges {rise fall {sag {}}} {
    set top [expr {120 + $rise}]
    set bottom [expr {620 + $fall}]
    return [concat {{0 -0.1} {120 -0.1}} [list [list $top 1.2]] $sag \
        [list {600 1.0} {620 1.0} [list $bottom -0.3] {850 -0.1} {1000 -0.1}]]
}
proc lx_figures {name shapes {count 4}} {
    set data [wave $name 6000 [list vp [list pwl [list $::vp_edges]] lx [list pwl $shapes]]]
    list [round [measure::lx_rise_ps $data $::period $count 1.2] 3] \
        [round [measure::lx_fall_ps $data $::period $count 1.2] 3]
}

test measure-lx-1 {LX edges between 20 % and 70 % of VIN, with sag and undershoot} -body {
    lx_figures lx_a [list [lx_edges 104 130]]
} -result {48.000 60.000}

test measure-lx-2 {the mean over the measured periods, in both orders} -body {
    list [lx_figures lx_ab [list [lx_edges 104 130] [lx_edges 156 65]]] \
        [lx_figures lx_ba [list [lx_edges 156 65] [lx_edges 104 130]]]
} -result {{60.000 45.000} {60.000 45.000}}

# A sag that dips to 0.8 V at 400 ps, below 70 %, and recovers before Vp
# rises does not start the fall
test measure-lx-3 {the fall is the first pass after Vp rises} -body {
    lx_figures lx_dip [list [lx_edges 104 130 {{400 0.8} {500 1.0}}]]
} -result {48.000 60.000}

test measure-lx-4 {the levels follow VIN} -body {
    set data [wave lx_vin 6000 [list vp [list pwl [list $vp_edges]] lx [list pwl [list [lx_edges 104 130]]]]]
    list [round [measure::lx_rise_ps $data $period 4 1.0] 3] [round [measure::lx_fall_ps $data $period 4 1.0] 3]
} -result {40.000 50.000}

# LX rising only to a peak just under or just over 70 % of 1.2 V in odd
# periods, then falling from there
proc lx_peak {peak} {
    return [list {0 -0.1} {120 -0.1} [list 220 $peak] [list 620 $peak] {700 -0.3} {850 -0.1} {1000 -0.1}]
}

test measure-lx-5 {an LX peak of 0.839 V has no rise and fails, 0.841 V passes} -body {
    set result {}
    foreach peak {0.839 0.841} {
        set data [wave lx_peak_$peak 6000 [list vp [list pwl [list $vp_edges]] \
            lx [list pwl [list [lx_edges 104 130] [lx_peak $peak]]]]]
        lappend result [catch {measure::lx_rise_ps $data $period 4 1.2} message] $message
    }
    set result
} -match glob -result {1 {lx has no rise through 0.24 V and 0.84 V after vp's fall that ends between 3e-09 s and 4e-09 s} 0 *}

test measure-lx-6 {a period without a Vp edge fails} -body {
    set data [wave lx_no_vp 6000 [list vp [list pwl [list $vp_edges {{0 0} {1000 0}}]] \
        lx [list pwl [list [lx_edges 104 130]]]]]
    measure::lx_fall_ps $data $period 4 1.2
} -returnCodes error -result {lx has no fall through 0.84 V and 0.24 V after vp's rise that ends between 3e-09 s and 4e-09 s}

test measure-lx-7 {a run without vp fails} -body {
    set data [wave lx_only 6000 [list lx [list pwl [list [lx_edges 104 130]]]]]
    measure::lx_rise_ps $data $period 4 1.2
} -returnCodes error -result {no column vp in the waveform data}

# The reference output rises from 0 V at 100 ps and falls from 1.2 V at
# 600 ps, linear over the given spans: 100 ps gives 50 ps, 200 ps gives
# 100 ps, 120 ps gives 60 ps and 60 ps gives 30 ps.
proc rout_edges {rise fall} {
    return [list {0 0} {100 0} [list [expr {100 + $rise}] 1.2] {600 1.2} [list [expr {600 + $fall}] 0] {1000 0}]
}
proc ref_figures {name shapes {supply 1.2}} {
    set data [wave $name 6000 [list rout [list pwl $shapes]]]
    list [round [measure::ref_rise_ps $data $::period 4 $supply] 3] \
        [round [measure::ref_fall_ps $data $::period 4 $supply] 3]
}

test measure-ref-1 {reference edges between 20 % and 70 % of VDD, means in both orders} -body {
    list [ref_figures rout_a [list [rout_edges 100 120]]] \
        [ref_figures rout_ab [list [rout_edges 100 120] [rout_edges 200 60]]] \
        [ref_figures rout_ba [list [rout_edges 200 60] [rout_edges 100 120]]] \
        [ref_figures rout_vdd [list [rout_edges 100 120]] 1.0]
} -result {{50.000 60.000} {75.000 45.000} {75.000 45.000} {41.667 50.000}}

# The rise starts at 960 ps and ends at 1080 ps, across the edge of each
# measured period
test measure-ref-2 {an edge across the start of a period is taken whole} -body {
    ref_figures rout_across [list {{0 0.4} {80 1.2} {600 1.2} {720 0} {960 0} {1000 0.4}}]
} -result {60.000 60.000}

test measure-ref-3 {an output that stops at 0.839 V in odd periods fails} -body {
    ref_figures rout_short [list [rout_edges 100 120] {{0 0} {100 0} {200 0.839} {600 0.839} {700 0} {1000 0}}]
} -returnCodes error -result {rout has no rise through 0.84 V between 3e-09 s and 4e-09 s}

test measure-ref-4 {an output that never goes below 0.241 V has no rise and fails} -body {
    ref_figures rout_floor [list {{0 0.241} {100 0.241} {200 1.2} {600 1.2} {700 0.241} {1000 0.241}}]
} -returnCodes error -result {rout has no rise through 0.24 V before 2.162e-09 s}

# ------------------------------------------------------------------------
# Power and efficiency
# ------------------------------------------------------------------------

# VIN 1.2 V at 10 mA and VDD 1.1 V at 5 mA give 17.5 mW, the reference
# buffer 1.1 V at 3 mA gives 3.3 mW, and 0.6 V at 20 mA is 12 mW out.
proc power {name iref} {
    wave $name 6000 [list vout {constant 0.6} iin {constant 0.01} ivdd {constant 0.005} \
        iref [list constant $iref]]
}

test measure-power-1 {power and efficiency against hand values} -body {
    set data [power constant 0.003]
    set result {}
    lappend result [round [measure::pin1_mw $data $period 5 1.2 1.1]]
    lappend result [round [measure::pin2_mw $data $period 5 1.1]]
    lappend result [round [measure::pout_mw $data $period 5 20e-3]]
    lappend result [round [measure::eff_raw_pct $data $period 5 1.2 1.1 20e-3]]
    lappend result [round [measure::eff_effective_pct $data $period 5 1.2 1.1 20e-3]]
} -result {17.5000 3.3000 12.0000 68.5714 84.5070}

test measure-power-2 {pin1 - pin2 not positive fails} -body {
    set data [power reference_heavy 0.02]
    measure::eff_effective_pct $data $period 5 1.2 1.1 20e-3
} -returnCodes error -match glob -result {pin1 - pin2 is -4.5 mW, not positive}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

proc cli {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

set options {-period 1e-9 -count 5 -vin 1.2 -vdd 1.2 -iload 20e-3}

test measure-cli-1 {every figure is printed once, in a fixed order} -body {
    set vp {{0 1.2} {100 1.2} {150 0} {550 0} {600 1.2} {1000 1.2}}
    set vn {{0 0} {650 0} {700 1.2} {950 1.2} {1000 0}}
    set lx {{0 0} {150 1.2} {600 1.2} {650 -0.1} {700 0} {1000 0}}
    wave all 6000 [list vout {constant 0.6} pwm [list pwl [list $pulse40]] \
        lx [list pwl [list $lx]] vn [list pwl [list $vn]] vp [list pwl [list $vp]] \
        iin {constant 0.02} ivdd {constant 0.005} ipgnd {constant 0.0} iref {constant 0.002}]
    lassign [cli stage [file join $work all.txt] {*}$options] status output
    list $status [regexp -all -inline -line {^\w+} $output]
} -result {0 {vout_v drift_mv ripple_pct pin1_mw pin2_mw pout_mw eff_raw_pct eff_effective_pct vclk_at_mn_on_mv mn_missed_periods mp_off_ps lx_min_mv shoot_through_pct duty_pct}}

test measure-cli-2 {figures without their columns are left out} -body {
    wave rail_only 6000 [list vout {constant 0.6} pwm [list pwl [list $pulse40]]]
    cli converter [file join $work rail_only.txt] {*}$options
} -result {0 {vout_v = 0.6
drift_mv = 0.000000
ripple_pct = 0
pout_mw = 12
duty_pct = 40}}

test measure-cli-3 {an unknown option fails} -body {
    cli stage [file join $work rail_only.txt] {*}$options -corner tt
} -result {1 {measure.tcl: unknown option '-corner'}}

test measure-cli-4 {an option without a value fails} -body {
    cli stage [file join $work rail_only.txt] -period 1e-9 -vin -vdd 1.2 -iload 20e-3
} -result {1 {measure.tcl: option -vin has no value}}

test measure-cli-5 {a missing required option fails} -body {
    cli stage [file join $work rail_only.txt] -period 1e-9 -vin 1.2 -vdd 1.2
} -result {1 {measure.tcl: option -iload is required}}

test measure-cli-6 {a failed figure fails the run and prints no figures} -body {
    power cli_reference_heavy 0.02
    cli stage [file join $work cli_reference_heavy.txt] {*}$options
} -result {1 {measure.tcl: eff_effective_pct: pin1 - pin2 is -6 mW, not positive}}

test measure-cli-7 {a garbled file fails} -body {
    cli stage [file join $cases garbled.txt] {*}$options
} -match glob -result {1 {measure.tcl: *garbled.txt: line 3: '6.0O100000e-01' is not a number}}

test measure-cli-8 {a file with no figure's columns fails} -body {
    wave no_figures 6000 [list vx {constant 0.6}]
    cli stage [file join $work no_figures.txt] {*}$options
} -match glob -result {1 {measure.tcl: *no_figures.txt: no figure can be computed from the columns time vx}}

test measure-cli-9 {an unknown bench fails} -body {
    cli openloop [file join $work rail_only.txt] {*}$options
} -match glob -result {1 {measure.tcl: unknown bench 'openloop'*}}

# ------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------

# A 40 % pulse (crossings at 10 ps and 410 ps) into an RC of 0.5 ns, 12
# periods. ngspice's meas over the last 5 periods gives the reference.
set deck {* rc_pulse.sp   40 % pulse into an RC
vpwm pwm 0 pulse(0 1.2 0 20p 20p 380p 1n)
r1 pwm out 1k
c1 out 0 0.5p
.tran 1p 12n 0 2p

.control
set num_threads=1
run
let vout = v(out)
let pwm = v(pwm)
set wr_singlescale
set wr_vecnames
wrdata rc_pulse.txt vout pwm
meas tran high trig v(pwm) val=0.6 rise=12 targ v(pwm) val=0.6 fall=12
meas tran mean avg v(out) from=7n to=12n
meas tran swing pp v(out) from=7n to=12n
quit
.endc
.end
}

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference) < 0.005 ? "match" : "$value against $reference"}
}

test measure-ngspice-1 {duty, mean and ripple against ngspice's meas} -body {
    set channel [open [file join $work rc_pulse.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b rc_pulse.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed:\n$output"
    }
    foreach name {high mean swing} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} {
            error "ngspice printed no $name:\n$output"
        }
        set reference($name) $value
    }
    set data [measure::read [file join $work rc_pulse.txt]]
    list [dict keys $data] \
        [relative [measure::duty_pct $data $period 5 1.2] [expr {$reference(high) / $period * 100}]] \
        [relative [measure::vout_v $data $period 5] $reference(mean)] \
        [relative [measure::ripple_pct $data $period 5] \
            [expr {$reference(swing) / $reference(mean) * 100}]]
} -result {{time vout pwm} match match match}

# ------------------------------------------------------------------------
# Study figures of a run whose LX misses its fall
# ------------------------------------------------------------------------

# The study's stage::figures keeps a run whose LX never falls, as the
# stage bench does, and leaves out only the LX edges and the fall ratio.
namespace eval :: [list source [file join $root sizing stage.tcl]]

proc study_run {name lx} {
    set folder [file join $::work $name]
    file mkdir $folder
    wave $name 8000 [list lx $lx vn {constant 0} vp [list pwl [list $::vp_edges]] \
        vout {constant 0.6} pwm [list pwl [list {{0 0} {90 0} {110 1.2} {590 1.2} {610 0} {1000 0}}]] \
        iin {constant 0.02} ivdd {constant 0.005} ipgnd {constant 0.01} ctrl {constant 0.5} \
        il {constant 0.02} iref {constant 0.01} rout [list pwl [list [rout_edges 100 120]]] \
        rstage1 [list pwl [list [rout_edges 100 120]]]]
    file rename -force [file join $::work $name.txt] [file join $folder wave.txt]
    set corner {name tt process tt vdd 1.2 temp 27}
    stage::figures $folder [dict create corner $corner iload 0.02 vout 0.6]
}

test measure-study-1 {a study run with LX held at VIN keeps its figures without the LX edges} -body {
    set figures [study_run study_flat {constant 1.2}]
    list [dict exists $figures lx_fall_ps] [dict exists $figures lx_rise_ps] \
        [dict exists $figures ref_fall_ratio] [string match {lx has no *} [dict get $figures lx_edge_error]] \
        [round [dict get $figures pin1_mw] 2] [round [dict get $figures ref_fall_ps] 1] \
        [dict get $figures mn_missed_periods]
} -result {0 0 0 1 30.00 60.0 5}

test measure-study-2 {a study run whose LX falls has its edges and the fall ratio} -body {
    set figures [study_run study_edges [list pwl [list [lx_edges 104 130]]]]
    list [dict exists $figures lx_edge_error] [expr {[dict get $figures lx_fall_ps] > 0}] \
        [expr {abs([dict get $figures ref_fall_ratio]
            - [dict get $figures ref_fall_ps] / [dict get $figures lx_fall_ps]) < 1e-9}]
} -result {0 1 1}

cleanupTests
