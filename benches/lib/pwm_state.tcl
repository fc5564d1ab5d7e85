# ------------------------------------------------------------------------
# pwm_state.tcl   Stored node voltages of the PWM generator and driver
# ------------------------------------------------------------------------
#
# The operating point at t = 0 holds the PWM generator as if the clock had
# been low forever, and its lines then take three periods to reach their
# steady pulses, during which Mp stays on and kicks Vout by about 150 mV.
# The taper chain delays the PWM edge by about 0.8 ns, longer than either
# PWM pulse, so its operating point is wrong at every phase as well. The
# converter's stored state therefore holds every node of the generator
# and of the driver path up to Vn and Vp, set with .ic at t = 0 and sampled
# one period before the end of a run, at the same phase of the clock.
#
# tclsh benches/lib/pwm_state.tcl    writes state_ic.inc and state_probe.inc

namespace eval pwm_state {
    variable here [file dirname [file normalize [info script]]]

    # Nodes of pwm inside buck instance xdut: key, path under xdut, and the
    # level over VDD at tt and 20 mA, which stands until a state is set
    variable nodes {
        s_bias      xpwm.bias       0.05
        s_a         xpwm.a          0.99
        s_b         xpwm.b          0.65
        s_pwm       pwm             1.00
        s_nand_m    xpwm.xnand.m    0.42
        s_a_inb     xpwm.xa.inb     0.97
        s_a_n2      xpwm.xa.n2      0.83
        s_a_x2      xpwm.xa.x2      0.02
        s_a_n2b     xpwm.xa.n2b     0.00
        s_a_win     xpwm.xa.win     1.00
        s_a_r       xpwm.xa.r       0.00
        s_a_x1      xpwm.xa.x1      0.00
        s_a_pb      xpwm.xa.pb      0.16
        s_a_ga      xpwm.xa.ga      0.85
        s_b_inb     xpwm.xb.inb     0.97
        s_b_n2      xpwm.xb.n2      0.86
        s_b_x2      xpwm.xb.x2      0.02
        s_b_n2b     xpwm.xb.n2b     0.00
        s_b_win     xpwm.xb.win     1.00
        s_b_r       xpwm.xb.r       0.28
        s_b_x1      xpwm.xb.x1      0.01
        s_b_pb      xpwm.xb.pb      0.16
        s_b_gv      xpwm.xb.gv      0.59
        s_b_sp      xpwm.xb.sp      0.99
        s_b_sn      xpwm.xb.sn      0.05
        s_c_s1      xstage.xchain.s1    0.00
        s_c_s2      xstage.xchain.s2    1.00
        s_c_s3      xstage.xchain.s3    0.00
        s_c_s4      xstage.xchain.s4    1.00
        s_c_s5      xstage.xchain.s5    0.00
        s_vdr       xstage.vdr          1.00
        s_vp        xstage.xcore.vp     0.00
        s_vn        xstage.xcore.vn     0.00
    }
}

proc pwm_state::keys {} {
    variable nodes
    set keys {}
    foreach {key path level} $nodes {
        lappend keys $key
    }
    return $keys
}

# Node voltages at tt and 20 mA, for a first guess
proc pwm_state::levels {vdd} {
    variable nodes
    set levels [dict create]
    foreach {key path level} $nodes {
        dict set levels $key [expr {$level * $vdd}]
    }
    return $levels
}

proc pwm_state::banner {name about} {
    set rule "* [string repeat - 72]"
    return [list $rule "* $name   $about" $rule "*" \
        "* Written by benches/lib/pwm_state.tcl, do not edit."]
}

# Netlist part: a parameter for each node and the .ic that sets it
proc pwm_state::ic_text {} {
    variable nodes
    set lines [banner state_ic.inc "Start voltages of the PWM generator's nodes"]
    lappend lines "*" "* The stored state sets each parameter with alterparam before the run."
    lappend lines ""
    foreach {key path level} $nodes {
        lappend lines [format ".param %-10s = \{%.2f * vdd\}" $key $level]
    }
    lappend lines ""
    foreach {key path level} $nodes {
        lappend lines ".ic v(xdut.$path)=\{$key\}"
    }
    return [join $lines \n]\n
}

# Control part: the end state at time state_node_at, printed as
# state_TAGKEY, where the bench sets state_node_at one whole number of
# periods from t = 0 and state_tag to "" or to the name of one end
proc pwm_state::probe_text {} {
    variable nodes
    set lines [banner state_probe.inc "End state of a converter run"]
    lappend lines "*" \
        "* The bench sets state_node_at, one whole number of periods from t = 0," \
        "* and the variable state_tag, which goes before each key." \
        "" \
        "meas tran state_\{\$state_tag\}vc0 find v(vctrl) at=\$&state_node_at" \
        "meas tran state_\{\$state_tag\}v0 find v(vout) at=\$&state_node_at" \
        "meas tran state_\{\$state_tag\}i0 find i(vil) at=\$&state_node_at"
    foreach {key path level} $nodes {
        lappend lines "meas tran state_\{\$state_tag\}$key find v(xdut.$path) at=\$&state_node_at"
    }
    set names {}
    foreach key [concat {vc0 v0 i0} [keys]] {
        lappend names "state_\{\$state_tag\}$key"
    }
    while {[llength $names]} {
        lappend lines "print [join [lrange $names 0 3] { }]"
        set names [lrange $names 4 end]
    }
    return [join $lines \n]\n
}

proc pwm_state::main {} {
    variable here
    foreach {name text} [list state_ic.inc [ic_text] state_probe.inc [probe_text]] {
        set channel [open [file join $here $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pwm_state::main
}
