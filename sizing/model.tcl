# ------------------------------------------------------------------------
# model.tcl   Three-mode timing and loss model of the stage
# ------------------------------------------------------------------------

namespace eval loss {
    # Operating point, filter and clock load
    variable fixed {
        period      1e-9
        inductance  8e-9
        resistance  5.0
        cclk        5e-12
        cpad        0.22e-12
        level       0.45
        steps       250
    }

    # Devices of the taper chains
    variable chain_n {device nfet_01v8_lvt l 0.15}
    variable chain_p {device pfet_01v8_lvt l 0.35}

    # Fitted to the VDD power of the first-cut stage in the stage deck at
    # tt and 20 mA: the crossover current of the drivers adds this share
    # to their switched charge.
    variable fit {
        short  0.07
    }
}

# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------

proc loss::key {size} {
    foreach field {device l} {
        if {![dict exists $size $field]} {
            error "size has no $field: $size"
        }
    }
    return [format %s/%g [dict get $size device] [dict get $size l]]
}

proc loss::value {table size quantity} {
    return [gmid::scalar $table [key $size] $quantity]
}

proc loss::width {sizes name} {
    if {![dict exists $sizes $name w]} {
        error "sizes have no width of $name"
    }
    set w [dict get $sizes $name w]
    if {![string is double -strict $w] || $w <= 0} {
        error "width of $name is not positive: $w"
    }
    return $w
}

# Chain widths from the PWM input to Vdr, which must not invert
proc loss::chain_widths {chain} {
    set stages [taper_widths $chain]
    if {[llength $stages] < 4 || [llength $stages] % 4} {
        error "chain needs an even number of stages, not [dict get $chain stages]"
    }
    return $stages
}

# Widths of a taper of any number of stages, as wn wp pairs
proc loss::taper_widths {chain} {
    foreach key {stages fanout first_wn ratio} {
        if {![dict exists $chain $key]} {
            error "chain has no $key"
        }
    }
    set stages [dict get $chain stages]
    if {![string is integer -strict $stages] || $stages < 1} {
        error "chain needs a whole number of stages, not $stages"
    }
    set result {}
    for {set i 0} {$i < $stages} {incr i} {
        set wn [expr {[dict get $chain first_wn] * pow([dict get $chain fanout], $i)}]
        lappend result $wn [expr {$wn * [dict get $chain ratio]}]
    }
    return $result
}

# Charge drawn from VDD per period by the gates and drains inside a
# chain, without its load and the crossover current
proc loss::chain_charge {table chain} {
    variable chain_n
    variable chain_p
    set n $chain_n
    set p $chain_p
    set vdd [dict get $table vdd]
    set charge 0.0
    set first 1
    foreach {wn wp} [taper_widths $chain] {
        if {!$first} {
            set charge [expr {$charge + $wn * [value $table $n qg_w] + $wp * [value $table $p qg_w]}]
        }
        set first 0
        set charge [expr {$charge + $vdd * ($wn * [value $table $n cdd_off_w] + $wp * [value $table $p cdd_off_w])}]
    }
    return $charge
}

