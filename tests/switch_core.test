# interpreter: magic
# ------------------------------------------------------------------------
# switch_core.test   Devices and ports of the built switch core
# ------------------------------------------------------------------------

# Magic's own command line would reach tcltest as options
set argv {}
set argc 0
package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) switch_core]
file delete -force $work
file mkdir $work
cd $work
source [file join $root design sizes.tcl]
set mag [file join $root build mag]

# Flat device list of one subcell: model, fingers, total W and the set of L
proc devices {cell} {
    if {![file exists [file join $::mag $cell.mag]]} {
        error "no layout of $cell in $::mag"
    }
    addpath $::mag
    load $cell
    select top cell
    flatten flat_$cell
    load flat_$cell
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice -o flat_$cell.spice
    set channel [open flat_$cell.spice]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+\s.*\s(sky130_fd_pr__\S+)\s(.*)$} $line -> model values]} continue
        regexp {\yw=([0-9.e+-]+)} $values -> width
        regexp {\yl=([0-9.e+-]+)} $values -> length
        dict incr result $model:count
        if {![dict exists $result $model:w]} {
            dict set result $model:w 0
        }
        dict set result $model:w [expr {[dict get $result $model:w] + $width}]
        dict lappend result $model:l [format %.3f $length]
    }
    return $result
}

proc expect {name} {
    set model sky130_fd_pr__[size $name device]
    set found [devices $name]
    list [dict keys $found] \
        [dict get $found $model:count] \
        [format %.1f [dict get $found $model:w]] \
        [lsort -unique [dict get $found $model:l]]
}

proc sized {name} {
    set model sky130_fd_pr__[size $name device]
    list [list $model:count $model:w $model:l] [size $name nf] \
        [format %.1f [size $name w]] [format %.3f [size $name l]]
}

# ------------------------------------------------------------------------
# Devices of each switch and driver
# ------------------------------------------------------------------------

foreach name {mp mn vpp vpn m1 m2} {
    test devices-$name "$name has the fingers, width and length of design/sizes.tcl" \
        -body {expect $name} -result [sized $name]
}

test devices-missing {a layout that was not built cannot be read} -body {
    set ::mag [file join $root build no_such_folder]
    devices nonexistent_cell
} -cleanup {
    set ::mag [file join $root build mag]
} -returnCodes error -match glob -result {no layout of nonexistent_cell in *no_such_folder}

# ------------------------------------------------------------------------
# Labels of the top cell
# ------------------------------------------------------------------------

proc labels {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^flabel (\S+) .* (\S+)$} $line -> layer text]} continue
        set port [regexp {^port (\d+)} [lindex $lines [expr {$i + 1}]] -> index]
        lappend result [list $text $layer [expr {$port ? $index : "-"}]]
    }
    return $result
}

test labels-1 {ports in the order of the schematic, on metal, and Vn and Vp labelled} -body {
    labels [file join $mag switch_core.mag]
} -result {{VIN metal4 1} {VDD metal4 2} {VSS metal4 3} {PGND metal4 4} {VDR metal4 5} {LX metal4 6} {VP metal4 -} {VN metal4 -}}

cleanupTests
