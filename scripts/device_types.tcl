# ------------------------------------------------------------------------
# device_types.tcl   Device types of a netlist against the allowed list
# ------------------------------------------------------------------------

namespace eval device_types {
    # Model, least length in um
    variable allowed {
        sky130_fd_pr__nfet_01v8_lvt  0.15
        sky130_fd_pr__pfet_01v8_lvt  0.35
        sky130_fd_pr__pfet_01v8      0.15
        sky130_fd_pr__cap_mim_m3_1   0
        sky130_fd_pr__res_high_po    0
    }
}

# Every X line of the netlist's text, as {instance model length}. A line
# that names no sky130_fd_pr model must be a subcell call.
proc device_types::devices {text subcells} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match -nocase {x*} $line]} continue
        set model [lsearch -inline -glob [split $line] sky130_fd_pr__*]
        if {$model eq ""} {
            if {[lindex $line end] ni $subcells} {
                error "unparsed line '$line'"
            }
            continue
        }
        set length 0
        if {[regexp -nocase {\mL=([-+0-9.eE]+)(\s|$)} $line -> length]} {
            if {![string is double -strict $length]} {
                error "length '$length' of [lindex $line 0] is not a number"
            }
        } elseif {![string match *cap_* $model] && ![string match *res_* $model]} {
            error "[lindex $line 0] has no length"
        }
        lappend result [list [lindex $line 0] $model $length]
    }
    if {[llength $result] == 0} {
        error "no devices in the netlist"
    }
    return $result
}

# Devices outside the list, as {instance reason}
proc device_types::check {file} {
    variable allowed
    set channel [open $file]
    set text [read $channel]
    close $channel
    set subcells [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $text]
    set subcells [lmap {match name} $subcells {set name}]
    set bad {}
    foreach device [devices $text $subcells] {
        lassign $device instance model length
        if {![dict exists $allowed $model]} {
            lappend bad [list $instance "$model is not an allowed device"]
        } elseif {$length < [dict get $allowed $model] - 1e-9} {
            lappend bad [list $instance "$model at L = $length um, under [dict get $allowed $model] um"]
        }
    }
    return $bad
}

# device_types.tcl NETLIST
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/device_types.tcl NETLIST"
        exit 2
    }
    if {[catch {device_types::check [lindex $argv 0]} bad]} {
        puts stderr "device_types: $bad"
        exit 1
    }
    foreach item $bad {
        puts "[lindex $item 0]: [lindex $item 1]"
    }
    exit [expr {[llength $bad] > 0}]
}
