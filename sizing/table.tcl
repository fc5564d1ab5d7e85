# ------------------------------------------------------------------------
# table.tcl   Reading, checking and lookup of gm/ID tables
# ------------------------------------------------------------------------

namespace eval gmid {
    # Key, model, L and finger W (um). The kit bins nfet_03v3_nvt at
    # widths of 0.42, 0.7, 1, 4 and 10 um only, so its finger is 4 um
    # instead of 5, which no model would accept.
    variable devices {
        nfet_01v8_lvt/0.15  sky130_fd_pr__nfet_01v8_lvt  0.15  5
        pfet_01v8_lvt/0.35  sky130_fd_pr__pfet_01v8_lvt  0.35  8
        pfet_01v8_lvt/0.5   sky130_fd_pr__pfet_01v8_lvt  0.5   5
        pfet_01v8/0.15      sky130_fd_pr__pfet_01v8      0.15  5
        pfet_01v8/0.25      sky130_fd_pr__pfet_01v8      0.25  5
        pfet_01v8/0.35      sky130_fd_pr__pfet_01v8      0.35  5
        nfet_03v3_nvt/0.5   sky130_fd_pr__nfet_03v3_nvt  0.5   4
    }

    # Grids in V: first value, step, count
    variable vgs_grid {0    0.025 73}
    variable vds_grid {0.05 0.05  36}

    variable scalars  {model type l finger_w vt ron_w idsat_w qg_w cgg_on_w cdd_off_w cgd_off_w}
    variable matrices {id_w gm_id gds_w cgg_w}
    variable header   "# Written by sizing/gmid.tcl, do not edit (make gmid rebuilds it)."
}

# Grid values of vgs_grid or vds_grid
proc gmid::grid {name} {
    variable $name
    lassign [set $name] first step count
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$first + $i * $step}]
    }
    return $values
}

proc gmid::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# ------------------------------------------------------------------------
# Structure check
# ------------------------------------------------------------------------

proc gmid::check {table {where table}} {
    variable devices
    variable scalars
    variable matrices

    if {[catch {dict size $table}]} {
        error "$where is not a dict"
    }
    foreach key {corner process vdd temp devices} {
        if {![dict exists $table $key]} {
            error "$where has no key '$key'"
        }
    }
    foreach key {vdd temp} {
        if {![number [dict get $table $key]]} {
            error "$where: $key '[dict get $table $key]' is not a number"
        }
    }
    set entries [dict get $table devices]
    if {[catch {dict size $entries}]} {
        error "$where: devices is not a dict"
    }

    set keys {}
    foreach {key model l finger_w} $devices {
        lappend keys $key
        if {![dict exists $entries $key]} {
            error "$where has no device $key"
        }
        set entry [dict get $entries $key]
        if {[catch {dict size $entry}]} {
            error "$where: device $key is not a dict"
        }
        foreach name [list {*}$scalars vgs vds cgg0_w {*}$matrices] {
            if {![dict exists $entry $name]} {
                error "$where: device $key has no '$name'"
            }
        }

        # Scalars
        if {[dict get $entry model] ne $model} {
            error "$where: device $key has model '[dict get $entry model]', not $model"
        }
        set type [expr {[string match *pfet* $model] ? "p" : "n"}]
        if {[dict get $entry type] ne $type} {
            error "$where: device $key has type '[dict get $entry type]', not $type"
        }
        foreach name [lrange $scalars 2 end] {
            if {![number [dict get $entry $name]]} {
                error "$where: device $key: $name '[dict get $entry $name]' is not a number"
            }
        }
        foreach {name wanted} [list l $l finger_w $finger_w] {
            if {[dict get $entry $name] != $wanted} {
                error "$where: device $key has $name '[dict get $entry $name]', not $wanted"
            }
        }

        # Grids and matrices
        foreach {name grid} {vgs vgs_grid vds vds_grid} {
            set expected [grid $grid]
            set values [dict get $entry $name]
            if {[llength $values] != [llength $expected]} {
                error "$where: device $key: $name holds [llength $values] values, not [llength $expected]"
            }
            foreach value $values reference $expected {
                if {![number $value] || abs($value - $reference) > 1e-9} {
                    error "$where: device $key: $name value '$value' is off the grid"
                }
            }
        }
        set columns [llength [grid vgs_grid]]
        set rows [llength [grid vds_grid]]
        vector $where $key cgg0_w [dict get $entry cgg0_w] $columns
        foreach name $matrices {
            set matrix [dict get $entry $name]
            if {[llength $matrix] != $rows} {
                error "$where: device $key: $name holds [llength $matrix] rows, not $rows"
            }
            foreach row $matrix {
                vector $where $key $name $row $columns
            }
        }
    }
    foreach key [dict keys $entries] {
        if {$key ni $keys} {
            error "$where: unknown device $key"
        }
    }
    return $table
}

