# ------------------------------------------------------------------------
# stage.tcl   Transient decks of the power stage for sizing
# ------------------------------------------------------------------------

namespace eval stage {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    if {![namespace exists ::loss]} {
        source [file join $root sizing model.tcl]
    }

    # Finger width of the chain devices in um
    variable finger {n 5.0 p 8.0}

    # Device families of the switch core and the chain
    variable models {
        nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt
        pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
        pfet_01v8     sky130_fd_pr__pfet_01v8
    }

    # Run settings
    variable period   1e-9
    variable step     2e-12
    variable periods  40
    variable count    5
    variable window   0.55e-9
    variable gain     5e-10
}

# ------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------

# Width and junction figures of one finger. The junctions are those of
# the whole device with shared diffusions, split evenly over the fingers.
# study::sizes_text copies this body into design/sizes.tcl as the
# schematics' finger proc, so both views carry the same figures.
proc stage::finger {width fingers key} {
    set unit [expr {double($width) / $fingers}]
    set drains  [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    switch -- $key {
        w  {set value $unit}
        ad {set value [expr {$drains * $unit * 0.29 / $fingers}]}
        as {set value [expr {$sources * $unit * 0.29 / $fingers}]}
        pd {set value [expr {2.0 * $drains * ($unit + 0.29) / $fingers}]}
        ps {set value [expr {2.0 * $sources * ($unit + 0.29) / $fingers}]}
        default {error "unknown finger figure $key"}
    }
    return [format %.4f $value]
}

# One instance a finger with m fingers, as the schematics draw it. The
# model's body resistors are not scaled by nf, so nf stays 1.
proc stage::device {name drain gate source body device l w nf} {
    variable models
    if {![dict exists $models $device]} {
        error "unknown device $device for $name"
    }
    if {$w <= 0 || $l <= 0 || $nf < 1 || $nf != int($nf)} {
        error "bad size for $name: w $w l $l nf $nf"
    }
    set figures {}
    foreach key {w ad as pd ps} {
        lappend figures [finger $w $nf $key]
    }
    return [format "x%s %s %s %s %s %s l=%g w=%s nf=1 ad=%s as=%s pd=%s ps=%s m=%d" \
        $name $drain $gate $source $body [dict get $models $device] \
        $l {*}$figures [expr {int($nf)}]]
}

proc stage::fingers {w type} {
    variable finger
    return [expr {max(1, int(ceil($w / [dict get $finger $type] - 1e-9)))}]
}

# Widths of each chain stage, from the input to Vdr, to 10 nm
proc stage::chain_widths {chain} {
    lmap width [loss::chain_widths $chain] {format %.2f $width}
}

proc stage::chain {chain input output {prefix c} {supply vdd}} {
    set stages {}
    foreach {wn wp} [chain_widths $chain] {
        lappend stages [list $wn [fingers $wn n] $wp [fingers $wp p]]
    }
    return [inverters $stages $input $output $prefix $supply]
}

# Inverters of nfet_01v8_lvt and pfet_01v8_lvt in series, one {wn nfn wp
# nfp} a stage, with nodes named by the prefix and the stage number
proc stage::inverters {stages input output prefix supply} {
    set lines {}
    set node $input
    set index 0
    foreach stage $stages {
        lassign $stage wn nfn wp nfp
        incr index
        set next [expr {$index == [llength $stages] ? $output : "$prefix$index"}]
        lappend lines [device ${prefix}n$index $next $node vss vss nfet_01v8_lvt 0.15 $wn $nfn]
        lappend lines [device ${prefix}p$index $next $node $supply $supply pfet_01v8_lvt 0.35 $wp $nfp]
        set node $next
    }
    return [join $lines \n]
}

# Reference clock buffer as in schem/ref_clock.sch: the taper chain of
# the ref entry, an output inverter with a pfet_01v8 pull-up, and its own
# Cclk. The chain's nodes are r1, r2 and so on, the output rout.
proc stage::reference {sizes input supply} {
    set ref [dict get $sizes ref]
    foreach key {wn wp nfn nfp chain} {
        if {![dict exists $ref $key]} {
            error "ref has no $key"
        }
    }
    set chain [dict get $ref chain]
    foreach key {stages wn wp nfn nfp} {
        if {![dict exists $chain $key]} {
            error "ref chain has no $key"
        }
    }
    set count [dict get $chain stages]
    set stages {}
    foreach wn [dict get $chain wn] nfn [dict get $chain nfn] wp [dict get $chain wp] nfp [dict get $chain nfp] {
        if {$wn eq "" || $nfn eq "" || $wp eq "" || $nfp eq ""} {
            error "ref chain lists are not all $count long"
        }
        lappend stages [list $wn $nfn $wp $nfp]
    }
    if {[llength $stages] != $count || $count % 2 == 0} {
        error "ref chain needs an odd number of stages matching its lists, not $count"
    }
    set lines [list [inverters $stages $input rin r $supply]]
    lappend lines [device rn rout rin vss vss nfet_01v8_lvt 0.15 [dict get $ref wn] [dict get $ref nfn]]
    lappend lines [device rp rout rin $supply $supply pfet_01v8 0.15 [dict get $ref wp] [dict get $ref nfp]]
    lappend lines [clock_load $sizes rcclk rout $supply]
    return [join $lines \n]
}

# Cclk of MOS gates on a node, the n half to VSS and the p half to a
# rail. The halves are cclkn and cclkp in design/sizes.tcl and cclk n and
# p in the study's candidates.
proc stage::clock_load {sizes prefix node supply} {
    set lines {}
    foreach suffix {n p} rail [list vss $supply] {
        if {[dict exists $sizes cclk$suffix]} {
            set size [dict get $sizes cclk$suffix]
        } elseif {[dict exists $sizes cclk $suffix]} {
            set size [dict get $sizes cclk $suffix]
        } else {
            error "sizes have no cclk$suffix"
        }
        lappend lines [device $prefix$suffix $rail $node $rail $rail [dict get $size device] \
            [dict get $size l] [dict get $size w] [dict get $size nf]]
    }
    return [join $lines \n]
}

# Switch core as in schem/switch_core.sch
proc stage::core {sizes} {
    set terminals {
        vpp {vp   vdr vdd  vdd}
        vpn {vp   vdr vss  vss}
        m1  {vn   lx  vp   vdd}
        m2  {vn   vdr vss  vss}
        mp  {lx   vp  vin  vin}
        mn  {lx   vn  pgnd vss}
    }

    # Optional second pull-up beside M1
    if {[dict exists $sizes m1b]} {
        lappend terminals m1b {vn lx vp vdd}
    }
    set lines {}
    foreach {name nets} $terminals {
        if {![dict exists $sizes $name]} {
            error "sizes have no $name"
        }
        set size [dict get $sizes $name]
        lappend lines [device $name {*}$nets [dict get $size device] \
            [dict get $size l] [dict get $size w] [dict get $size nf]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

# Corner of the resistors and capacitors, {res cap}. A corner that gives
# neither is nominal.
proc stage::rescap {corner} {
    set name [dict get $corner name]
    set result {}
    foreach key {res cap} {
        set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nom"}]
        if {$value ni {nom high low}} {
            error "corner $name: $key '$value' is none of nom, high and low"
        }
        lappend result $value
    }
    return $result
}

# Model lines as signoff writes them: the kit's combined continuous models
proc stage::models {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $combined]} {
        error "no combined models of sky130A under $::env(PDK_ROOT)"
    }
    set process [dict get $corner process]
    lassign [rescap $corner] res cap
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    set files [list parameters_fet_$process.spice parameters_res_$res.spice parameters_cap_$cap.spice]
    foreach group {global fet bjt diodes resistors capacitors} {
        lappend files models_$group.spice
    }
    set files [lmap file $files {file join continuous $file}]
    lappend files [file join corners $process.spice] [file join corners $process specialized_cells.spice]
    set pair [format res_%s__cap_%s [string map {nom typical} $res] [string map {nom typical} $cap]]
    lappend files [file join rescap $pair.spice] [file join rescap ${pair}__lin.spice]
    foreach file $files {
        set path [file join $combined $file]
        if {![file exists $path]} {
            error "no model file $file under $combined"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# Case keys: corner (name process vdd temp), sizes, iload, vout, ctrl,
# and optionally drive (chain or ideal), hold_vn (0 or 1), periods.
proc stage::deck {case} {
    variable root
    variable period
    variable step
    variable periods
    variable count
    variable window
    variable gain

    foreach key {corner sizes iload vout ctrl} {
        if {![dict exists $case $key]} {
            error "case has no $key"
        }
    }
    set corner [dict get $case corner]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner has no $key"
        }
    }
    set sizes   [dict get $case sizes]
    set drive   [expr {[dict exists $case drive] ? [dict get $case drive] : "chain"}]
    set hold    [expr {[dict exists $case hold_vn] ? [dict get $case hold_vn] : 0}]
    set total   [expr {[dict exists $case periods] ? [dict get $case periods] : $periods}]
    set ctrl    [dict get $case ctrl]
    if {$ctrl <= 0.02 || $ctrl >= 0.98} {
        error "starting duty $ctrl is outside 0.02 to 0.98"
    }
    set tstop   [expr {$total * $period + $window}]
    set tstart  [expr {$tstop - ($count + 8) * $period}]

    set text [list "* stage deck, [dict get $corner name], iload [dict get $case iload]"]
    lappend text {*}[models $corner]
    lappend text [format {.include "%s"} [file join $root models filter_inductor.spice]]
    lappend text ".temp [dict get $corner temp]"
    lappend text [format ".param vdd=%g per=%g iload=%g gain=%g" \
        [dict get $corner vdd] $period [dict get $case iload] $gain]
    lappend text ""

    # Supplies, each through its own ammeter
    lappend text "vvdd vdd 0 {vdd}" "vvin vin 0 {vdd}" "vvss vss 0 0" "vpgnd pgnd 0 0"
    lappend text ""

    # The PWM pulse rises as the saw resets and falls where it crosses ctrl.
    # The integrator moves ctrl until the mean inductor current is iload.
    lappend text "vsaw saw 0 pulse(0 1 0 {per-20p} 20p 0 {per})"
    lappend text "bpwm pwm vss v={vdd*(0.5+0.5*tanh((min(max(v(ctrl),0.02),0.98)-v(saw))/0.02))}"
    lappend text "bint 0 ctrl i={(iload - i(vsense)) / gain * 1e-12}"
    lappend text "cint ctrl 0 1p"
    lappend text ".ic v(ctrl)=$ctrl"
    lappend text ""

    switch -- $drive {
        chain {
            if {![dict exists $sizes chain]} {
                error "sizes have no chain"
            }
            lappend text [chain [dict get $sizes chain] pwm vdr]
        }
        ideal {
            lappend text "rdrive pwm vdr 5"
        }
        default {
            error "unknown drive $drive"
        }
    }
    lappend text [core $sizes]

    # Reference clock buffer on its own supply, from a 50 % clock
    if {[dict exists $sizes ref]} {
        lappend text "vvref vref 0 {vdd}"
        lappend text "vclk clk vss pulse(0 {vdd} 0 50p 50p {per/2-50p} {per})"
        lappend text [reference $sizes clk vref]
    }
    if {$hold} {
        lappend text "rhold vn vss 1"
    }
    lappend text ""

    # Load side: the clock load on LX, as the bench's cclk_array, and the
    # held rail
    lappend text [clock_load $sizes cclk lx vdd]
    lappend text "xl lx lxl vss filter_inductor"
    lappend text "vsense lxl vout 0"
    lappend text "vvout vout 0 [dict get $case vout]"
    lappend text ""

    lappend text ".tran $step $tstop $tstart $step"
    lappend text ".control"
    lappend text "set num_threads=1"
    lappend text "run"
    lappend text "let lx = v(lx)" "let vn = v(vn)" "let vp = v(vp)" "let vout = v(vout)"
    lappend text "let pwm = v(pwm)" "let iin = -i(vvin)" "let ivdd = -i(vvdd)"
    lappend text "let ipgnd = i(vpgnd)" "let ctrl = v(ctrl)" "let il = i(vsense)"
    set columns {lx vn vp vout pwm iin ivdd ipgnd ctrl il}
    if {[dict exists $sizes ref]} {
        lappend text "let iref = -i(vvref)" "let rout = v(rout)"
        lappend columns iref rout
        set count [dict get $sizes ref chain stages]
        for {set index 1} {$index <= $count} {incr index} {
            set node [expr {$index == $count ? "rin" : "r$index"}]
            lappend text "let rstage$index = v($node)"
            lappend columns rstage$index
        }
    }
    lappend text "set wr_singlescale" "set wr_vecnames"
    lappend text "wrdata wave.txt $columns"
    lappend text ".endc"
    lappend text ".end"
    return [join $text \n]\n
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

proc stage::prepare {case folder} {
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] \
        [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [deck $case]
    close $channel
}

# ngspice exits 0 after many errors, so its log is searched as well.
proc stage::check_log {folder} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "$folder: no ngspice log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {
        {(?i)^\s*error.*$}
        {(?i)^.*could not find a valid modelname.*$}
        {(?i)^.*timestep too small.*$}
        {(?i)^.*singular matrix.*$}
        {(?i)^.*simulation\(s\) aborted.*$}
    } {
        if {[regexp -line $pattern $text line]} {
            error "$folder: ngspice: [string trim $line]"
        }
    }
    if {![file exists [file join $folder wave.txt]]} {
        error "$folder: ngspice wrote no waveforms"
    }
}

# Runs the cases in their own folders, at most jobs at a time, and
# returns the folders in the order of the cases.
proc stage::run_all {cases base jobs} {
    variable done
    variable failures
    set done 0
    set failures {}
    set folders {}
    set queue {}
    set index 0
    foreach case $cases {
        set folder [file join $base [format run%03d [incr index]]]
        prepare $case $folder
        lappend folders $folder
        lappend queue $folder
    }
    set running 0
    set started 0
    while {$done < [llength $folders]} {
        while {$running < $jobs && [llength $queue]} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set command [list | sh -c "cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1"]
            set channel [open $command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list stage::finish $channel $folder]
            incr running
        }
        vwait stage::done
        incr running -1
    }
    return $folders
}

# The message of a failed run, or an empty string
proc stage::failure {folder} {
    variable failures
    if {[dict exists $failures $folder]} {
        return [dict get $failures $folder]
    }
    if {[catch {check_log $folder} message]} {
        return $message
    }
    return ""
}

proc stage::finish {channel folder} {
    variable done
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set failures $folder "$folder: $message"
    }
    incr done
}

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

