# ------------------------------------------------------------------------
# figures.test   Stage figures include on synthetic waveforms
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) figures]
set cases [file join $root tests cases figures]
set include [file join $root benches lib figures.inc]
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

set allowed [may_fail [file join $root signoff buck.toml] stage]

# Lines without the word error that signoff also takes for a failed run
set fatal {^Warning from checkvalid|simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file}

# Values of a log as name, list of values. Any line that signoff counts as
# an ngspice error voids the run, except the two lines of a failed
# measure whose name is allowed, and so does a log without transient data.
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
        if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line -> name]
                || [regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*failed!\s*$} $line -> name]} {
            if {[string tolower $name] ni $allowed || [string match "*no such vector*" $line]} {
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
# Synthetic decks
# ------------------------------------------------------------------------

# Times are in ps and the period is 1 ns. A run holds 8 periods. A signal
# is a default shape, a list of {ps value} corners from 0 to 1000, and
# then period, shape pairs for the periods that differ. The gate shapes
# put the middle of Mp's last whole on-time at 7000 ps, so periods 2 to 6
# are the measured periods exactly.
set periods        8
set first_measured 2
set last_measured  6

proc points {spec} {
    set default [lindex $spec 0]
    set changed [lrange $spec 1 end]
    set points {}
    for {set j 0} {$j < $::periods} {incr j} {
        set shape $default
        if {[dict exists $changed $j]} {
            set shape [dict get $changed $j]
        }
        foreach corner $shape {
            lassign $corner t value
            if {$t < 0 || $t > 1000} {
                error "corner at $t ps is outside the period"
            }
            set t [expr {1000 * $j + $t}]

            # Shared corner at a period seam
            if {[llength $points] && $t == [lindex $points end 0]} {
                if {$value != [lindex $points end 1]} {
                    error "signal steps at $t ps from [lindex $points end 1] to $value"
                }
                continue
            }
            if {[llength $points] && $t < [lindex $points end 0]} {
                error "corner at $t ps comes before [lindex $points end 0] ps"
            }
            lappend points [list $t $value]
        }
    }
    return $points
}

proc source_line {node spec} {
    if {[llength $spec] == 1 && [string is double -strict $spec]} {
        return "v$node $node 0 $spec"
    }
    set pairs {}
    foreach point [points $spec] {
        lappend pairs "[lindex $point 0]p [lindex $point 1]"
    }
    set lines {}
    foreach {a b c d} $pairs {
        lappend lines "+ [string trim "$a $b $c $d"]"
    }
    return "v$node $node 0 pwl(\n[join $lines \n]\n+ )"
}

# Gate drive of Mp, low from on to off of the next period (crossings of
# VIN/2, 50 ps edges)
proc gate_p {off on} {
    list {0 0} [list [expr {$off - 25}] 0] [list [expr {$off + 25}] 1.2] \
        [list [expr {$on - 25}] 1.2] [list [expr {$on + 25}] 0] {1000 0}
}

# Default waveforms. The PWM output crosses VDD/2 rising at 660 ps and
# falling at 60 ps of the next period, so it is high for 400 ps (40 %).
# Vp falls 100 ps after the PWM rise and rises 180 ps after its fall, so
# Mp is on from 760 ps to 240 ps of the next period (480 ps, a stretch of
# 80 ps) and off for 520 ps. LX falls at 10 V/ns from 300 ps, reaches 0 V
# at 420 ps and its least value of -150 mV at 435 ps. Vn rises at 10 V/ns
# from 400 ps, so it crosses 0.45 V at 445 ps, where LX reads -100 mV.
# LX takes 60 ps to fall from 70 % to 20 % of VIN and 28.8 ps to rise
# (20.8 V/ns from 760 ps). The reference output ramps up over 120 ps from
# 100 ps and down over 200 ps from 600 ps, a 60 ps rise and a 100 ps fall.
# The replica's current is a 50 mA trapezoid of 5 pC on the rise and a
# negative lobe on the fall, so the floor is 5 pC times 1.2 V times 1 GHz.
set defaults [dict create \
    lx    [list {{0 1.2} {300 1.2} {435 -0.15} {455 -0.05} {760 -0.05} {820 1.2} {1000 1.2}}] \
    vn    [list {{0 0} {400 0} {520 1.2} {700 1.2} {720 0} {1000 0}}] \
    vp    [list [gate_p 240 760]] \
    vout  0.6 \
    pwm   [list {{0 1.2} {35 1.2} {85 0} {635 0} {685 1.2} {1000 1.2}}] \
    iin   0 \
    ipgnd 0 \
    pin1  0.02 \
    pin2  0.005 \
    ref    [list {{0 0} {100 0} {220 1.2} {600 1.2} {800 0} {1000 0}}] \
    ifloor [list {{0 0} {100 0} {110 0.05} {200 0.05} {210 0} {600 0} {610 -0.03} {790 -0.03} {800 0} {1000 0}}]]

set lx_default [lindex [dict get $defaults lx] 0]
set vn_default [lindex [dict get $defaults vn] 0]
set ref_default [lindex [dict get $defaults ref] 0]

set scalars [dict create period 1e-9 vin_level 1.2 vdd_level 1.2 load_current 0.02]

# Writes the deck of one case. A let given as an empty string is left out.
proc deck {name signals lets tran} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set signals [dict merge $::defaults $signals]
    set body [list "* figures case $name"]
    dict for {node spec} $signals {
        lappend body [source_line $node $spec]
    }
    lappend body .control "set num_threads=1" $tran
    set all {}
    foreach node [dict keys $::defaults] {
        dict set all probe_$node v($node)
    }
    set all [dict merge $all $::scalars $lets]
    dict for {vector value} $all {
        if {$value ne ""} {
            lappend body "let $vector = $value"
        }
    }
    lappend body ".include $::include" .endc .end
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $body \n]
    close $channel
    return $folder
}