# Lumped quantities of one corner
proc loss::stage {table sizes} {
    variable fixed
    set vdd [dict get $table vdd]
    set r [dict create vdd $vdd]
    foreach name {mp mn vpp vpn m1 m2} {
        if {![dict exists $sizes $name]} {
            error "sizes have no $name"
        }
        set $name [dict get $sizes $name]
        set w_$name [width $sizes $name]
    }

    dict set r rp [expr {[value $table $mp ron_w] / $w_mp}]
    dict set r rn [expr {[value $table $mn ron_w] / $w_mn}]
    dict set r ivpp [expr {[value $table $vpp idsat_w] * $w_vpp}]
    dict set r ivpn [expr {[value $table $vpn idsat_w] * $w_vpn}]

    dict set r clx [expr {[dict get $fixed cclk] + [dict get $fixed cpad]
        + $w_mp * [value $table $mp cdd_off_w] + $w_mn * [value $table $mn cdd_off_w]
        + $w_m1 * [value $table $m1 qg_w] / $vdd}]
    set gate_mp [expr {$w_mp * [value $table $mp qg_w]}]
    dict set r cvp [expr {$gate_mp / $vdd + $w_vpp * [value $table $vpp cdd_off_w]
        + $w_vpn * [value $table $vpn cdd_off_w] + $w_m1 * [value $table $m1 cdd_off_w]}]

    # Mn's gate below the level, from the VDS = 0 sweep
    set entry [gmid::entry $table [key $mn]]
    set sum 0.0
    set count 0
    foreach vgs [dict get $entry vgs] cgg [dict get $entry cgg0_w] {
        if {$vgs > [dict get $fixed level] + 1e-9} break
        set sum [expr {$sum + $cgg}]
        incr count
    }
    # The overlaps of Mn and M1 couple the falling LX into Vn
    dict set r ccouple [expr {$w_mn * [value $table $mn cgd_off_w] + $w_m1 * [value $table $m1 cgd_off_w]}]
    dict set r cvn [expr {$w_mn * $sum / $count + $w_m2 * [value $table $m2 cdd_off_w]
        + $w_m1 * [value $table $m1 cdd_off_w] + [dict get $r ccouple]}]

    # Switched charge from VDD each period: Mp's gate and the Vp node,
    # Vdr, the chain, and Mn's gate through M1 from Vp
    set vdr [expr {$w_vpp * [value $table $vpp qg_w] + $w_vpn * [value $table $vpn qg_w]
        + $w_m2 * [value $table $m2 qg_w]}]
    set chain 0.0
    if {[dict exists $sizes chain]} {
        set chain [chain_charge $table [dict get $sizes chain]]
    }
    dict set r qvdd [expr {[dict get $r cvp] * $vdd + $vdr + $chain
        + $w_mn * [value $table $mn qg_w] + $w_m2 * [value $table $m2 cdd_off_w] * $vdd}]
    dict set r qgate_mp $gate_mp

    # Edges of Vdr from the chain's last stage, and of Vp from its own
    # inverter, each slowed by the edge at its input
    set cvdr [expr {$vdr / $vdd}]
    if {[dict exists $sizes chain]} {
        lassign [lrange [chain_widths [dict get $sizes chain]] end-1 end] last_n last_p
        variable chain_n
        variable chain_p
        set n $chain_n
        set p $chain_p
        set cvdr [expr {$cvdr + $last_n * [value $table $n cdd_off_w] + $last_p * [value $table $p cdd_off_w]}]
        set vdr_up [expr {$cvdr * $vdd / ($last_p * [value $table $p idsat_w])}]
        set vdr_down [expr {$cvdr * $vdd / ($last_n * [value $table $n idsat_w])}]
    } else {
        set vdr_up 0.0
        set vdr_down 0.0
    }
    set own_up [expr {[dict get $r cvp] * $vdd / [dict get $r ivpp]}]
    set own_down [expr {[dict get $r cvp] * $vdd / [dict get $r ivpn]}]
    dict set r vp_rise [expr {hypot($own_up, $vdr_down)}]
    dict set r vp_fall [expr {hypot($own_down, $vdr_up)}]
    foreach name {mp mn m1 m2} {
        dict set r $name [key [set $name]]
        dict set r w_$name [set w_$name]
    }
    return $r
}

# ------------------------------------------------------------------------
# One period
# ------------------------------------------------------------------------

