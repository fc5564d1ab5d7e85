# ------------------------------------------------------------------------
# openloop.test   Open-loop figures on synthetic waveforms
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) openloop]
set cases [file join $root tests cases openloop]
set include [file join $root benches lib openloop_figures.inc]
set bench [file join $root benches openloop.sp]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------
# Judging a run
# ------------------------------------------------------------------------

# Names in a bench's may_fail list of a sign-off configuration
proc may_fail {config bench} {
    set channel [open $config]
    set lines [split [read $channel] \n]
    close $channel
    set benches {}
    set table {}
    set in_bench 0
    set number 0
    foreach line [linsert $lines end {[end]}] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in_bench} {
                lappend benches $table
            }
            set in_bench [expr {$line eq {[[bench]]}}]
            set table {}
            continue
        }
        if {!$in_bench} continue
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            dict set table name $name
        }
        if {[regexp {^may_fail\s*=} $line]} {
            if {![regexp {^may_fail\s*=\s*\[(.*)\]\s*$} $line -> list]} {
                error "$config line $number: may_fail is not a one-line list"
            }
            set names {}
            foreach {match name} [regexp -all -inline {"([^"]*)"} $list] {
                lappend names [string tolower $name]
            }
            dict set table may_fail $names
        }
    }

    set chosen {}
    foreach table $benches {
        if {[dict exists $table name] && [dict get $table name] eq $bench} {
            lappend chosen $table
        }
    }
    if {[llength $chosen] != 1} {
        error "$config has [llength $chosen] \[\[bench\]\] tables named $bench"
    }
    set table [lindex $chosen 0]
    if {[dict exists $table may_fail]} {
        return [dict get $table may_fail]
    }
    return {}
}

set allowed [may_fail [file join $root signoff buck.toml] openloop]

# Lines without the word error that signoff also takes for a failed run
set fatal {^Warning from checkvalid|simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file}

# Values of a log as name, list of values. Any line that signoff counts as
# an ngspice error voids the run, and so does a log without transient
# data. The two lines of a failed measure whose name is allowed are passed
# over, except where the measure found no such vector. Signoff voids that
# run whatever the name, because a missing probe is not a missed edge.
proc judge {file allowed} {
    if {![file exists $file]} {
        error "$file: no such log"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$file: empty log"
    }
    set values {}
    set rows 0
    set number 0
    foreach line [split $text \n] {
        incr number
        regexp {^No. of Data Rows : (\d+)} $line -> rows
        set reason ""
        if {[regexp -nocase {^\s*error: measure\s+(\S+)(.*)$} $line -> name reason]
                || [regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*failed!\s*$} $line -> name]} {
            if {[string tolower $name] ni $allowed || [regexp -nocase {no such vector} $reason]} {
                error "run voided by line $number: [string trim $line]"
            }
            continue
        }
        if {[regexp -nocase {error} $line] || [regexp $::fatal $line]} {
            error "run voided by line $number: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "$file line $number: '$value' of $name is not a number"
            }
            dict lappend values $name $value
        }
    }
    if {$rows == 0} {
        error "$file: no transient data rows"
    }
    return $values
}