# Runs a case and returns its log's values. The run is bounded by its step
# count (8 ns at 1 ps) and the five frames of the include, so it takes no
# time limit. Line buffering keeps a message on stderr from landing inside
# a printed number.
proc run {name signals {lets {}} {tran {}}} {
    if {$tran eq ""} {
        set tran "tran 1p ${::periods}n"
    }
    set folder [deck $name $signals $lets $tran]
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

# Figures of the default waveforms. Pout is 0.6 V times 20 mA, so the
# efficiencies are 12 / 20, 12 / (20 - 5) and 12 / (20 - 6).
set expected [dict create \
    vout_v             0.6    \
    drift_mv           0      \
    ripple_pct         0      \
    lx_min_mv          -150   \
    vclk_at_mn_on_mv   -100   \
    mn_missed_periods  0      \
    mp_off_ps          520    \
    shoot_through_fc   0      \
    shoot_through_pct  0      \
    duty_pct           40     \
    stretch_ps         80     \
    pin1_mw            20     \
    pin2_mw            5      \
    pout_mw            12     \
    eff_raw_pct        60     \
    eff_effective_pct  80     \
    lx_rise_ps         28.8   \
    lx_fall_ps         60     \
    lx_edge_missed_periods 0  \
    ref_rise_ps        60     \
    ref_fall_ps        100    \
    ref_fall_ratio     1.666667 \
    pin2_floor_mw      6      \
    eff_floor_pct      85.714286]

# Sampling at 1 ps moves each edge of a 0/1 vector by up to half a step
set tolerance [dict create \
    vout_v             1e-5   \
    drift_mv           0.01   \
    ripple_pct         0.01   \
    lx_min_mv          0.5    \
    vclk_at_mn_on_mv   0.5    \
    mn_missed_periods  0      \
    mp_off_ps          1      \
    shoot_through_fc   1      \
    shoot_through_pct  0.005  \
    duty_pct           0.2    \
    stretch_ps         1      \
    pin1_mw            0.001  \
    pin2_mw            0.001  \
    pout_mw            0.001  \
    eff_raw_pct        0.01   \
    eff_effective_pct  0.01   \
    lx_rise_ps         0.1    \
    lx_fall_ps         0.1    \
    lx_edge_missed_periods 0  \
    ref_rise_ps        0.1    \
    ref_fall_ps        0.1    \
    ref_fall_ratio     0.001  \
    pin2_floor_mw      0.001  \
    eff_floor_pct      0.01]

# ok, or the figures that miss their expected values
proc compare {values wanted} {
    set misses {}
    dict for {name value} $wanted {
        set found [figure $values $name]
        set allowed [dict get $::tolerance $name]
        if {abs($found - $value) > $allowed} {
            lappend misses "$name = $found, not $value +- $allowed"
        }
    }
    if {[llength $misses] == 0} {
        return ok
    }
    return [join $misses "; "]
}

# The whole set of figures, with some changed
proc every {args} {
    return [dict merge $::expected $args]
}

# ------------------------------------------------------------------------
# Log judging
# ------------------------------------------------------------------------

test figures-1.1 {the stage bench may fail the vn_cross measure of the include} -body {
    expr {"vn_cross" in $allowed}
} -result 1

test figures-1.2 {may_fail is read from the named bench only} -body {
    list [may_fail [file join $cases two_benches.toml] stage] \
        [may_fail [file join $cases two_benches.toml] other]
} -result {vn_cross {first_cross second_cross}}

test figures-1.3 {a configuration without the stage bench fails} -body {
    may_fail [file join $cases no_stage.toml] stage
} -returnCodes error -match glob -result {*no_stage.toml has 0 \[\[bench\]\] tables named stage}

test figures-1.4 {a may_fail list over several lines fails} -body {
    may_fail [file join $cases split_list.toml] stage
} -returnCodes error -match glob -result {*split_list.toml line 6: may_fail is not a one-line list}

test figures-1.5 {the failed measure of an allowed name leaves the run standing} -body {
    set values [judge [file join $cases allowed_miss.txt] {vn_cross}]
    list [figure $values vclk_at_mn_on_mv] [figure $values mn_missed_periods]
} -result {1.200000e+03 1.000000e+00}

test figures-1.6 {the same log with the name not allowed is voided} -body {
    judge [file join $cases allowed_miss.txt] {other_cross}
} -returnCodes error -result {run voided by line 3: Error: measure  vn_cross  when(WHEN) : out of interval}

test figures-1.7 {a failed measure of another name voids the run} -body {
    judge [file join $cases frame_miss.txt] {vn_cross}
} -returnCodes error -result {run voided by line 3: Error: measure  frame_off  when(WHEN) : out of interval}

test figures-1.8 {an error line in lower case voids the run} -body {
    judge [file join $cases lower_case.txt] {vn_cross}
} -returnCodes error -result {run voided by line 4: Syntax error in meas line}

test figures-1.9 {a missing vector voids the run} -body {
    judge [file join $cases checkvalid.txt] {vn_cross}
} -returnCodes error -match glob -result {run voided by line 3: Warning from checkvalid: vector probe_vn *}

test figures-1.10 {an unknown command voids the run} -body {
    judge [file join $cases no_command.txt] {vn_cross}
} -returnCodes error -result {run voided by line 3: mesure: no such command available in ngspice}

test figures-1.11 {a figure missing from the log is an error} -body {
    figure [judge [file join $cases allowed_miss.txt] {vn_cross}] mp_off_ps
} -returnCodes error -result {figure mp_off_ps is missing from the log}

test figures-1.12 {a garbled number fails} -body {
    judge [file join $cases garbled.txt] {vn_cross}
} -returnCodes error -match glob -result {*garbled.txt line 4: '6.0O0000e-01' of vout_v is not a number}

test figures-1.13 {a figure printed twice fails} -body {
    figure [judge [file join $cases twice.txt] {vn_cross}] vout_v
} -returnCodes error -result {figure vout_v is printed 2 times}

test figures-1.14 {a missing or empty log fails} -body {
    list [catch {judge [file join $cases no_such.log] {}} message] [string match *no_such.log:* $message] \
        [catch {judge [file join $cases empty.txt] {}} message] [string match {*empty.txt: empty log} $message]
} -result {1 1 1 1}

test figures-1.15 {a nan figure fails} -body {
    judge [file join $cases nan.txt] {vn_cross}
} -returnCodes error -match glob -result {*nan.txt line 3: 'nan' of mp_off_ps is not a number}

test figures-1.16 {a log without transient data fails} -body {
    judge [file join $cases no_rows.txt] {vn_cross}
} -returnCodes error -match glob -result {*no_rows.txt: no transient data rows}

test figures-1.17 {the default waveforms give every hand figure} -body {
    compare [run defaults {}] $expected
} -result ok

# ------------------------------------------------------------------------
# Duty and stretch
# ------------------------------------------------------------------------

test figures-2.1 {a 40 % pulse with Vp 100 ps late on its fall and 180 ps on its rise} -body {
    compare [run pulse40 {}] {duty_pct 40 stretch_ps 80 mp_off_ps 520}
} -result ok

# The PWM pulse is the default 40 % one. Mp turns on 180 ps after the PWM
# rise and off 100 ps after its fall, so the on-time is 80 ps shorter
# than the 400 ps pulse and the off-time is 680 ps. LX rises 80 ps later
# with Vp, because a rise that ends before Mp turns on voids the run.
test figures-2.2 {Vp delayed more on its fall than on its rise gives a negative stretch} -body {
    compare [run shrunk [list vp [list [gate_p 160 840]] \
        lx [list {{0 1.2} {300 1.2} {435 -0.15} {455 -0.05} {840 -0.05} {900 1.2} {1000 1.2}}]]] \
        {duty_pct 40 stretch_ps -80 mp_off_ps 680}
} -result ok

# Equal delays of 100 ps move the frames 40 ps earlier.
test figures-2.3 {equal delays give no stretch} -body {
    compare [run equal [list vp [list [gate_p 160 760]]]] \
        {duty_pct 40 stretch_ps 0 mp_off_ps 600}
} -result ok

# A 25 % pulse, rising at 660 ps and falling at 910 ps, against the same
# Vp: Mp is on for 480 ps, 230 ps longer than the pulse.
test figures-2.4 {a 25 % pulse} -body {
    compare [run quarter [list pwm [list {{0 0} {635 0} {685 1.2} {885 1.2} {935 0} {1000 0}}]]] \
        {duty_pct 25 stretch_ps 230}
} -result ok

# The PWM output swings to 1.0 V, so its mid level is 0.5 V. With
# vdd_level at 1.0 V the edges cross at 660 ps and 60 ps. A fixed level
# of 0.6 V would read 5 ps later on the rise and 5 ps earlier on the
# fall, a duty of 39 %.
test figures-2.5 {the PWM level is half of vdd_level} -body {
    compare [run pwm_level [list pwm [list {{0 1.0} {35 1.0} {85 0} {635 0} {685 1.0} {1000 1.0}}]] \
        {vdd_level 1.0}] {duty_pct 40 stretch_ps 80}
} -result ok

# The last measured period has a 30 % pulse (rising at 760 ps) and period
# 1 a 10 % one (rising at 960 ps), so the mean over the measured periods
# is (4 * 40 + 30) / 5 = 38 % and the mean stretch 480 - 380 = 100 ps.
test figures-2.6 {duty and stretch are means over the measured periods} -body {
    set pwm_default [lindex [dict get $defaults pwm] 0]
    compare [run duty_mean [list pwm [list $pwm_default \
        1 {{0 1.2} {35 1.2} {85 0} {935 0} {985 1.2} {1000 1.2}} \
        $last_measured {{0 1.2} {35 1.2} {85 0} {735 0} {785 1.2} {1000 1.2}}]]] \
        {duty_pct 38 stretch_ps 100}
} -result ok

# ------------------------------------------------------------------------
# Output rail
# ------------------------------------------------------------------------

# A triangle from 0.585 V to 0.615 V has a mean of 0.6 V, and 30 mV of
# 0.6 V is 5 %.
test figures-3.1 {a triangle of 30 mV peak to peak} -body {
    compare [run triangle [list vout [list {{0 0.585} {500 0.615} {1000 0.585}}]]] \
        {vout_v 0.6 ripple_pct 5.0 drift_mv 0}
} -result ok

# Vout steps by 2 mV over the last 10 ps of period 5, so the last measured
# period sits at 0.602 V and the first at 0.6 V. The step adds 0.01 mV to
# the mean of period 5, so vout_v is 0.6 + (2 + 0.01) / 5 mV.
test figures-3.2 {a rise of 2 mV between the first and last measured periods} -body {
    compare [run drift_up [list vout [list {{0 0.6} {1000 0.6}} \
        5 {{0 0.6} {990 0.6} {1000 0.602}} 6 {{0 0.602} {1000 0.602}} 7 {{0 0.602} {1000 0.602}}]]] \
        {drift_mv 2.0 vout_v 0.600402}
} -result ok

test figures-3.3 {a fall of 2 mV reads the same drift} -body {
    compare [run drift_down [list vout [list {{0 0.6} {1000 0.6}} \
        5 {{0 0.6} {990 0.6} {1000 0.598}} 6 {{0 0.598} {1000 0.598}} 7 {{0 0.598} {1000 0.598}}]]] \
        {drift_mv 2.0 vout_v 0.599598}
} -result ok

# Vout rises by 2 mV at the end of period 1 and falls back halfway
# through period 7, both outside the measured periods.
test figures-3.4 {steps outside the measured periods give no drift} -body {
    compare [run drift_outside [list vout [list {{0 0.602} {1000 0.602}} \
        0 {{0 0.6} {1000 0.6}} 1 {{0 0.6} {990 0.6} {1000 0.602}} 7 {{0 0.602} {500 0.602} {510 0.6} {1000 0.6}}]]] \
        {drift_mv 0 vout_v 0.602 ripple_pct 0}
} -result ok

# Vout steps by 2 mV over the first 10 ps of period 3, right after the
# first measured period. The step takes 0.01 mV from the mean of period 3,
# so vout_v is 0.6 + (4 * 2 - 0.01) / 5 mV.
test figures-3.5 {a step right after the first measured period} -body {
    compare [run drift_early [list vout [list {{0 0.602} {1000 0.602}} \
        0 {{0 0.6} {1000 0.6}} 1 {{0 0.6} {1000 0.6}} 2 {{0 0.6} {1000 0.6}} 3 {{0 0.6} {10 0.602} {1000 0.602}}]]] \
        {drift_mv 2.0 vout_v 0.601598}
} -result ok

# ------------------------------------------------------------------------
# Shoot-through
# ------------------------------------------------------------------------

# Vn falls late, so it is above 0.3 V until 815 ps, and Vp is below 0.9 V
# from 747.5 ps. The current from VIN is a 4 mA trapezoid of 40 ps with 5
# ps edges (4 mA times 45 ps is 180 fC) inside a wider 8 mA pulse to PGND,
# so the lesser current is the 4 mA one throughout.
set vn_late    {{0 0} {400 0} {520 1.2} {800 1.2} {820 0} {1000 0}}
set small      {{0 0} {750 0} {755 0.004} {795 0.004} {800 0} {1000 0}}
set wide       {{0 0} {740 0} {745 0.008} {805 0.008} {810 0} {1000 0}}

# Trapezoid of a given height from 750 ps to 800 ps
proc pulse {height} {
    list {0 0} {750 0} [list 755 $height] [list 795 $height] {800 0} {1000 0}
}

test figures-4.1 {overlapping currents inside the gate window} -body {
    compare [run overlap [list vn [list $vn_late] iin [list $small] ipgnd [list $wide]]] \
        {shoot_through_fc 180 shoot_through_pct 0.9}
} -result ok

# At 10 mA of load the same charge is twice the share of the period.
test figures-4.2 {the lesser current is taken when it flows to PGND} -body {
    compare [run overlap_swapped [list vn [list $vn_late] iin [list $wide] ipgnd [list $small]] \
        {load_current 0.01}] {shoot_through_fc 180 shoot_through_pct 1.8}
} -result ok

# Both currents flow from 600 ps to 650 ps, where Vn is high but Vp is
# at VIN, and from 100 ps to 150 ps, where Vn is low.
test figures-4.3 {currents together while a gate is off give no shoot-through} -body {
    set from_vin {{0 0} {100 0} {105 0.004} {145 0.004} {150 0} {600 0} {605 0.004} {645 0.004} {650 0} {1000 0}}
    set to_pgnd  {{0 0} {95 0} {100 0.008} {150 0.008} {155 0} {595 0} {600 0.008} {650 0.008} {655 0} {1000 0}}
    compare [run apart_gates [list vn [list $vn_late] iin [list $from_vin] ipgnd [list $to_pgnd]]] \
        {shoot_through_fc 0 shoot_through_pct 0}
} -result ok

test figures-4.4 {currents one after the other inside the gate window give no shoot-through} -body {
    set from_vin {{0 0} {750 0} {752 0.004} {768 0.004} {770 0} {1000 0}}
    set to_pgnd  {{0 0} {780 0} {782 0.008} {798 0.008} {800 0} {1000 0}}
    compare [run apart_times [list vn [list $vn_late] iin [list $from_vin] ipgnd [list $to_pgnd]]] \
        {shoot_through_fc 0 shoot_through_pct 0}
} -result ok

# Vp pauses at 0.89 V or 0.91 V from 740 ps to 790 ps on its fall, and a
# 4 mA pulse of 20 ps with 5 ps edges (100 fC) flows inside the pause.
proc paused_vp {level} {
    list {0 0} {215 0} {265 1.2} {735 1.2} [list 740 $level] [list 790 $level] {820 0} {1000 0}
}
set short {{0 0} {750 0} {755 0.004} {775 0.004} {780 0} {1000 0}}
set cover {{0 0} {745 0} {750 0.008} {780 0.008} {785 0} {1000 0}}

test figures-4.5 {overlap with Vp at VIN - 0.31 V counts} -body {
    compare [run vp_below [list vn [list $vn_late] vp [list [paused_vp 0.89]] iin [list $short] ipgnd [list $cover]]] \
        {shoot_through_fc 100}
} -result ok

test figures-4.6 {overlap with Vp at VIN - 0.29 V does not count} -body {
    compare [run vp_above [list vn [list $vn_late] vp [list [paused_vp 0.91]] iin [list $short] ipgnd [list $cover]]] \
        {shoot_through_fc 0}
} -result ok

# Vn pauses at 0.31 V or 0.29 V from 710 ps to 850 ps on its fall, Vp is
# at 0 V from 785 ps, and the 100 fC pulse flows from 800 ps to 830 ps.
proc paused_vn {level} {
    list {0 0} {400 0} {520 1.2} {700 1.2} [list 710 $level] [list 850 $level] {860 0} {1000 0}
}
set late_short {{0 0} {800 0} {805 0.004} {825 0.004} {830 0} {1000 0}}
set late_cover {{0 0} {795 0} {800 0.008} {830 0.008} {835 0} {1000 0}}

test figures-4.7 {overlap with Vn at 0.31 V counts} -body {
    compare [run vn_above [list vn [list [paused_vn 0.31]] iin [list $late_short] ipgnd [list $late_cover]]] \
        {shoot_through_fc 100}
} -result ok

test figures-4.8 {overlap with Vn at 0.29 V does not count} -body {
    compare [run vn_below [list vn [list [paused_vn 0.29]] iin [list $late_short] ipgnd [list $late_cover]]] \
        {shoot_through_fc 0}
} -result ok

# 4 mA in one measured period (180 fC), 2 mA in the others (90 fC), and
# 8 mA (360 fC) in periods 1 and 7, outside the measured ones.
test figures-4.9 {the largest charge in the first measured period} -body {
    compare [run shoot_first [list vn [list $vn_late] ipgnd [list $wide] \
        iin [list [pulse 0.002] 1 [pulse 0.008] $first_measured [pulse 0.004] 7 [pulse 0.008]]]] \
        {shoot_through_fc 180 shoot_through_pct 0.9}
} -result ok

test figures-4.10 {the largest charge in the last measured period} -body {
    compare [run shoot_last [list vn [list $vn_late] ipgnd [list $wide] \
        iin [list [pulse 0.002] 1 [pulse 0.008] $last_measured [pulse 0.004] 7 [pulse 0.008]]]] \
        {shoot_through_fc 180 shoot_through_pct 0.9}
} -result ok

# ------------------------------------------------------------------------
# LX at Mn turn-on
# ------------------------------------------------------------------------

# LX falls at 10 mV/ps through 0 V at 420 ps. Vn rising from 355 ps
# crosses 0.45 V at 400 ps, where LX is still 200 mV, and from 275 ps it
# crosses at 320 ps, where LX is 1.0 V.
set vn_early   {{0 0} {355 0} {475 1.2} {700 1.2} {720 0} {1000 0}}
set vn_earlier {{0 0} {275 0} {395 1.2} {700 1.2} {720 0} {1000 0}}

test figures-5.1 {Vn crossing before LX reaches 0 V reads a positive LX} -body {
    compare [run vclk_before [list vn [list $vn_early]]] {vclk_at_mn_on_mv 200 mn_missed_periods 0}
} -result ok

test figures-5.2 {Vn crossing after LX passes 0 V reads a negative LX} -body {
    compare [run vclk_after {}] {vclk_at_mn_on_mv -100 mn_missed_periods 0}
} -result ok

test figures-5.3 {the largest reading in the first measured period} -body {
    compare [run vclk_first [list vn [list $vn_default \
        1 $vn_earlier $first_measured $vn_early 7 $vn_earlier]]] {vclk_at_mn_on_mv 200}
} -result ok

test figures-5.4 {the largest reading in the last measured period} -body {
    compare [run vclk_last [list vn [list $vn_default \
        1 $vn_earlier $last_measured $vn_early 7 $vn_earlier]]] {vclk_at_mn_on_mv 200}
} -result ok

# Vn rises at 10 mV/ps from 400 ps and stops at 0.44 V or 0.46 V. The
# 0.46 V peak crosses at 445 ps, as the full rise does.
proc peaked_vn {level} {
    set top [expr {400 + round($level * 100)}]
    list {0 0} {400 0} [list $top $level] [list 600 $level] {620 0} {1000 0}
}

test figures-5.5 {a Vn that peaks at 0.44 V in one period counts VIN there} -body {
    compare [run missed_one [list vn [list $vn_default 4 [peaked_vn 0.44]]]] \
        [every vclk_at_mn_on_mv 1200 mn_missed_periods 1]
} -result ok

test figures-5.6 {a Vn that peaks at 0.46 V in that period crosses} -body {
    compare [run crossed_one [list vn [list $vn_default 4 [peaked_vn 0.46]]]] \
        [every vclk_at_mn_on_mv -100 mn_missed_periods 0]
} -result ok

# At a vin_level of 1.14 V Vp crosses its mid level of 0.57 V 1.25 ps
# sooner on the rise and later on the fall, so Mp is off for 522.5 ps and
# on for 477.5 ps. LX's levels drop to 0.228 V and 0.798 V, so its fall
# reads 57 ps and its rise 27.36 ps.
test figures-5.7 {a Vn that never crosses counts every period as VIN} -body {
    compare [run missed_all [list vn [list [peaked_vn 0.44]]] {vin_level 1.14}] \
        [every vclk_at_mn_on_mv 1140 mn_missed_periods 5 mp_off_ps 522.5 stretch_ps 77.5 \
            lx_fall_ps 57 lx_rise_ps 27.36 ref_fall_ratio 1.754386]
} -result ok

# ------------------------------------------------------------------------
# Mp off-time and LX minimum
# ------------------------------------------------------------------------

# An off-time of 400 ps (Mp turning off at 360 ps) in one measured
# period, and of 360 ps in period 1. The later turn-off leaves the frame
# edges where they were.
test figures-6.1 {the least off-time in the first measured period} -body {
    compare [run off_first [list vp [list [gate_p 240 760] 1 [gate_p 400 760] $first_measured [gate_p 360 760]]]] \
        {mp_off_ps 400}
} -result ok

test figures-6.2 {the least off-time in the last measured period} -body {
    compare [run off_last [list vp [list [gate_p 240 760] 1 [gate_p 400 760] $last_measured [gate_p 360 760]]]] \
        {mp_off_ps 400}
} -result ok

# LX dips to -200 mV or -250 mV in the first and last measured periods,
# and to -400 mV in periods 1 and 7.
proc dipped_lx {level} {
    list {0 1.2} {300 1.2} [list 440 $level] {455 -0.05} {760 -0.05} {820 1.2} {1000 1.2}
}

test figures-6.3 {the lowest LX in the last measured period} -body {
    compare [run lx_last [list lx [list $lx_default 1 [dipped_lx -0.4] \
        $first_measured [dipped_lx -0.2] $last_measured [dipped_lx -0.25] 7 [dipped_lx -0.4]]]] {lx_min_mv -250}
} -result ok

test figures-6.4 {the lowest LX in the first measured period} -body {
    compare [run lx_first [list lx [list $lx_default 1 [dipped_lx -0.4] \
        $first_measured [dipped_lx -0.25] $last_measured [dipped_lx -0.2] 7 [dipped_lx -0.4]]]] {lx_min_mv -250}
} -result ok

# ------------------------------------------------------------------------
# Supply power and efficiency
# ------------------------------------------------------------------------

# Vout held at 0.5 V with 30 mA gives 15 mW. Pin1 is a triangle from 15
# mW to 35 mW (a mean of 25 mW) and Pin2 is 5 mW, so the raw efficiency
# is 15 / 25 and the effective one 15 / 20.
test figures-7.1 {efficiencies from a known Pout, Pin1 and Pin2} -body {
    compare [run efficiency [list vout 0.5 pin1 [list {{0 0.015} {500 0.035} {1000 0.015}}]] \
        {load_current 0.03}] {pout_mw 15 pin1_mw 25 pin2_mw 5 eff_raw_pct 60 eff_effective_pct 75}
} -result ok

test figures-7.2 {Pin1 below Pin2 voids the run and prints no effective efficiency} -body {
    set status [catch {run pin2_above [list pin1 0.005 pin2 0.006]} message]
    list $status $message [printed pin2_above eff_effective_pct] [printed pin2_above eff_raw_pct]
} -match glob -result {1 {run voided by line *: Error: Pin1 - Pin2 is not positive*} 0 1}

test figures-7.3 {Pin1 equal to Pin2 voids the run} -body {
    set status [catch {run pin2_equal [list pin1 0.005 pin2 0.005]} message]
    list $status $message [printed pin2_equal eff_effective_pct]
} -match glob -result {1 {run voided by line *: Error: Pin1 - Pin2 is not positive*} 0}

test figures-7.4 {Pin1 of zero voids the run and prints no raw efficiency} -body {
    set status [catch {run pin1_zero [list pin1 0 pin2 -0.001]} message]
    list $status $message [printed pin1_zero eff_raw_pct] [printed pin1_zero eff_effective_pct]
} -match glob -result {1 {run voided by line *: Error: Pin1 is not positive*} 0 1}

# ------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------

test figures-8.1 {a probe left unset voids the run} -body {
    run no_vn {} {probe_vn {}}
} -returnCodes error -match glob -result {run voided by line *}

test figures-8.2 {a load current left unset voids the run} -body {
    run no_load {} {load_current {}}
} -returnCodes error -match glob -result {run voided by line *}

test figures-8.3 {a Vp held at VIN gives no frames and voids the run} -body {
    run vp_high [list vp 1.2]
} -returnCodes error -match glob -result {run voided by line *: Error: measure  frame_off *}

test figures-8.4 {a Vp held at 0 V gives no frames and voids the run} -body {
    run vp_low [list vp 0]
} -returnCodes error -match glob -result {run voided by line *: Error: measure  frame_off *}

test figures-8.5 {a Vp that rises once and never falls voids the run} -body {
    run vp_once [list vp [list {{0 0} {1000 0}} 7 {{0 0} {215 0} {265 1.2} {1000 1.2}}]]
} -returnCodes error -match glob -result {run voided by line *: Error: measure  frame_on *}

# The run keeps its waveforms from 4 ns, or from 2.5 ns, so the measured
# periods from 2 ns to 7 ns are not all in it.
test figures-8.6 {a run without the first two measured periods voids the run} -body {
    run late_start {} {} "tran 1p ${periods}n 4n"
} -returnCodes error -match glob -result {run voided by line *}

test figures-8.7 {a run without half of the first measured period voids the run} -body {
    run half_start {} {} "tran 1p ${periods}n 2.5n"
} -returnCodes error -match glob -result {run voided by line *}

test figures-8.8 {a reference output probe left unset voids the run} -body {
    run no_ref {} {probe_ref {}}
} -returnCodes error -match glob -result {run voided by line *}

test figures-8.9 {a replica current probe left unset voids the run} -body {
    run no_ifloor {} {probe_ifloor {}}
} -returnCodes error -match glob -result {run voided by line *}

# ------------------------------------------------------------------------
# Edges of LX and of the reference output
# ------------------------------------------------------------------------

# Whether the log of a case holds a line that starts with a text
proc logged {name text} {
    set channel [open [file join $::work $name run.log]]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[string first $text $line] == 0} {
            return 1
        }
    }
    return 0
}

