# ------------------------------------------------------------------------
# edges.test   Chain and clock buffer figures on synthetic waveforms
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) edges]
set cases [file join $root tests cases edges]
set script [file join $root benches lib edges.tcl]
file delete -force $work
file mkdir $work
source $script

# The command-line cases set these themselves
unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)

# ------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------

# Times are in ps. A pwl signal is a flat list of corners {t v t v ...},
# held flat outside them.
proc shape {corners} {
    set times {}
    set values {}
    foreach {time value} $corners {
        lappend times $time
        lappend values $value
    }
    return [list pwl $times $values]
}

proc pwl {times values t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $times $i]
    set va [lindex $values $i]
    expr {$va + double($t - $ta) / ([lindex $times $i+1] - $ta) * ([lindex $values $i+1] - $va)}
}

# Steps through the run, cycling through a list, with every corner added
proc grid {end steps {corners {}}} {
    set times {}
    set t 0
    set i 0
    while {$t < $end} {
        lappend times $t
        incr t [lindex $steps [expr {$i % [llength $steps]}]]
        incr i
    }
    lappend times $end
    foreach corner $corners {
        if {$corner <= $end} {
            lappend times $corner
        }
    }
    lsort -real -unique $times
}

# Writes signals, name and command prefix pairs called with the time, as
# wrdata would and reads them back
proc wave {name times signals} {
    set file [file join $::work $name.txt]
    set channel [open $file w]
    puts $channel [join [concat time [dict keys $signals]] "  "]
    foreach t $times {
        set row [format %.9e [expr {$t * 1e-12}]]
        foreach command [dict values $signals] {
            append row [format "  %.12e" [{*}$command $t]]
        }
        puts $channel $row
    }
    close $channel
    return [measure::read $file]
}

# Pwl signals, name and corner list pairs, on an irregular grid that
# holds every corner but few of the crossings
proc sampled {name end signals} {
    set corners {}
    set commands {}
    foreach {signal points} $signals {
        foreach {time value} $points {
            lappend corners $time
        }
        lappend commands $signal [shape $points]
    }
    wave $name [grid $end {7 3 13 5 11} $corners] $commands
}

# Corners of one shape for each 1 ns period, taken in turn
proc periods {shapes} {
    set result {}
    set offset 0
    foreach shape $shapes {
        foreach {time value} $shape {
            set t [expr {$offset + $time}]
            if {[llength $result] && $t == [lindex $result end-1]} continue
            lappend result $t $value
        }
        incr offset 1000
    }
    return $result
}

proc ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

proc rounded {figures {format %.1f}} {
    dict map {name value} $figures {format $format $value}
}

# Error message of a script that must fail
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, result $message"
}

# ------------------------------------------------------------------------
# Chain waveform
# ------------------------------------------------------------------------

# Each input pulse starts 200 ps into its own 1 ns slot and has 20 ps
# edges. Six low pulses are followed by a rest slot, in which the input
# falls to its low rest, and the high pulses start at 7 ns. vdr follows
# the input after its own delays with linear edges. vp moves exponentially
# towards its far rail from 20 ps after each half-swing crossing of vdr.
# peaks and troughs, in fractions of VDD, set the extreme of vp in each
# low or high pulse, and low_delays sets vdr's {rise fall} delays for
# each low pulse.
set defaults {
    low         {80 100 120 140 160 180}
    high        {30 40 50 60 70 80}
    rise_delay  30
    fall_delay  44
    low_delays  {}
    rise_edge   50
    fall_edge   24
    tau_rise    50
    tau_fall    30
    vp_low      0.0
    vp_high     1.2
    peaks       {}
    troughs     {}
    end         13500
}
set settings {-vdd 1.2 -train 7e-9}

