# ------------------------------------------------------------------------
# pwm_state.test   Stored node lists of the converter and PWM benches
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set cases [file join $root tests cases pwm_state]
source [file join $root benches lib state.tcl]

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Subcircuit of each instance along a path, from the buck netlist
proc subckt_of {netlist parent instance} {
    set body ""
    regexp -nocase -- "\n\\.subckt $parent \[^\n\]*\n(.*?)\n\\.ends" "\n$netlist" -> body
    foreach line [split $body \n] {
        if {[string equal -nocase [lindex $line 0] $instance]} {
            return [string tolower [lindex $line end]]
        }
    }
    return ""
}

# A bench of the test's own on a netlist of tests/cases
proc case_bench {name netlist parts nets} {
    dict set pwm_state::benches $name [dict create \
        netlists [list [file join $::cases $netlist]] top top prefix xdut. \
        parts $parts nets $nets ic $name.inc probe $name.inc about "$name run"]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, result $message"
}

# ------------------------------------------------------------------------
# Generated includes
# ------------------------------------------------------------------------

test pwm_state-1.1 {the committed includes are the generator's output} -body {
    set result {}
    foreach bench {converter pwm} {
        set spec [dict get $pwm_state::benches $bench]
        lappend result \
            [expr {[slurp [file join $root benches lib [dict get $spec ic]]] eq [pwm_state::ic_text $bench]}] \
            [expr {[slurp [file join $root benches lib [dict get $spec probe]]] eq [pwm_state::probe_text $bench]}]
    }
    set result
} -result {1 1 1 1}

test pwm_state-1.2 {every key is unique and every level lies near the rails or between} -body {
    set bad {}
    foreach bench {converter pwm} {
        set keys [pwm_state::keys $bench]
        if {[llength [lsort -unique $keys]] != [llength $keys]} {
            lappend bad "$bench repeats a key"
        }
        dict for {key fraction} [pwm_state::fractions $bench] {
            if {$fraction < -0.1 || $fraction > 1.1} {
                lappend bad $key
            }
        }
    }
    set bad
} -result {}

test pwm_state-1.3 {each node gets one .ic and one measure} -body {
    set bad {}
    foreach bench {converter pwm} {
        set ic [pwm_state::ic_text $bench]
        set probe [pwm_state::probe_text $bench]
        foreach key [pwm_state::keys $bench] {
            if {[regexp -all "=\\{$key\\}" $ic] != 1 || [regexp -all "\}$key find" $probe] != 1} {
                lappend bad $key
            }
        }
    }
    set bad
} -result {}

test pwm_state-1.4 {levels scale with the supply} -body {
    set key [lindex [pwm_state::keys converter] 0]
    set low [pwm_state::levels 1.14]
    set high [pwm_state::levels 1.26]
    format %.4f [expr {[dict get $high $key] / [dict get $low $key]}]
} -result 1.1053

test pwm_state-1.5 {the converter probes its own state ahead of the nodes, the PWM bench does not} -body {
    lmap bench {converter pwm} {
        lrange [regexp -all -inline -line {^meas tran state_\{\$state_tag\}(\w+)} \
            [pwm_state::probe_text $bench]] 1 5
    }
} -match glob -result {{vc0 * v0 * i0} {s_xpwm_* * s_xpwm_* * s_xpwm_*}}

# ------------------------------------------------------------------------
# Node lists against the built netlists
# ------------------------------------------------------------------------

set netlist [slurp [file join $root build netlist buck.spice]]

test pwm_state-2.1 {every instance along each converter path exists in the buck netlist} -body {
    set bad {}
    foreach path [pwm_state::paths converter] {
        set parent buck
        foreach instance [lrange [split $path .] 0 end-1] {
            set parent [subckt_of $netlist $parent $instance]
            if {$parent eq ""} {
                lappend bad $path
                break
            }
        }
    }
    set bad
} -result {}

test pwm_state-2.2 {a path through an instance that does not exist is found} -body {
    subckt_of $netlist buck xnokit
} -result {}

# The converter reads pwm from the buck netlist and the PWM bench from
# pwm's own, so the two lists agree only if both follow the circuit.
test pwm_state-2.3 {the generator's nodes are the same in both benches} -body {
    set converter [lsearch -all -inline [pwm_state::paths converter] xpwm.*]
    set bench [lsearch -all -inline [pwm_state::paths pwm] xpwm.*]
    list [expr {$converter eq $bench}] [expr {[llength $bench] > 0}]
} -result {1 1}

test pwm_state-2.4 {the top-level nets of pwm are stored in both benches} -body {
    lmap bench {converter pwm} {
        set paths [pwm_state::paths $bench]
        lmap net {xpwm.vb xpwm.s xpwm.a xpwm.b pwm} {expr {$net in $paths}}
    }
} -result {{1 1 1 1 1} {1 1 1 1 1}}