# LX sags to 1.01 V (16 % below VIN) during the on-time, falls from
# 282 ps at 10 V/ns and undershoots to -300 mV. Against VIN its 70 % and
# 20 % levels are passed at 299 ps and 359 ps. Against its own extremes
# of 1.2 V and -0.3 V the same fall would read 75 ps.
test figures-9.1 {LX edges with a sag and an undershoot} -body {
    compare [run sag_undershoot [list lx [list {{0 1.01} {282 1.01} {413 -0.3} {440 -0.05} \
        {760 -0.05} {820 1.2} {900 1.01} {1000 1.01}}]]] {lx_fall_ps 60 lx_rise_ps 28.8}
} -result ok

# LX passes 70 % on its fall at 236 ps and 20 % on its rise at 758.9 ps,
# both before Vp crosses VIN/2 (240 ps and 760 ps). Each edge ends after
# that crossing and is timed whole.
test figures-9.2 {LX edges that start before the Vp crossing} -body {
    compare [run lx_early [list lx [list {{0 1.2} {200 1.2} {335 -0.15} {355 -0.05} \
        {745 -0.05} {805 1.2} {1000 1.2}}]]] {lx_fall_ps 60 lx_rise_ps 28.8}
} -result ok

# LX at half speed (a 120 ps fall and 57.6 ps rise) in one measured period
# and at a third of it (180 ps and 86.4 ps) in periods 1 and 7, outside
# the measured ones. The means are (4 * 60 + 120) / 5 and
# (4 * 28.8 + 57.6) / 5.
set lx_slow   {{0 1.2} {300 1.2} {570 -0.15} {600 -0.05} {760 -0.05} {880 1.2} {1000 1.2}}
set lx_slower {{0 1.2} {300 1.2} {705 -0.15} {730 -0.05} {760 -0.05} {940 1.2} {1000 1.2}}