# With the defaults vdr is low for w - 14 ps in a low pulse and vp needs
# 50 ln 10 = 115.1 ps to reach 90 %, so the least off pulse is 140 ps
# (120 ps leaves 106 ps and 88.0 %). vdr is high for w + 14 ps in a high
# pulse and vp needs 30 ln 10 = 69.1 ps to fall to 10 %, so the least on
# pulse is 60 ps (50 ps leaves 64 ps and 11.8 %). The 10-90 % edges of vp
# are tau ln 9 long, 109.86 ps and 65.92 ps.
proc chain_wave {name args} {
    set vdd 1.2
    set options [dict merge $::defaults $args]
    dict with options {}

    # Input edges as {time level extreme delay}, at half swing
    set edges {}
    set slot 0
    foreach width $low peak $peaks delays $low_delays {
        if {$delays eq ""} {
            set delays [list $rise_delay $fall_delay]
        }
        set start [expr {1000 * $slot + 200}]
        lappend edges [list $start 0.0 $peak [lindex $delays 1]] \
            [list [expr {$start + $width}] $vdd {} [lindex $delays 0]]
        incr slot
    }
    lappend edges [list [expr {1000 * $slot + 500}] 0.0 {} $fall_delay]
    incr slot
    foreach width $high trough $troughs {
        set start [expr {1000 * $slot + 200}]
        lappend edges [list $start $vdd $trough $rise_delay] \
            [list [expr {$start + $width}] 0.0 {} $fall_delay]
        incr slot
    }

    # Corners of input and vdr, vp events as {time target tau extreme}
    set input [list 0 $vdd]
    set vdr [list 0 $vdd]
    set events {}
    foreach edge $edges {
        lassign $edge time level extreme delay
        set from [expr {$vdd - $level}]
        set half [expr {($level > 0 ? $rise_edge : $fall_edge) / 2}]
        set crossing [expr {$time + $delay}]
        lappend input [expr {$time - 10}] $from [expr {$time + 10}] $level
        lappend vdr [expr {$crossing - $half}] $from [expr {$crossing + $half}] $level
        if {$level > 0} {
            lappend events [list [expr {$crossing + 20}] $vp_low $tau_fall $extreme]
        } else {
            lappend events [list [expr {$crossing + 20}] $vp_high $tau_rise $extreme]
        }
    }

    # Start value of each vp event. An event with a set extreme gets the
    # target that it reaches exactly at the next event.
    set times {}
    set vp {}
    set value $vp_low
    foreach event $events next [lrange $events 1 end] {
        lassign $event time target tau extreme
        if {[llength $vp]} {
            set value [response [lindex $vp end] $time]
        }
        if {$extreme ne ""} {
            set decay [expr {exp(-([lindex $next 0] - $time) / double($tau))}]
            set target [expr {($extreme * $vdd - $value * $decay) / (1.0 - $decay)}]
        }
        lappend times $time
        lappend vp [list $time $value $target $tau]
    }

    # 1 ps steps for 250 ps after each vp event, 10 ps elsewhere
    set corners [lmap {time value} [concat $input $vdr] {set time}]
    foreach time $times {
        for {set t $time} {$t <= $time + 250} {incr t} {
            lappend corners $t
        }
    }
    wave $name [grid $end 10 $corners] [list input [shape $input] vdr [shape $vdr] \
        vp [list exponential $vp_low $times $vp]]
}

proc response {event t} {
    lassign $event time start target tau
    expr {$target + ($start - $target) * exp(-($t - $time) / double($tau))}
}

proc exponential {rest times events t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0} {
        return $rest
    }
    response [lindex $events $i] $t
}

# ------------------------------------------------------------------------
# Crossings and delays
# ------------------------------------------------------------------------

test edges-cross-1 {crossings in both directions are interpolated} -body {
    lmap crossing [edges::crossings {0 1 2 3 4} {0.0 1.0 0.2 1.0 0.0} 0.5] {
        format "%.4f %s" {*}$crossing
    }
} -result {{0.5000 rise} {1.6250 fall} {2.3750 rise} {3.5000 fall}}

# The input crosses half swing rising at 200 ps and falling at 600 ps.
# vdr follows at 260 ps and 671 ps, and vp inverts at 290 ps and 710 ps.
# None of these crossings falls on a sample.
set input {0 0 150 0 250 1.2 550 1.2 650 0 1000 0}
set vdr   {0 0 220 0 300 1.2 640 1.2 702 0 1000 0}
set vp    {0 1.2 270 1.2 310 0 690 0 730 1.2 1000 1.2}

test edges-delay-1 {delays of both senses to a following and an inverting output} -body {
    set data [sampled delay 1000 [list input $input vdr $vdr vp $vp]]
    list [ps [edges::delay $data input vdr 1.2 rise rise 0]] \
        [ps [edges::delay $data input vdr 1.2 fall fall 0]] \
        [ps [edges::delay $data input vp 1.2 rise fall 0]] \
        [ps [edges::delay $data input vp 1.2 fall rise 0]]
} -result {60.000 71.000 90.000 110.000}

