# ------------------------------------------------------------------------
# state.test   Stage states and stage tables from canned runs
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) state]
set cases [file join $root tests cases state]
file delete -force $work
file mkdir $work

source [file join $root benches lib state.tcl]
source [file join $root benches lib stage_sheet.tcl]

set corners_of_limits {tt ss_cold ss_hot ff_cold ff_hot}

# Named figures of a run, with none for each that is absent
proc pick {figures args} {
    set result {}
    foreach name $args {
        if {[dict exists $figures $name]} {
            lappend result $name [dict get $figures $name]
        } else {
            lappend result $name none
        }
    }
    return $result
}

# Signoff folder holding settled.txt as the stage run of every corner and
# load except the one named missing
proc signoff_folder {name missing} {
    set folder [file join $::work $name]
    file delete -force $folder
    foreach corner $::corners_of_limits {
        foreach load {10 20 30} {
            set run [file join $folder spec stage ${corner}_iload_${load}m]
            file mkdir $run
            if {"$corner $load" ne $missing} {
                file copy [file join $::cases settled.txt] [file join $run run.log]
            }
        }
    }
    return $folder
}

proc log {name} {
    file join $::cases $name
}

# ------------------------------------------------------------------------
# Figures of a run for the stored state
# ------------------------------------------------------------------------

test state-1.1 {the last value of a name wins} -body {
    pick [state::figures [log settled.txt] {vn_cross}] state_vout state_d0 state_v0 state_i0_ma start_vout
} -result {state_vout 5.957935e-01 state_d0 5.236288e-01 state_v0 5.9929018000e-01 state_i0_ma 2.2614052000e+01 start_vout 6.0128770000e-01}

# The first failed Vn crossing is followed at once by frame_off_share, so
# that figure is read only if exactly two lines are passed over.
test state-1.2 {the two lines of an allowed failed measure are passed over} -body {
    pick [state::figures [log settled.txt] {vn_cross}] frame_off_share frame_high vn_cross
} -result {frame_off_share 3.813814e-01 frame_high 5.225225e-01 vn_cross none}

test state-1.3 {the same failed measure voids the run where it is not allowed} -body {
    state::figures [log settled.txt] {}
} -returnCodes error -result "[log settled.txt]: Error: measure  vn_cross  when(WHEN) : out of interval"

test state-1.4 {a failed measure of another name voids the run} -body {
    state::figures [log frame_off_failed.txt] {vn_cross}
} -returnCodes error -result "[log frame_off_failed.txt]: Error: measure  frame_off  when(WHEN) : out of interval"

test state-1.5 {the bench's own error for a missing state voids the run} -body {
    state::figures [log no_state.txt] {vn_cross}
} -returnCodes error -result "[log no_state.txt]: Error: no stored state of the stage bench for this corner and load"

test state-1.6 {a line with error in lower case voids the run} -body {
    state::figures [log lower_case.txt] {vn_cross}
} -returnCodes error -result "[log lower_case.txt]: Syntax error in meas line"

test state-1.7 {the Pin1 - Pin2 error line is passed over and the state is read} -body {
    pick [state::figures [log pin_negative.txt] {vn_cross}] state_d0 state_v0 state_i0_ma eff_effective_pct
} -result {state_d0 2.711415e-01 state_v0 6.1805526000e-01 state_i0_ma 2.2000458000e+01 eff_effective_pct none}

test state-1.8 {a missing log is an error} -body {
    state::figures [log no_such.log] {vn_cross}
} -returnCodes error -result "[log no_such.log]: no such log"

# ------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------

test state-2.1 {10m is 0.01 A} -body {
    list [state::amps 10m] [state::amps 30m]
} -result {0.01 0.03}

test state-2.2 {a load without the m suffix is an error} -body {
    state::amps 20
} -returnCodes error -result {load '20' is not in mA (such as 20m)}

test state-2.3 {a garbled load is an error} -body {
    state::amps 2o0m
} -returnCodes error -result {load '2o0m' is not in mA (such as 20m)}

# ------------------------------------------------------------------------
# State file
# ------------------------------------------------------------------------

