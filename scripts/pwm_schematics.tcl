# ------------------------------------------------------------------------
# pwm_schematics.tcl   Writes the PWM generator's xschem views
# ------------------------------------------------------------------------

# Usage: tclsh scripts/pwm_schematics.tcl
# Each schematic is a device list placed on a grid, with every pin tied to
# its net by a label, as the hand-drawn cells are. Sizes stay symbolic
# (tcleval of design/sizes.tcl), so one size change reaches the netlist.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizes.tcl]
set version "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

# ------------------------------------------------------------------------
# Symbols and pins
# ------------------------------------------------------------------------

# Pin offsets of the kit symbols, as {pin dx dy side}
set pins {
    mos {D 20 -30 right G -20 0 left S 20 30 right B 20 0 right}
    res {P 0 -30 right M 0 30 right B -20 0 left}
}
set pmos_pins {S 20 -30 right G -20 0 left D 20 30 right B 20 0 right}

proc kind {device} {
    if {[string match res_* $device]} {
        return res
    }
    return mos
}

# ------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------

proc mos_record {name key device x y} {
    set w "tcleval(\[size $key w\])"
    set l "tcleval(\[size $key l\])"
    set lvs {@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult}
    set text "C {sky130_fd_pr/$device.sym} $x $y 0 0 \{name=$name\n"
    append text "W=\"$w\"\nL=\"$l\"\nnf=1\nmult=1\n"
    append text "lvs_format=\"$lvs\"\n"
    foreach figure {ad as pd ps} {
        append text "$figure=\"tcleval(\[finger \[size $key w\] 1 $figure\])\"\n"
    }
    append text "model=$device\nspiceprefix=X\n\}"
    return $text
}

proc res_record {name key device x y} {
    set text "C {sky130_fd_pr/$device.sym} $x $y 0 0 \{name=$name\n"
    append text "W=\"tcleval(\[size $key w\])\"\nL=\"tcleval(\[size $key l\])\"\n"
    append text "model=$device\nspiceprefix=X\nmult=1\n\}"
    return $text
}

# Device list entries: {name size_key {pin net ...}}
proc schematic {cell title ports devices} {
    global pins pmos_pins version
    set lines [list $version]
    lappend lines "T {$cell.sch   $title} 130 -1065 0 0 0.6 0.6 {}"
    lappend lines "T {Written by scripts/pwm_schematics.tcl, sizes from design/sizes.tcl.} 130 -1020 0 0 0.3 0.3 {}"

    # Ports
    set y -960
    set index 1
    foreach {port direction} $ports {
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {devices/$symbol.sym} 200 $y 0 0 {name=p$index lab=$port}"
        incr y 40
        incr index
    }

    # Devices
    set label 1
    set column 0
    set row 0
    foreach entry $devices {
        lassign $entry name key connections
        set x [expr {520 + 280 * $column}]
        set y [expr {-760 + 220 * $row}]
        if {[incr column] == 7} {
            set column 0
            incr row
        }
        set device [size $key device]
        if {[kind $device] eq "res"} {
            lappend lines [res_record $name $key $device $x $y]
            set layout [dict get $pins res]
        } else {
            lappend lines [mos_record $name $key $device $x $y]
            set layout [expr {[string match pfet* $device] ? $pmos_pins : [dict get $pins mos]}]
        }
        foreach {pin dx dy side} $layout {
            if {![dict exists $connections $pin]} {
                error "$cell: $name has no net on pin $pin"
            }
            set flip [expr {$side eq "left" ? 0 : 1}]
            lappend lines [format "C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" \
                [expr {$x + $dx}] [expr {$y + $dy}] $flip $label [dict get $connections $pin]]
            incr label
        }
    }
    return [join $lines \n]\n
}