# The widest low pulse is 180 ps, so vdr falls after the input has risen
test edges-delay-2 {delays longer than the widest pulse pair with their own edges} -body {
    set figures [edges::chain [chain_wave long_delay rise_delay 250 fall_delay 260] $settings]
    rounded [dict filter $figures key chain_*] %.3f
} -result {chain_rise_ps 250.000 chain_fall_ps 260.000 chain_skew_ps 10.000}

# vdr's delays are 36 ps and 38 ps except at the widest low pulse
test edges-delay-3 {delays are taken at the widest low pulse, last or first} -body {
    set others [lrepeat 5 {36 38}]
    set last [chain_wave widest_last low_delays [concat $others {{30 44}}]]
    set first [chain_wave widest_first low {180 160 140 120 100 80} \
        low_delays [concat {{30 44}} $others]]
    lmap data [list $last $first] {
        rounded [dict filter [edges::chain $data $settings] key chain_*] %.3f
    }
} -result {{chain_rise_ps 30.000 chain_fall_ps 44.000 chain_skew_ps 14.000} {chain_rise_ps 30.000 chain_fall_ps 44.000 chain_skew_ps 14.000}}

# ------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------

# A 125 ps rise and a 75 ps fall between 0 V and 1.2 V
set out {0 0 100 0 225 1.2 600 1.2 675 0 1000 0}

test edges-edge-1 {10-90 % times of both senses at a VDD of 1.2 V and 1.0 V} -body {
    set data [sampled edge 1000 [list out $out]]
    lmap supply {1.2 1.0} {
        list [ps [edges::transition $data out $supply rise 0]] \
            [ps [edges::transition $data out $supply fall 0]]
    }
} -result {{100.000 60.000} {83.333 50.000}}

# A first edge that stops at the given level and returns, then a full
# edge at 500 ps. Stopping at 90.1 % gives (0.96 / 1.0812) 100 ps.
proc runt {sense level} {
    set top [expr {$level * 1.2}]
    if {$sense eq "rise"} {
        set points [list 0 0 100 0 200 $top 300 0 500 0 600 1.2 1000 1.2]
    } else {
        set points [list 0 1.2 100 1.2 200 [expr {1.2 - $top}] 300 1.2 500 1.2 600 0 1000 0]
    }
    sampled runt_${sense}_$level 1000 [list out $points]
}

test edges-edge-2 {a rise that turns back at 89.9 % fails and at 90.1 % does not} -body {
    list [failure {edges::transition [runt rise 0.899] out 1.2 rise 0}] \
        [ps [edges::transition [runt rise 0.901] out 1.2 rise 0]]
} -match glob -result {{out rise from 1.11*e-10 s turns back before it ends} 88.790}

test edges-edge-3 {a fall that turns back at 10.1 % fails and at 9.9 % does not} -body {
    list [failure {edges::transition [runt fall 0.899] out 1.2 fall 0}] \
        [ps [edges::transition [runt fall 0.901] out 1.2 fall 0]]
} -match glob -result {{out fall from 1.11*e-10 s turns back before it ends} 88.790}

# ------------------------------------------------------------------------
# Least pulse
# ------------------------------------------------------------------------

# Least pulse in ps of the pairs as given, sorted up and sorted down
proc least {widths reached} {
    set pairs [lmap width $widths result $reached {list [expr {$width * 1e-12}] $result}]
    lmap order [list $pairs [lsort -real -index 0 $pairs] [lsort -real -decreasing -index 0 $pairs]] {
        ps [edges::least_pulse [lmap pair $order {lindex $pair 0}] [lmap pair $order {lindex $pair 1}]]
    }
}

test edges-least-1 {the least pulse does not depend on the order of widths} -body {
    list [least {140 100 180 120 160} {1 0 1 0 1}] [least {140 100 180 120 160} {1 0 1 1 1}]
} -result {{140.000 140.000 140.000} {120.000 120.000 120.000}}

test edges-least-2 {a wider pulse that fails above a narrower one that passes} -body {
    least {120 100 140 110 130} {0 0 1 1 1}
} -result {130.000 130.000 130.000}

test edges-least-3 {the widest pulse not reaching the rail fails} -body {
    edges::least_pulse {1.4e-10 1e-10 1.2e-10} {0 0 1}
} -returnCodes error -result {the widest pulse, 140.0 ps, does not reach the rail}