# Steps one period of Vp, LX, Vn and the inductor current. The period
# starts as Vp rises through VIN/2, and Vp falls through VIN/2 again after
# off seconds. Vp is a ramp at the slews of its inverter, and Vdr is
# taken as its complement. Mp, Mn, M1 and M2 conduct as the tables give
# at each step. mode is zvs, where M1 may lift Vn, or diode, where Vn is
# held low. The inductor current starts at start.
proc loss::period {table lumped vout start off mode} {
    variable fixed
    set period [dict get $fixed period]
    set steps  [dict get $fixed steps]
    set dt     [expr {$period / $steps}]
    set ind    [dict get $fixed inductance]
    set res    [dict get $fixed resistance]
    set level  [dict get $fixed level]
    dict with lumped {}
    set vin $vdd

    # Slews of Vp in V/s
    set up   [expr {$vdd / $vp_rise}]
    set down [expr {$vdd / $vp_fall}]
    set half [expr {0.5 * $vdd}]
    set vd   [diode $table]

    set lx [expr {$vin - $start * $rp}]
    set current $start
    set vn 0.0
    set t_on {}
    set lx_on {}
    set lx_min $lx
    set sum_current 0.0
    set sum_lx 0.0
    set charge_vin 0.0
    set charge_shoot 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {($i + 0.5) * $dt}]

        # Vp: up from VIN/2, down through VIN/2 at off, up again to
        # reach VIN/2 at the end of the period
        set rising [expr {min($vdd, $half + $up * $t)}]
        set falling [expr {$half - $down * ($t - $off)}]
        set vp [expr {min($rising, $falling)}]
        set vp [expr {max($vp, $half - $up * ($period - $t), 0.0)}]
        set vdr [expr {$vdd - $vp}]

        # Mn conducts from PGND into LX below 0 V, and out of it above
        set i_mp [conduct $table $mp $w_mp [expr {$vin - $vp}] [expr {$vin - $lx}]]
        if {$lx < 0} {
            set i_mn [conduct $table $mn $w_mn [expr {$vn - $lx}] [expr {-$lx}]]
        } else {
            set i_mn [expr {-[conduct $table $mn $w_mn $vn $lx]}]
        }
        set charge_vin [expr {$charge_vin + $i_mp * $dt}]
        if {$vp < $vin - 0.3 && $vn > 0.3 && $i_mn < 0} {
            set charge_shoot [expr {$charge_shoot + min($i_mp, -$i_mn) * $dt}]
        }

        set before_lx $lx
        set lx [expr {$lx + ($i_mp + $i_mn - $current) / $clx * $dt}]
        set lx [expr {min(max($lx, -$vd), $vin + $vd)}]

        # M1 lifts Vn from Vp, M2 pulls it down while Vdr is high
        if {$mode eq "zvs"} {
            set i_m1 [conduct $table $m1 $w_m1 [expr {$vp - $lx}] [expr {$vp - $vn}]]
            set i_m2 [conduct $table $m2 $w_m2 $vdr $vn]
            set before $vn
            set vn [expr {$vn + ($i_m1 - $i_m2) / $cvn * $dt + $ccouple / $cvn * ($lx - $before_lx)}]
            if {$before < $level && $vn >= $level && $t_on eq ""} {
                set t_on $t
                set lx_on $lx
            }
        }

        set lx_min [expr {min($lx_min, $lx)}]
        set sum_current [expr {$sum_current + $current * $dt}]
        set sum_lx [expr {$sum_lx + $lx * $dt}]
        set current [expr {$current + ($lx - $vout - $res * $current) / $ind * $dt}]
    }
    return [dict create \
        end $current mean_current [expr {$sum_current / $period}] \
        mean_lx [expr {$sum_lx / $period}] charge_vin $charge_vin \
        charge_shoot $charge_shoot t_on $t_on lx_on $lx_on lx_min $lx_min]
}

# Drain current of a device of width w from the table. Below the first
# VDS of the grid the device is taken as linear, so the current goes to
# zero with VDS; a reverse VDS gives no current.
proc loss::conduct {table device w vgs vds} {
    if {$vgs <= 0 || $vds <= 0} {
        return 0.0
    }
    if {$vds < 0.05} {
        return [expr {$w * [gmid::lookup $table $device id_w $vgs 0.05] * $vds / 0.05}]
    }
    return [expr {$w * [gmid::lookup $table $device id_w $vgs $vds]}]
}

# Forward drop of Mn's drain junction while it freewheels. The tables do
# not hold the junction, so a fixed 0.3 V at 27 C is taken with the usual
# -2 mV/K.
proc loss::diode {table} {
    return [expr {0.3 - 0.002 * ([dict get $table temp] - 27)}]
}

# ------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------

# Periodic start current for a given off-time. The change of current
# over a period is close to linear in the start current, so the secant
# is tried first. A turn-on that comes and goes with the start current
# leaves a step in that change, and bisection then closes on the step.
proc loss::periodic {table lumped vout off mode} {
    set low -0.05
    set high 0.2
    set values {}
    foreach bound [list $low $high] {
        set result [period $table $lumped $vout $bound $off $mode]
        lappend values [expr {[dict get $result end] - $bound}]
    }
    lassign $values g_low g_high
    if {$g_low < 0 || $g_high > 0} {
        error "no periodic inductor current between $low and $high A at off-time $off s"
    }
    for {set i 0} {$i < 60} {incr i} {
        set guess [expr {$low - $g_low * ($high - $low) / ($g_high - $g_low)}]
        if {$i % 2 || $guess <= $low || $guess >= $high} {
            set guess [expr {0.5 * ($low + $high)}]
        }
        set result [period $table $lumped $vout $guess $off $mode]
        set g [expr {[dict get $result end] - $guess}]
        if {abs($g) < 1e-6 || $high - $low < 1e-7} {
            return [dict merge $result [dict create start $guess]]
        }
        if {$g > 0} {
            set low $guess
            set g_low $g
        } else {
            set high $guess
            set g_high $g
        }
    }
    error "periodic inductor current did not converge at off-time $off s"
}

