# ------------------------------------------------------------------------
# pwm_state.tcl   Stored node lists of the PWM generator's benches
# ------------------------------------------------------------------------
#
# The operating point at t = 0 holds the PWM generator as if the clock had
# been low forever, and its bias loop takes tens of ns to lock, so every
# bench that must start locked stores each node of the generator and of
# the taper chain behind it, set with .ic at t = 0 and sampled one period
# before the end of a run, at the same phase of the clock. The node lists
# are read from the built netlists, so that they follow the circuit.
#
# tclsh benches/lib/pwm_state.tcl    writes the four includes below

namespace eval pwm_state {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]

    # Each bench's stored nodes. The parts keep every inner node of their
    # hierarchy, and the nets are kept beside them. Paths start at the top
    # cell, whose instance in the deck is prefix. The PWM bench has no top
    # cell, so its own instances stand in for one. A netlist is a built
    # cell's, or a file named with its .spice.
    variable benches {
        converter {
            netlists  {buck}
            top       buck
            prefix    xdut.
            parts     {xpwm xstage.xchain}
            nets      {pwm xstage.vdr xstage.xcore.vp xstage.xcore.vn}
            ic        state_ic.inc
            probe     state_probe.inc
            about     "converter run"
        }
        pwm {
            netlists  {pwm taper_chain}
            top       {xpwm pwm xload taper_chain}
            prefix    ""
            parts     {xpwm xload}
            nets      {pwm vdr}
            ic        pwm_state_ic.inc
            probe     pwm_state_probe.inc
            about     "PWM bench run"
        }
    }

    # Probes of the converter's own state, ahead of the nodes
    variable converter_probes {
        vc0  v(vctrl)
        v0   v(vout)
        i0   i(vil)
    }

    # Supply of the stored state at tt, and the level of a node that has
    # no stored value yet
    variable typical_vdd  1.2
    variable unknown      0.5
}

# ------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------

# Subcircuits of a netlist as a dict: name -> {ports LIST lines LIST}.
# Continuation lines are joined and comments dropped.
proc pwm_state::subckts {file} {
    if {![file isfile $file]} {
        error "netlist $file not found"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$file: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set result [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "$file: .subckt [lindex $words 1] opens inside $name"
            }
            set name [string tolower [lindex $words 1]]
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} continue
                string tolower $word
            }]
            set body {}
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                error "$file: .ends without .subckt"
            }
            dict set result $name [dict create ports $ports lines $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $words
        }
    }
    if {$name ne ""} {
        error "$file: subcircuit $name has no .ends"
    }
    return $result
}

# Nets and, for a subcircuit call, the cell of one element line. A call
# names the cell last among its words without an =. A device call names a
# kit model there, which is no subcircuit of the netlists.
proc pwm_state::element {words cell} {
    set name [lindex $words 0]
    set plain [lmap word [lrange $words 1 end] {
        if {[string match *=* $word]} continue
        string tolower $word
    }]
    switch -- [string tolower [string index $name 0]] {
        x {
            return [list [lrange $plain 0 end-1] [lindex $plain end]]
        }
        m {
            return [list [lrange $plain 0 3] ""]
        }
        r - c - l - d {
            return [list [lrange $plain 0 1] ""]
        }
    }
    error "element $name of cell $cell is of a kind that the node list does not read"
}

# Inner nets of a cell in order of first use, and its calls of other cells
# of the library as {instance cell}
proc pwm_state::cell_contents {library cell} {
    if {![dict exists $library $cell]} {
        error "no subcircuit $cell in the netlists"
    }
    set ports [dict get $library $cell ports]
    set nets {}
    set calls {}
    foreach words [dict get $library $cell lines] {
        lassign [element $words $cell] connections callee
        foreach net $connections {
            if {$net ni $ports && $net ni $nets && $net ne "0"} {
                lappend nets $net
            }
        }
        if {$callee ne "" && [dict exists $library $callee]} {
            lappend calls [string tolower [lindex $words 0]] $callee
        }
    }
    return [list $nets $calls]
}

# Every inner node under one instance, depth first
proc pwm_state::walk {library cell path} {
    lassign [cell_contents $library $cell] nets calls
    set result [lmap net $nets {string cat $path . $net}]
    foreach {instance callee} $calls {
        lappend result {*}[walk $library $callee $path.$instance]
    }
    return $result
}

# Cell at the end of an instance path from the top
proc pwm_state::resolve {library top path} {
    set calls $top
    set cell ""
    foreach instance [split $path .] {
        if {![dict exists $calls $instance]} {
            error "no instance $instance along $path"
        }
        set cell [dict get $calls $instance]
        set calls [lindex [cell_contents $library $cell] 1]
    }
    return $cell
}

# Stored node paths of a bench, relative to its prefix
proc pwm_state::paths {bench} {
    variable benches
    variable root
    if {![dict exists $benches $bench]} {
        error "no node list for bench '$bench'"
    }
    set spec [dict get $benches $bench]
    set library [dict create]
    foreach name [dict get $spec netlists] {
        if {[file extension $name] ne ".spice"} {
            set name [file join $root build netlist $name.spice]
        }
        set library [dict merge $library [subckts $name]]
    }

    # The top cell's calls, or the bench's own instances
    set top [dict get $spec top]
    set top_cell ""
    if {[llength $top] == 1} {
        set top_cell $top
        set top [lindex [cell_contents $library $top] 1]
    }

    set result {}
    foreach part [dict get $spec parts] {
        lappend result {*}[walk $library [resolve $library $top $part] $part]
    }

    # A kept net must be a net of the cell that holds it. A net of the
    # bench itself has no cell to hold it to.
    foreach net [dict get $spec nets] {
        set parent [join [lrange [split $net .] 0 end-1] .]
        set cell [expr {$parent eq "" ? $top_cell : [resolve $library $top $parent]}]
        if {$cell ne ""} {
            lassign [cell_contents $library $cell] inner
            if {[lindex [split $net .] end] ni $inner} {
                error "cell $cell has no net [lindex [split $net .] end] for $net"
            }
        }
        lappend result $net
    }
    return $result
}