test figures-9.3 {slow LX edges in the first measured period} -body {
    compare [run lx_slow_first [list lx [list $lx_default \
        1 $lx_slower $first_measured $lx_slow 7 $lx_slower]]] {lx_fall_ps 72 lx_rise_ps 34.56}
} -result ok

test figures-9.4 {slow LX edges in the last measured period} -body {
    compare [run lx_slow_last [list lx [list $lx_default \
        1 $lx_slower $last_measured $lx_slow 7 $lx_slower]]] {lx_fall_ps 72 lx_rise_ps 34.56}
} -result ok

# The reference output with a 120 ps rise and a 200 ps fall in one
# measured period, and a 180 ps rise and a 250 ps fall in periods 1 and 7.
# Against LX's 60 ps fall the mean fall of 120 ps is a ratio of 2.
set ref_slow   {{0 0} {100 0} {340 1.2} {600 1.2} {1000 0}}
set ref_slower {{0 0} {100 0} {460 1.2} {500 1.2} {1000 0}}

test figures-9.5 {slow reference edges in the first measured period} -body {
    compare [run ref_slow_first [list ref [list $ref_default \
        1 $ref_slower $first_measured $ref_slow 7 $ref_slower]]] \
        {ref_rise_ps 72 ref_fall_ps 120 ref_fall_ratio 2}
} -result ok

