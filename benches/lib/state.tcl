# ------------------------------------------------------------------------
# state.tcl   Stored steady states of the stage bench
# ------------------------------------------------------------------------

namespace eval state {
    variable root   [file normalize [file join [file dirname [info script]] .. ..]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable loads  {10m 20m 30m}
    variable keys   {d0 i0 v0}

    # First guess where no state is stored
    variable guess  {d0 0.6 i0 0.02 v0 0.6}
}
source [file join $state::root sizing table.tcl]
source [file join $state::root sizing corners.tcl]

# ------------------------------------------------------------------------
# State file
# ------------------------------------------------------------------------

proc state::amps {load} {
    if {![regexp {^([0-9]+(?:\.[0-9]+)?)m$} $load -> milli]} {
        error "load '$load' is not in mA (such as 20m)"
    }
    return [expr {$milli / 1000.0}]
}

# States of a file written by text, as a dict "CORNER LOAD" -> {d0 i0 v0}
proc state::read {file} {
    variable number
    variable keys
    if {![file isfile $file]} {
        error "state file $file not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    set states [dict create]
    foreach line [split $text \n] {
        if {![string match "\\* state *" $line]} continue
        set pattern "^\\* state (\\w+) (\\S+) d0 ($number) i0 ($number) v0 ($number)\$"
        if {![regexp $pattern $line -> corner load d0 i0 v0]} {
            error "$file: '$line' is not a state line"
        }
        dict set states "$corner $load" [dict create d0 $d0 i0 $i0 v0 $v0]
    }
    if {[dict size $states] == 0} {
        error "$file holds no state"
    }
    return $states
}

# The control-language include that picks the state of the run's corner
# and load. The bench measures the temperature, supply and load first.
proc state::text {states corners} {
    set lines {}
    lappend lines "* ------------------------------------------------------------------------"
    lappend lines "* stage_state.inc   Stored steady states of the stage bench"
    lappend lines "* ------------------------------------------------------------------------"
    lappend lines "*"
    lappend lines "* Written by benches/lib/state.tcl (make state), do not edit."
    lappend lines ""
    lappend lines "let state_found = 0"
    foreach key [lsort -dictionary [dict keys $states]] {
        lassign $key corner load
        if {![dict exists $corners $corner]} {
            error "state of unknown corner $corner"
        }
        set state [dict get $states $key]
        set vdd  [dict get $corners $corner vdd]
        set temp [dict get $corners $corner temp]
        lappend lines ""
        lappend lines [format "* state %s %s d0 %.5f i0 %.6f v0 %.5f" $corner $load \
            [dict get $state d0] [dict get $state i0] [dict get $state v0]]
        lappend lines [format "if abs(corner_vdd - %g) lt 1e-3 & abs(corner_temp - (%g)) lt 0.5 & abs(corner_load - %g) lt 1e-6" \
            $vdd $temp [amps $load]]
        foreach name {d0 i0 v0} {
            lappend lines [format "  alterparam %s = %.6g" $name [dict get $state $name]]
        }
        lappend lines "  let state_found = 1"
        lappend lines "end"
    }
    lappend lines ""
    lappend lines "if state_found eq 0"
    lappend lines "  echo \"Error: no stored state of the stage bench for this corner and load\""
    lappend lines "end"
    return [join $lines \n]\n
}

proc state::write {file text} {
    set channel [open $file.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.part $file
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

# Figures of one log of the stage bench, the last value of each name, and
# its error lines. The two lines of a failed measure whose name is allowed
# are passed over. Shared with stage_sheet.tcl and the tests.
proc state::log {file allowed} {
    variable number
    if {![file isfile $file]} {
        error "$file: no such log"
    }
    set channel [open $file]
    set lines [split [::read $channel] \n]
    close $channel
    set figures [dict create]
    set errors {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^Error: measure\s+(\w+)\s} $line -> name] && $name in $allowed} {
            incr i
            continue
        }
        if {[regexp -nocase {error|fatal|simulation\(s\) aborted|timestep too small} $line]} {
            lappend errors [string trim $line]
            continue
        }
        if {[regexp "^(\\w+)\\s*=\\s*($number)" $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create figures $figures errors $errors]
}

# Figures of one run. A run that printed an error has none, except that
# the stored state does not depend on the efficiency, which the bench
# leaves out where Pin1 - Pin2 is not positive.
proc state::figures {file allowed} {
    set run [log $file $allowed]
    foreach line [dict get $run errors] {
        if {![string match "Error: Pin1 - Pin2 is not positive*" $line]} {
            error "$file: $line"
        }
    }
    return [dict get $run figures]
}

proc state::command {config corner load stop out} {
    set command [list signoff sim $config stage --schematic --corner $corner --at iload=$load]
    if {$stop ne ""} {
        lappend command --at tstop=$stop
    }
    return [concat $command [list --out $out]]
}

# Runs the commands at most jobs at a time; returns their exit messages
proc state::run_all {commands jobs} {
    variable done
    variable messages
    set done 0
    set messages [dict create]
    set queue $commands
    set running 0
    set index 0
    while {$done < [llength $commands]} {
        while {$running < $jobs && [llength $queue]} {
            set command [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list state::finish $channel $index]
            incr index
            incr running
        }
        vwait state::done
        incr running -1
    }
    return $messages
}

proc state::finish {channel index} {
    variable done
    variable messages
    ::read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set messages $index $message
    }
    incr done
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# A settle round runs long from the stored state and stores the state at
# its end. A start round runs the bench as it is, moves the stored Vout by
# the error of Vout over periods 3 to 5, and moves the duty by half the
# error of Vout over the measured periods, taken at VIN volts a unit duty.
# The operating point at t = 0 cannot hold the chain's 0.5 ns to 1 ns of
# PWM history, so the first periods kick Vout, and the stage's output
# resistance lets that kick decay over tens of ns.
#
# state.tcl CONFIG STATE_FILE WORK ?-mode settle|start? ?-rounds N? ?-stop T? ?-jobs J?
proc state::main {arguments} {
    variable root
    variable loads
    variable guess
    lassign $arguments config file work
    if {$work eq "" || [llength $arguments] % 2 == 0} {
        error "usage: state.tcl CONFIG STATE_FILE WORK ?-mode settle|start? ?-rounds N? ?-stop T? ?-jobs J?"
    }
    set options [dict create -mode settle -rounds 2 -stop 120n -jobs 4]
    foreach {key value} [lrange $arguments 3 end] {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set mode [dict get $options -mode]
    if {$mode ni {settle start}} {
        error "unknown mode $mode"
    }
    set stop [expr {$mode eq "settle" ? [dict get $options -stop] : ""}]
    set corners [corners::load [file join $root signoff buck.limits.toml]]
    set states [expr {[file exists $file] ? [read $file] : [dict create]}]
    foreach corner [dict keys $corners] {
        foreach load $loads {
            if {![dict exists $states "$corner $load"]} {
                dict set states "$corner $load" $guess
            }
        }
    }
    write $file [text $states $corners]

    for {set round 1} {$round <= [dict get $options -rounds]} {incr round} {
        set commands {}
        set cases {}
        foreach corner [dict keys $corners] {
            foreach load $loads {
                set out [file join $work ${corner}_$load]
                lappend commands [command $config $corner $load $stop $out]
                lappend cases [list $corner $load $out]
            }
        }
        set messages [run_all $commands [dict get $options -jobs]]
        set index 0
        foreach case $cases {
            lassign $case corner load out
            # signoff sim also exits 1 where a row misses, so the run is
            # judged from its log and the exit message only explains.
            set message ""
            if {[dict exists $messages $index]} {
                set message " ([lindex [split [dict get $messages $index] \n] end])"
            }
            set logs [glob -nocomplain [file join $out spec stage * run.log]]
            if {[llength $logs] != 1} {
                error "$corner $load: expected one run log under $out$message"
            }
            set figures [figures [lindex $logs 0] {vn_cross}]
            foreach name {state_d0 state_i0_ma state_v0 start_vout vout_v drift_mv} {
                if {![dict exists $figures $name]} {
                    error "$corner $load: the run printed no $name"
                }
            }
            if {$mode eq "settle"} {
                dict set states "$corner $load" [dict create \
                    d0 [dict get $figures state_d0] \
                    i0 [expr {[dict get $figures state_i0_ma] / 1000.0}] \
                    v0 [dict get $figures state_v0]]
            } else {
                set v0 [dict get $states "$corner $load" v0]
                set d0 [dict get $states "$corner $load" d0]
                set vin [dict get $corners $corner vdd]
                dict set states "$corner $load" v0 \
                    [expr {$v0 - ([dict get $figures start_vout] - 0.6)}]
                dict set states "$corner $load" d0 \
                    [expr {$d0 - 0.5 * ([dict get $figures vout_v] - 0.6) / $vin}]
            }
            puts [format "%s %d  %-8s %-4s d0 %.4f  start %.4f V  vout %.4f V  drift %.2f mV" \
                $mode $round $corner $load [dict get $figures state_d0] \
                [dict get $figures start_vout] [dict get $figures vout_v] [dict get $figures drift_mv]]
            incr index
        }
        write $file [text $states $corners]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {state::main $argv} message]} {
        puts stderr "state.tcl: $message"
        exit 1
    }
}