proc gmid::vector {where key name values count} {
    if {[llength $values] != $count} {
        error "$where: device $key: $name row holds [llength $values] values, not $count"
    }
    foreach value $values {
        if {![number $value]} {
            error "$where: device $key: $name value '$value' is not a number"
        }
    }
}

# ------------------------------------------------------------------------
# Reading and writing
# ------------------------------------------------------------------------

proc gmid::read {file} {
    variable header
    if {![file isfile $file]} {
        error "gmid: table $file not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    set lines [split $text \n]
    if {[lindex $lines 0] ne $header} {
        error "gmid: $file does not start with the header of sizing/gmid.tcl"
    }
    set body {}
    foreach line $lines {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append body $line \n
        }
    }
    if {![info complete $body] || [catch {dict size $body}]} {
        error "gmid: table $file is truncated or garbled"
    }
    check $body "gmid: table $file"
}

# Table text: comments, then the dict with aligned keys
proc gmid::text {table {comments {}}} {
    variable header
    variable scalars
    variable matrices

    set lines [list $header]
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach key {corner process vdd temp} {
        if {![dict exists $table $key]} continue
        lappend lines [::format "%-7s %s" $key [dict get $table $key]]
    }
    lappend lines "devices \{"
    dict for {key entry} [dict get $table devices] {
        lappend lines "    $key \{"
        foreach name [list {*}$scalars vgs vds cgg0_w] {
            if {![dict exists $entry $name]} continue
            set value [dict get $entry $name]
            if {[llength $value] > 1} {
                set value "\{$value\}"
            }
            lappend lines [::format "        %-9s %s" $name $value]
        }
        foreach name $matrices {
            if {![dict exists $entry $name]} continue
            lappend lines "        $name \{"
            foreach row [dict get $entry $name] {
                lappend lines "            \{$row\}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------

proc gmid::entry {table device} {
    if {![dict exists $table devices $device]} {
        error "gmid: unknown device '$device'"
    }
    dict get $table devices $device
}

proc gmid::scalar {table device key} {
    variable scalars
    set entry [entry $table $device]
    if {$key ni $scalars} {
        error "gmid: '$key' is not a scalar of the table (one of: $scalars)"
    }
    dict get $entry $key
}

# Index of the grid cell holding value, and the fraction across it. A
# value within 1 nV of an end counts as on the grid.
proc gmid::cell {grid value name} {
    set last [expr {[llength $grid] - 1}]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {![number $value] || $value < $low - 1e-9 || $value > $high + 1e-9} {
        error "gmid: $name $value is outside the grid [::format %g $low] to [::format %g $high] V"
    }
    # Grids are evenly spaced, so the cell is found by division and then
    # moved by at most one place for rounding.
    set index [expr {int(($value - $low) / ([lindex $grid 1] - $low))}]
    set index [expr {min(max($index, 0), $last - 1)}]
    if {$index > 0 && $value < [lindex $grid $index]} {
        incr index -1
    }
    if {$index < $last - 1 && $value > [lindex $grid [expr {$index + 1}]]} {
        incr index
    }
    set left [lindex $grid $index]
    set right [lindex $grid [expr {$index + 1}]]
    set fraction [expr {($value - $left) / ($right - $left)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    list $index $fraction
}

# Bilinear in the vgs-vds grid. cgg0_w is held at VDS = 0 only, so it is
# interpolated along vgs and asks for a VDS of exactly 0.
proc gmid::lookup {table device quantity vgs vds} {
    variable matrices
    set entry [entry $table $device]
    lassign [cell [dict get $entry vgs] $vgs VGS] column t

    if {$quantity eq "cgg0_w"} {
        if {$vds != 0} {
            error "gmid: cgg0_w is held at VDS = 0, not $vds"
        }
        set values [dict get $entry cgg0_w]
        set a [lindex $values $column]
        set b [lindex $values [expr {$column + 1}]]
        return [expr {(1 - $t) * $a + $t * $b}]
    }
    if {$quantity ni $matrices} {
        error "gmid: unknown quantity '$quantity' (one of: $matrices cgg0_w)"
    }
    lassign [cell [dict get $entry vds] $vds VDS] row u
    set matrix [dict get $entry $quantity]
    set low [lindex $matrix $row]
    set high [lindex $matrix [expr {$row + 1}]]
    set next [expr {$column + 1}]
    expr {(1 - $u) * ((1 - $t) * [lindex $low $column] + $t * [lindex $low $next])
        + $u * ((1 - $t) * [lindex $high $column] + $t * [lindex $high $next])}
}