proc symbol {cell title ports} {
    set left {}
    set right {}
    foreach {port direction} $ports {
        if {$direction eq "out"} {
            lappend right $port $direction
        } else {
            lappend left $port $direction
        }
    }
    set count [expr {max([llength $left], [llength $right]) / 2}]
    set height [expr {40 * $count + 20}]
    set lines [list "v {xschem version=3.4.7 file_version=1.2" \
        "* ------------------------------------------------------------------------" \
        "* $cell.sym   $title" \
        "* ------------------------------------------------------------------------" \
        "}" "G {}" "K {type=subcircuit" "format=\"@name @pinlist @symname\"" \
        "template=\"name=x1\"" "}" "V {}" "S {}" "E {}"]
    lappend lines "L 4 -80 -20 80 -20 {}" "L 4 80 -20 80 $height {}" \
        "L 4 -80 $height 80 $height {}" "L 4 -80 -20 -80 $height {}"
    foreach {side x0 x1 sign} {left -100 -80 0 right 80 100 1} {
        set y 0
        foreach {port direction} [set $side] {
            set pin [expr {$sign ? 100 : -100}]
            lappend lines "L 4 $x0 $y $x1 $y {}"
            lappend lines [format "B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" \
                [expr {$pin - 2.5}] [expr {$y - 2.5}] [expr {$pin + 2.5}] [expr {$y + 2.5}] $port $direction]
            set tx [expr {$sign ? 75 : -75}]
            lappend lines "T {$port} $tx [expr {$y - 7}] 0 $sign 0.2 0.2 {}"
            incr y 40
        }
    }
    lappend lines "T {@symname} 0 [expr {$height + 5}] 0 0 0.25 0.25 {hcenter=true}"
    lappend lines "T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}"
    return [join $lines \n]\n
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------

# One delay line: a clock inverter, the stretch stage on BIAS with its
# detector and driver, then the rise-delay stage on the gate net and its
# detector. A keeper on each ramp pulls it to ground once its detector has
# switched, so that every ramp ends at 0 V and the next reset starts from
# the same level whatever the ramp's speed. The keeper returns through the
# stage's switch, so it lets go as soon as the pull-up turns on and never
# fights it.
proc line_devices {stretch gate} {
    return [list \
        [list MI1N pwm_drvn   {D INB G IN S VSS B VSS}] \
        [list MI1P pwm_drvp   {D INB G IN S VDD B VDD}] \
        [list MS2P pwm_pullup {D N2 G INB S VDD B VDD}] \
        [list MS2S $stretch   {D N2 G BIAS S X2 B VSS}] \
        [list MS2W pwm_switch {D X2 G INB S VSS B VSS}] \
        [list MS2C pwm_cramp  {D VSS G N2 S VSS B VSS}] \
        [list MS2K pwm_keep   {D N2 G N2B S X2 B VSS}] \
        [list MDAN pwm_detn   {D N2B G N2 S VSS B VSS}] \
        [list MDAP pwm_drvp   {D N2B G N2 S VDD B VDD}] \
        [list MWN  pwm_drvn   {D WIN G N2B S VSS B VSS}] \
        [list MWP  pwm_drvp   {D WIN G N2B S VDD B VDD}] \
        [list MS1P pwm_pullup {D R G WIN S VDD B VDD}] \
        [list MS1S pwm_ramp   [list D R G $gate S X1 B VSS]] \
        [list MS1W pwm_switch {D X1 G WIN S VSS B VSS}] \
        [list MS1C pwm_cramp  {D VSS G R S VSS B VSS}] \
        [list MS1K pwm_keep   {D R G OUT S X1 B VSS}] \
        [list MDBN pwm_detn   {D OUT G R S VSS B VSS}] \
        [list MDBP pwm_drvp   {D OUT G R S VDD B VDD}]]
}

# The standing current into an lvt diode, copied from BIAS through a
# pfet mirror
proc hold_devices {hold gate} {
    return [list \
        [list MHN pwm_mirror {D PB G BIAS S VSS B VSS}] \
        [list MHD pwm_pdiode {D PB G PB S VDD B VDD}] \
        [list MHS $hold      [list D $gate G PB S VDD B VDD]] \
        [list MGD pwm_ndiode [list D $gate G $gate S VSS B VSS]] \
        [list MGC pwm_cgate  [list D VSS G $gate S VSS B VSS]]]
}

set cells {}

dict set cells pwm_bias [dict create \
    title "Bias mirror input of the PWM generator" \
    ports {VDD in VSS in BIAS out} \
    devices [list \
        {RREF pwm_rref   {P VDD M BIAS B VSS}} \
        {MDA  pwm_mirror {D BIAS G BIAS S VSS B VSS}} \
        {MDB  pwm_mirror {D BIAS G BIAS S VSS B VSS}} \
        {MCB  pwm_cbias  {D VSS G BIAS S VSS B VSS}}]]

dict set cells delay_fixed [dict create \
    title "Fixed delay line A of the PWM generator" \
    ports {VDD in VSS in IN in BIAS in OUT out} \
    devices [concat [line_devices pwm_stretch_a GA] [hold_devices pwm_hold_a GA]]]

dict set cells delay_vctrl [dict create \
    title "Vctrl delay line B of the PWM generator" \
    ports {VDD in VSS in IN in BIAS in VCTRL in OUT out} \
    devices [concat [line_devices pwm_stretch_b GV] [hold_devices pwm_hold_b GV] [list \
        {MVP pwm_vp {D GV G VCTRL S SP B VDD}} \
        {RP  pwm_rp {P VDD M SP B VSS}} \
        {MVN pwm_vn {D GV G VCTRL S SN B VSS}} \
        {RN  pwm_rn {P SN M VSS B VSS}}]]]

dict set cells pwm_nand [dict create \
    title "Output NAND of the PWM generator" \
    ports {VDD in VSS in A in B in Y out} \
    devices [list \
        {MNA pwm_nandn {D Y G A S M B VSS}} \
        {MNB pwm_nandn {D M G B S VSS B VSS}} \
        {MPA pwm_nandp {D Y G A S VDD B VDD}} \
        {MPB pwm_nandp {D Y G B S VDD B VDD}}]]

# ------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------

proc top_schematic {cells} {
    global version
    set lines [list $version]
    lappend lines "T {pwm.sch   PWM generator from two delay lines and a NAND} 130 -1065 0 0 0.6 0.6 {}"
    lappend lines "T {Written by scripts/pwm_schematics.tcl.} 130 -1020 0 0 0.3 0.3 {}"
    set index 1
    set y -960
    foreach {port direction} {VDD in VSS in CLK in VCTRL in PWM out} {
        set symbol [dict get {in ipin out opin} $direction]
        lappend lines "C {devices/$symbol.sym} 200 $y 0 0 {name=p$index lab=$port}"
        incr y 40
        incr index
    }
    set label 1
    set x 600
    foreach {name cell nets} {
        xbias pwm_bias    {VDD VDD VSS VSS BIAS BIAS}
        xa    delay_fixed {VDD VDD VSS VSS IN CLK BIAS BIAS OUT A}
        xb    delay_vctrl {VDD VDD VSS VSS IN CLK BIAS BIAS VCTRL VCTRL OUT B}
        xnand pwm_nand    {VDD VDD VSS VSS A A B B Y PWM}
    } {
        set y -700
        lappend lines "C {$cell.sym} $x $y 0 0 {name=$name}"
        set left {}
        set right {}
        foreach {port direction} [dict get $cells $cell ports] {
            if {$direction eq "out"} {
                lappend right $port
            } else {
                lappend left $port
            }
        }
        foreach group {left right} dx {-100 100} flip {0 1} {
            set offset 0
            foreach port [set $group] {
                lappend lines [format "C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" \
                    [expr {$x + $dx}] [expr {$y + $offset}] $flip $label [dict get $nets $port]]
                incr label
                incr offset 40
            }
        }
        incr x 400
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------

set folder [file join $root schem]
dict for {cell spec} $cells {
    write_file [file join $folder $cell.sch] \
        [schematic $cell [dict get $spec title] [dict get $spec ports] [dict get $spec devices]]
    write_file [file join $folder $cell.sym] [symbol $cell [dict get $spec title] [dict get $spec ports]]
}
write_file [file join $folder pwm.sch] [top_schematic $cells]
write_file [file join $folder pwm.sym] [symbol pwm "PWM generator" {VDD in VSS in CLK in VCTRL in PWM out}]
puts "pwm_schematics.tcl: wrote [expr {2 * [dict size $cells] + 2}] views under schem/"
