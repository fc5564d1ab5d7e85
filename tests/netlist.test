# ------------------------------------------------------------------------
# netlist.test   Failures of the schematic netlister
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) netlist]
set cases [file join $root tests cases netlist]

# Runs scripts/netlist.sh on one case in a copy of the project's netlist
# set-up, and returns its exit status, whether a netlist is left and the
# last line. With xschem set to stub, a script that only copies the case's
# canned netlist is placed first on PATH in place of xschem.
proc netlist {case {xschem real}} {
    set copy [file join $::work $case]
    file delete -force $copy
    file mkdir [file join $copy schem] [file join $copy scripts] [file join $copy design]
    file copy [file join $::root scripts netlist.sh] [file join $copy scripts]
    file copy [file join $::root schem xschemrc] [file join $copy schem]
    file copy [file join $::root design sizes.tcl] [file join $copy design]
    if {[file exists [file join $::cases $case.sch]]} {
        file copy [file join $::cases $case.sch] [file join $copy schem]
    }
    set command [list bash [file join $copy scripts netlist.sh] $case]

    # Stub xschem
    if {$xschem eq "stub"} {
        set bin [file join $copy bin]
        file mkdir $bin
        file copy [file join $::cases xschem_stub.sh] [file join $bin xschem]
        file attributes [file join $bin xschem] -permissions 0755
        set command [list env PATH=$bin:$::env(PATH) \
            STUB_NETLIST=[file join $::cases $case.spice] {*}$command]
    }

    set status [catch {exec {*}$command 2>@1} output]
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

# ------------------------------------------------------------------------
# Canned netlists through a stub xschem
# ------------------------------------------------------------------------

# The stub has no schematic to read, so a pass here shows that the stub,
# and not xschem, wrote the netlist.
test netlist-5 {the stub's correct netlist passes} -body {
    netlist stub_good stub
} -result {0 1 {netlist.sh: wrote build/netlist/stub_good.spice}}

test netlist-6 {a netlist whose .subckt names another cell fails} -body {
    netlist no_subckt stub
} -match glob -result {1 0 {netlist.sh: no_subckt: no .subckt no_subckt in *}}

test netlist-7 {a netlist without .ends fails} -body {
    netlist no_ends stub
} -match glob -result {1 0 {netlist.sh: no_ends: no .ends in *}}

test netlist-8 {a netlist holding tcleval( fails} -body {
    netlist unevaluated stub
} -match glob -result {1 0 {netlist.sh: unevaluated: unevaluated attribute or model include in *}}

test netlist-9 {a netlist with a .lib line fails} -body {
    netlist model_lib stub
} -match glob -result {1 0 {netlist.sh: model_lib: unevaluated attribute or model include in *}}

test netlist-10 {a netlist with an .include line fails} -body {
    netlist model_include stub
} -match glob -result {1 0 {netlist.sh: model_include: unevaluated attribute or model include in *}}

# ------------------------------------------------------------------------
# Braces inside tcleval
# ------------------------------------------------------------------------

# xschem 3.4.7 reads the unescaped braces as the end of the property block,
# skips the rest of the device's attributes and netlists the symbol defaults
# (W=1 nf=1) with exit status 0.
test netlist-11 {a width whose tcleval holds unescaped braces fails} -body {
    netlist brace_size
} -match glob -result {1 0 {netlist.sh: brace_size: *}}

# ------------------------------------------------------------------------
# Subcells in the built netlists
# ------------------------------------------------------------------------

# Body of one .subckt in a netlist file, with the comment lines dropped
proc subckt {cell name} {
    set channel [open [file join $::root build netlist $cell.spice]]
    set text [read $channel]
    close $channel
    set start [string first "\n.subckt $name " $text]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "no .subckt $name in the netlist of $cell"
    }
    set lines {}
    foreach line [split [string range $text $start $end] \n] {
        if {[string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# A fault that edits switch_core.sch must reach the stage bench, which
# reads the copy of switch_core inside the netlist of buck_stage.
test netlist-12 {buck_stage carries the switch_core and taper_chain of their own netlists} -body {
    list [expr {[subckt buck_stage switch_core] eq [subckt switch_core switch_core]}] \
        [expr {[subckt buck_stage taper_chain] eq [subckt taper_chain taper_chain]}]
} -result {1 1}

test netlist-13 {a missing subcircuit is an error, not a match} -body {
    subckt buck_stage nokit_cell
} -returnCodes error -match glob -result {no .subckt nokit_cell*}

# M1's device type is one of the study's choices, so the schematic takes
# its model from design/sizes.tcl like its size.
test netlist-14 {M1 of the built switch_core has the model and size of design/sizes.tcl} -body {
    namespace eval sizes [list source [file join $::root design sizes.tcl]]
    set m1 [dict get $sizes::sizes m1]
    regexp -line {^XM1 VN LX VP VDD (\S+) L=(\S+) W=(\S+) nf=1 .* m=(\d+)$} \
        [subckt switch_core switch_core] -> model length width fingers
    list [expr {$model eq "sky130_fd_pr__[dict get $m1 device]"}] \
        [expr {abs($length - [dict get $m1 l]) < 1e-6}] \
        [expr {abs($width * $fingers - [dict get $m1 w]) < 1e-3}] \
        [expr {$fingers == [dict get $m1 nf]}]
} -result {1 1 1 1}

# ------------------------------------------------------------------------
# Device types
# ------------------------------------------------------------------------

namespace eval :: [list source [file join $root scripts device_types.tcl]]

test netlist-15 {the built pwm, buck_stage and buck use only the allowed device types} -body {
    lmap cell {pwm buck_stage buck} {
        device_types::check [file join $root build netlist $cell.spice]
    }
} -result {{} {} {}}

test netlist-16 {an nfet_01v8, a native device and an lvt pfet just under 0.35 um are found} -body {
    lmap item [device_types::check [file join $cases types_bad.spice]] {lindex $item 0}
} -result {XM1 XM2 XM4}

test netlist-17 {a device without a length and a call of an unknown cell fail} -body {
    list [catch {device_types::check [file join $cases types_garbled.spice]} one] $one \
        [catch {device_types::check [file join $cases types_stranger.spice]} two] $two
} -match glob -result {1 {XM1 has no length} 1 {unparsed line*}}

test netlist-18 {an empty or missing netlist fails} -body {
    list [catch {device_types::check [file join $cases no_such.spice]}] \
        [catch {device_types::check [file join $cases types_empty.spice]} message] $message
} -result {1 1 {no devices in the netlist}}

cleanupTests