set corners {
    tt       {process tt vdd 1.20 temp 27}
    ss_cold  {process ss vdd 1.14 temp -40}
}
set states [dict create \
    "tt 20m"       {d0 0.5236288 i0 0.022614052 v0 0.59929018} \
    "ss_cold 10m"  {d0 0.4532187 i0 0.0131406   v0 0.6014932}]

proc lines_of {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test state-3.1 {a round trip keeps each state to its printed digits} -body {
    set file [file join $work round_trip.inc]
    state::write $file [state::text $states $corners]
    set read [state::read $file]
    list [lsort [dict keys $read]] [dict get $read "tt 20m"] [dict get $read "ss_cold 10m"]
} -result {{{ss_cold 10m} {tt 20m}} {d0 0.52363 i0 0.022614 v0 0.59929} {d0 0.45322 i0 0.013141 v0 0.60149}}

test state-3.2 {each state sets d0, i0 and v0 once} -body {
    set text [state::text $states $corners]
    list [lines_of $text {^  alterparam d0 }] [lines_of $text {^  alterparam i0 }] \
        [lines_of $text {^  alterparam v0 }]
} -result {{{  alterparam d0 = 0.453219} {  alterparam d0 = 0.523629}} {{  alterparam i0 = 0.0131406} {  alterparam i0 = 0.0226141}} {{  alterparam v0 = 0.601493} {  alterparam v0 = 0.59929}}}

test state-3.3 {a state is picked by supply, temperature and load in A} -body {
    lines_of [state::text $states $corners] {^if abs}
} -result {{if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6} {if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6}}

test state-3.4 {a run without a stored state prints an error} -body {
    set text [state::text $states $corners]
    list [lindex [lines_of $text {state_found = 0}] 0] \
        [string range $text [string first "if state_found eq 0" $text] end]
} -result [list {let state_found = 0} "if state_found eq 0\n  echo \"Error: no stored state of the stage bench for this corner and load\"\nend\n"]

test state-3.5 {a state of an unknown corner is an error} -body {
    state::text [dict create "nokit 20m" {d0 0.5 i0 0.02 v0 0.6}] $corners
} -returnCodes error -result {state of unknown corner nokit}

test state-3.6 {a garbled state line is an error} -body {
    state::read [log garbled_state.inc]
} -returnCodes error -result "[log garbled_state.inc]: '* state tt 20m d0 0.52363 i0 v0 0.59929' is not a state line"

test state-3.7 {a missing state file is an error} -body {
    state::read [log no_such.inc]
} -returnCodes error -result "state file [log no_such.inc] not found"

test state-3.8 {a state file that holds no state is an error} -body {
    state::read [log empty_state.inc]
} -returnCodes error -result "[log empty_state.inc] holds no state"

# ------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------

test state-4.1 {a settle run passes its stop time} -body {
    state::command signoff/buck.toml ss_cold 10m 120n build/state/ss_cold_10m
} -result {signoff sim signoff/buck.toml stage --schematic --corner ss_cold --at iload=10m --at tstop=120n --out build/state/ss_cold_10m}

test state-4.2 {a start run keeps the bench's stop time} -body {
    state::command signoff/buck.toml ss_cold 10m "" build/state/ss_cold_10m
} -result {signoff sim signoff/buck.toml stage --schematic --corner ss_cold --at iload=10m --out build/state/ss_cold_10m}

# ------------------------------------------------------------------------
# Stage tables
# ------------------------------------------------------------------------

test state-5.1 {a run's figures are read past the failed Vn crossings} -body {
    pick [stage_sheet::run [log settled.txt]] vout_v drift_mv frame_off_share error
} -result {vout_v 6.0394930000e-01 drift_mv 7.5173000000e+00 frame_off_share 3.813814e-01 error none}

test state-5.2 {the Pin1 - Pin2 error line is kept as the run's error} -body {
    pick [stage_sheet::run [log pin_negative.txt]] error pin1_mw eff_effective_pct
} -result {error {Pin1 - Pin2 is not positive, so no efficiency is printed} pin1_mw 2.7234410000e+01 eff_effective_pct none}

test state-5.3 {a failed measure other than vn_cross is kept as the run's error} -body {
    pick [stage_sheet::run [log frame_off_failed.txt]] error vout_v
} -result {error {measure  frame_off  when(WHEN) : out of interval} vout_v 6.0011200000e-01}

test state-5.4 {a missing run log is an error} -body {
    stage_sheet::run [log no_such.log]
} -returnCodes error -result "[log no_such.log]: no such log"

test state-5.5 {printed figures are formatted in voided runs too} -body {
    list [stage_sheet::value [stage_sheet::run [log settled.txt]] vout_v %.4f] \
        [stage_sheet::value [stage_sheet::run [log pin_negative.txt]] pin1_mw %.1f]
} -result {0.6039 27.2}

test state-5.6 {a missing figure of a voided run reads void} -body {
    stage_sheet::value [stage_sheet::run [log pin_negative.txt]] eff_effective_pct %.0f
} -result void

test state-5.7 {a missing figure of a run without error is an error} -body {
    stage_sheet::value [stage_sheet::run [log settled.txt]] lx_at_cross %.0f
} -returnCodes error -result {no lx_at_cross in a run that printed no error}

test state-5.8 {the study's operating rows are read} -body {
    set study [stage_sheet::study [log operating.rst]]
    list [dict keys $study] [dict get $study tt 20] [dict get $study ss_cold 10 lx] \
        [dict get $study ff_hot 30]
} -result {{tt ss_cold ff_hot} {on 59.7 off 383 lx -300 pin1 33.9 pin2 23.0 eff 110 raw 35.4} 1140 {on 60.1 off 397 lx -104 pin1 48.8 pin2 27.3 eff 84 raw 36.9}}

test state-5.9 {a table without operating rows is an error} -body {
    stage_sheet::study [log no_rows.rst]
} -returnCodes error -result "[log no_rows.rst] holds no operating rows"

test state-5.10 {an operating row cut short is an error} -body {
    stage_sheet::study [log short_row.rst]
} -returnCodes error -match glob -result "*[log short_row.rst]*"

test state-5.11 {a missing operating table is an error} -body {
    stage_sheet::study [log no_such.rst]
} -returnCodes error -match glob -result {couldn't open*}

test state-5.12 {every corner and load of a signoff folder is read} -body {
    set runs [stage_sheet::runs [signoff_folder complete ""]]
    list [dict keys $runs] [dict keys [dict get $runs ff_hot]] [dict get $runs ff_hot 30 vout_v]
} -result {{tt ss_cold ss_hot ff_cold ff_hot} {10 20 30} 6.0394930000e-01}

test state-5.13 {a folder without one corner's log is an error} -body {
    set folder [signoff_folder one_missing "ss_hot 30"]
    stage_sheet::runs $folder
} -returnCodes error -result "[file join $work one_missing spec stage ss_hot_iload_30m run.log]: no such log"

# ------------------------------------------------------------------------
# Off-time sum
# ------------------------------------------------------------------------

# The plan's own sum at ss_hot and 30 mA: 1.14 t_on + 0.57 x 128 ps
# - 0.09 (1000 ps - t_on - 128 ps) = 750 ps V gives t_on = 614 ps.
test state-6.1 {the ideal off-time at ss_hot and 30 mA is the plan's sum} -body {
    lassign [stage_sheet::ideal_off 1.14 0.03] on fall off
    list [expr {abs($on - 614) < 3}] [expr {abs($fall - 128) < 3}] [expr {abs($off - 386) < 3}]
} -result {1 1 1}

test state-6.2 {a lighter load leaves a longer off-time} -body {
    set light [lindex [stage_sheet::ideal_off 1.14 0.02] 2]
    set heavy [lindex [stage_sheet::ideal_off 1.14 0.03] 2]
    expr {$light > $heavy + 30}
} -result 1

test state-6.3 {a higher supply leaves a longer off-time} -body {
    expr {[lindex [stage_sheet::ideal_off 1.26 0.02] 2] > [lindex [stage_sheet::ideal_off 1.14 0.02] 2]}
} -result 1

test state-6.4 {a supply at the output is an error} -body {
    stage_sheet::ideal_off 0.6 0.02
} -returnCodes error -result {supply '0.6' is not above the output}

test state-6.5 {a garbled load is an error} -body {
    stage_sheet::ideal_off 1.14 20m
} -returnCodes error -result {load '20m' is not a positive current}

test state-6.6 {the room table reads the bench's off-time and fall} -body {
    set runs [dict create]
    foreach corner $::corners_of_limits {
        foreach load {10 20 30} {
            dict set runs $corner $load {mp_off_ps 300 lx_fall_ps 100 vclk_at_mn_on_mv 1140 mn_missed_periods 5}
        }
    }
    set table [stage_sheet::room_table $runs]
    regexp -line {^ss_hot\s+30\s.*$} $table line
    lrange [regexp -all -inline {\S+} $line] 4 6
} -result {300 200 100}

test state-6.7 {a room case without the fall of a void run reads void} -body {
    set runs [dict create]
    foreach corner $::corners_of_limits {
        foreach load {10 20 30} {
            dict set runs $corner $load {mp_off_ps 300 lx_fall_ps 100 vclk_at_mn_on_mv 1140 mn_missed_periods 5}
        }
    }
    dict set runs ss_cold 20 {error {Pin1 - Pin2 is not positive}}
    set table [stage_sheet::room_table $runs]
    regexp -line {^ss_cold\s+20\s.*$} $table line
    lrange [regexp -all -inline {\S+} $line] 4 6
} -result {void void void}

# ------------------------------------------------------------------------
# Bench profiles and cases
# ------------------------------------------------------------------------

test state-7.1 {a bench without stored states is an error} -body {
    state::profile nokit
} -returnCodes error -result {no stored state for bench 'nokit'}

test state-7.2 {a case splits into its load and end} -body {
    list [state::case 20m] [state::case 20m_low] [state::case 20m_high]
} -result {{20m {}} {20m 0} {20m 1}}

test state-7.3 {the converter and open-loop benches keep every node of the PWM generator} -body {
    set wanted [concat {vc0 i0 v0} [pwm_state::keys]]
    list [expr {[dict get [state::profile converter] keys] eq $wanted}] \
        [expr {[dict get [state::profile openloop] keys] eq $wanted}] \
        [dict get [state::profile openloop] cases]
} -result {1 1 {20m_low 20m_high}}

# ------------------------------------------------------------------------
# Converter and open-loop state files
# ------------------------------------------------------------------------

# A converter state with a value of its own for every key
proc node_state {first} {
    set state [dict create vc0 0.612341 i0 0.0213456 v0 0.598764]
    set index 0
    foreach key [pwm_state::keys] {
        incr index
        dict set state $key [expr {$first + 0.0123456 * $index}]
    }
    return $state
}

# Keys whose value read back is not the printed one
proc changed_keys {written read} {
    set changed {}
    dict for {key value} $written {
        if {![dict exists $read $key] || [dict get $read $key] ne [state::format_value $key $value]} {
            lappend changed $key
        }
    }
    return $changed
}

# The if-line that follows a state's comment line
proc if_line {text corner case} {
    set lines [split $text \n]
    set at [lsearch -glob $lines "\\* state $corner $case *"]
    if {$at < 0} {
        error "no state $corner $case"
    }
    return [lindex $lines [expr {$at + 1}]]
}

set first_key [lindex [pwm_state::keys] 0]
set last_key [lindex [pwm_state::keys] end]
set key_count [llength [pwm_state::keys]]

test state-8.1 {a converter round trip keeps vc0, i0, v0 and every node} -body {
    set file [file join $work converter_round_trip.inc]
    set written [node_state 0.1]
    state::write $file [state::text [dict create "tt 20m" $written] $corners converter]
    set read [dict get [state::read $file converter] "tt 20m"]
    list [expr {[lsort [dict keys $read]] eq [lsort [dict keys $written]]}] \
        [changed_keys $written $read] [dict get $read vc0] [dict get $read i0] \
        [expr {[dict get $read $last_key] eq [format %.5f [expr {0.1 + 0.0123456 * $key_count}]]}]
} -result {1 {} 0.61234 0.021346 1}

test state-8.2 {an open-loop round trip keeps both ends of a corner apart} -body {
    set file [file join $work openloop_round_trip.inc]
    set ends [dict create "tt 20m_low" [node_state 0.1] "tt 20m_high" [node_state 0.5]]
    state::write $file [state::text $ends $corners openloop]
    set read [state::read $file openloop]
    list [lsort [dict keys $read]] [dict get $read "tt 20m_low" $first_key] \
        [dict get $read "tt 20m_high" $first_key]
} -result {{{tt 20m_high} {tt 20m_low}} 0.11235 0.51235}

test state-8.3 {an open-loop state is picked by corner_end as well} -body {
    set text [state::text [dict create "tt 20m_low" [node_state 0.1] "tt 20m_high" [node_state 0.5]] \
        $corners openloop]
    list [if_line $text tt 20m_low] [if_line $text tt 20m_high]
} -result {{if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0} {if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1}}

test state-8.4 {a converter state is picked without corner_end} -body {
    set text [state::text [dict create "tt 20m" [node_state 0.1]] $corners converter]
    list [if_line $text tt 20m] [regexp {corner_end} $text]
} -result {{if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6} 0}

test state-8.5 {each converter state sets every key once} -body {
    set text [state::text [dict create "tt 20m" [node_state 0.1]] $corners converter]
    set counts {}
    foreach key [concat {vc0 i0 v0} [pwm_state::keys]] {
        lappend counts [llength [lines_of $text "^  alterparam $key = "]]
    }
    lsort -unique $counts
} -result 1

# Converter state files with one state line edited, written from the
# node list of the built netlist so that they follow the circuit
proc edited_state {name pattern replacement} {
    set text [state::text [dict create "tt 20m" [node_state 0.1]] $::corners converter]
    set lines [split $text \n]
    set at [lsearch -glob $lines "\\* state tt 20m *"]
    lset lines $at [regsub $pattern [lindex $lines $at] $replacement]
    set file [file join $::work $name.inc]
    state::write $file [join $lines \n]
    return $file
}

set missing_file [edited_state converter_missing_key " $last_key \\S+" ""]
set twice_file [edited_state converter_twice " ($first_key \\S+)" " \\1 \\1"]
set garbled_file [edited_state converter_garbled " ($first_key) 0\\." " \\1 0.O"]

test state-8.6 {a converter state without one node is an error} -body {
    state::read $missing_file converter
} -returnCodes error -match glob -result "$missing_file: '\\* state tt 20m vc0 0.61234 *' is not a state line"

test state-8.7 {a converter state that sets a node twice is an error} -body {
    state::read $twice_file converter
} -returnCodes error -match glob -result "$twice_file: '\\* state tt 20m vc0 0.61234 * $first_key 0.11235 $first_key 0.11235 *' is not a state line"

test state-8.8 {a converter state with a garbled number is an error} -body {
    state::read $garbled_file converter
} -returnCodes error -match glob -result "$garbled_file: '\\* state tt 20m * $first_key 0.O11235 *' is not a state line"

test state-8.9 {a stage state file read as a converter one is an error} -body {
    set file [file join $work stage_as_converter.inc]
    state::write $file [state::text $states $corners]
    state::read $file converter
} -returnCodes error -result "[file join $work stage_as_converter.inc]: '* state ss_cold 10m d0 0.45322 i0 0.013141 v0 0.60149' is not a state line"

test state-8.10 {a converter state file read as a stage one is an error} -body {
    state::read $missing_file
} -returnCodes error -match glob -result "$missing_file: '\\* state tt 20m vc0 *' is not a state line"

test state-8.11 {the edited files differ from a good one only where they were edited} -body {
    set good [dict get [state::read [edited_state converter_good {$^} {}] converter] "tt 20m"]
    list [dict size $good] [expr {$key_count + 3}] \
        [regexp -line "^\\* state .* $last_key " [exec cat $missing_file]]
} -result [list [expr {$key_count + 3}] [expr {$key_count + 3}] 0]

# ------------------------------------------------------------------------
# States written before the circuit changed
# ------------------------------------------------------------------------

# The stored nodes of a circuit that has since lost its last node and
# gained one named s_nokit
proc stale_file {} {
    set state [dict remove [node_state 0.1] $::last_key]
    dict set state s_nokit 0.7
    set lines [list "* state tt 20m [join [dict map {key value} $state {format %.5f $value}]]"]
    set file [file join $::work stale.inc]
    state::write $file [join $lines \n]\n
    return $file
}

test state-8.12 {a stale state fails without a fill} -body {
    state::read [stale_file] converter
} -returnCodes error -match glob -result "*stale.inc: '\\* state tt 20m vc0 0.61234 *' is not a state line"

test state-8.13 {a fill keeps the common keys, drops the lost ones and fills the new} -body {
    set fill [dict create vc0 9 i0 9 v0 9]
    foreach key [pwm_state::keys] {
        dict set fill $key 9
    }
    set read [dict get [state::read [stale_file] converter $fill] "tt 20m"]
    list [dict exists $read s_nokit] [dict get $read $last_key] [dict get $read $first_key] \
        [dict get $read vc0] [expr {[lsort [dict keys $read]] eq [lsort [dict keys $fill]]}]
} -result {0 9 0.11235 0.61234 1}

test state-8.14 {a fill does not pass a garbled number} -body {
    set fill [dict create vc0 9 i0 9 v0 9]
    foreach key [pwm_state::keys] {
        dict set fill $key 9
    }
    state::read $garbled_file converter $fill
} -returnCodes error -match glob -result "$garbled_file: '* $first_key 0.O11235 *' is not a state line"

# ------------------------------------------------------------------------
# End states of converter and open-loop runs
# ------------------------------------------------------------------------

# Figures of a run that printed the untagged state and both ends' states,
# with the leading digit telling them apart (3, 1 and 2)
proc end_figures {} {
    set figures [dict create vout_v 0.6]
    set index 0
    foreach key [concat {vc0 i0 v0} [pwm_state::keys]] {
        incr index
        dict set figures state_$key [format 3.%02d $index]
        dict set figures state_low_$key [format 1.%02d $index]
        dict set figures state_high_$key [format 2.%02d $index]
    }
    return $figures
}

# Keys of a state, and the leading digits of its values
proc leading {state} {
    set digits {}
    foreach value [dict values $state] {
        lappend digits [string index $value 0]
    }
    list [expr {[dict keys $state] eq [concat {vc0 i0 v0} [pwm_state::keys]]}] [lsort -unique $digits]
}

test state-9.1 {the low end takes the state_low_ figures} -body {
    set state [state::end_state [end_figures] openloop 20m_low]
    list {*}[leading $state] [dict get $state vc0] \
        [expr {[dict get $state $last_key] eq [format 1.%02d [expr {$key_count + 3}]]}]
} -result {1 1 1.01 1}

test state-9.2 {the high end takes the state_high_ figures} -body {
    set state [state::end_state [end_figures] openloop 20m_high]
    list {*}[leading $state] [dict get $state vc0] \
        [expr {[dict get $state $last_key] eq [format 2.%02d [expr {$key_count + 3}]]}]
} -result {1 2 2.01 1}

test state-9.3 {the converter takes the untagged figures} -body {
    set state [state::end_state [end_figures] converter 20m]
    list {*}[leading $state] [dict get $state i0]
} -result {1 3 3.02}

test state-9.4 {a missing figure of the high end is an error naming it} -body {
    state::end_state [dict remove [end_figures] state_high_$last_key] openloop 20m_high
} -returnCodes error -result "the run printed no state_high_$last_key"

test state-9.5 {a missing figure of the low end is an error naming it} -body {
    state::end_state [dict remove [end_figures] state_low_vc0] openloop 20m_low
} -returnCodes error -result {the run printed no state_low_vc0}

test state-9.6 {a missing figure of the converter is an error naming it} -body {
    state::end_state [dict remove [end_figures] state_i0] converter 20m
} -returnCodes error -result {the run printed no state_i0}

# ------------------------------------------------------------------------
# Converter commands
# ------------------------------------------------------------------------

test state-10.1 {a converter settle run names its bench and passes its stop time} -body {
    state::command signoff/buck.toml tt 20m 200n build/state/tt_20m converter
} -result {signoff sim signoff/buck.toml converter --schematic --corner tt --at iload=20m --at tstop=200n --out build/state/tt_20m}

test state-10.2 {a converter start run keeps the bench's stop time} -body {
    state::command signoff/buck.toml ss_cold 30m "" build/state/ss_cold_30m converter
} -result {signoff sim signoff/buck.toml converter --schematic --corner ss_cold --at iload=30m --out build/state/ss_cold_30m}

test state-10.3 {an open-loop run holds both ends at its load} -body {
    state::command signoff/buck.toml tt [lindex [state::case 20m_high] 0] "" build/state/tt_20m openloop
} -result {signoff sim signoff/buck.toml openloop --schematic --corner tt --at iload=20m --out build/state/tt_20m}

# ------------------------------------------------------------------------
# PWM benches
# ------------------------------------------------------------------------

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, result $message"
}

proc pwm_state {first bench} {
    set state [dict create]
    set index 0
    foreach key [dict get [state::profile $bench] keys] {
        incr index
        dict set state $key [expr {$first + 0.001 * $index}]
    }
    return $state
}

test state-11.1 {the PWM bench keeps every node of its own list and has no load} -body {
    set profile [state::profile pwm]
    list [expr {[dict get $profile keys] eq [pwm_state::keys pwm]}] [dict get $profile cases] \
        [dict get $profile loaded] [dict get [state::profile pwm_source] corners]
} -result {1 sweep 0 tt}

test state-11.2 {a PWM state is picked by corner alone, and a source state by its end} -body {
    set text [state::text [dict create "tt sweep" [pwm_state 0.1 pwm]] $corners pwm]
    set source [state::text [dict create "tt 10k_low" [pwm_state 0.1 pwm_source] \
        "tt 10k_high" [pwm_state 0.5 pwm_source]] $corners pwm_source]
    list [if_line $text tt sweep] [if_line $source tt 10k_high] \
        [lindex [lines_of $text {Error: no stored state}] 0] [lindex [lines_of $text {Written by}] 0]
} -result {{if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5} {if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & corner_end eq 1} {  echo "Error: no stored state of the pwm bench for this corner"} {* Written by benches/lib/state.tcl (make pwm-state), do not edit.}}

test state-11.3 {a PWM round trip keeps every node, and the source state its pin} -body {
    set file [file join $work pwm_round_trip.inc]
    state::write $file [state::text [dict create "ss_cold sweep" [pwm_state 0.2 pwm]] $corners pwm]
    set read [dict get [state::read $file pwm] "ss_cold sweep"]
    set source_file [file join $work source_round_trip.inc]
    state::write $source_file [state::text [dict create "tt 10k_low" [pwm_state 0.1 pwm_source]] \
        $corners pwm_source]
    set source [dict get [state::read $source_file pwm_source] "tt 10k_low"]
    list [changed_keys [pwm_state 0.2 pwm] $read] [dict get $source s_vctrl]
} -result {{} 0.10100}

test state-11.4 {a PWM settle run holds Vctrl at 0 V for the whole run and takes no samples} -body {
    state::command signoff/buck.toml ss_hot sweep 120n build/state/ss_hot_sweep pwm
} -result {signoff sim signoff/buck.toml pwm --schematic --corner ss_hot --samples 0 --at start=120n --at tstop=120n --out build/state/ss_hot_sweep}

test state-11.5 {a source settle run passes its stop time and no load} -body {
    state::command signoff/buck.toml tt [lindex [state::case 10k_high] 0] 150n build/state/tt_10k pwm_source
} -result {signoff sim signoff/buck.toml pwm_source --schematic --corner tt --at tstop=150n --out build/state/tt_10k}

test state-11.6 {the source ends take the state_low_ and state_high_ figures} -body {
    set figures [dict create]
    foreach key [dict get [state::profile pwm_source] keys] {
        dict set figures state_low_$key 0.1
        dict set figures state_high_$key 1.1
    }
    list [dict get [state::end_state $figures pwm_source 10k_low] s_vctrl] \
        [dict get [state::end_state $figures pwm_source 10k_high] s_vctrl] \
        [failure {state::end_state [dict remove $figures state_high_s_vctrl] pwm_source 10k_high}]
} -result {0.1 1.1 {the run printed no state_high_s_vctrl}}

cleanupTests