test pwm_state-2.5 {the taper chain's inner nodes and output are stored in both benches} -body {
    list [lsearch -all -inline [pwm_state::paths converter] xstage.*] \
        [lsearch -all -inline -regexp [pwm_state::paths pwm] {^(xload\.|vdr$)}]
} -result {{xstage.xchain.s1 xstage.xchain.s2 xstage.xchain.s3 xstage.xchain.s4 xstage.xchain.s5 xstage.vdr xstage.xcore.vp xstage.xcore.vn} {xload.s1 xload.s2 xload.s3 xload.s4 xload.s5 vdr}}

# ------------------------------------------------------------------------
# Node lists of small netlists
# ------------------------------------------------------------------------

test pwm_state-3.1 {a tree is walked depth first, with continuation lines and every element kind} -body {
    case_bench tree tree.spice {xone xtwo} {mid spare}
    pwm_state::nodes tree
} -result {s_xone_n1 xone.n1 s_xone_n2 xone.n2 s_xtwo_n1 xtwo.n1 s_xtwo_n2 xtwo.n2 s_mid mid s_spare spare}

test pwm_state-3.2 {the .ic lines name each node under the prefix} -body {
    case_bench tree tree.spice {xtwo} {}
    join [lsearch -all -inline [split [pwm_state::ic_text tree] \n] .ic*] \n
} -result {.ic v(xdut.xtwo.n1)={s_xtwo_n1}
.ic v(xdut.xtwo.n2)={s_xtwo_n2}}

test pwm_state-3.3 {an element of an unread kind fails} -body {
    case_bench coupled coupled.spice {xone} {}
    pwm_state::nodes coupled
} -returnCodes error -result {element K1 of cell leaf is of a kind that the node list does not read}

test pwm_state-3.4 {a subcircuit without .ends and a missing netlist fail} -body {
    case_bench unended unended.spice {xone} {}
    set first [failure {pwm_state::nodes unended}]
    case_bench missing nokit.spice {xone} {}
    list $first [failure {pwm_state::nodes missing}]
} -result [list "[file join $cases unended.spice]: subcircuit leaf has no .ends" \
    "netlist [file join $cases nokit.spice] not found"]

test pwm_state-3.5 {a part or a net that the netlist lacks fails} -body {
    case_bench lost_part tree.spice {xthree} {}
    case_bench lost_net tree.spice {xone} {xone.nokit}
    case_bench lost_top tree.spice {xone} {nokit}
    list [failure {pwm_state::nodes lost_part}] [failure {pwm_state::nodes lost_net}] \
        [failure {pwm_state::nodes lost_top}]
} -result {{no instance xthree along xthree} {cell leaf has no net nokit for xone.nokit} {cell top has no net nokit for nokit}}

test pwm_state-3.6 {two paths that map to one key fail} -body {
    case_bench clash clash.spice {xa xa_b} {}
    pwm_state::nodes clash
} -returnCodes error -result {paths xa.b_c and xa_b.c of bench clash share key s_xa_b_c}

test pwm_state-3.7 {a bench without a node list fails} -body {
    pwm_state::nodes nokit
} -returnCodes error -result {no node list for bench 'nokit'}

foreach name {tree coupled unended missing lost_part lost_net lost_top clash} {
    dict unset pwm_state::benches $name
}

# ------------------------------------------------------------------------
# Stored states against the node lists
# ------------------------------------------------------------------------

# A stored state whose keys are not the node list's was written before the
# circuit changed, and its runs start the new nodes at a guessed level.
proc stale_keys {file bench} {
    set keys [dict get [state::profile $bench] keys]
    set stale {}
    foreach line [split [slurp $file] \n] {
        if {![regexp {^\* state (\S+ \S+) (.*)$} $line -> case pairs]} continue
        if {[lsort [dict keys $pairs]] ne [lsort $keys]} {
            lappend stale $case
        }
    }
    return $stale
}

test pwm_state-4.1 {the stored states of the PWM benches hold every node of the circuit} -body {
    list [stale_keys [file join $root benches pwm_state.inc] pwm] \
        [stale_keys [file join $root benches pwm_source_state.inc] pwm_source]
} -result {{} {}}

test pwm_state-4.2 {the stored states of the converter benches hold every node of the circuit} -body {
    list [stale_keys [file join $root benches converter_state.inc] converter] \
        [stale_keys [file join $root benches openloop_state.inc] openloop]
} -result {{} {}}

test pwm_state-4.3 {the PWM bench has a state at every corner and the source bench at tt} -body {
    list [lsort [dict keys [state::read [file join $root benches pwm_state.inc] pwm]]] \
        [lsort [dict keys [state::read [file join $root benches pwm_source_state.inc] pwm_source]]]
} -result {{{ff_cold sweep} {ff_hot sweep} {ss_cold sweep} {ss_hot sweep} {tt sweep}} {{tt 10k_high} {tt 10k_low}}}

cleanupTests