test figures-9.6 {slow reference edges in the last measured period} -body {
    compare [run ref_slow_last [list ref [list $ref_default \
        1 $ref_slower $last_measured $ref_slow 7 $ref_slower]]] \
        {ref_rise_ps 72 ref_fall_ps 120 ref_fall_ratio 2}
} -result ok

# A reference fall of 126 ps from 600 ps is 63 ps from 70 % to 20 %.
test figures-9.7 {the fall ratio of a 63 ps reference fall to a 60 ps LX fall} -body {
    compare [run ratio [list ref [list {{0 0} {100 0} {220 1.2} {600 1.2} {726 0} {1000 0}}]]] \
        {ref_fall_ps 63 ref_fall_ratio 1.05}
} -result ok

# The reference output peaks at a level in period 4 on the default ramps.
# At 0.85 V it passes 0.84 V, so its rise there reads 84.71 ps and its fall
# 141.18 ps, means of 64.94 ps and 108.24 ps.
proc peaked_ref {level} {
    list {0 0} {100 0} [list 220 $level] [list 600 $level] {800 0} {1000 0}
}

test figures-9.8 {a reference output that peaks at 0.83 V in one period voids the run} -body {
    set status [catch {run ref_low_peak [list ref [list $ref_default 4 [peaked_ref 0.83]]]} message]
    list $status [string match {run voided by line *} $message] \
        [logged ref_low_peak "Error: the reference output misses an edge crossing in 1 "] \
        [printed ref_low_peak ref_rise_ps] [printed ref_low_peak ref_fall_ratio]
} -result {1 1 1 0 0}