test edges-least-4 {the narrowest pulse reaching the rail fails} -body {
    edges::least_pulse {1.2e-10 1e-10 1.4e-10} {0 1 1}
} -returnCodes error -result {the narrowest pulse, 100.0 ps, already reaches the rail}

test edges-least-5 {no widths, or widths and results of unequal length, fail} -body {
    list [failure {edges::least_pulse {} {}}] \
        [failure {edges::least_pulse {1e-10 1.2e-10 1.4e-10} {0 1}}] \
        [failure {edges::least_pulse {1e-10 1.2e-10} {0 1 1}}]
} -result {{no pulse was found in the train} {3 widths against 2 results} {2 widths against 3 results}}

# ------------------------------------------------------------------------
# Chain bench
# ------------------------------------------------------------------------

set chain [chain_wave chain]

test edges-chain-1 {every figure of a chain with known answers} -body {
    rounded [edges::chain $chain $settings]
} -result {chain_rise_ps 30.0 chain_fall_ps 44.0 chain_skew_ps 14.0 vdr_rise_ps 40.0 vdr_fall_ps 19.2 vp_fall_ps 65.9 vp_rise_ps 109.9 least_off_pulse_ps 140.0 least_on_pulse_ps 60.0}

test edges-chain-2 {vp peaking at 89.9 % of VDD fails and at 90.1 % passes} -body {
    lmap peak {0.899 0.901} {
        set data [chain_wave peak_$peak peaks [list 0.5 0.8 $peak 0.95 1.0 1.0]]
        ps [edges::least_input_pulse $data input vp 1.2 low 0 7e-9]
    }
} -result {140.000 120.000}

test edges-chain-3 {vp falling to 10.1 % of VDD fails and to 9.9 % passes} -body {
    lmap trough {0.101 0.099} {
        set data [chain_wave trough_$trough troughs [list 0.5 0.3 $trough 0.05 0.02 0.02]]
        ps [edges::least_input_pulse $data input vp 1.2 high 7e-9 13.5e-9]
    }
} -result {60.000 50.000}

test edges-chain-4 {a narrow pulse that reaches the rail below a wider one that does not} -body {
    set data [chain_wave non_monotonic peaks {0.5 0.95 0.8 0.95 1.0 1.0}]
    ps [edges::least_input_pulse $data input vp 1.2 low 0 7e-9]
} -result 140.000

# The first pulse leaves vp at 0.879 V, which falls to 0.206 V in 870 ps
test edges-chain-5 {vp still falling when the next pulse starts fails} -body {
    set data [chain_wave tail tau_fall 600]
    edges::least_input_pulse $data input vp 1.2 low 0 7e-9
} -returnCodes error -result {vp is 0.206 V, not at rest, when the pulse at 1.2e-09 s starts}

test edges-chain-6 {vp resting just past 10 % or 90 % of VDD fails} -body {
    list [failure {edges::least_input_pulse [chain_wave rest_0.121 vp_low 0.121] \
            input vp 1.2 low 0 7e-9}] \
        [ps [edges::least_input_pulse [chain_wave rest_0.119 vp_low 0.119] \
            input vp 1.2 low 0 7e-9]] \
        [failure {edges::least_input_pulse [chain_wave rest_1.079 vp_high 1.079] \
            input vp 1.2 high 7e-9 13.5e-9}] \
        [ps [edges::least_input_pulse [chain_wave rest_1.081 vp_high 1.081] \
            input vp 1.2 high 7e-9 13.5e-9]]
} -result {{vp is 0.121 V, not at rest, when the pulse at 2e-10 s starts} 140.000 {vp is 1.079 V, not at rest, when the pulse at 7.2e-09 s starts} 60.000}