# The bench figures of the run, and the mean inductor current and the
# change of the duty control over the measured periods, which show
# whether the integrator had settled.
proc stage::figures {folder case} {
    variable root
    variable period
    variable count
    if {![namespace exists ::edges]} {
        namespace eval :: [list source [file join $root benches lib edges.tcl]]
    }
    set data [measure::read [file join $folder wave.txt]]
    set vin  [dict get $case corner vdd]
    set load [dict get $case iload]
    set result {}
    dict set result duty_pct          [measure::duty_pct $data $period $count $vin]
    dict set result mp_off_ps         [measure::mp_off_ps $data $period $count $vin]
    dict set result vclk_at_mn_on_mv  [measure::vclk_at_mn_on_mv $data $period $count $vin]
    dict set result mn_missed_periods [measure::mn_missed_periods $data $period $count]
    dict set result lx_min_mv         [measure::lx_min_mv $data $period $count]
    dict set result shoot_through_pct [measure::shoot_through_pct $data $period $count $vin $load]
    dict set result pin1_mw           [measure::pin1_mw $data $period $count $vin $vin]
    dict set result il_ma    [expr {1000 * [measure::span_mean $data il $period $count]}]
    set controls [measure::means $data ctrl $period $count]
    dict set result ctrl_change [expr {[lindex $controls end] - [lindex $controls 0]}]
    dict set result ctrl_end [lindex $controls end]
    dict set result vn_peak  [measure::largest [measure::span_values $data vn $period $count]]
    dict set result pout_mw  [expr {1000 * [dict get $case vout] * [dict get $result il_ma] / 1000.0}]
    if {[dict exists $data iref]} {
        dict set result pin2_mw [measure::pin2_mw $data $period $count $vin]
        dict set result eff_effective_pct [expr {100 * [dict get $result pout_mw]
            / ([dict get $result pin1_mw] - [dict get $result pin2_mw])}]
        dict set result ref_rise_ps [measure::ref_rise_ps $data $period $count $vin]
        dict set result ref_fall_ps [measure::ref_fall_ps $data $period $count $vin]

        # LX misses its fall where the chain swallows the off pulse, which
        # leaves the run's other figures standing, as in the stage bench
        if {[catch {
            dict set result lx_rise_ps [measure::lx_rise_ps $data $period $count $vin]
            dict set result lx_fall_ps [measure::lx_fall_ps $data $period $count $vin]
        } message]} {
            dict unset result lx_rise_ps
            dict set result lx_edge_error $message
        } else {
            dict set result ref_fall_ratio [expr {[dict get $result ref_fall_ps]
                / [dict get $result lx_fall_ps]}]
        }
        dict set result ref_swing [edges::swing $data \
            [lsearch -all -inline -glob [dict keys $data] rstage*] $period $count $vin]
    }
    return $result
}


