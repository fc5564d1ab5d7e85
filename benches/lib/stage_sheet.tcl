# ------------------------------------------------------------------------
# stage_sheet.tcl   Stage tables from the stage runs of signoff
# ------------------------------------------------------------------------

namespace eval stage_sheet {
    variable root   [file normalize [file join [file dirname [info script]] .. ..]]
    variable loads  {10 20 30}

    # Ideal stage of the off-time sum: Mp of 0 ohm, instant gate edges,
    # Mn freewheeling at a fixed drop, and Cclk falling on the peak
    # inductor current
    variable ideal {
        period      1e-9
        vout        0.6
        inductance  8e-9
        resistance  5.0
        cclk        5e-12
        freewheel   -0.09
    }

    # Cases of the sum
    variable room_cases {ss_cold 20 ss_cold 30 ss_hot 20 ss_hot 30}
}
source [file join $stage_sheet::root benches lib datasheet.tcl]
source [file join $stage_sheet::root benches lib state.tcl]

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

# Figures of one run log, the last value of each name. A run voided by an
# error keeps its first error, which the tables print in place of figures.
proc stage_sheet::run {log} {
    set run [state::log $log {vn_cross}]
    set result [dict get $run figures]
    set errors [dict get $run errors]
    if {[llength $errors]} {
        regsub {^Error:\s*} [lindex $errors 0] {} message
        dict set result error $message
    }
    return $result
}

# Runs of the stage bench under a signoff folder, as CORNER -> LOAD -> figures
proc stage_sheet::runs {folder} {
    variable loads
    set result [dict create]
    foreach corner $datasheet::corners {
        foreach load $loads {
            set log [file join $folder spec stage ${corner}_iload_${load}m run.log]
            dict set result $corner $load [run $log]
        }
    }
    return $result
}

# The study's columns of one corner and load (doc/sizing/operating.rst)
proc stage_sheet::study {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] in $datasheet::corners && [string is integer -strict [lindex $fields 1]]} {
            if {[llength $fields] != 12} {
                error "$file: '$line' is not a row of 12 fields"
            }
            lassign $fields corner load on off pulse margin when lx pin1 pin2 eff raw
            foreach value [list $on $off $lx $pin1 $pin2 $raw] {
                if {![string is double -strict $value]} {
                    error "$file: '$value' in '$line' is not a number"
                }
            }
            dict set result $corner $load [dict create on $on off $off lx $lx pin1 $pin1 pin2 $pin2 eff $eff raw $raw]
        }
    }
    if {[dict size $result] == 0} {
        error "$file holds no operating rows"
    }
    return $result
}

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

proc stage_sheet::value {figures name format} {
    if {[dict exists $figures $name]} {
        return [format $format [dict get $figures $name]]
    }
    if {[dict exists $figures error]} {
        return "void"
    }
    error "no $name in a run that printed no error"
}

proc stage_sheet::rows_table {runs} {
    variable loads
    set rows {}
    foreach corner $datasheet::corners {
        foreach load $loads {
            set figures [dict get $runs $corner $load]
            lappend rows [list $corner $load \
                [value $figures vout_v %.4f] \
                [value $figures drift_mv %.2f] \
                [value $figures ripple_pct %.2f] \
                [value $figures vclk_at_mn_on_mv %.0f] \
                [value $figures mn_missed_periods %.0f] \
                [value $figures shoot_through_pct %.2f] \
                [value $figures eff_effective_pct %.0f]]
        }
    }
    datasheet::table {corner "load (mA)" "Vout (V)" "drift (mV)" "ripple (%)" \
        "LX at Mn on (mV)" "missed" "shoot-through (%)" "eff (%)"} $rows
}

proc stage_sheet::timing_table {runs study} {
    variable loads
    set rows {}
    foreach corner $datasheet::corners {
        foreach load $loads {
            set figures [dict get $runs $corner $load]
            set predicted [dict get $study $corner $load]
            set on "void"
            if {[dict exists $figures duty_pct]} {
                set on [format %.1f [expr {[dict get $figures duty_pct]
                    + [dict get $figures stretch_ps] / 10.0}]]
            }
            lappend rows [list $corner $load \
                [value $figures duty_pct %.1f] \
                [value $figures stretch_ps %.0f] \
                $on [dict get $predicted on] \
                [value $figures mp_off_ps %.0f] [dict get $predicted off] \
                [value $figures vclk_at_mn_on_mv %.0f] [dict get $predicted lx] \
                [value $figures lx_min_mv %.0f] \
                [value $figures pin1_mw %.1f] \
                [value $figures pin2_mw %.1f] [dict get $predicted pin2]]
        }
    }
    datasheet::table {corner "load (mA)" "duty (%)" "stretch (ps)" "Mp on (%)" "study on (%)" \
        "Mp off (ps)" "study off (ps)" "LX at Mn on (mV)" "study LX (mV)" "LX min (mV)" \
        "Pin1 (mW)" "Pin2 (mW)" "study Pin2 (mW)"} $rows
}

