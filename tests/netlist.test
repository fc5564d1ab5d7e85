# ------------------------------------------------------------------------
# netlist.test   Failures of the schematic netlister
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) netlist]
set cases [file join $root tests cases netlist]

# Runs scripts/netlist.sh on one case schematic in a copy of the project's
# netlist set-up, and returns its exit status and last line.
proc netlist {case} {
    set copy [file join $::work $case]
    file delete -force $copy
    file mkdir [file join $copy schem] [file join $copy scripts] [file join $copy design]
    file copy [file join $::root scripts netlist.sh] [file join $copy scripts]
    file copy [file join $::root schem xschemrc] [file join $copy schem]
    file copy [file join $::root design sizes.tcl] [file join $copy design]
    if {[file exists [file join $::cases $case.sch]]} {
        file copy [file join $::cases $case.sch] [file join $copy schem]
    }
    set status [catch {exec bash [file join $copy scripts netlist.sh] $case 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set spice [file join $copy build netlist $case.spice]
    list $status [file exists $spice] [lindex [split [string trim $output] \n] end]
}

test netlist-1 {a schematic with every pin wired is netlisted} -body {
    netlist wired
} -result {0 1 {netlist.sh: wrote build/netlist/wired.spice}}

test netlist-2 {a pin left open fails and leaves no netlist} -body {
    netlist open_pin
} -match glob -result {1 0 {netlist.sh: open_pin: *}}

test netlist-3 {a size key that design/sizes.tcl lacks fails} -body {
    netlist missing_size
} -match glob -result {1 0 {netlist.sh: missing_size: tcleval() error*}}

test netlist-4 {a schematic that does not exist fails} -body {
    netlist no_such_cell
} -match glob -result {1 0 {netlist.sh: no_such_cell: *}}

cleanupTests
