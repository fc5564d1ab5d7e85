# ------------------------------------------------------------------------
# power_switch.tcl   Fingered switch array in a named subcell
# ------------------------------------------------------------------------

# Least length and finger width of each device, in um, from the kit
namespace eval ovata::switch {
    variable devices {
        nfet_01v8      {lmin 0.15 wmin 0.42 well {}}
        nfet_01v8_lvt  {lmin 0.15 wmin 0.42 well {}}
        pfet_01v8      {lmin 0.15 wmin 0.42 well nwell}
        pfet_01v8_lvt  {lmin 0.35 wmin 0.42 well nwell}
        pfet_01v8_hvt  {lmin 0.15 wmin 0.42 well nwell}
    }

    # Strap bands across each finger row
    variable band      0.6
    variable band_gap  0.4
    variable bus       2.0
    variable gate_bar  1.5
    variable clear     0.5
}

proc power_switch {args} {
    set options [ovata::options power_switch {
        device {} w {} l {} finger_w {} rows 1 strap met2
        source {} drain {} gate {} cell {} at {0 0}
    } $args]
    dict with options {}
    upvar 0 ovata::switch::devices devices ovata::switch::band band \
        ovata::switch::band_gap band_gap ovata::switch::bus bus \
        ovata::switch::gate_bar gate_bar ovata::switch::clear clear

    # Checks
    if {![dict exists $devices $device]} {
        error "power_switch: device '$device' is not one of [dict keys $devices]"
    }
    set lmin [dict get $devices $device lmin]
    set wmin [dict get $devices $device wmin]
    foreach {name value} [list w $w l $l finger_w $finger_w] {
        ovata::number "power_switch: $name" $value
        if {![ovata::on_grid $value]} {
            error "power_switch: $name $value is off the 5 nm grid"
        }
    }
    if {$l < $lmin - 1e-9} {
        error "power_switch: L $l is below the least $lmin um of $device"
    }
    if {$finger_w < $wmin - 1e-9} {
        error "power_switch: finger width $finger_w is below the least $wmin um of $device"
    }
    set least_finger [expr {2 * $band + $band_gap + 0.1}]
    if {$finger_w < $least_finger - 1e-9} {
        error "power_switch: finger width $finger_w leaves no room for a source and a drain strap (least $least_finger um)"
    }
    set fingers [expr {round($w / $finger_w)}]
    if {$fingers < 1 || abs($fingers * $finger_w - $w) > 1e-6} {
        error "power_switch: W $w is not a whole number of $finger_w um fingers"
    }
    if {![string is integer -strict $rows] || $rows < 1 || $fingers % $rows} {
        error "power_switch: $fingers fingers do not split into '$rows' equal rows"
    }
    if {$strap ne "met2"} {
        error "power_switch: strap metal must be met2, because the cell branches run on met3"
    }
    foreach {name value} [list source $source drain $drain gate $gate cell $cell] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            error "power_switch: $name name '$value' is not a plain name"
        }
    }
    if {[llength [lsort -unique [list $source $drain $gate]]] != 3} {
        error "power_switch: source, drain and gate must be three nets, not $source $drain $gate"
    }
    if {[llength $at] != 2} {
        error "power_switch: at must be {x y}, not '$at'"
    }
    foreach value $at {
        ovata::number "power_switch: at" $value
    }
    set parent [cellname list window]
    if {$cell eq $parent || [lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "power_switch: cell $cell exists already"
    }
    set per_row [expr {$fingers / $rows}]

    # One finger row from the kit's generator
    load $cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device ${cell}_row0 \
        w $finger_w l $l nf $per_row m 1 guard 0
    set row_cell [lindex [cellname list children $cell] 0]

    # The generator leaves its own cell in edit, so take the subcell back
    load $cell
    lassign [ovata::cell_bbox $row_cell m1] mx1 my1 mx2 my2
    lassign [ovata::cell_bbox $row_cell] rx1 ry1
    set pitch_x [expr {($mx2 - $mx1 - 0.23) / $per_row}]
    set stripe_half 0.115

    # The generator's frame is centred, and getcell puts the corner at 0 0
    set origin_x [expr {-$rx1}]
    set origin_y [expr {-$ry1}]
    set row_pitch [expr {($my2 - $my1) + 0.5 + 0.7}]

    # Remaining rows, stacked upward
    for {set r 1} {$r < $rows} {incr r} {
        set y [ovata::snap [expr {$r * $row_pitch}]]
        box values 0 ${y}um 0 ${y}um
        getcell $row_cell
        identify ${cell}_row$r
    }

    # Geometry in the subcell's frame
    set stripe_x {}
    for {set i 0} {$i <= $per_row} {incr i} {
        lappend stripe_x [expr {$origin_x + $mx1 + $stripe_half + $i * $pitch_x}]
    }
    set gx1 [expr {$origin_x + $mx1 - 0.3 - $gate_bar}]
    set gx2 [expr {$origin_x + $mx1 - 0.3}]
    set sx2 [expr {$gx1 - $clear}]
    set sx1 [expr {$sx2 - $bus}]
    set dx1 [expr {$origin_x + $mx2 + $clear}]
    set dx2 [expr {$dx1 + $bus}]

    # Well over every row, so that the rows share one n-well
    if {[dict get $devices $device well] ne ""} {
        ovata::rect nwell [expr {$origin_x + $mx1 - 0.5}] [expr {$origin_y + $my1 - 0.9}] \
            [expr {$origin_x + $mx2 + 0.5}] \
            [expr {$origin_y + $my2 + ($rows - 1) * $row_pitch + 0.2}]
    }

    # Rows
    set bus_y1 {}
    set bus_y2 {}
    set straps {}
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$origin_y + ($my1 + $my2) / 2.0 + $r * $row_pitch}]
        set top [expr {$origin_y + $my2 + $r * $row_pitch}]
        set bottom [expr {$origin_y + $my1 + $r * $row_pitch}]

        # Gate bands joined at the left
        ovata::rect m1 $gx1 [expr {$top - 0.23}] [expr {$origin_x + $mx2}] $top
        ovata::rect m1 $gx1 $bottom [expr {$origin_x + $mx2}] [expr {$bottom + 0.23}]

        # Source and drain straps, alternating upward
        set bands [expr {int(floor(($finger_w - 0.1 + $band_gap) / ($band + $band_gap)))}]
        set span [expr {$bands * $band + ($bands - 1) * $band_gap}]
        set y [expr {$cy - $span / 2.0}]
        for {set b 0} {$b < $bands} {incr b} {
            set y1 $y
            set y2 [expr {$y + $band}]
            if {$b % 2 == 0} {
                set kind source
                set first 1
                set x1 $sx1
                set x2 [expr {[lindex $stripe_x end] + 0.2}]
            } else {
                set kind drain
                set first 0
                set x1 [expr {[lindex $stripe_x 0] - 0.2}]
                set x2 $dx2
            }
            ovata::rect m2 $x1 $y1 $x2 $y2
            for {set i $first} {$i <= $per_row} {incr i 2} {
                set x [lindex $stripe_x $i]

                # The stripe is narrower than the cut, so it gets a pad
                ovata::rect m1 [expr {$x - 0.16}] [expr {$y1 + 0.06}] \
                    [expr {$x + 0.16}] [expr {$y2 - 0.06}]
                ovata::rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] \
                    [expr {$x + 0.13}] [expr {$y2 - 0.06}]
            }
            lappend straps [list $kind $y1 $y2]
            if {$bus_y1 eq ""} {set bus_y1 $y1}
            set bus_y2 $y2
            set y [expr {$y2 + $band_gap}]
        }
    }

    # Gate bar
    ovata::rect m1 $gx1 [expr {$origin_y + $my1}] $gx2 \
        [expr {$origin_y + $my2 + ($rows - 1) * $row_pitch}]

    # Buses
    ovata::rect m2 $sx1 $bus_y1 $sx2 $bus_y2
    ovata::rect m2 $dx1 $bus_y1 $dx2 $bus_y2

    # Gate landing below the first row
    set ly2 [expr {$origin_y + $my1 + 0.23}]
    set ly1 [expr {$origin_y + $my1 - 0.7}]
    ovata::rect m1 $gx1 $ly1 [expr {$origin_x + $mx2}] $ly2
    set gate_x1 $gx1
    set gate_x2 [expr {$origin_x + $mx2}]
    ovata::rect m2 $gate_x1 $ly1 $gate_x2 [expr {$ly1 + 0.6}]
    for {set x [expr {$gate_x1 + 0.1}]} {$x + 0.36 <= $gate_x2} {set x [expr {$x + 1.0}]} {
        ovata::rect via1 $x [expr {$ly1 + 0.17}] [expr {$x + 0.26}] [expr {$ly1 + 0.43}]
    }

    # Back to the caller, instance placed with its corner at the given point
    select top cell
    lassign [box values] cx1 cy1
    load $parent
    lassign $at ax ay
    set ax [ovata::snap $ax]
    set ay [ovata::snap $ay]
    box values ${ax}um ${ay}um ${ax}um ${ay}um
    getcell $cell
    identify $cell
    lassign [box values] bx1 by1 bx2 by2
    set shift_x [expr {[magic::i2u $bx1] - [magic::i2u $cx1]}]
    set shift_y [expr {[magic::i2u $by1] - [magic::i2u $cy1]}]

    # Pins and strap bands in the caller's frame
    set move [list apply {{dx dy rect} {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }} $shift_x $shift_y]
    set bands {}
    foreach strap $straps {
        lassign $strap kind y1 y2
        lappend bands [list $kind [expr {$y1 + $shift_y}] [expr {$y2 + $shift_y}]]
    }
    return [dict create \
        cell   $cell \
        bbox   [list [magic::i2u $bx1] [magic::i2u $by1] [magic::i2u $bx2] [magic::i2u $by2]] \
        pins   [dict create \
            $source [list m2 {*}[{*}$move [list $sx1 $bus_y1 $sx2 $bus_y2]]] \
            $drain  [list m2 {*}[{*}$move [list $dx1 $bus_y1 $dx2 $bus_y2]]] \
            $gate   [list m2 {*}[{*}$move [list $gate_x1 $ly1 $gate_x2 [expr {$ly1 + 0.6}]]]]] \
        bands  $bands \
        fingers $fingers]
}