# Edges of LX and of the reference, and the reference's power against its
# floor, at every corner and load
proc stage_sheet::edges_table {runs} {
    variable loads
    set rows {}
    foreach corner $datasheet::corners {
        foreach load $loads {
            set figures [dict get $runs $corner $load]
            set over "void"
            if {[dict exists $figures pin2_mw] && [dict exists $figures pin2_floor_mw]} {
                set over [format %.2f [expr {[dict get $figures pin2_mw]
                    / [dict get $figures pin2_floor_mw]}]]
            }
            lappend rows [list $corner $load \
                [value $figures lx_rise_ps %.0f] \
                [value $figures lx_fall_ps %.0f] \
                [value $figures ref_rise_ps %.0f] \
                [value $figures ref_fall_ps %.0f] \
                [value $figures ref_fall_ratio %.2f] \
                [value $figures pin2_mw %.1f] \
                [value $figures pin2_floor_mw %.1f] \
                $over \
                [value $figures eff_effective_pct %.1f] \
                [value $figures eff_floor_pct %.1f]]
        }
    }
    datasheet::table {corner "load (mA)" "LX rise (ps)" "LX fall (ps)" "ref rise (ps)" \
        "ref fall (ps)" "fall ratio" "Pin2 (mW)" "floor (mW)" "Pin2 / floor" \
        "eff (%)" "eff floor (%)"} $rows
}

# Off-time of the ideal stage at one supply and load, from the LX mean
# that holds Vout across the inductor's resistance. Returns the on-time,
# the mode-2 fall and the off-time in ps.
proc stage_sheet::ideal_off {vin load} {
    variable ideal
    dict with ideal {}
    if {![string is double -strict $vin] || $vin <= $vout} {
        error "supply '$vin' is not above the output"
    }
    if {![string is double -strict $load] || $load <= 0} {
        error "load '$load' is not a positive current"
    }
    set target [expr {($vout + $resistance * $load) * $period}]
    set on [expr {0.5 * $period}]
    for {set step 0} {$step < 100} {incr step} {
        set ripple [expr {($vin - $vout - $resistance * $load) * $on / $inductance}]
        set fall [expr {$cclk * $vin / ($load + $ripple / 2)}]
        set next [expr {($target - $vin * $fall / 2 - $freewheel * ($period - $fall))
            / ($vin - $freewheel)}]
        if {abs($next - $on) < 1e-16} {
            break
        }
        set on $next
    }
    if {$step == 100} {
        error "the off-time sum did not converge at $vin V and $load A"
    }
    set off [expr {$period - $on}]
    return [list [expr {1e12 * $on}] [expr {1e12 * $fall}] [expr {1e12 * $off}]]
}

# The sum at the slow corners beside the bench. The full fall is taken as
# twice the 20 % to 70 % time, which treats the fall as a ramp.
proc stage_sheet::room_table {runs} {
    variable room_cases
    set rows {}
    foreach {corner load} $room_cases {
        set figures [dict get $runs $corner $load]
        set vin [dict get [corners::load [file join $stage_sheet::root signoff buck.limits.toml]] \
            $corner vdd]
        lassign [ideal_off $vin [expr {$load / 1000.0}]] on fall off
        set full "void"
        set left "void"
        if {[dict exists $figures lx_fall_ps] && [dict exists $figures mp_off_ps]} {
            set full [format %.0f [expr {2 * [dict get $figures lx_fall_ps]}]]
            set left [format %.0f [expr {[dict get $figures mp_off_ps] - $full}]]
        }
        lappend rows [list $corner $load [format %.0f $off] [format %.0f $fall] \
            [value $figures mp_off_ps %.0f] $full $left \
            [value $figures vclk_at_mn_on_mv %.0f] [value $figures mn_missed_periods %.0f]]
    }
    datasheet::table {corner "load (mA)" "ideal off (ps)" "ideal fall (ps)" "bench off (ps)" \
        "bench fall (ps)" "left (ps)" "LX at Mn on (mV)" "missed"} $rows
}

proc stage_sheet::voids {runs} {
    variable loads
    set lines {}
    foreach corner $datasheet::corners {
        foreach load $loads {
            set figures [dict get $runs $corner $load]
            if {[dict exists $figures error]} {
                lappend lines "* $corner, $load mA: [dict get $figures error]"
            }
        }
    }
    if {[llength $lines] == 0} {
        return "No run was voided.\n"
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# stage_sheet.tcl SIGNOFF_FOLDER OUT
proc stage_sheet::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        error "usage: stage_sheet.tcl SIGNOFF_FOLDER OUT"
    }
    lassign $arguments folder out
    set runs [runs $folder]
    set study [study [file join $root doc sizing operating.rst]]
    set header ".. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.\n\n"
    set outputs [dict create \
        rows.rst    $header[rows_table $runs] \
        timing.rst  $header[timing_table $runs $study] \
        edges.rst   $header[edges_table $runs] \
        room.rst    $header[room_table $runs] \
        voids.rst   $header[voids $runs]]
    datasheet::write_outputs $out $outputs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_sheet::main $argv} message]} {
        puts stderr "stage_sheet.tcl: $message"
        exit 1
    }
}