# ------------------------------------------------------------------------
# Keys and levels
# ------------------------------------------------------------------------

proc pwm_state::key {path} {
    return s_[string map {. _} $path]
}

# Nodes of a bench as {key path ...}. Two paths that map to one key fail.
proc pwm_state::nodes {{bench converter}} {
    set result [dict create]
    foreach path [paths $bench] {
        set key [key $path]
        if {[dict exists $result $key]} {
            error "paths [dict get $result $key] and $path of bench $bench share key $key"
        }
        dict set result $key $path
    }
    return $result
}

proc pwm_state::keys {{bench converter}} {
    return [dict keys [nodes $bench]]
}

# Stored node voltages of the PWM bench at tt, as a dict, or none where
# the state file does not exist
proc pwm_state::typical {} {
    variable root
    set file [file join $root benches pwm_state.inc]
    if {![file exists $file]} {
        return {}
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\* state tt sweep (.*)$} $text -> pairs]} {
        error "$file holds no state at tt"
    }
    return $pairs
}

# Level of each node over VDD: the PWM bench's stored value at tt where
# it has one, and mid-rail elsewhere. Nodes of the generator have one key
# in every bench, so the converter starts from the PWM bench's state.
proc pwm_state::fractions {{bench converter}} {
    variable typical_vdd
    variable unknown
    set stored [typical]
    set result [dict create]
    foreach key [keys $bench] {
        if {[dict exists $stored $key]} {
            dict set result $key [expr {[dict get $stored $key] / $typical_vdd}]
        } else {
            dict set result $key $unknown
        }
    }
    return $result
}

# Node voltages at a supply, for a first guess
proc pwm_state::levels {vdd {bench converter}} {
    dict map {key fraction} [fractions $bench] {
        expr {$fraction * $vdd}
    }
}

# ------------------------------------------------------------------------
# Includes
# ------------------------------------------------------------------------

proc pwm_state::banner {name about} {
    set rule "* [string repeat - 72]"
    return [list $rule "* $name   $about" $rule "*" \
        "* Written by benches/lib/pwm_state.tcl, do not edit."]
}

# Netlist part: a parameter for each node and the .ic that sets it
proc pwm_state::ic_text {{bench converter}} {
    variable benches
    set spec [dict get $benches $bench]
    set nodes [nodes $bench]
    set fractions [fractions $bench]
    set lines [banner [dict get $spec ic] "Start voltages of the PWM generator's nodes"]
    lappend lines "*" "* The stored state sets each parameter with alterparam before the run."
    lappend lines ""
    set width [tcl::mathfunc::max {*}[lmap key [dict keys $nodes] {string length $key}]]
    dict for {key path} $nodes {
        set fraction [dict get $fractions $key]
        if {abs($fraction) < 0.005} {
            set fraction 0.0
        }
        lappend lines [format ".param %-*s = \{%.2f * vdd\}" $width $key $fraction]
    }
    lappend lines ""
    dict for {key path} $nodes {
        lappend lines ".ic v([dict get $spec prefix]$path)=\{$key\}"
    }
    return [join $lines \n]\n
}

# Control part: the end state at time state_node_at, printed as
# state_TAGKEY, where the bench sets state_node_at one whole number of
# periods from t = 0 and state_tag to "" or to the name of one end
proc pwm_state::probe_text {{bench converter}} {
    variable benches
    variable converter_probes
    set spec [dict get $benches $bench]
    set lines [banner [dict get $spec probe] "End state of a [dict get $spec about]"]
    lappend lines "*" \
        "* The bench sets state_node_at, one whole number of periods from t = 0," \
        "* and the variable state_tag, which goes before each key." \
        ""
    set names {}
    if {$bench eq "converter"} {
        foreach {key probe} $converter_probes {
            lappend lines "meas tran state_\{\$state_tag\}$key find $probe at=\$&state_node_at"
            lappend names $key
        }
    }
    dict for {key path} [nodes $bench] {
        lappend lines "meas tran state_\{\$state_tag\}$key find v([dict get $spec prefix]$path) at=\$&state_node_at"
        lappend names $key
    }
    set names [lmap key $names {string cat "state_\{\$state_tag\}" $key}]
    while {[llength $names]} {
        lappend lines "print [join [lrange $names 0 3] { }]"
        set names [lrange $names 4 end]
    }
    return [join $lines \n]\n
}

proc pwm_state::main {} {
    variable here
    variable benches
    dict for {bench spec} $benches {
        foreach {name text} [list [dict get $spec ic] [ic_text $bench] \
                [dict get $spec probe] [probe_text $bench]] {
            set channel [open [file join $here $name] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pwm_state::main} message]} {
        puts stderr "pwm_state.tcl: $message"
        exit 1
    }
}
