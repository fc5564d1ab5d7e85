# interpreter: magic
# ------------------------------------------------------------------------
# primitives.test   Parameter checks and drawing of the primitives
# ------------------------------------------------------------------------

# Magic's own command line would reach tcltest as options
set argv {}
set argc 0
package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
cd $env(OVATA_WORK)
foreach file {layout/lib/draw.tcl layout/lib/route.tcl
              layout/primitives/power_switch.tcl layout/primitives/guard_ring.tcl} {
    source [file join $root $file]
}

set scratch 0
proc fresh {} {
    load scratch[incr ::scratch] -force
    box values 0 0 0 0
}

proc ring {args} {
    fresh
    guard_ring {*}[dict merge {-box {0 0 4 4} -type p+ -width 0.5 -pitch 0.5 -net VSS} $args]
}

proc draw_switch {args} {
    fresh
    power_switch {*}[dict merge [list -device nfet_01v8_lvt -w 20 -l 0.15 \
        -finger_w 5 -rows 1 -source S -drain D -gate G \
        -cell sw$::scratch] $args]
}

# ------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------

test kit-1 {the kit of this library is accepted} -body {
    ovata::kit_check sky130A
} -result sky130A

test kit-2 {a kit that is not sky130A is refused} -body {
    ovata::kit_check nokit
} -returnCodes error -match glob -result {kit nokit is not supported*}

# ------------------------------------------------------------------------
# guard_ring
# ------------------------------------------------------------------------

test ring-1 {a ring at the least width draws and is closed} -body {
    set result [ring -width 0.29]
    dict get $result outer
} -result {-0.29 -0.29 4.29 4.29}

test ring-2 {a width just below the least tap ring is refused} -body {
    ring -width 0.285
} -returnCodes error -match glob -result {*width 0.285 is below*}

test ring-3 {a contact pitch just below contact plus spacing is refused} -body {
    ring -pitch 0.355
} -returnCodes error -match glob -result {*pitch 0.355 is below*}

test ring-4 {the least contact pitch is accepted} -body {
    dict get [ring -pitch 0.36] net
} -result VSS

test ring-5 {a tap type other than p+ or n+ is refused} -body {
    ring -type x+
} -returnCodes error -match glob -result {*type must be p+ or n+*}

test ring-6 {a missing net is refused} -body {
    fresh
    guard_ring -box {0 0 4 4} -type p+
} -returnCodes error -match glob -result {*-net is required*}

test ring-7 {a garbled box is refused} -body {
    ring -box {0 0 four 4}
} -returnCodes error -match glob -result {*must be a number*}

test ring-8 {a box of three corners is refused} -body {
    ring -box {0 0 4}
} -returnCodes error -match glob -result {*box must be*}

test ring-9 {a box whose corners come in the wrong order is refused} -body {
    ring -box {4 4 0 0}
} -returnCodes error -match glob -result {*is empty*}

test ring-10 {a value off the 5 nm grid is refused} -body {
    ring -width 0.502
} -returnCodes error -match glob -result {*off the 5 nm grid*}

test ring-11 {an unknown option is refused} -body {
    ring -colour red
} -returnCodes error -match glob -result {*unknown option -colour*}

test ring-12 {contacts are spread at no less than the pitch} -body {
    # 4.5 um of centre line a side at 0.5 um pitch: 10 on each of the
    # top and bottom, 8 more on each of the two sides between the corners.
    dict get [ring -box {0 0 4 4} -width 0.5 -pitch 0.5] contacts
} -result 36

# ------------------------------------------------------------------------
# power_switch
# ------------------------------------------------------------------------

test switch-1 {a switch at the least length draws and reports its pins} -body {
    set result [draw_switch]
    list [dict get $result fingers] [lsort [dict keys [dict get $result pins]]]
} -result {4 {D G S}}

test switch-2 {L just below the least of nfet_01v8_lvt is refused} -body {
    draw_switch -l 0.145
} -returnCodes error -match glob -result {*L 0.145 is below the least 0.15*}

test switch-3 {L just below 0.35 um is refused for pfet_01v8_lvt} -body {
    draw_switch -device pfet_01v8_lvt -l 0.345
} -returnCodes error -match glob -result {*L 0.345 is below the least 0.35*}

test switch-4 {L of 0.35 um is accepted for pfet_01v8_lvt} -body {
    dict get [draw_switch -device pfet_01v8_lvt -l 0.35 -w 16 -finger_w 8] fingers
} -result 2

