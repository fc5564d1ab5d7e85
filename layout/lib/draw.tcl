# ------------------------------------------------------------------------
# draw.tcl   Drawing helpers shared by the primitives and cells
# ------------------------------------------------------------------------

namespace eval ovata {
    variable grid 0.005

    # Via level: cut type, lower metal, upper metal, least side in um
    variable vias {
        mcon  {mcon li  m1 0.17}
        via1  {via1 m1  m2 0.26}
        via2  {via2 m2  m3 0.28}
        via3  {via3 m3  m4 0.32}
    }
}

# ------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------

proc ovata::kit_check {kit} {
    if {$kit ne "sky130A"} {
        error "kit $kit is not supported: the primitives draw for sky130A only"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $kit libs.tech magic]]} {
        error "kit $kit is not installed under $::env(PDK_ROOT)"
    }
    return $kit
}

# ------------------------------------------------------------------------
# Numbers and options
# ------------------------------------------------------------------------

proc ovata::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc ovata::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc ovata::number {name value} {
    if {![string is double -strict $value]} {
        error "$name must be a number, not '$value'"
    }
    return $value
}

# Parses -key value pairs against a dict of defaults. A default of {}
# marks a required option.
proc ovata::options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in -name value pairs"
    }
    set result {}
    foreach {key value} $defaults {
        dict set result $key $value
    }
    foreach {flag value} $arguments {
        set key [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $defaults $key]} {
            error "$caller: unknown option $flag"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq ""} {
            error "$caller: option -$key is required"
        }
    }
    return $result
}

# ------------------------------------------------------------------------
# Paint
# ------------------------------------------------------------------------

proc ovata::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Metals first, then the cut, because painting a metal over a contact
# would split it.
proc ovata::via {level x1 y1 x2 y2} {
    variable vias
    lassign [dict get $vias $level] cut lower upper least
    if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
        error "$level area [list $x1 $y1 $x2 $y2] is below $least um"
    }
    set margin [expr {$level eq "mcon" ? 0.0 : 0.06}]
    rect $lower [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $upper [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
        [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect $cut $x1 $y1 $x2 $y2
}

# Bounding box of a cell, or of one layer in it, in um
proc ovata::cell_bbox {cell {layer {}}} {
    set here [cellname list window]
    load $cell
    select top cell
    set found [box values]
    if {$layer ne ""} {
        select clear
        box values {*}$found
        select area $layer
        set found [select bbox]
    }
    select clear
    load $here
    set result {}
    foreach value $found {
        lappend result [magic::i2u $value]
    }
    return $result
}