# One figure, which must be printed exactly once
proc figure {values name} {
    if {![dict exists $values $name]} {
        error "figure $name is missing from the log"
    }
    set found [dict get $values $name]
    if {[llength $found] != 1} {
        error "figure $name is printed [llength $found] times"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------

# Times are in ps and the period is 1 ns. A run holds 8 periods and ends
# at 8 ns, so the include frames the clock rises of periods 3 to 7, each
# from 500 ps before the rise at 250 ps to 500 ps after it.
set periods        8
set first_measured 3
set last_measured  7

proc pwl {corners} {
    set pairs {}
    set last -1
    foreach corner $corners {
        lassign $corner t value
        if {$t <= $last} {
            error "corner at $t ps does not come after $last ps"
        }
        set last $t
        lappend pairs "${t}p $value"
    }
    set lines {}
    foreach {a b c d} $pairs {
        lappend lines "+ [string trim "$a $b $c $d"]"
    }
    return "pwl(\n[join $lines \n]\n+ )"
}

# One pulse a period with 20 ps edges. The rise of each period crosses
# mid level at 260 ps plus its delay, and 260 ps is where the clock's own
# rise crosses. A spec is the default delay, then period, delay pairs for
# the periods that differ. A delay of none leaves that period low.
proc train {spec {level 1.2} {high 400}} {
    set default [lindex $spec 0]
    set changed [lrange $spec 1 end]
    set corners {{0 0}}
    for {set j 0} {$j < $::periods} {incr j} {
        set delay $default
        if {[dict exists $changed $j]} {
            set delay [dict get $changed $j]
        }
        if {$delay eq "none"} continue
        set cross [expr {1000 * $j + 260 + $delay}]
        lappend corners [list [expr {$cross - 10}] 0] [list [expr {$cross + 10}] $level] \
            [list [expr {$cross + 10 + $high}] $level] [list [expr {$cross + 30 + $high}] 0]
    }
    lappend corners [list [expr {1000 * $::periods}] 0]
    return [pwl $corners]
}

# Default waveforms. LX rises 100 ps after the clock in every period and
# the output rail sits at 0.6 V.
set defaults [dict create \
    clk  [train 0 1.2 480] \
    lx   [train 100] \
    vout 0.6]

set scalars [dict create \
    run_stop   8e-9     \
    period     1e-9     \
    tclk       250e-12  \
    vin_level  1.2      \
    vdd_level  1.2]

# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

# The open-loop bench's figures over both ends, from its ruled comment to
# the end of its control section
proc bench_tail {} {
    set channel [open $::bench]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -glob $lines {\* Figures over both ends*}]
    if {$first < 0} {
        error "$::bench holds no figures over both ends"
    }
    set last [lsearch -start $first -exact $lines .endc]
    if {$last < 0} {
        error "$::bench has no .endc after its figures over both ends"
    }
    return [lrange $lines $first [expr {$last - 1}]]
}

proc write_deck {name body} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $body \n]
    close $channel
    return $folder
}

# Writes the deck of one case. Each run is a tag, its signals and its
# lets, and its sources carry the tag on their nodes, so two runs make two
# plots of the one netlist as the bench does. A let given as an empty
# string is left out. With tail set, the bench's figures over both ends
# follow the runs.
proc deck {name runs {tail 0}} {
    set body [list "* openloop case $name"]
    foreach {tag signals lets} $runs {
        dict for {node text} [dict merge $::defaults $signals] {
            lappend body "v${node}_$tag ${node}_$tag 0 $text"
        }
    }

    lappend body .control "set num_threads=1"
    foreach {tag signals lets} $runs {
        lappend body "tran 1p ${::periods}n"
        set all [dict create probe_clk v(clk_$tag) probe_lx v(lx_$tag) probe_vout v(vout_$tag)]
        set all [dict merge $all $::scalars $lets]
        dict for {vector value} $all {
            if {$value ne ""} {
                lappend body "let $vector = $value"
            }
        }
        lappend body "set end_tag = $tag" ".include $::include"
    }
    if {$tail} {
        lappend body {*}[bench_tail]
    }
    lappend body .endc .end
    return [write_deck $name $body]
}

# Runs a deck and returns its log's values. Line buffering keeps a message
# on stderr from landing inside a printed number.
proc run_deck {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL ngspice -b deck.sp >& run.log} message]
    cd $here
    set values [judge [file join $folder run.log] $::allowed]
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    return $values
}

proc run {name runs {tail 0}} {
    run_deck [deck $name $runs $tail]
}

# One end with its signals and lets changed from the defaults
proc low {name {signals {}} {lets {}}} {
    run $name [list low $signals $lets]
}

