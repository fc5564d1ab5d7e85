# ------------------------------------------------------------------------
# converter_sheet.tcl   Converter tables from the signoff runs
# ------------------------------------------------------------------------

namespace eval converter_sheet {
    variable root   [file normalize [file join [file dirname [info script]] .. ..]]

    # Loads of each bench in mA
    variable loads {
        converter  {10 20 30}
        openloop   20
        recovery   30
    }

    # Tables: file, bench, then figure, format and heading of each column
    variable tables {
        rows.rst {converter {
            vout_v                  %.4f  "Vout (V)"
            drift_mv                %.2f  "drift (mV)"
            ripple_pct              %.2f  "ripple (%)"
            vclk_at_mn_on_mv        %.0f  "LX at Mn on (mV)"
            mn_missed_periods       %.0f  "missed"
            shoot_through_pct       %.2f  "shoot-through (%)"
            eff_effective_pct       %.1f  "eff (%)"
            eff_raw_pct             %.1f  "raw eff (%)"
            lx_min_mv               %.0f  "LX min (mV)"
            vctrl_v                 %.4f  "Vctrl (V)"
            duty_pct                %.1f  "duty (%)"
        }}
        power.rst {converter {
            pin1_mw                 %.1f  "Pin1 (mW)"
            pin2_mw                 %.1f  "Pin2 (mW)"
            pout_mw                 %.1f  "Pout (mW)"
            pin2_floor_mw           %.1f  "Pin2 floor (mW)"
            eff_floor_pct           %.1f  "eff floor (%)"
            idd_ma                  %.2f  "IDD (mA)"
            mp_off_ps               %.0f  "Mp off (ps)"
            lx_rise_ps              %.0f  "LX rise (ps)"
            lx_fall_ps              %.0f  "LX fall (ps)"
            ref_fall_ratio          %.2f  "ref fall ratio"
        }}
        openloop.rst {openloop {
            vout_min_v              %.4f  "Vout min (V)"
            vout_max_v              %.4f  "Vout max (V)"
            drift_mv                %.2f  "drift (mV)"
            lx_rise_at_low_ps       %.0f  "LX rise, low (ps)"
            lx_rise_at_high_ps      %.0f  "LX rise, high (ps)"
            lx_edge_shift_ps        %.0f  "edge shift (ps)"
            lx_missed_periods_low   %.0f  "missed, low"
            lx_missed_periods_high  %.0f  "missed, high"
        }}
        recovery.rst {recovery {
            vout_v                  %.4f  "Vout (V)"
            drift_mv                %.2f  "drift (mV)"
            vclk_at_mn_on_mv        %.0f  "LX at Mn on (mV)"
            mn_missed_periods       %.0f  "missed"
            lx_min_mv               %.0f  "LX min (mV)"
            hold_vn_max_mv          %.1f  "hold Vn max (mV)"
            hold_lx_min_mv          %.0f  "hold LX min (mV)"
        }}
    }
}
source [file join $converter_sheet::root benches lib datasheet.tcl]
source [file join $converter_sheet::root benches lib state.tcl]

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

# Measures that a bench of the signoff file may fail, from its may_fail
# list. Only a one-line list is read, and a longer list is an error only
# for the bench asked for.
proc converter_sheet::may_fail {file bench} {
    if {![file isfile $file]} {
        error "$file: no such signoff file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    # Bench tables
    set benches {}
    set table {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend benches $table
            }
            set inside [regexp {^\[\[\s*bench\s*\]\]} $line]
            set table {}
            continue
        }
        if {!$inside} continue
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            dict set table name $name
        } elseif {[regexp {^may_fail\s*=} $line]} {
            if {![regexp {^may_fail\s*=\s*\[([^\]]*)\]\s*(#.*)?$} $line -> items]} {
                dict set table spread $line
                continue
            }
            set names {}
            foreach item [split $items ,] {
                set item [string trim $item]
                if {$item eq ""} continue
                if {![regexp {^"(\w+)"$} $item -> measure]} {
                    error "$file: '$item' in '$line' is not a measure name"
                }
                lappend names $measure
            }
            dict set table may_fail $names
        }
    }
    if {$inside} {
        lappend benches $table
    }

    set found {}
    foreach table $benches {
        if {[dict exists $table name] && [dict get $table name] eq $bench} {
            if {[dict exists $table spread]} {
                error "$file: '[dict get $table spread]' is not a one-line list"
            }
            lappend found [expr {[dict exists $table may_fail] ? [dict get $table may_fail] : ""}]
        }
    }
    if {[llength $found] == 0} {
        error "$file has no bench named $bench"
    }
    if {[llength $found] > 1} {
        error "$file names bench $bench [llength $found] times"
    }
    return [lindex $found 0]
}