# The last pulse starts at 12.2 ns, so its slot ends at 13.2 ns
test edges-chain-7 {a run that ends 1 ps inside the last slot fails, 1 ps past passes} -body {
    list [failure {edges::chain [chain_wave short end 13199] $settings}] \
        [dict get [rounded [edges::chain [chain_wave long end 13201] $settings]] least_on_pulse_ps]
} -result {{the run ends at 1.32e-08 s, inside the last pulse's slot} 60.0}

test edges-chain-8 {a train of one pulse fails} -body {
    edges::chain [chain_wave single high {60}] $settings
} -returnCodes error -result {a train needs at least two pulses, not 1}

test edges-chain-9 {-train before the first low pulse or after the run fails} -body {
    list [failure {edges::chain $chain {-vdd 1.2 -train 1e-10}}] \
        [failure {edges::chain $chain {-vdd 1.2 -train 2e-8}}]
} -result {{no low pulse before -train} {the run ends at 1.35e-08 s, before the high pulses at 2e-08 s}}

test edges-chain-10 {a run without vp fails} -body {
    edges::chain [dict remove $chain vp] $settings
} -returnCodes error -result {no column vp in the waveform data}

# ------------------------------------------------------------------------
# Reference clock buffer
# ------------------------------------------------------------------------

# Six 1 ns periods. out rises from 0 V at 100 ps and falls from 1.2 V at
# 600 ps, linear over the given spans, so 20 % to 70 % takes half of
# each. Three chain stages swing between the rails, the second reaching
# the given share of VDD. iref holds 10 mA through the first period and
# then makes a 4 mA triangle 300 ps wide in each, a mean of 0.6 mA or
# 0.72 mW from 1.2 V.
proc ref_wave {name rise fall {reach 1.0} {stages {xref.s1 xref.s2 xref.s3}}} {
    set out [list 0 0 100 0 [expr {100 + $rise}] 1.2 600 1.2 [expr {600 + $fall}] 0 1000 0]
    set full {0 1.2 50 1.2 70 0 550 0 570 1.2 1000 1.2}
    set top [expr {$reach * 1.2}]
    set short [list 0 0 70 0 90 $top 570 $top 590 0 1000 0]
    set triangle {0 0 100 0.004 300 0 1000 0}
    set signals [list out [periods [lrepeat 6 $out]] \
        iref [periods [concat {{0 0 100 0.01 900 0.01 1000 0}} [lrepeat 5 $triangle]]]]
    foreach stage $stages shape [list $full $short $full] {
        if {$stage ne ""} {
            lappend signals $stage [periods [lrepeat 6 $shape]]
        }
    }
    sampled $name 6000 $signals
}
set ref [ref_wave ref 125 75]

test edges-ref-1 {20-70 % edges, least swing and Pin2, in both orders of the edges} -body {
    lmap data [list $ref [ref_wave ref_slow_fall 75 125]] {
        rounded [edges::ref $data {-vdd 1.2 -period 1e-9 -count 5}] %.4f
    }
} -result {{ref_rise_ps 62.5000 ref_fall_ps 37.5000 ref_swing 1.0000 pin2_mw 0.7200} {ref_rise_ps 37.5000 ref_fall_ps 62.5000 ref_swing 1.0000 pin2_mw 0.7200}}

test edges-ref-2 {more periods than the run holds fails} -body {
    edges::ref $ref {-vdd 1.2 -period 1e-9 -count 7}
} -returnCodes error -result {the run covers 6.000 periods of 1e-09 s, fewer than the 7 measured}

test edges-ref-3 {a stage reaching 89.9 % of VDD fails and 90.1 % passes} -body {
    list [failure {edges::ref [ref_wave reach_0.899 125 75 0.899] {-vdd 1.2 -period 1e-9 -count 5}}] \
        [dict get [rounded [edges::ref [ref_wave reach_0.901 125 75 0.901] \
            {-vdd 1.2 -period 1e-9 -count 5}] %.4f] ref_swing]
} -result {{a stage of the chain reaches only 89.9 % of the way to a rail, not 90 %} 0.9010}

test edges-ref-4 {the least swing is the worst stage wherever it sits} -body {
    set first [ref_wave first_short 125 75 0.95 {xref.s2 xref.s1 xref.s3}]
    set last [ref_wave last_short 125 75 0.95 {xref.s1 xref.s3 xref.s2}]
    lmap data [list $first $last] {
        format %.4f [edges::swing $data {xref.s1 xref.s2 xref.s3} 1e-9 5 1.2]
    }
} -result {0.9500 0.9500}

test edges-ref-5 {a run without the chain's stages fails} -body {
    edges::ref [ref_wave no_stages 125 75 1.0 {{} {} {}}] {-vdd 1.2 -period 1e-9 -count 5}
} -returnCodes error -result {the run holds no stage of the reference chain}

test edges-ref-6 {an output that misses 70 % fails} -body {
    set data [sampled stuck 6000 [list out [periods [lrepeat 6 {0 0 100 0 200 0.83 600 0.83 700 0 1000 0}]] \
        iref {0 0.001 6000 0.001} xref.s1 [periods [lrepeat 6 {0 1.2 50 1.2 70 0 550 0 570 1.2 1000 1.2}]]]]
    edges::ref $data {-vdd 1.2 -period 1e-9 -count 5}
} -returnCodes error -result {out has no rise through 0.84 V between 1e-09 s and 2e-09 s}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

proc cli {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

set chain_file [file join $work chain.txt]

test edges-cli-1 {a chain run prints every figure as name = number} -body {
    lassign [cli chain $chain_file -vdd 1.2 -train 7e-9] status output
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = -?[0-9]+(\.[0-9]+)?$} $line -> name]} {
            return "unparsed line '$line'"
        }
        lappend names $name
    }
    list $status [lsort $names]
} -result {0 {chain_fall_ps chain_rise_ps chain_skew_ps least_off_pulse_ps least_on_pulse_ps vdr_fall_ps vdr_rise_ps vp_fall_ps vp_rise_ps}}