# Figures of one end as the include keeps them, with % for the tag
proc end {vout drift missed {rise {}}} {
    set figures [list vout_%_v $vout drift_%_mv $drift lx_missed_periods_% $missed]
    if {$rise ne ""} {
        lappend figures lx_rise_at_%_ps $rise
    }
    return $figures
}

# The bench's figures over both ends on stored figures of each end. A
# short run of an idle source stands in for the high end's run.
proc ends {name low high} {
    set body [list "* openloop ends case $name" "vhold hold 0 0" .control "set num_threads=1" \
        "tran 1p 10p" "let period = 1e-9"]
    foreach {tag figures} [list low $low high $high] {
        foreach {key value} $figures {
            lappend body "set [string map [list % $tag] $key] = $value"
        }
    }
    lappend body {*}[bench_tail] .endc .end
    run_deck [write_deck $name $body]
}

# Whether the log of a case prints a name at all
proc printed {name vector} {
    set channel [open [file join $::work $name run.log]]
    set text [read $channel]
    close $channel
    return [regexp -line "^\\s*$vector\\s*=" $text]
}

# ------------------------------------------------------------------------
# Expected figures
# ------------------------------------------------------------------------

# ngspice places a time point on every corner of a source, so the
# crossings are exact and the tolerances only cover printed digits.
set tolerance [dict create \
    vout_v             1e-5  \
    drift_mv           0.01  \
    lx_missed_periods  0     \
    lx_rise_at_ps      0.5   \
    lx_min_mv          0.01  \
    vout_min_v         1e-5  \
    vout_max_v         1e-5  \
    lx_edge_shift_ps   0.01]

# LX's rising edge must stay within 10 ps over the Vctrl range
set edge_limit 10

# ok, or the figures that miss their expected values
proc compare {values wanted} {
    set misses {}
    dict for {name value} $wanted {
        set found [figure $values $name]
        regsub {_(low|high)(?=_|$)} $name {} key
        set allowed [dict get $::tolerance $key]
        if {abs($found - $value) > $allowed} {
            lappend misses "$name = $found, not $value +- $allowed"
        }
    }
    if {[llength $misses] == 0} {
        return ok
    }
    return [join $misses "; "]
}

# ------------------------------------------------------------------------
# Log judging
# ------------------------------------------------------------------------

test openloop-1.1 {the open-loop bench may fail the clock and LX crossings} -body {
    lsort $allowed
} -result {clk_cross lx_cross}

test openloop-1.2 {a missed LX crossing leaves the run standing} -body {
    figure [judge [file join $cases missed_edge.txt] $allowed] lx_missed_periods_low
} -result 1.000000e+00

test openloop-1.3 {an LX crossing on a missing vector voids the run} -body {
    judge [file join $cases no_vector.txt] $allowed
} -returnCodes error -result {run voided by line 6: Error: measure  lx_cross  when(WHEN) : no such vector as 'probe_lx'}

test openloop-1.4 {the default waveforms give every hand figure} -body {
    compare [low defaults] {vout_low_v 0.6 drift_low_mv 0 lx_missed_periods_low 0 lx_rise_at_low_ps 100}
} -result ok

test openloop-1.5 {an LX that falls only to 0.675 V gives that level and misses every frame} -body {
    set values [low sag [list lx [pwl {{0 1.2} {8000 1.2}}] lx_dip [pwl {{0 0.675} {8000 0.675}}]] \
        {probe_lx v(lx_dip_low)}]
    list [compare $values {lx_min_low_mv 675 lx_missed_periods_low 5}] [dict exists $values lx_rise_at_low_ps]
} -result {ok 0}

test openloop-1.6 {the default train gives its low level of 0 V} -body {
    compare [low defaults_min] {lx_min_low_mv 0}
} -result ok

# ------------------------------------------------------------------------
# Output rail
# ------------------------------------------------------------------------

test openloop-2.1 {a constant output gives its level and no drift} -body {
    compare [low constant {vout 0.45}] {vout_low_v 0.45 drift_low_mv 0}
} -result ok

