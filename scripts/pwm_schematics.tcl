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
    cap {c0 0 -30 right c1 0 30 right}
}
set pmos_pins {S 20 -30 right G -20 0 left D 20 30 right B 20 0 right}

proc kind {device} {
    if {[string match res_* $device]} {
        return res
    }
    if {[string match cap_* $device]} {
        return cap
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

proc cap_record {name key device x y} {
    set text "C {sky130_fd_pr/$device.sym} $x $y 0 0 \{name=$name\n"
    append text "W=\"tcleval(\[size $key w\])\"\nL=\"tcleval(\[size $key l\])\"\n"
    append text "model=$device\nspiceprefix=X\nMF=1\n\}"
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
        } elseif {[kind $device] eq "cap"} {
            lappend lines [cap_record $name $key $device $x $y]
            set layout [dict get $pins cap]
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

proc inverter {name in out n p} {
    return [list \
        [list ${name}N $n [list D $out G $in S VSS B VSS]] \
        [list ${name}P $p [list D $out G $in S VDD B VDD]]]
}

set cells {}

# Bias loop. The pump pulls VB down while line A is high and pushes it
# up, three times as hard, while A is low, so A settles high for three
# quarters of the period. Every ramp of the generator runs from a pfet on
# VB, so each is locked to the period with all of line A's gate delays
# inside the loop.
dict set cells pwm_bias [dict create \
    title "Bias loop of the PWM generator" \
    ports {VDD in VSS in CLK in A in CK out VB out} \
    devices [concat \
        [inverter I1 CLK CKB pwm_clkn pwm_clkp] \
        [inverter I2 CKB CK pwm_ckn pwm_ckp] \
        [list \
            {MUS pwm_upswitch {D VB G A S UPN B VDD}} \
            {MUP pwm_upsource {D UPN G PBP S VDD B VDD}} \
            {MDS pwm_dnswitch {D VB G A S DNN B VSS}} \
            {MDN pwm_dnsource {D DNN G NBP S VSS B VSS}} \
            {RPB pwm_rpump    {P VDD M NBP B VSS}} \
            {MNB pwm_ndiode   {D NBP G NBP S VSS B VSS}} \
            {MNM pwm_ndiode   {D PBP G NBP S VSS B VSS}} \
            {MPB pwm_pdiode   {D PBP G PBP S VDD B VDD}} \
            {CVB pwm_vbcap    {c0 VB c1 VDD}} \
            {CNB pwm_biascap  {c0 NBP c1 VSS}} \
            {CPB pwm_biascap  {c0 PBP c1 VDD}}]]]

# Stretch. S rises as the clock rises and falls once the ramp on VB,
# started by the clock's fall, has crossed.
dict set cells pwm_stretch [dict create \
    title "Stretch of the PWM generator" \
    ports {VDD in VSS in CK in VB in S out} \
    devices [concat \
        [list \
            {MXR pwm_sreset  {D X G CK S VSS B VSS}} \
            {MXS pwm_ssource {D X G VB S VDD B VDD}} \
            {CX  pwm_scap    {c0 X c1 VSS}}] \
        [inverter I1 X S pwm_sdetn pwm_sdetp]]]

# Line A: plain gates on S, with a loaded node that slows both edges
# alike. WB, S inverted, also resets line B, so that both lines fall from
# one edge. WB's pull-up pairs both pfet types, each the faster at one
# end of the temperature range, because S's low pulse is narrow.
dict set cells delay_fixed [dict create \
    title "Fixed delay line A of the PWM generator" \
    ports {VDD in VSS in IN in OUT out WB out} \
    devices [concat \
        [inverter I1 IN WB pwm_wbn pwm_wbp] \
        [list {M1P pwm_wbq {D WB G IN S VDD B VDD}}] \
        [inverter I2 WB YA pwm_ynode pwm_ypull] \
        [list {CY pwm_acap {c0 YA c1 VSS}}] \
        [inverter I3 YA YAB pwm_detn pwm_detp] \
        [inverter I4 YAB OUT pwm_aoutn pwm_bufp]]]

# Line B: a ramp on VB, held at ground while S is low and started by S's
# rise. The injection capacitor's far end is held at Vctrl during the
# reset and lifted to VDD once the window opens, so B's rise moves
# linearly with Vctrl. WD rises fast and falls slowly, so the lift comes
# only once the reset has let go. The output's pull-down is weak, so that
# B falls after A.
dict set cells delay_vctrl [dict create \
    title "Vctrl delay line B of the PWM generator" \
    ports {VDD in VSS in IN in WB in VB in VCTRL in OUT out} \
    devices [concat \
        [inverter I2 IN WD pwm_liftn pwm_liftp] \
        [inverter I3 WD WDB pwm_tgdn pwm_bufp] \
        [list \
            {MYR pwm_bnode   {D YB G WB S VSS B VSS}} \
            {MYS pwm_bsource {D YB G VB S VDD B VDD}} \
            {CY  pwm_bcap    {c0 YB c1 VSS}} \
            {CI  pwm_icap    {c0 YB c1 DD}} \
            {MTN pwm_tgn     {D DD G WD S VCTRL B VSS}} \
            {MTP pwm_tgp     {D DD G WDB S VCTRL B VDD}} \
            {MLP pwm_lift    {D DD G WD S VDD B VDD}} \
            {MHN pwm_holdn   {D VSS G VCTRL S VSS B VSS}} \
            {MHP pwm_holdp   {D VDD G VCTRL S VDD B VDD}}] \
        [inverter I4 YB YBB pwm_detn pwm_detp] \
        [inverter I5 YBB OUT pwm_bfall pwm_bufp]]]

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
    lappend lines "T {pwm.sch   PWM generator on a locked bias} 130 -1065 0 0 0.6 0.6 {}"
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
        xbias    pwm_bias    {VDD VDD VSS VSS CLK CLK A A CK CK VB VB}
        xstretch pwm_stretch {VDD VDD VSS VSS CK CK VB VB S S}
        xa       delay_fixed {VDD VDD VSS VSS IN S OUT A WB WB}
        xb       delay_vctrl {VDD VDD VSS VSS IN S WB WB VB VB VCTRL VCTRL OUT B}
        xnand    pwm_nand    {VDD VDD VSS VSS A A B B Y PWM}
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
