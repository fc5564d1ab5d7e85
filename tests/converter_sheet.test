# ------------------------------------------------------------------------
# converter_sheet.test   Converter tables from canned signoff runs
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) converter_sheet]
set cases [file join $root tests cases converter_sheet]
file delete -force $work
file mkdir $work
cd $root

source [file join $root benches lib converter_sheet.tcl]

set signoff [file join $root signoff buck.toml]
set script [file join $root benches lib converter_sheet.tcl]

proc log {name} {
    file join $::cases $name
}

# A canned log with one line replaced, written to the work folder as file
proc variant {name file from to} {
    set channel [open [log $name]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$name holds no '$from'"
    }
    set file [file join $::work $file]
    set channel [open $file w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $file
}

# Signoff folder of settled runs of every bench. Changes are given as
# {BENCH CORNER LOAD LOG}, where an empty LOG leaves that log out, and the
# benches named in without have no folder at all.
proc signoff_folder {name {changes {}} {without {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    set benches {
        converter  {10 20 30}  converter_settled.txt
        openloop   20          openloop_settled.txt
        recovery   30          recovery_settled.txt
    }
    foreach {bench loads settled} $benches {
        if {$bench in $without} continue
        foreach corner $datasheet::corners {
            foreach load $loads {
                set run [file join $folder spec $bench ${corner}_iload_${load}m]
                file mkdir $run
                set source [log $settled]
                foreach change $changes {
                    if {[lrange $change 0 2] eq [list $bench $corner $load]} {
                        set source [lindex $change 3]
                    }
                }
                if {$source ne ""} {
                    file copy $source [file join $run run.log]
                }
            }
        }
    }
    return $folder
}

# Tables of a folder, written to OUT under the work folder
proc sheet {folder out} {
    set out [file join $::work $out]
    file delete -force $out
    converter_sheet::main [list $folder $out]
    return $out
}

proc text {out name} {
    set channel [open [file join $out $name]]
    set result [read $channel]
    close $channel
    return $result
}

# Fields of the table row that starts with the words given
proc row {out name args} {
    foreach line [split [text $out $name] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lrange $fields 0 [llength $args]-1] eq $args} {
            return [lrange $fields [llength $args] end]
        }
    }
    error "$name has no row $args"
}

# Rows of a table between its header and its last rule, one string each
# with the fields joined by single spaces
proc body {out name} {
    set lines [split [string trim [text $out $name]] \n]
    lmap line [lrange $lines 5 end-1] {join [regexp -all -inline {\S+} $line]}
}

proc figures_of {bench log} {
    converter_sheet::run [log $log] [converter_sheet::may_fail $::signoff $bench] \
        [converter_sheet::names $bench]
}

# ------------------------------------------------------------------------
# Signoff file
# ------------------------------------------------------------------------

test converter_sheet-1.1 {each bench's may_fail list is read from the signoff file} -body {
    lmap bench {converter openloop recovery} {converter_sheet::may_fail $signoff $bench}
} -result {{vn_cross lx_fall_end lx_fall_start lx_rise_end lx_rise_start} {clk_cross lx_cross} {vn_cross lx_fall_end lx_fall_start lx_rise_end lx_rise_start}}

test converter_sheet-1.2 {a bench without may_fail may fail nothing} -body {
    converter_sheet::may_fail [log benches.toml] plain
} -result {}

test converter_sheet-1.3 {a bench the file lacks is an error} -body {
    converter_sheet::may_fail $signoff nobench
} -returnCodes error -result "$signoff has no bench named nobench"

test converter_sheet-1.4 {a bench named twice is an error} -body {
    converter_sheet::may_fail [log benches.toml] twice
} -returnCodes error -result "[log benches.toml] names bench twice 2 times"

test converter_sheet-1.5 {a may_fail list over several lines is an error} -body {
    converter_sheet::may_fail [log benches.toml] spread
} -returnCodes error -result "[log benches.toml]: 'may_fail = \[\"vn_cross\",' is not a one-line list"

test converter_sheet-1.6 {a missing signoff file is an error} -body {
    converter_sheet::may_fail [log no_such.toml] converter
} -returnCodes error -result "[log no_such.toml]: no such signoff file"

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

test converter_sheet-2.1 {a clean run keeps the last value of each name} -body {
    set figures [figures_of converter converter_settled.txt]
    lmap name {vn_cross vout_v idd_ma vctrl_v} {dict get $figures $name}
} -result {1.190972e-07 6.0002680000e-01 1.0121570000e+01 5.8235020000e-01}

test converter_sheet-2.2 {failed LX edge measures leave the run clean, without its edges} -body {
    set figures [figures_of converter converter_edge_missed.txt]
    list [dict exists $figures error] [dict get $figures lx_edge_missed_periods] \
        [dict exists $figures lx_rise_ps] [dict exists $figures lx_fall_ps]
} -result {0 5.0000000000e+00 0 0}

test converter_sheet-2.3 {a voided run keeps only its first error} -body {
    figures_of converter converter_void.txt
} -result {error {measure  frame_on  when(WHEN) : out of interval}}

test converter_sheet-2.4 {a timestep line voids the run and is kept whole} -body {
    figures_of converter converter_timestep.txt
} -result {error {doAnalyses: TRAN:  Timestep too small; time = 4e-16, timestep = 5e-26: trouble with node "xdut.xpwm.xa.inb"}}

test converter_sheet-2.5 {a failed measure the bench does not allow voids the run} -body {
    converter_sheet::run [log converter_edge_missed.txt] {vn_cross} [converter_sheet::names converter]
} -result {error {measure  lx_fall_end  when(WHEN) : out of interval}}

# state::log reads the leading digits of a garbled value and passes over a
# value without any, so both would reach the tables unnoticed.
test converter_sheet-2.6 {state::log reads a garbled value in part or not at all} -body {
    set digits [variant converter_settled.txt digits.log "vout_v = 6.0002680000e-01" "vout_v = 6.00O2680000e-01"]
    set word [variant converter_settled.txt word.log "idd_ma = 1.0121570000e+01" "idd_ma = nan"]
    list [dict get [state::log $digits {}] figures vout_v] \
        [dict exists [state::log $word {}] figures idd_ma]
} -result {6.00 0}

test converter_sheet-2.7 {a value with garbled digits is an error} -body {
    set file [variant converter_settled.txt digits.log "vout_v = 6.0002680000e-01" "vout_v = 6.00O2680000e-01"]
    converter_sheet::run $file {} [converter_sheet::names converter]
} -returnCodes error -result "[file join $work digits.log]: 'vout_v = 6.00O2680000e-01' is not a figure"

test converter_sheet-2.8 {a value that is no number is an error} -body {
    set file [variant converter_settled.txt word.log "idd_ma = 1.0121570000e+01" "idd_ma = nan"]
    converter_sheet::run $file {} [converter_sheet::names converter]
} -returnCodes error -result "[file join $work word.log]: 'idd_ma = nan' is not a figure"

test converter_sheet-2.9 {an empty value is an error} -body {
    set file [variant recovery_settled.txt empty.log "hold_vn_max_mv = 8.3991840000e-01" "hold_vn_max_mv ="]
    converter_sheet::run $file {} [converter_sheet::names recovery]
} -returnCodes error -result "[file join $work empty.log]: 'hold_vn_max_mv =' is not a figure"

test converter_sheet-2.10 {a garbled value of a name that no table prints is passed over} -body {
    set file [variant converter_settled.txt unprinted.log "stretch_ps = 9.8698700000e+01" "stretch_ps = nan"]
    set figures [converter_sheet::run $file {} [converter_sheet::names converter]]
    list [dict exists $figures stretch_ps] [dict get $figures vout_v]
} -result {0 6.0002680000e-01}

test converter_sheet-2.11 {a garbled value in a voided run is passed over} -body {
    set file [variant converter_void.txt voided.log "duty_pct = 0.0000000000e+00" "duty_pct = nan"]
    converter_sheet::run $file {} [converter_sheet::names converter]
} -result {error {measure  frame_on  when(WHEN) : out of interval}}

test converter_sheet-2.12 {a missing log is an error} -body {
    converter_sheet::run [log no_such.log] {} {}
} -returnCodes error -result "[log no_such.log]: no such log"

test converter_sheet-2.13 {every corner and load of a bench is read} -body {
    set runs [converter_sheet::runs [signoff_folder read] converter {}]
    list [dict keys $runs] [dict keys [dict get $runs ff_hot]] [dict get $runs ss_hot 30 vout_v]
} -result {{tt ss_cold ss_hot ff_cold ff_hot} {10 20 30} 6.0002680000e-01}

test converter_sheet-2.14 {the figures of the tables are named once for each bench} -body {
    list [llength [converter_sheet::names converter]] [converter_sheet::names openloop] \
        [converter_sheet::names recovery]
} -result {21 {vout_min_v vout_max_v drift_mv lx_rise_at_low_ps lx_rise_at_high_ps lx_edge_shift_ps lx_missed_periods_low lx_missed_periods_high} {vout_v drift_mv vclk_at_mn_on_mv mn_missed_periods lx_min_mv hold_vn_max_mv hold_lx_min_mv}}

# ------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------

test converter_sheet-3.1 {a printed figure is formatted} -body {
    list [converter_sheet::value {vout_v 6.0002680000e-01} vout_v %.4f] \
        [converter_sheet::value {lx_min_mv -1.183465000e+02} lx_min_mv %.0f]
} -result {0.6000 -118}

test converter_sheet-3.2 {a figure that rounds to zero has no sign} -body {
    list [converter_sheet::value {vclk_at_mn_on_mv -0.3} vclk_at_mn_on_mv %.0f] \
        [converter_sheet::value {drift_mv -0.001} drift_mv %.2f] \
        [converter_sheet::value {drift_mv -0.01} drift_mv %.2f]
} -result {0 0.00 -0.01}

test converter_sheet-3.3 {every cell of a voided run reads void, printed or not} -body {
    list [converter_sheet::value {error x vout_v 0.6} vout_v %.4f] \
        [converter_sheet::value {error x} vout_v %.4f]
} -result {void void}

test converter_sheet-3.4 {a figure that a clean run left unprinted reads none} -body {
    converter_sheet::value {vout_v 0.6} lx_rise_ps %.0f
} -result none

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

test converter_sheet-4.1 {a whole folder gives every table, each under its comment line} -body {
    set folder [signoff_folder whole]
    set out [sheet $folder whole_out]
    set first {}
    foreach name [lsort [glob -tails -directory $out *]] {
        lappend first $name [lindex [split [text $out $name] \n] 0]
    }
    string map [list $folder FOLDER] $first
} -result {openloop.rst {.. Written by benches/lib/converter_sheet.tcl from FOLDER, do not edit.} power.rst {.. Written by benches/lib/converter_sheet.tcl from FOLDER, do not edit.} recovery.rst {.. Written by benches/lib/converter_sheet.tcl from FOLDER, do not edit.} rows.rst {.. Written by benches/lib/converter_sheet.tcl from FOLDER, do not edit.} voids.rst {.. Written by benches/lib/converter_sheet.tcl from FOLDER, do not edit.}}

test converter_sheet-4.2 {the converter table holds a row per corner and load} -body {
    set out [file join $work whole_out]
    list [row $out rows.rst corner] [row $out rows.rst ff_hot 30]
} -result {{load (mA) Vout (V) drift (mV) ripple (%) LX at Mn on (mV) missed shoot-through (%) eff (%) raw eff (%) LX min (mV) Vctrl (V) duty (%)} {0.6000 0.01 1.27 -9 0 0.00 63.6 35.8 -118 0.5824 51.8}}

test converter_sheet-4.3 {the power table holds a row per corner and load} -body {
    set out [file join $work whole_out]
    list [row $out power.rst corner] [row $out power.rst tt 10]
} -result {{load (mA) Pin1 (mW) Pin2 (mW) Pout (mW) Pin2 floor (mW) eff floor (%) IDD (mA) Mp off (ps) LX rise (ps) LX fall (ps) ref fall ratio} {33.5 14.6 12.0 7.9 46.8 10.12 383 44 116 1.01}}

test converter_sheet-4.4 {the open-loop table holds a row per corner} -body {
    set out [file join $work whole_out]
    list [row $out openloop.rst corner] [row $out openloop.rst ss_cold]
} -result {{Vout min (V) Vout max (V) drift (mV) LX rise, low (ps) LX rise, high (ps) edge shift (ps) missed, low missed, high} {0.2546 0.9693 0.00 66 313 247 0 0}}

test converter_sheet-4.5 {the recovery table holds a row per corner} -body {
    set out [file join $work whole_out]
    list [row $out recovery.rst corner] [row $out recovery.rst ff_cold]
} -result {{Vout (V) drift (mV) LX at Mn on (mV) missed LX min (mV) hold Vn max (mV) hold LX min (mV)} {0.6081 9.98 -69 0 -308 0.8 729}}

test converter_sheet-4.6 {a folder without a voided run says so} -body {
    lindex [split [text [file join $work whole_out] voids.rst] \n] 2
} -result {No run was voided.}

test converter_sheet-4.7 {the tables are valid simple tables of five or fifteen rows} -body {
    set out [file join $work whole_out]
    lmap name {rows.rst power.rst openloop.rst recovery.rst} {
        set lines [lrange [split [string trim [text $out $name]] \n] 2 end]
        list [llength $lines] [expr {[lindex $lines 0] eq [lindex $lines 2] && [lindex $lines 0] eq [lindex $lines end]}]
    }
} -result {{19 1} {19 1} {9 1} {9 1}}

test converter_sheet-4.8 {a voided run reads void in every cell and is listed with its first error} -body {
    set folder [signoff_folder voided [list \
        [list converter ss_hot 20 [log converter_void.txt]] \
        [list converter ss_cold 10 [log converter_timestep.txt]] \
        [list recovery ff_hot 30 [log converter_void.txt]]]]
    set out [sheet $folder voided_out]
    list [lsort -unique [concat [row $out rows.rst ss_hot 20] [row $out power.rst ss_hot 20] \
        [row $out rows.rst ss_cold 10] [row $out recovery.rst ff_hot]]] \
        [row $out rows.rst ss_hot 10] [body $out voids.rst]
} -result {void {0.6000 0.01 1.27 -9 0 0.00 63.6 35.8 -118 0.5824 51.8} {{converter ss_cold 10 doAnalyses: TRAN: Timestep too small; time = 4e-16, timestep = 5e-26: trouble with node "xdut.xpwm.xa.inb"} {converter ss_hot 20 measure frame_on when(WHEN) : out of interval} {recovery ff_hot 30 measure frame_on when(WHEN) : out of interval}}}

# No open-loop run of the bench has caught an LX edge at the high end, so
# openloop_settled.txt is the tt run of openloop_edge_missed.txt with made-up
# lines for the high end's crossings, rise and edge shift added to it.
test converter_sheet-4.9 {a figure that a clean run left unprinted reads none} -body {
    set folder [signoff_folder unprinted [list \
        [list converter ff_hot 10 [log converter_edge_missed.txt]] \
        [list openloop tt 20 [log openloop_edge_missed.txt]]]]
    set out [sheet $folder unprinted_out]
    list [row $out power.rst ff_hot 10] [row $out openloop.rst tt] \
        [lindex [split [text $out voids.rst] \n] 2]
} -result {{29.4 18.6 9.4 9.3 46.8 13.24 530 none none none} {0.2546 0.9693 0.00 66 none none 0 5} {No run was voided.}}

test converter_sheet-4.10 {a missing log fails and writes no table} -body {
    set folder [signoff_folder missing_log [list [list openloop ff_cold 20 ""]]]
    set out [file join $work missing_log_out]
    file delete -force $out
    list [catch {converter_sheet::main [list $folder $out]} message] $message [file exists $out]
} -result [list 1 "[file join $work missing_log spec openloop ff_cold_iload_20m run.log]: no such log" 0]

test converter_sheet-4.11 {a missing bench folder fails and writes no table} -body {
    set folder [signoff_folder no_recovery {} recovery]
    set out [file join $work no_recovery_out]
    file delete -force $out
    list [catch {converter_sheet::main [list $folder $out]} message] $message [file exists $out]
} -result [list 1 "[file join $work no_recovery spec recovery]: no such folder, so the recovery bench has no runs there" 0]

test converter_sheet-4.12 {a garbled value fails and writes no table} -body {
    set file [variant converter_settled.txt raw.log "eff_raw_pct = 3.5793390688e+01" "eff_raw_pct = 3.57933x0688e+01"]
    set folder [signoff_folder garbled [list [list converter ff_cold 30 $file]]]
    set out [file join $work garbled_out]
    file delete -force $out
    list [catch {converter_sheet::main [list $folder $out]} message] $message [file exists $out]
} -result [list 1 "[file join $work garbled spec converter ff_cold_iload_30m run.log]: 'eff_raw_pct = 3.57933x0688e+01' is not a figure" 0]

test converter_sheet-4.13 {a failed run leaves the tables of an earlier run as they were} -body {
    set out [file join $work kept_out]
    file delete -force $out
    converter_sheet::main [list [signoff_folder kept] $out]
    set before [text $out rows.rst]
    set folder [signoff_folder kept [list [list converter tt 10 ""]]]
    catch {converter_sheet::main [list $folder $out]}
    expr {[text $out rows.rst] eq $before}
} -result 1

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

test converter_sheet-5.1 {the script writes the tables from the command line} -body {
    set out [file join $work script_out]
    file delete -force $out
    exec [info nameofexecutable] $script [signoff_folder script] $out
    lsort [glob -tails -directory $out *]
} -result {openloop.rst power.rst recovery.rst rows.rst voids.rst}

test converter_sheet-5.2 {a failing script exits with its message} -body {
    set folder [signoff_folder script_fails {} openloop]
    list [catch {exec [info nameofexecutable] $script $folder [file join $work script_fails_out]} message] \
        $message
} -result [list 1 "converter_sheet.tcl: [file join $work script_fails spec openloop]: no such folder, so the openloop bench has no runs there"]

test converter_sheet-5.3 {a wrong count of arguments is an error} -body {
    converter_sheet::main [list [file join $work whole]]
} -returnCodes error -result {usage: converter_sheet.tcl SIGNOFF_FOLDER OUT}

cleanupTests