# The frames run from 2.75 ns to 7.75 ns, so the mean is the ramp's value
# at 5.25 ns, and the first and last frames are 4 ns apart.
test openloop-2.2 {a rising ramp of 1 mV/ns drifts by 4 mV} -body {
    compare [low ramp_up [list vout [pwl {{0 0.6} {8000 0.608}}]]] {vout_low_v 0.60525 drift_low_mv 4}
} -result ok

test openloop-2.3 {a falling ramp of 0.5 mV/ns drifts by 2 mV} -body {
    compare [low ramp_down [list vout [pwl {{0 0.6} {8000 0.596}}]]] {vout_low_v 0.597375 drift_low_mv 2}
} -result ok

# Vout is 2 mV higher from 2.71 ns to 7.8 ns, which holds all five frames.
test openloop-2.4 {steps outside the measured frames give no drift} -body {
    compare [low steps_outside [list vout [pwl {{0 0.6} {2700 0.6} {2710 0.602} {7800 0.602} {7810 0.6} {8000 0.6}}]]] \
        {vout_low_v 0.602 drift_low_mv 0}
} -result ok

# Vout steps by 2 mV over the first 10 ps of the second frame, which takes
# 0.01 mV from that frame's mean, so vout is 0.6 + (4 * 2 - 0.01) / 5 mV.
test openloop-2.5 {a step right after the first frame} -body {
    compare [low step_second [list vout [pwl {{0 0.6} {3750 0.6} {3760 0.602} {8000 0.602}}]]] \
        {vout_low_v 0.601598 drift_low_mv 2}
} -result ok

# ------------------------------------------------------------------------
# LX edge
# ------------------------------------------------------------------------

test openloop-3.1 {LX 100 ps after the clock} -body {
    compare [low after {}] {lx_rise_at_low_ps 100 lx_missed_periods_low 0}
} -result ok

test openloop-3.2 {LX 20 ps before the clock reads a negative time} -body {
    compare [low before [list lx [train -20]]] {lx_rise_at_low_ps -20 lx_missed_periods_low 0}
} -result ok

test openloop-3.3 {LX 230 ps before the clock} -body {
    compare [low early [list lx [train -230]]] {lx_rise_at_low_ps -230}
} -result ok

# 150 ps in one frame and 100 ps in the other four give a mean of 110 ps,
# and 300 ps in period 2 lies outside the frames.
test openloop-3.4 {the edge is the mean over the five frames} -body {
    compare [low mean [list lx [train [list 100 2 300 $last_measured 150]]]] {lx_rise_at_low_ps 110}
} -result ok

# The clock swings to 1.4 V and LX to 1.0 V. Mid levels swapped between
# them would move the edge by 4 ps on LX and 2.9 ps on the clock.
test openloop-3.5 {each edge is placed at its own mid level} -body {
    compare [low levels [list clk [train 0 1.4 480] lx [train 100 1.0]] {vin_level 1.0 vdd_level 1.4}] \
        {lx_rise_at_low_ps 100}
} -result ok

test openloop-3.6 {the high end names its figures by its tag} -body {
    set values [run high_tag [list high [list lx [train 104] vout 0.75] {}]]
    list [compare $values {vout_high_v 0.75 drift_high_mv 0 lx_missed_periods_high 0 lx_rise_at_high_ps 104}] \
        [printed high_tag vout_low_v] [printed high_tag lx_rise_at_low_ps]
} -result {ok 0 0}

# ------------------------------------------------------------------------
# Missed frames
# ------------------------------------------------------------------------

test openloop-4.1 {LX without a rise in the first frame} -body {
    set values [low lx_first [list lx [train [list 100 $first_measured none]]]]
    list [compare $values {lx_missed_periods_low 1 vout_low_v 0.6}] [printed lx_first lx_rise_at_low_ps]
} -result {ok 0}