test switch-5 {a finger just below the least width of the device is refused} -body {
    draw_switch -finger_w 0.415 -w 0.83
} -returnCodes error -match glob -result {*finger width 0.415 is below the least 0.42*}

test switch-6 {a finger too narrow for a source and a drain strap is refused} -body {
    draw_switch -finger_w 1.695 -w 3.39
} -returnCodes error -match glob -result {*no room for a source and a drain strap*}

test switch-7 {a width that is no whole number of fingers is refused} -body {
    draw_switch -w 21
} -returnCodes error -match glob -result {*not a whole number*}

test switch-8 {fingers that do not split into equal rows are refused} -body {
    draw_switch -rows 3
} -returnCodes error -match glob -result {*do not split*}

test switch-9 {a device outside the table is refused} -body {
    draw_switch -device nfet_g5v0d10v5
} -returnCodes error -match glob -result {*device 'nfet_g5v0d10v5' is not one of*}

test switch-10 {straps on met3 are refused} -body {
    draw_switch -strap met3
} -returnCodes error -match glob -result {*strap metal must be met2*}

test switch-11 {a garbled width is refused} -body {
    draw_switch -w 20u
} -returnCodes error -match glob -result {*w must be a number*}

test switch-12 {a missing subcell name is refused} -body {
    fresh
    power_switch -device nfet_01v8_lvt -w 20 -l 0.15 -finger_w 5 \
        -source S -drain D -gate G
} -returnCodes error -match glob -result {*-cell is required*}

test switch-13 {a subcell name in use is refused} -body {
    draw_switch -cell taken
    draw_switch -cell taken
} -returnCodes error -match glob -result {*cell taken exists already*}

test switch-14 {the array goes into the named subcell} -body {
    fresh
    set parent [cellname list window]
    power_switch -device nfet_01v8_lvt -w 10 -l 0.15 -finger_w 5 \
        -source S -drain D -gate G -cell named_array
    cellname list children $parent
} -result named_array

test switch-15 {strap bands alternate and start with a source} -body {
    set kinds {}
    foreach band [dict get [draw_switch] bands] {
        lappend kinds [lindex $band 0]
    }
    set kinds
} -result {source drain source drain source}

test switch-16 {a source on the drain's net is refused} -body {
    draw_switch -source D
} -returnCodes error -match glob -result {*must be three nets*}

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------

test draw-1 {a via1 area just below the least side is refused} -body {
    fresh
    ovata::via via1 0 0 0.255 0.3
} -returnCodes error -match glob -result {via1 area * is below 0.26 um}

test draw-2 {a via1 area at the least side is drawn} -body {
    fresh
    ovata::via via1 0 0 0.26 0.26
} -result {}

test draw-3 {an option without its value is refused} -body {
    fresh
    guard_ring -box {0 0 4 4} -type p+ -net
} -returnCodes error -match glob -result {*options come in -name value pairs}

# ------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------

proc routed {branches} {
    fresh
    ovata::route_reset
    ovata::route_trunks 10 {A 1.0 B 1.0} 1.0
    foreach branch $branches {
        ovata::route_branch {*}$branch
    }
    dict keys [ovata::route_draw]
}

test route-1 {branches of two nets on separate tracks are drawn} -body {
    routed {{A 0 0 0.6} {B 0 0.9 1.5}}
} -result {A B}

test route-2 {branches of two nets closer than met3 spacing clash} -body {
    routed {{A 0 0 0.6} {B 0 0.85 1.45}}
} -returnCodes error -match glob -result {*branches of A and B clash*}

test route-3 {the clash is found with the nets in the other order} -body {
    routed {{B 0 0.85 1.45} {A 0 0 0.6}}
} -returnCodes error -match glob -result {*branches of B and A clash*}

test route-4 {branches of one net may share a track} -body {
    routed {{A 0 0 0.6} {A 2 0.2 0.8} {B 0 2 2.6}}
} -result {A B}

test route-5 {a track narrower than a via3 is refused} -body {
    routed {{A 0 0 0.515}}
} -returnCodes error -match glob -result {*narrower than a via3*}

test route-6 {a branch of a net without a trunk is refused} -body {
    routed {{C 0 0 0.6}}
} -returnCodes error -match glob -result {*net C has no trunk*}

test route-7 {a trunk without a branch is refused} -body {
    routed {{A 0 0 0.6}}
} -returnCodes error -match glob -result {*trunk B has no branch*}

cleanupTests
quit -noprompt