# Figures printed by the tables of one bench
proc converter_sheet::names {bench} {
    variable tables
    set result {}
    dict for {file table} $tables {
        lassign $table owner columns
        if {$owner ne $bench} continue
        foreach {name format heading} $columns {
            lappend result $name
        }
    }
    return $result
}

# Figures of one run log, the last value of each name. A run with an error
# line keeps only its first error, because the figures that follow an
# error are not trusted.
proc converter_sheet::run {log allowed names} {
    set run [state::log $log $allowed]
    set errors [dict get $run errors]
    if {[llength $errors]} {
        regsub {^Error:\s*} [lindex $errors 0] {} message
        return [dict create error $message]
    }

    # state::log passes over a value that is not a number, or reads its
    # leading digits, so the printed figures of the tables are checked
    # here whole.
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S*)} $line -> name value] && $name in $names
                && ![regexp "^$state::number\$" $value]} {
            error "$log: '[string trim $line]' is not a figure"
        }
    }
    return [dict get $run figures]
}

# Runs of one bench under a signoff folder, as CORNER -> LOAD -> figures
proc converter_sheet::runs {folder bench allowed} {
    variable loads
    set place [file join $folder spec $bench]
    if {![file isdirectory $place]} {
        error "$place: no such folder, so the $bench bench has no runs there"
    }
    set names [names $bench]
    set result [dict create]
    foreach corner $datasheet::corners {
        foreach load [dict get $loads $bench] {
            set log [file join $place ${corner}_iload_${load}m run.log]
            dict set result $corner $load [run $log $allowed $names]
        }
    }
    return $result
}

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

# A voided run reads void in every cell, and a clean run that left a
# figure unprinted reads none
proc converter_sheet::value {figures name format} {
    if {[dict exists $figures error]} {
        return void
    }
    if {![dict exists $figures $name]} {
        return none
    }
    set text [format $format [dict get $figures $name]]

    # No negative zero
    if {[regexp {^-0(\.0*)?$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# One table of a bench. A bench run at a single load leaves the load out.
proc converter_sheet::table {runs bench columns} {
    variable loads
    set several [expr {[llength [dict get $loads $bench]] > 1}]
    set header [list corner]
    if {$several} {
        lappend header "load (mA)"
    }
    foreach {name format heading} $columns {
        lappend header $heading
    }
    set rows {}
    foreach corner $datasheet::corners {
        foreach load [dict get $loads $bench] {
            set figures [dict get $runs $corner $load]
            set row [list $corner]
            if {$several} {
                lappend row $load
            }
            foreach {name format heading} $columns {
                lappend row [value $figures $name $format]
            }
            lappend rows $row
        }
    }
    datasheet::table $header $rows
}

# Voided runs of every bench, as BENCH -> CORNER -> LOAD -> figures
proc converter_sheet::voids {record} {
    variable loads
    set rows {}
    dict for {bench runs} $record {
        foreach corner $datasheet::corners {
            foreach load [dict get $loads $bench] {
                set figures [dict get $runs $corner $load]
                if {[dict exists $figures error]} {
                    lappend rows [list $bench $corner $load [dict get $figures error]]
                }
            }
        }
    }
    if {[llength $rows] == 0} {
        return "No run was voided.\n"
    }
    datasheet::table {bench corner "load (mA)" "first error"} $rows
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# converter_sheet.tcl SIGNOFF_FOLDER OUT
proc converter_sheet::main {arguments} {
    variable root
    variable loads
    variable tables
    if {[llength $arguments] != 2} {
        error "usage: converter_sheet.tcl SIGNOFF_FOLDER OUT"
    }
    lassign $arguments folder out

    # Every run is read before any table is written
    set signoff [file join $root signoff buck.toml]
    set record [dict create]
    foreach bench [dict keys $loads] {
        dict set record $bench [runs $folder $bench [may_fail $signoff $bench]]
    }

    set header ".. Written by benches/lib/converter_sheet.tcl from $folder, do not edit.\n\n"
    set outputs [dict create]
    dict for {file table} $tables {
        lassign $table bench columns
        dict set outputs $file $header[table [dict get $record $bench] $bench $columns]
    }
    dict set outputs voids.rst $header[voids $record]
    datasheet::write_outputs $out $outputs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {converter_sheet::main $argv} message]} {
        puts stderr "converter_sheet.tcl: $message"
        exit 1
    }
}