test openloop-4.2 {LX without a rise in the last frame} -body {
    set values [low lx_last [list lx [train [list 100 $last_measured none]]]]
    list [compare $values {lx_missed_periods_low 1 vout_low_v 0.6}] [printed lx_last lx_rise_at_low_ps]
} -result {ok 0}

test openloop-4.3 {a clock without a rise in the first frame} -body {
    set values [low clk_first [list clk [train [list 0 $first_measured none] 1.2 480]]]
    list [compare $values {lx_missed_periods_low 1}] [printed clk_first lx_rise_at_low_ps]
} -result {ok 0}

test openloop-4.4 {a clock without a rise in the last frame} -body {
    set values [low clk_last [list clk [train [list 0 $last_measured none] 1.2 480]]]
    list [compare $values {lx_missed_periods_low 1}] [printed clk_last lx_rise_at_low_ps]
} -result {ok 0}

test openloop-4.5 {LX without a rise before the first frame misses nothing} -body {
    compare [low lx_before [list lx [train {100 2 none}]]] {lx_missed_periods_low 0 lx_rise_at_low_ps 100}
} -result ok

test openloop-4.6 {LX that never rises misses every frame} -body {
    set values [low lx_never [list lx [train {none}]]]
    list [compare $values {lx_missed_periods_low 5 drift_low_mv 0}] [printed lx_never lx_rise_at_low_ps]
} -result {ok 0}

# ------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------

test openloop-5.1 {a run without probe_lx is voided and places no edge} -body {
    set status [catch {low no_lx {} {probe_lx ""}} message]
    list $status $message [printed no_lx lx_rise_at_low_ps]
} -match glob -result {1 {run voided by line *: Error: measure  lx_cross  when(WHEN) : no such vector as 'probe_lx'} 0}

test openloop-5.2 {a run without probe_clk is voided and places no edge} -body {
    set status [catch {low no_clk {} {probe_clk ""}} message]
    list $status $message [printed no_clk lx_rise_at_low_ps]
} -match glob -result {1 {run voided by line *: Error: measure  clk_cross  when(WHEN) : no such vector as 'probe_clk'} 0}

test openloop-5.3 {a run without probe_vout is voided} -body {
    low no_vout {} {probe_vout ""}
} -returnCodes error -match glob -result {run voided by line *: Error: measure  end_vout  avg(TRIG) : no such vector as 'probe_vout'}

test openloop-5.4 {a run too short for five frames is voided} -body {
    low short {} {run_stop 5e-9}
} -returnCodes error -match glob -result {run voided by line *: Error: the measured periods start before the run}

# ------------------------------------------------------------------------
# Figures over both ends
# ------------------------------------------------------------------------

test openloop-6.1 {ends at 100 ps and 104 ps shift by 4 ps} -body {
    compare [ends shift_up [end 0.4 0.5 0 100] [end 0.75 0.5 0 104]] {lx_edge_shift_ps 4}
} -result ok

test openloop-6.2 {ends at 104 ps and 100 ps shift by 4 ps} -body {
    compare [ends shift_down [end 0.4 0.5 0 104] [end 0.75 0.5 0 100]] {lx_edge_shift_ps 4}
} -result ok

test openloop-6.3 {ends at 10 ps and 990 ps shift by 20 ps over the period} -body {
    compare [ends shift_folded [end 0.4 0.5 0 10] [end 0.75 0.5 0 990]] {lx_edge_shift_ps 20}
} -result ok

test openloop-6.4 {ends at 990 ps and 10 ps shift by 20 ps over the period} -body {
    compare [ends shift_folded_down [end 0.4 0.5 0 990] [end 0.75 0.5 0 10]] {lx_edge_shift_ps 20}
} -result ok

test openloop-6.5 {ends at -480 ps and 480 ps shift by 40 ps over the period} -body {
    compare [ends shift_signed [end 0.4 0.5 0 -480] [end 0.75 0.5 0 480]] {lx_edge_shift_ps 40}
} -result ok