test figures-9.9 {a reference output that peaks at 0.85 V in that period is timed} -body {
    compare [run ref_high_peak [list ref [list $ref_default 4 [peaked_ref 0.85]]]] \
        {ref_rise_ps 64.941 ref_fall_ps 108.235}
} -result ok

# The reference output falls only to a level in period 4 and rises from
# it in period 5. At 0.23 V the fall there reads 111.34 ps and the next
# rise 74.23 ps, means of 102.27 ps and 62.85 ps.
proc bottomed_ref {level} {
    list $::ref_default \
        4 [list {0 0} {100 0} {220 1.2} {600 1.2} [list 780 $level] [list 1000 $level]] \
        5 [list [list 0 $level] [list 100 $level] {220 1.2} {600 1.2} {800 0} {1000 0}]
}

test figures-9.10 {a reference output that bottoms at 0.25 V in one period voids the run} -body {
    set status [catch {run ref_high_bottom [list ref [bottomed_ref 0.25]]} message]
    list $status [string match {run voided by line *} $message] \
        [logged ref_high_bottom "Error: the reference output misses an edge crossing"] \
        [printed ref_high_bottom ref_fall_ps]
} -result {1 1 1 0}

test figures-9.11 {a reference output that bottoms at 0.23 V in that period is timed} -body {
    compare [run ref_low_bottom [list ref [bottomed_ref 0.23]]] \
        {ref_fall_ps 102.268 ref_rise_ps 62.845}
} -result ok

