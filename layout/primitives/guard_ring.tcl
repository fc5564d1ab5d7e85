# ------------------------------------------------------------------------
# guard_ring.tcl   Closed tap ring with contacts around a box
# ------------------------------------------------------------------------

# Kit figures in um: tap contact, its spacing, enclosure by tap, n-well
# enclosure of n+ tap, and the least ring width that holds a contact
# with enclosure on both sides.
namespace eval ovata::ring {
    variable contact    0.17
    variable mcon_space 0.19
    variable enclosure  0.06
    variable well       0.18
    variable least      0.29
}

proc guard_ring {args} {
    set options [ovata::options guard_ring {
        box {} type {} width 0.5 pitch 0.5 net {}
    } $args]
    dict with options {}
    upvar 0 ovata::ring::contact contact ovata::ring::mcon_space space \
        ovata::ring::well well ovata::ring::least least

    # Checks
    if {[llength $box] != 4} {
        error "guard_ring: box must be {x1 y1 x2 y2}, not '$box'"
    }
    foreach value $box {
        ovata::number "guard_ring: box corner" $value
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guard_ring: box '$box' is empty"
    }
    switch -- $type {
        p+ {set tap psd; set cut psc}
        n+ {set tap nsd; set cut nsc}
        default {error "guard_ring: type must be p+ or n+, not '$type'"}
    }
    ovata::number "guard_ring: width" $width
    ovata::number "guard_ring: pitch" $pitch
    if {$width < $least - 1e-9} {
        error "guard_ring: width $width is below the least tap ring of $least um"
    }
    set least_pitch [expr {$contact + $space}]
    if {$pitch < $least_pitch - 1e-9} {
        error "guard_ring: contact pitch $pitch is below $least_pitch um"
    }
    foreach value [list {*}$box $width $pitch] {
        if {![ovata::on_grid $value]} {
            error "guard_ring: $value is off the 5 nm grid"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "guard_ring: net name '$net' is not a plain name"
    }

    # Outer box and ring sides
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] [list $x2 $y1 $ox2 $y2]]

    # Well
    if {$type eq "n+"} {
        ovata::rect nwell [expr {$ox1 - $well}] [expr {$oy1 - $well}] \
            [expr {$ox2 + $well}] [expr {$oy2 + $well}]
    }

    # Tap, local interconnect and metal
    foreach side $sides {
        ovata::rect $tap {*}$side
        ovata::rect li {*}$side
        ovata::rect m1 {*}$side
    }

    # Contacts along the centre line of each side
    set half [expr {$contact / 2.0}]
    set cx1 [expr {$x1 - $width / 2.0}]
    set cy1 [expr {$y1 - $width / 2.0}]
    set cx2 [expr {$x2 + $width / 2.0}]
    set cy2 [expr {$y2 + $width / 2.0}]
    set count 0
    foreach {from to fixed axis} [list \
            $cx1 $cx2 $cy1 x  $cx1 $cx2 $cy2 x \
            $cy1 $cy2 $cx1 y  $cy1 $cy2 $cx2 y] {
        set steps [expr {max(1, int(floor(($to - $from) / $pitch)))}]
        set step [expr {($to - $from) / $steps}]
        for {set i 0} {$i <= $steps} {incr i} {
            if {$axis eq "y" && ($i == 0 || $i == $steps)} {
                continue
            }
            set along [ovata::snap [expr {$from + $i * $step}]]
            if {$axis eq "x"} {
                set cx $along; set cy $fixed
            } else {
                set cx $fixed; set cy $along
            }
            set area [list [expr {$cx - $half}] [expr {$cy - $half}] \
                [expr {$cx + $half}] [expr {$cy + $half}]]
            ovata::rect $cut {*}$area
            ovata::rect mcon {*}$area
            incr count
        }
    }

    return [dict create net $net outer [list $ox1 $oy1 $ox2 $oy2] \
        sides $sides contacts $count]
}
