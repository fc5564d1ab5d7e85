# ------------------------------------------------------------------------
# pwm_state.test   Stored node list of the converter benches
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
source [file join $root benches lib pwm_state.tcl]

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Subcircuit of each instance along a path, from the buck netlist
proc subckt_of {netlist parent instance} {
    set body ""
    regexp -- "\n\\.subckt $parent \[^\n\]*\n(.*?)\n\\.ends" "\n$netlist" -> body
    foreach line [split $body \n] {
        if {[string equal -nocase [lindex $line 0] $instance]} {
            return [lindex $line end]
        }
    }
    return ""
}

# ------------------------------------------------------------------------
# Generated includes
# ------------------------------------------------------------------------

test pwm_state-1.1 {the committed includes are the generator's output} -body {
    list [expr {[slurp [file join $root benches lib state_ic.inc]] eq [pwm_state::ic_text]}] \
        [expr {[slurp [file join $root benches lib state_probe.inc]] eq [pwm_state::probe_text]}]
} -result {1 1}

test pwm_state-1.2 {every key is unique and every level lies between 0 and 1} -body {
    set bad {}
    foreach {key path level} $pwm_state::nodes {
        if {[incr seen($key)] > 1 || $level < 0 || $level > 1} {
            lappend bad $key
        }
    }
    set bad
} -result {}

test pwm_state-1.3 {each node gets one .ic and one measure} -body {
    set ic [pwm_state::ic_text]
    set probe [pwm_state::probe_text]
    set bad {}
    foreach key [pwm_state::keys] {
        if {[regexp -all "=\\{$key\\}" $ic] != 1 || [regexp -all "\}$key find" $probe] != 1} {
            lappend bad $key
        }
    }
    set bad
} -result {}

test pwm_state-1.4 {levels scale with the supply} -body {
    set low [pwm_state::levels 1.14]
    set high [pwm_state::levels 1.26]
    format %.4f [expr {[dict get $high s_a_inb] / [dict get $low s_a_inb]}]
} -result 1.1053

# ------------------------------------------------------------------------
# Paths against the netlist
# ------------------------------------------------------------------------

set netlist_file [file join $root build netlist buck.spice]

test pwm_state-2.1 {every instance along each path exists in the buck netlist} -body {
    set netlist [slurp $netlist_file]
    set bad {}
    foreach {key path level} $pwm_state::nodes {
        set parent buck
        foreach instance [lrange [split $path .] 0 end-1] {
            set parent [subckt_of $netlist $parent $instance]
            if {$parent eq ""} {
                lappend bad $key
                break
            }
        }
    }
    set bad
} -result {}

test pwm_state-2.2 {a path through an instance that does not exist is found} -body {
    set netlist [slurp $netlist_file]
    subckt_of $netlist buck xnokit
} -result {}

cleanupTests