test openloop-6.6 {the larger drift is the low end's} -body {
    compare [ends drift_low [end 0.4 1.5 0 100] [end 0.75 0.5 0 100]] {drift_mv 1.5 lx_edge_shift_ps 0}
} -result ok

test openloop-6.7 {the larger drift is the high end's} -body {
    compare [ends drift_high [end 0.4 0.5 0 100] [end 0.75 1.8 0 100]] {drift_mv 1.8}
} -result ok

test openloop-6.8 {the least and largest outputs are the low and high ends'} -body {
    compare [ends outputs [end 0.4 0.5 0 100] [end 0.75 0.5 0 100]] {vout_min_v 0.4 vout_max_v 0.75}
} -result ok

test openloop-6.9 {a missed frame at the low end leaves the shift unprinted} -body {
    set values [ends missed_low [end 0.4 0.5 1] [end 0.75 0.5 0 100]]
    list [compare $values {drift_mv 0.5 vout_min_v 0.4}] [printed missed_low lx_edge_shift_ps]
} -result {ok 0}

test openloop-6.10 {a missed frame at the high end leaves the shift unprinted} -body {
    set values [ends missed_high [end 0.4 0.5 0 100] [end 0.75 0.5 2]]
    list [compare $values {drift_mv 0.5 vout_max_v 0.75}] [printed missed_high lx_edge_shift_ps]
} -result {ok 0}

test openloop-6.11 {ends at 100 ps and 110.5 ps shift past the limit} -body {
    set values [ends shift_past [end 0.4 0.5 0 100] [end 0.75 0.5 0 110.5]]
    list [compare $values {lx_edge_shift_ps 10.5}] [expr {[figure $values lx_edge_shift_ps] > $edge_limit}]
} -result {ok 1}

test openloop-6.12 {ends at 100 ps and 109.5 ps shift inside the limit} -body {
    set values [ends shift_inside [end 0.4 0.5 0 100] [end 0.75 0.5 0 109.5]]
    list [compare $values {lx_edge_shift_ps 9.5}] [expr {[figure $values lx_edge_shift_ps] > $edge_limit}]
} -result {ok 0}

# ------------------------------------------------------------------------
# Both ends from two runs
# ------------------------------------------------------------------------

# The low end ramps by 0.25 mV/ns and the high end by 0.5 mV/ns, so they
# drift by 1 mV and 2 mV over the frames.
set low_end  [list lx [train 100] vout [pwl {{0 0.399} {8000 0.401}}]]
set high_end [list lx [train 104] vout [pwl {{0 0.748} {8000 0.752}}]]

test openloop-7.1 {two runs give each end and the figures over both} -body {
    compare [run two_runs [list low $low_end {} high $high_end {}] 1] \
        {vout_low_v 0.4003125 vout_high_v 0.750625 drift_low_mv 1 drift_high_mv 2
         lx_rise_at_low_ps 100 lx_rise_at_high_ps 104
         vout_min_v 0.4003125 vout_max_v 0.750625 drift_mv 2 lx_edge_shift_ps 4}
} -result ok

test openloop-7.2 {two runs 10.5 ps apart shift past the limit} -body {
    set values [run two_runs_past [list low $low_end {} high [list lx [train 110.5]] {}] 1]
    list [compare $values {lx_rise_at_high_ps 110.5 lx_edge_shift_ps 10.5}] \
        [expr {[figure $values lx_edge_shift_ps] > $edge_limit}]
} -result {ok 1}

test openloop-7.3 {a missed frame in the high run leaves the shift unprinted} -body {
    set values [run two_runs_missed \
        [list low $low_end {} high [list lx [train [list 104 $last_measured none]]] {}] 1]
    list [compare $values {lx_missed_periods_low 0 lx_missed_periods_high 1 drift_mv 1}] \
        [printed two_runs_missed lx_rise_at_high_ps] [printed two_runs_missed lx_edge_shift_ps]
} -result {ok 0 0}

cleanupTests