test figures-9.12 {a reference output held at 0 V voids the run} -body {
    set status [catch {run ref_flat [list ref 0]} message]
    list $status [logged ref_flat "Error: the reference output misses an edge crossing in 5 "]
} -result {1 1}

# LX falls at 10 V/ns to a level in period 4, stays there until Mp turns
# on and rises to VIN by 820 ps. At 0.23 V the fall is whole and the rise
# from 0.23 V reads 37.11 ps, a mean of 30.46 ps.
proc floored_lx {level} {
    list {0 1.2} {300 1.2} [list [expr {300 + round((1.2 - $level) * 100)}] $level] \
        [list 760 $level] {820 1.2} {1000 1.2}
}

test figures-9.13 {an LX that falls only to 0.25 V in one period prints no LX edges and keeps the run} -body {
    set values [run lx_high_floor [list lx [list $lx_default 4 [floored_lx 0.25]]]]
    list [expr {int([figure $values lx_edge_missed_periods])}] [printed lx_high_floor lx_fall_ps] \
        [printed lx_high_floor lx_rise_ps] [printed lx_high_floor ref_fall_ratio] \
        [printed lx_high_floor ref_fall_ps] [printed lx_high_floor vclk_at_mn_on_mv] \
        [printed lx_high_floor eff_effective_pct]
} -result {1 0 0 0 1 1 1}