# Off-time that carries the load at vout, by bisection. The mean current
# falls as the off-time grows.
proc loss::operating_point {table lumped vout load mode} {
    variable fixed
    set period [dict get $fixed period]
    set low [expr {0.02 * $period}]
    set high [expr {0.98 * $period}]
    set at_low [periodic $table $lumped $vout $low $mode]
    set at_high [periodic $table $lumped $vout $high $mode]
    if {[dict get $at_low mean_current] < $load} {
        error "the load of $load A is out of reach at $vout V: [format %.4f [dict get $at_low mean_current]] A at the shortest off-time"
    }
    if {[dict get $at_high mean_current] > $load} {
        error "the load of $load A is below the least current at $vout V"
    }
    set current_low [dict get $at_low mean_current]
    set current_high [dict get $at_high mean_current]
    for {set i 0} {$i < 40} {incr i} {
        set off [expr {$low + ($current_low - $load) * ($high - $low) / ($current_low - $current_high)}]
        if {$off - $low < 0.1e-12 || $high - $off < 0.1e-12} {
            set off [expr {0.5 * ($low + $high)}]
        }
        set result [periodic $table $lumped $vout $off $mode]
        set current [dict get $result mean_current]
        if {abs($current - $load) < 1e-5 || $high - $low < 0.5e-12} break
        if {$current > $load} {
            set low $off
            set current_low $current
        } else {
            set high $off
            set current_high $current
        }
    }
    return [dict merge $result [dict create off $off on_fraction [expr {1 - $off / $period}]]]
}

# ------------------------------------------------------------------------
# Powers
# ------------------------------------------------------------------------

proc loss::reference_power {table sizes} {
    variable fixed
    variable fit
    if {![dict exists $sizes ref]} {
        error "sizes have no ref"
    }
    set ref [dict get $sizes ref]
    foreach key {wn wp chain} {
        if {![dict exists $ref $key]} {
            error "ref has no $key"
        }
    }
    variable chain_n
    set vdd [dict get $table vdd]
    set n $chain_n
    set p {device pfet_01v8 l 0.15}
    set wn [dict get $ref wn]
    set wp [dict get $ref wp]
    set charge [expr {[dict get $fixed cclk] * $vdd
        + $vdd * ($wn * [value $table $n cdd_off_w] + $wp * [value $table $p cdd_off_w])
        + $wn * [value $table $n qg_w] + $wp * [value $table $p qg_w]
        + [chain_charge $table [dict get $ref chain]]}]
    return [expr {(1 + [dict get $fit short]) * $vdd * $charge / [dict get $fixed period]}]
}

# Every figure of the stage at one corner and load. The off-time is
# solved in the diode mode, where Mn never turns on, and M1 is then asked
# to lift Vn inside it.
proc loss::figures {table sizes vout load} {
    variable fixed
    variable fit
    set lumped [stage $table $sizes]
    set period [dict get $fixed period]
    set vdd [dict get $table vdd]

    set diode [operating_point $table $lumped $vout $load diode]
    set off_diode [dict get $diode off]
    set zvs [operating_point $table $lumped $vout $load zvs]
    set turn_on [period $table $lumped $vout [dict get $diode start] $off_diode zvs]

    set r [dict create]
    dict set r off_diode_ps [expr {1e12 * $off_diode}]
    dict set r off_ps [expr {1e12 * [dict get $zvs off]}]
    dict set r on_pct [expr {100 * [dict get $zvs on_fraction]}]
    if {[dict get $turn_on t_on] eq ""} {
        dict set r t_on_ps {}
        dict set r vclk_at_mn_on_mv [expr {1000 * $vdd}]
        dict set r missed 1
    } else {
        dict set r t_on_ps [expr {1e12 * [dict get $turn_on t_on]}]
        dict set r vclk_at_mn_on_mv [expr {1000 * [dict get $turn_on lx_on]}]
        dict set r missed 0
    }
    set run [expr {[dict get $r missed] ? $diode : $zvs}]
    set pin_vin [expr {$vdd * [dict get $run charge_vin] / $period}]
    set pin_vdd [expr {(1 + [dict get $fit short]) * $vdd * [dict get $lumped qvdd] / $period}]
    set pin1 [expr {$pin_vin + $pin_vdd}]
    set pin2 [reference_power $table $sizes]
    set pout [expr {$vout * $load}]
    dict set r lx_min_mv [expr {1000 * [dict get $run lx_min]}]
    dict set r pin_vin_mw [expr {1000 * $pin_vin}]
    dict set r pin_vdd_mw [expr {1000 * $pin_vdd}]
    dict set r pin1_mw [expr {1000 * $pin1}]
    dict set r pin2_mw [expr {1000 * $pin2}]
    dict set r pout_mw [expr {1000 * $pout}]
    dict set r eff_raw_pct [expr {100 * $pout / $pin1}]
    if {$pin1 > $pin2} {
        dict set r eff_effective_pct [expr {100 * $pout / ($pin1 - $pin2)}]
    } else {
        dict set r eff_effective_pct {}
    }
    return $r
}