# The run starts in the project root, which holds no chain.txt. With
# SIGNOFF_VDD at 0.6 V a -vdd of 1.2 V must win.
test edges-cli-2 {SIGNOFF_DIR and SIGNOFF_VDD stand in for the folder and -vdd} -setup {
    set here [pwd]
    cd $root
} -body {
    set bare [cli chain chain.txt -vdd 1.2 -train 7e-9]
    set env(SIGNOFF_DIR) $work
    set env(SIGNOFF_VDD) 1.2
    set signoff [cli chain chain.txt -train 7e-9]
    set env(SIGNOFF_VDD) 0.6
    set given [cli chain chain.txt -vdd 1.2 -train 7e-9]
    set absolute [cli chain $chain_file -vdd 1.2 -train 7e-9]
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    set plain [cli chain $chain_file -vdd 1.2 -train 7e-9]
    list $bare [lindex $plain 0] [expr {$signoff eq $plain}] [expr {$given eq $plain}] \
        [expr {$absolute eq $plain}]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    cd $here
} -result {{1 {edges.tcl: chain.txt: no such file}} 0 1 1 1}

test edges-cli-3 {a ref run prints its figures} -body {
    cli ref [file join $work ref.txt] -vdd 1.2 -period 1e-9
} -result {0 {ref_rise_ps = 62.5
ref_fall_ps = 37.5
ref_swing = 1
pin2_mw = 0.72}}

test edges-cli-4 {a missing file fails} -body {
    cli chain [file join $work no_such_file.txt] -vdd 1.2 -train 7e-9
} -match glob -result {1 {edges.tcl: *no_such_file.txt: no such file}}

test edges-cli-5 {a garbled file fails} -body {
    cli chain [file join $cases garbled.txt] -vdd 1.2 -train 7e-9
} -match glob -result {1 {edges.tcl: *garbled.txt: line 3: '1.2O000000e+00' is not a number}}

test edges-cli-6 {an unknown bench, or no file, fails} -body {
    list [cli stage $chain_file -vdd 1.2 -train 7e-9] [cli chain]
} -result {{1 {edges.tcl: unknown bench 'stage'
usage: edges.tcl chain|ref FILE OPTIONS}} {1 {edges.tcl: usage: edges.tcl chain|ref FILE OPTIONS}}}

test edges-cli-7 {an unknown option, or one without a value, fails} -body {
    list [cli chain $chain_file -vdd 1.2 -train 7e-9 -period 1e-9] \
        [cli chain $chain_file -vdd 1.2 -train]
} -result {{1 {edges.tcl: unknown option '-period' for chain}} {1 {edges.tcl: option -train has no value}}}

test edges-cli-8 {a missing required option, or a value that is not positive, fails} -body {
    list [cli chain $chain_file -vdd 1.2] [cli ref [file join $work ref.txt] -vdd 1.2] \
        [cli chain $chain_file -vdd 0 -train 7e-9] \
        [cli ref [file join $work ref.txt] -vdd 1.2 -period 1e-9 -count 0]
} -result {{1 {edges.tcl: option -train is required}} {1 {edges.tcl: option -period is required}} {1 {edges.tcl: -vdd must be a positive number, not '0'}} {1 {edges.tcl: -count must be a whole number of at least 1, not '0'}}}

cleanupTests
