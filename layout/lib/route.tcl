# ------------------------------------------------------------------------
# route.tcl   Branch and trunk router for the cell scripts
# ------------------------------------------------------------------------

# Every branch is a met3 run from a pin to the met4 trunk of its net,
# drawn horizontally. Trunks stand in a channel right of the devices.
# Branches of different nets must not share a track, which draw checks.

namespace eval ovata::route {
    variable branches {}
    variable trunks   {}
    variable spacing  0.3
}

proc ovata::route_reset {} {
    set ovata::route::branches {}
    set ovata::route::trunks {}
}

# Trunk columns from x0 rightward, one per net, with their widths
proc ovata::route_trunks {x0 nets gap} {
    set x $x0
    foreach {net width} $nets {
        dict set ovata::route::trunks $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# A branch from x1 at the track y1..y2 to the trunk of net
proc ovata::route_branch {net x1 y1 y2} {
    if {![dict exists $ovata::route::trunks $net]} {
        error "route: net $net has no trunk"
    }
    if {$y2 - $y1 < 0.52 - 1e-9} {
        error "route: track [list $y1 $y2] of $net is narrower than a via3"
    }
    lappend ovata::route::branches [list $net $x1 $y1 $y2]
}

# Via stack from a pin's metal up to met3 over an area
proc ovata::route_stack {layer x1 y1 x2 y2} {
    switch -- $layer {
        m1 {via via1 $x1 $y1 $x2 $y2; via via2 $x1 $y1 $x2 $y2}
        m2 {via via2 $x1 $y1 $x2 $y2}
        m3 {}
        default {error "route: no stack from $layer"}
    }
}

proc ovata::route_draw {} {
    variable route::spacing
    set branches $ovata::route::branches
    set trunks $ovata::route::trunks

    # Track clashes between nets
    set count [llength $branches]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $branches $i] net_a xa ya1 ya2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $branches $j] net_b xb yb1 yb2
            if {$net_a eq $net_b} continue
            if {$ya1 < $yb2 + $spacing && $yb1 < $ya2 + $spacing} {
                error "route: branches of $net_a and $net_b clash at y [list $ya1 $ya2] and [list $yb1 $yb2]"
            }
        }
    }

    # Branches and their trunk vias
    set spans {}
    foreach branch $branches {
        lassign $branch net x1 y1 y2
        lassign [dict get $trunks $net] tx1 tx2
        rect m3 $x1 $y1 $tx2 $y2
        via via3 [expr {$tx1 + 0.1}] [expr {$y1 + 0.1}] \
            [expr {$tx2 - 0.1}] [expr {$y2 - 0.1}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
        } else {
            dict set spans $net [list $y1 $y2]
        }
    }

    # Trunks
    set result {}
    dict for {net columns} $trunks {
        if {![dict exists $spans $net]} {
            error "route: trunk $net has no branch"
        }
        lassign $columns tx1 tx2
        lassign [dict get $spans $net] low high
        rect m4 $tx1 $low $tx2 $high
        dict set result $net [list $tx1 $low $tx2 $high]
    }
    return $result
}