test figures-9.14 {an LX that falls to 0.23 V in that period is timed} -body {
    compare [run lx_low_floor [list lx [list $lx_default 4 [floored_lx 0.23]]]] \
        {lx_fall_ps 60 lx_rise_ps 30.463 lx_edge_missed_periods 0}
} -result ok

test figures-9.15 {an LX held at VIN counts five missed periods and keeps the run} -body {
    set values [run lx_flat [list lx 1.2]]
    list [expr {int([figure $values lx_edge_missed_periods])}] [printed lx_flat lx_fall_ps] [printed lx_flat pin1_mw]
} -result {5 0 1}

# ------------------------------------------------------------------------
# Clock load floor
# ------------------------------------------------------------------------

# A triangle of 80 mA over 100 ps (4 pC) on the rise with a negative lobe
# on the fall, 8 pC in period 4 and 20 pC in periods 1 and 7. The mean
# over the measured periods is 4.8 pC, 5.76 mW at 1.2 V and 1 GHz, so the
# floor efficiency is 12 / (20 - 5.76).
proc charge_pulse {peak} {
    list {0 0} {100 0} [list 150 $peak] {200 0} {600 0} {610 -0.03} {790 -0.03} {800 0} {1000 0}
}

test figures-10.1 {the floor from known current pulses} -body {
    compare [run floor_pulses [list ifloor [list [charge_pulse 0.08] \
        1 [charge_pulse 0.4] 4 [charge_pulse 0.16] 7 [charge_pulse 0.4]]]] \
        {pin2_floor_mw 5.76 eff_floor_pct 84.269663}
} -result ok

# The same charge at a vdd_level of 1.0 V gives 4.8 mW. The reference
# ramps swing to 1.0 V, so its levels and edges stay where they were.
test figures-10.2 {the floor scales with vdd_level} -body {
    compare [run floor_vdd [list ifloor [list [charge_pulse 0.08] \
        1 [charge_pulse 0.4] 4 [charge_pulse 0.16] 7 [charge_pulse 0.4]] \
        ref [list {{0 0} {100 0} {220 1.0} {600 1.0} {800 0} {1000 0}}]] {vdd_level 1.0}] \
        {pin2_floor_mw 4.8 eff_floor_pct 78.947368 ref_rise_ps 60 ref_fall_ps 100}
} -result ok

# Pin1 of 6.1 mW against the default floor of 6 mW reads 12000 %, and
# Pin1 of 5.9 mW leaves no positive denominator.
test figures-10.3 {Pin1 just above the floor gives a floor efficiency} -body {
    compare [run floor_above [list pin1 0.0061 pin2 0.001]] {eff_floor_pct 12000}
} -result ok

test figures-10.4 {Pin1 just below the floor voids the run and prints no floor efficiency} -body {
    set status [catch {run floor_below [list pin1 0.0059 pin2 0.001]} message]
    list $status $message [printed floor_below eff_floor_pct] [printed floor_below eff_effective_pct]
} -match glob -result {1 {run voided by line *: Error: Pin1 - Pin2 floor is not positive*} 0 1}

cleanupTests
