# ------------------------------------------------------------------------
# state.tcl   Stored steady states of the benches
# ------------------------------------------------------------------------

namespace eval state {
    variable root   [file normalize [file join [file dirname [info script]] .. ..]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}
source [file join $state::root sizing table.tcl]
source [file join $state::root sizing corners.tcl]
source [file join $state::root benches lib pwm_state.tcl]

# Each bench's stored state: its keys, its cases (a load, and for the
# open-loop bench the end of the Vctrl range), the first guess where no
# state is stored, and the measures that may fail in its runs. A case
# LOAD_END is picked by corner_end, 0 at the low end and 1 at the high.
# The PWM benches have no load, so their cases are picked by corner and
# end alone, and their settle runs hold Vctrl at its start value.
proc state::profile {bench} {
    set edges {vn_cross lx_fall_end lx_fall_start lx_rise_end lx_rise_start}
    set common [dict create loaded 1 corners {} settle {tstop} options {} shown {}]
    switch -- $bench {
        stage {
            return [dict merge $common [dict create keys {d0 i0 v0} cases {10m 20m 30m} \
                guess {d0 0.6 i0 0.02 v0 0.6} allowed {vn_cross} tags {}]]
        }
        converter - openloop {
            set nodes [pwm_state::keys converter]
            set guess [dict merge [dict create vc0 0.6 i0 0.02 v0 0.6] \
                [pwm_state::levels 1.2 converter]]
            set profile [dict merge $common [dict create keys [concat {vc0 i0 v0} $nodes] \
                guess $guess shown {vc0}]]
            if {$bench eq "converter"} {
                return [dict merge $profile [dict create cases {10m 20m 30m} \
                    allowed $edges tags {}]]
            }
            return [dict merge $profile [dict create cases {20m_low 20m_high} \
                allowed {clk_cross lx_cross} tags {20m_low low_ 20m_high high_}]]
        }
        pwm {
            return [dict merge $common [dict create keys [pwm_state::keys pwm] cases {sweep} \
                guess [pwm_state::levels 1.2 pwm] allowed {} tags {} loaded 0 \
                settle {start tstop} options {--samples 0} shown {s_xpwm_vb}]]
        }
        pwm_source {
            set guess [dict merge [dict create s_vctrl 0.6] [pwm_state::levels 1.2 pwm]]
            return [dict merge $common [dict create keys [concat s_vctrl [pwm_state::keys pwm]] \
                cases {10k_low 10k_high} guess $guess allowed {} \
                tags {10k_low low_ 10k_high high_} loaded 0 corners {tt} \
                shown {s_vctrl s_xpwm_vb}]]
        }
    }
    error "no stored state for bench '$bench'"
}

# Load and end of a case
proc state::case {case} {
    if {[regexp {^(\S+)_(low|high)$} $case -> load end]} {
        return [list $load [expr {$end eq "high"}]]
    }
    return [list $case ""]
}

# ------------------------------------------------------------------------
# State file
# ------------------------------------------------------------------------

proc state::amps {load} {
    if {![regexp {^([0-9]+(?:\.[0-9]+)?)m$} $load -> milli]} {
        error "load '$load' is not in mA (such as 20m)"
    }
    return [expr {$milli / 1000.0}]
}

# States of a file written by text, as a dict "CORNER CASE" -> {KEY VALUE ...}.
# With a fill, a state whose keys are not the bench's is taken over from a
# circuit that has changed since: the keys that the bench still has keep
# their values, the others are dropped, and the new ones come from fill.
proc state::read {file {bench stage} {fill {}}} {
    variable number
    set keys [dict get [profile $bench] keys]
    if {![file isfile $file]} {
        error "state file $file not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    set states [dict create]
    foreach line [split $text \n] {
        if {![string match "\\* state *" $line]} continue
        set words [lrange [split [string trim $line]] 2 end]
        set pairs [lrange $words 2 end]
        set state [dict create]
        foreach {key value} $pairs {
            if {$value eq "" || ![regexp "^$number\$" $value] || [dict exists $state $key]} {
                set state ""
                break
            }
            dict set state $key $value
        }
        if {$state ne "" && [dict size $fill]} {
            set state [dict merge [dict filter $fill key {*}$keys] \
                [dict filter $state key {*}$keys]]
        }
        if {[llength $words] < 2 || $state eq "" || [lsort [dict keys $state]] ne [lsort $keys]} {
            error "$file: '$line' is not a state line"
        }
        if {[lindex $words 1] ni [dict get [profile $bench] cases]} {
            error "$file: '$line' is not a case of the $bench bench"
        }
        dict set states "[lindex $words 0] [lindex $words 1]" $state
    }
    if {[dict size $states] == 0} {
        error "$file holds no state"
    }
    return $states
}

# Printed digits of a key's value
proc state::format_value {key value} {
    switch -- $key {
        i0      { return [format %.6f $value] }
        default { return [format %.5f $value] }
    }
}

# The control-language include that picks the state of the run's corner
# and case. The bench measures the temperature, supply and load first,
# and a bench with two ends sets corner_end.
proc state::text {states corners {bench stage}} {
    set profile [profile $bench]
    set keys [dict get $profile keys]
    set loaded [dict get $profile loaded]
    set lines {}
    lappend lines "* ------------------------------------------------------------------------"
    lappend lines "* ${bench}_state.inc   Stored steady states of the $bench bench"
    lappend lines "* ------------------------------------------------------------------------"
    lappend lines "*"
    set target [dict get {stage state converter converter-state openloop converter-state
        pwm pwm-state pwm_source pwm-state} $bench]
    set target "make $target"
    lappend lines "* Written by benches/lib/state.tcl ($target), do not edit."
    lappend lines ""
    lappend lines "let state_found = 0"
    foreach key [lsort -dictionary [dict keys $states]] {
        lassign $key corner case
        if {![dict exists $corners $corner]} {
            error "state of unknown corner $corner"
        }
        lassign [case $case] load end
        set state [dict get $states $key]
        set vdd  [dict get $corners $corner vdd]
        set temp [dict get $corners $corner temp]
        set words [list "* state" $corner $case]
        foreach name $keys {
            lappend words $name [format_value $name [dict get $state $name]]
        }
        lappend lines ""
        lappend lines [join $words " "]
        set test [format "if abs(corner_vdd - %g) lt 1e-3 & abs(corner_temp - (%g)) lt 0.5" \
            $vdd $temp]
        if {$loaded} {
            append test [format " & abs(corner_load - %g) lt 1e-6" [amps $load]]
        }
        if {$end ne ""} {
            append test " & corner_end eq $end"
        }
        lappend lines $test
        foreach name $keys {
            lappend lines [format "  alterparam %s = %.6g" $name [dict get $state $name]]
        }
        lappend lines "  let state_found = 1"
        lappend lines "end"
    }
    lappend lines ""
    lappend lines "if state_found eq 0"
    set what [expr {$loaded ? "corner and load" : "corner"}]
    lappend lines "  echo \"Error: no stored state of the $bench bench for this $what\""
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
        # A measure that may fail is passed over where it found no
        # crossing, never where its vector is missing.
        if {[regexp {^Error: measure\s+(\w+)\s} $line -> name] && $name in $allowed
                && ![string match "*no such vector*" $line]} {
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

proc state::command {config corner load stop out {bench stage}} {
    set profile [profile $bench]
    set command [list signoff sim $config $bench --schematic --corner $corner \
        {*}[dict get $profile options]]
    if {[dict get $profile loaded]} {
        lappend command --at iload=$load
    }
    if {$stop ne ""} {
        foreach name [dict get $profile settle] {
            lappend command --at $name=$stop
        }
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

# New state of a converter or open-loop case: the state that the run
# printed for that case one period before its end
proc state::end_state {figures bench case} {
    set profile [profile $bench]
    if {$case ni [dict get $profile cases]} {
        error "$case is not a case of the $bench bench"
    }
    set tag ""
    if {[dict exists $profile tags $case]} {
        set tag [dict get $profile tags $case]
    }
    set state [dict create]
    foreach key [dict get $profile keys] {
        set name state_$tag$key
        if {![dict exists $figures $name]} {
            error "the run printed no $name"
        }
        dict set state $key [dict get $figures $name]
    }
    return $state
}

# A settle round runs long from the stored state and stores the state at
# its end. A start round runs the bench as it is. On the stage bench it
# moves the stored Vout by the error of Vout over periods 3 to 5, and
# moves the duty by half the error of Vout over the measured periods,
# taken at VIN volts a unit duty: the operating point at t = 0 cannot
# hold the chain's 0.5 ns to 1 ns of PWM history, so the first periods
# kick Vout, and the stage's output resistance lets that kick decay over
# tens of ns. The converter and open-loop benches store every node of the
# PWM generator and the driver path, so a start round stores the state at
# the run's end, as a settle round does. The PWM benches store every node
# of the generator and of its taper-chain load in the same way.
#
# state.tcl CONFIG STATE_FILE WORK ?-bench stage|converter|openloop|pwm|pwm_source?
#           ?-mode settle|start? ?-rounds N? ?-stop T? ?-jobs J? ?-corners LIST?
proc state::main {arguments} {
    variable root
    lassign $arguments config file work
    if {$work eq "" || [llength $arguments] % 2 == 0} {
        error "usage: state.tcl CONFIG STATE_FILE WORK ?-bench B? ?-mode settle|start? ?-rounds N? ?-stop T? ?-jobs J? ?-corners LIST?"
    }
    set options [dict create -bench stage -mode settle -rounds 2 -stop 120n -jobs 4 -corners {}]
    foreach {key value} [lrange $arguments 3 end] {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set bench [dict get $options -bench]
    set profile [profile $bench]
    set mode [dict get $options -mode]
    if {$mode ni {settle start}} {
        error "unknown mode $mode"
    }
    set stop [expr {$mode eq "settle" ? [dict get $options -stop] : ""}]
    set corners [corners::load [file join $root signoff buck.limits.toml]]
    set stored [dict get $profile corners]
    if {$stored eq ""} {
        set stored [dict keys $corners]
    }
    set chosen [dict get $options -corners]
    if {$chosen eq ""} {
        set chosen $stored
    }
    foreach corner $chosen {
        if {![dict exists $corners $corner]} {
            error "unknown corner $corner"
        }
    }
    # A case without a stored state starts from tt's state of the same
    # case where there is one, because a node forced far from its level
    # at t = 0 can stop the run at its first step. A node that the stored
    # states lack, after a change of the circuit, starts from the guess.
    set states [dict create]
    if {[file exists $file]} {
        set fill [expr {$bench eq "stage" ? {} : [dict get $profile guess]}]
        set states [read $file $bench $fill]
    }
    foreach corner $stored {
        foreach case [dict get $profile cases] {
            if {[dict exists $states "$corner $case"]} continue
            if {[dict exists $states "tt $case"]} {
                dict set states "$corner $case" [dict get $states "tt $case"]
            } else {
                dict set states "$corner $case" [dict get $profile guess]
            }
        }
    }
    write $file [text $states $corners $bench]

    # One run for each corner and load; the open-loop run holds both ends
    set runs {}
    foreach corner $chosen {
        foreach case [dict get $profile cases] {
            set load [lindex [case $case] 0]
            dict lappend runs "$corner $load" $case
        }
    }

    # A run of a bench other than the stage's that fails keeps its case's
    # state, and the failures are listed at the end.
    set failed {}
    for {set round 1} {$round <= [dict get $options -rounds]} {incr round} {
        set commands {}
        dict for {run cases} $runs {
            lassign $run corner load
            lappend commands [command $config $corner $load $stop \
                [file join $work ${corner}_$load] $bench]
        }
        set messages [run_all $commands [dict get $options -jobs]]
        set index 0
        dict for {run cases} $runs {
            lassign $run corner load
            set out [file join $work ${corner}_$load]
            # signoff sim also exits 1 where a row misses, so the run is
            # judged from its log and the exit message only explains.
            set message ""
            if {[dict exists $messages $index]} {
                set message " ([lindex [split [dict get $messages $index] \n] end])"
            }
            incr index
            set logs [glob -nocomplain [file join $out spec $bench * run.log]]
            if {[llength $logs] != 1} {
                error "$corner $load: expected one run log under $out$message"
            }
            if {$bench ne "stage" && [catch {figures [lindex $logs 0] [dict get $profile allowed]} figures]} {
                lappend failed "$corner $load: $figures"
                continue
            }
            if {$bench eq "stage"} {
                set figures [figures [lindex $logs 0] [dict get $profile allowed]]
                set states [stage_update $states $figures $corner $load $mode \
                    [dict get $corners $corner vdd]]
                continue
            }
            foreach case $cases {
                if {[catch {end_state $figures $bench $case} state]} {
                    error "$corner $case: $state"
                }
                dict set states "$corner $case" $state
                set shown {}
                foreach key [dict get $profile shown] {
                    lappend shown [format "%s %.4f V" $key [dict get $state $key]]
                }
                foreach name {vout_v drift_mv vout_min_v vout_max_v} {
                    if {[dict exists $figures $name]} {
                        lappend shown "$name [dict get $figures $name]"
                    }
                }
                puts [format "%s %d  %-8s %-9s %s" $mode $round $corner $case [join $shown {  }]]
            }
        }
        write $file [text $states $corners $bench]
    }
    if {[llength $failed]} {
        error "runs that stored no state:\n[join $failed \n]"
    }
}

# The stage bench's rules of a settle or start round, as described above
proc state::stage_update {states figures corner load mode vin} {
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
        dict set states "$corner $load" v0 \
            [expr {$v0 - ([dict get $figures start_vout] - 0.6)}]
        dict set states "$corner $load" d0 \
            [expr {$d0 - 0.5 * ([dict get $figures vout_v] - 0.6) / $vin}]
    }
    puts [format "%s  %-8s %-4s d0 %.4f  start %.4f V  vout %.4f V  drift %.2f mV" \
        $mode $corner $load [dict get $figures state_d0] \
        [dict get $figures start_vout] [dict get $figures vout_v] [dict get $figures drift_mv]]
    return $states
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {state::main $argv} message]} {
        puts stderr "state.tcl: $message"
        exit 1
    }
}
