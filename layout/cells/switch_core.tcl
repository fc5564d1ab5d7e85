# ------------------------------------------------------------------------
# switch_core.tcl   Layout of the switch core
# ------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach file {
    layout/lib/draw.tcl layout/lib/route.tcl
    layout/primitives/power_switch.tcl layout/primitives/guard_ring.tcl
    design/sizes.tcl
} {
    source [file join $root $file]
}
ovata::kit_check [tech name]

# ------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------

# Devices from the bottom up, with the nets of their terminals and ring.
# Mp sits alone in an n-well on VIN, and PGND reaches only the sources of
# Mn, whose body is the substrate on VSS.
set stack {
    mn   {source PGND  drain LX  gate VN   ring p+  body VSS}
    m2   {source VSS   drain VN  gate VDR  ring p+  body VSS}
    vpn  {source VSS   drain VP  gate VDR  ring p+  body VSS}
    m1   {source VP    drain VN  gate LX   ring n+  body VDD}
    vpp  {source VDD   drain VP  gate VDR  ring n+  body VDD}
    mp   {source VIN   drain LX  gate VP   ring n+  body VIN}
}

# Trunk widths in um
set trunks {
    VIN   4.0
    LX    4.0
    PGND  4.0
    VDD   2.0
    VSS   2.0
    VP    1.5
    VN    1.0
    VDR   1.0
}

set ports {VIN VDD VSS PGND VDR LX}
set labels {VP VN}

set ring_width  0.6
set ring_pitch  0.5
set clearance   0.6
set ring_gap    2.0

# ------------------------------------------------------------------------
# Devices and rings
# ------------------------------------------------------------------------

load switch_core -force
ovata::route_reset
set y 0.0
set placed {}
foreach {name nets} $stack {
    set at [list [expr {$ring_width + $clearance}] \
        [expr {$y + $ring_width + $clearance}]]
    set finger [expr {double([size $name w]) / [size $name nf]}]
    set device [power_switch -device [size $name device] \
        -w [size $name w] -l [size $name l] -finger_w $finger \
        -rows [size $name rows] -source [dict get $nets source] \
        -drain [dict get $nets drain] -gate [dict get $nets gate] \
        -cell $name -at $at]
    lassign [dict get $device bbox] x1 y1 x2 y2
    set inner [list [ovata::snap [expr {$x1 - $clearance}]] [ovata::snap [expr {$y1 - $clearance}]] \
        [ovata::snap [expr {$x2 + $clearance}]] [ovata::snap [expr {$y2 + $clearance}]]]
    set ring [guard_ring -box $inner -type [dict get $nets ring] -width $ring_width \
        -pitch $ring_pitch -net [dict get $nets body]]
    dict set placed $name [dict create device $device ring $ring nets $nets]
    set y [expr {[lindex [dict get $ring outer] 3] + $ring_gap}]
}

# ------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------

set right 0.0
dict for {name parts} $placed {
    set right [expr {max($right, [lindex [dict get $parts ring outer] 2])}]
}
ovata::route_trunks [expr {$right + 2.0}] $trunks 1.0

dict for {name parts} $placed {
    set device [dict get $parts device]
    set nets [dict get $parts nets]
    set pins [dict get $device pins]

    # Source and drain, one branch per strap band
    foreach band [dict get $device bands] {
        lassign $band kind y1 y2
        set net [dict get $nets $kind]
        lassign [dict get $pins $net] layer px1 py1 px2 py2
        ovata::route_stack $layer [expr {$px1 + 0.1}] [expr {$y1 + 0.1}] \
            [expr {$px2 - 0.1}] [expr {$y2 - 0.1}]
        ovata::route_branch $net $px1 $y1 $y2
    }

    # Gate, from the right end of its landing strip
    set net [dict get $nets gate]
    lassign [dict get $pins $net] layer px1 py1 px2 py2
    ovata::route_stack $layer [expr {$px2 - 0.5}] [expr {$py1 + 0.05}] \
        [expr {$px2 - 0.1}] [expr {$py2 - 0.05}]
    ovata::route_branch $net [expr {$px2 - 0.6}] $py1 $py2

    # Ring, from its lower right corner
    lassign [dict get $parts ring outer] ox1 oy1 ox2 oy2
    set net [dict get $nets body]
    ovata::route_stack m1 [expr {$ox2 - $ring_width + 0.15}] [expr {$oy1 + 0.15}] \
        [expr {$ox2 - 0.15}] [expr {$oy1 + $ring_width - 0.15}]
    ovata::route_branch $net [expr {$ox2 - $ring_width}] $oy1 [expr {$oy1 + $ring_width}]
}
set columns [ovata::route_draw]

# ------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------

set index 0
foreach net [concat $ports $labels] {
    lassign [dict get $columns $net] x1 y1 x2 y2
    set mid [expr {($y1 + $y2) / 2.0}]
    box values [ovata::snap $x1]um [ovata::snap [expr {$mid - 0.5}]]um \
        [ovata::snap $x2]um [ovata::snap [expr {$mid + 0.5}]]um
    label $net FreeSans 0.5 0 0 0 c metal4
    if {$net in $ports} {
        port $net make [incr index]
    }
}

# ------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------

set out [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $root build]}]
file mkdir [file join $out mag] [file join $out gds]
select top cell
cd [file join $out mag]
writeall force
gds write [file join $out gds switch_core.gds]
quit -noprompt
