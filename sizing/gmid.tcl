# ------------------------------------------------------------------------
# gmid.tcl   DC sweeps of the kit devices into gm/ID tables
# ------------------------------------------------------------------------

namespace eval gmid {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Threshold current per square (A)
    variable target 100e-9

    # Fine sweeps along vgs (V): step, end, start of the threshold sweep
    variable fine_step 0.005
    variable fine_end  1.8
    variable vt_start  -0.5
}
source [file join $gmid::root sizing corners.tcl]
source [file join $gmid::root sizing table.tcl]

# Saved vector of one operating-point parameter of device index
proc gmid::probe {index param} {
    variable devices
    set model [lindex $devices [expr {4 * ($index - 1) + 1}]]
    return "@m.x$index.m$model\[$param\]"
}

# Sweep values from first to last
proc gmid::sweep {first last step} {
    set count [expr {round(($last - $first) / $step) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$first + $i * $step}]
    }
    return $values
}

# Arguments of a dc sweep over one of the table grids
proc gmid::span {name} {
    variable $name
    lassign [set $name] first step count
    list $first [::format %g [expr {$first + ($count - 1) * $step}]] $step
}

proc gmid::probes {params} {
    variable devices
    set names {}
    for {set index 1} {$index <= [llength $devices] / 4} {incr index} {
        foreach param $params {
            lappend names [probe $index $param]
        }
    }
    return $names
}

# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

# The BSIM4 [cgg] and [cdd] of ngspice are intrinsic only. The overlap and
# fringe terms ([cgso], [cgdo], [cgbo]) and the drain junction ([capbd])
# are saved as well and added, so that the sums match an AC run.
proc gmid::deck {name corner lib} {
    variable devices
    variable fine_step
    variable fine_end
    variable vt_start
    dict with corner {}
    set half [expr {$vdd / 2.0}]

    set lines [list \
        "* gm/ID sweeps of the sizing study, corner $name" \
        ".lib \"$lib\" $process" \
        ".temp $temp" \
        "" \
        "* Shared gate and drain, negated for the pfets" \
        "vg g 0 0" \
        "vd d 0 0" \
        "eg gp 0 g 0 -1" \
        "ed dp 0 d 0 -1" \
        "" \
        "* One finger of each device, source and bulk on ground"]
    set index 0
    foreach {key model l finger_w} $devices {
        incr index
        if {[string match *pfet* $model]} {
            set nodes "dp gp 0 0"
        } else {
            set nodes "d g 0 0"
        }
        lappend lines "x$index $nodes $model l=$l w=$finger_w nf=1"
    }

    set grid  [list v(g) v(d) {*}[probes {id gm gds cgg cgso cgdo cgbo}]]
    set zero  [list v(g) v(d) {*}[probes {cgg cgso cgdo cgbo}]]
    set drive [list v(g) v(d) {*}[probes id]]
    set off   [list v(g) v(d) {*}[probes {cdd capbd cgdo}]]
    set saved [lsort -unique [concat $grid $zero $off]]

    lappend lines "" ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save $saved" \
        "" \
        "* Grid, vg inner and vd outer" \
        "dc vg [span vgs_grid] vd [span vds_grid]" \
        "wrdata grid.txt $grid" \
        "" \
        "* Gate at VDS = 0" \
        "alter vd dc=0" \
        "dc vg 0 $fine_end $fine_step" \
        "wrdata zero.txt $zero" \
        "" \
        "* Threshold and saturation at VDS = VDD" \
        "alter vd dc=$vdd" \
        "dc vg $vt_start $fine_end $fine_step" \
        "wrdata vdd.txt $drive" \
        "" \
        "* On-resistance" \
        "alter vg dc=$vdd" \
        "dc vd 0.05 0.05 0.05" \
        "wrdata ron.txt $drive" \
        "" \
        "* Drain with the gate off" \
        "alter vg dc=0" \
        "dc vd $half $half 0.05" \
        "wrdata off.txt $off" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------

# An ngspice run can end with status 0 after an error in the control block,
# so its log is searched as well.
proc gmid::check_log {text} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\merror\M|could not|interrupted|abort|fatal|failed|no such|singular|not found} $line]} {
            error "gmid: ngspice log line $number: [string trim $line]"
        }
    }
}

# Text of wrdata with a header line, as a dict column -> values
proc gmid::parse {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines [list $number $line]
        }
    }
    if {[llength $lines] < 2} {
        error "gmid: output holds no data rows"
    }
    lassign [lindex $lines 0] number header
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] == 0 || [number [lindex $names 0]]} {
        error "gmid: output line $number is not a header of vector names"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "gmid: output line $number names a vector twice"
    }
    set columns [lrepeat [llength $names] {}]
    foreach item [lrange $lines 1 end] {
        lassign $item number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "gmid: unparsed output line $number: '[string trim $line]'"
        }
        set column 0
        foreach field $fields {
            if {![number $field]} {
                error "gmid: unparsed output line $number: '[string trim $line]'"
            }
            lset columns $column end+1 $field
            incr column
        }
    }
    set result {}
    foreach name $names values $columns {
        dict set result $name $values
    }
    return $result
}

# Columns of one output file, with the vectors and row count it must hold
proc gmid::section {text names rows {label output}} {
    if {[catch {parse $text} data]} {
        error "$data (in $label)"
    }
    foreach name $names {
        if {![dict exists $data $name]} {
            error "gmid: vector $name missing from $label"
        }
        set count [llength [dict get $data $name]]
        if {$count != $rows} {
            error "gmid: $label holds $count rows, not $rows"
        }
    }
    return $data
}

proc gmid::load {folder file names rows} {
    set path [file join $folder $file]
    if {![file isfile $path]} {
        error "gmid: ngspice wrote no $file"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    section $text $names $rows $file
}

# Every row of a sweep must sit at the bias it was asked for
proc gmid::bias {data label vg vd} {
    set row 0
    foreach actual_g [dict get $data v(g)] actual_d [dict get $data v(d)] \
            wanted_g $vg wanted_d $vd {
        if {abs($actual_g - $wanted_g) > 1e-6 || abs($actual_d - $wanted_d) > 1e-6} {
            error "gmid: $label row $row is at vg $actual_g, vd $actual_d\
                instead of $wanted_g, $wanted_d"
        }
        incr row
    }
}

# ------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------

proc gmid::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] - 1e-9 || $x > [lindex $xs end] + 1e-9} {
        error "gmid: $x is outside the sweep"
    }
    for {set i 0} {$i < $last - 1 && $x > [lindex $xs [expr {$i + 1}]]} {incr i} {}
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Trapezoid integral of ys over xs from the first x to limit
proc gmid::integral {xs ys limit} {
    set sum 0.0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set y0 [lindex $ys [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $i]
        if {$x0 >= $limit - 1e-12} break
        if {$x1 > $limit} {
            set y1 [expr {$y0 + ($y1 - $y0) * ($limit - $x0) / ($x1 - $x0)}]
            set x1 $limit
        }
        set sum [expr {$sum + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
    }
    return $sum
}

# |VGS| where |ID| first rises through the target, interpolated in log ID
proc gmid::threshold {vgs ids target key} {
    set previous {}
    foreach v $vgs id $ids {
        set id [expr {abs($id)}]
        if {$id >= $target} {
            if {$previous eq ""} {
                error "gmid: $key already carries [::format %.3g $id] A at the start of the\
                    threshold sweep"
            }
            lassign $previous v0 id0
            if {$id0 <= 0} {
                return $v
            }
            set fraction [expr {log($target / $id0) / log($id / $id0)}]
            return [expr {$v0 + $fraction * ($v - $v0)}]
        }
        set previous [list $v $id]
    }
    error "gmid: $key never reaches [::format %.3g $target] A in the threshold sweep"
}

proc gmid::value {x} {
    ::format %.6g $x
}

# Table dict of one corner from the run folder's output files
proc gmid::reduce {folder name corner} {
    variable devices
    variable target
    variable fine_step
    variable fine_end
    variable vt_start
    dict with corner {}

    # Sections and their bias
    set vgs [grid vgs_grid]
    set vds [grid vds_grid]
    set grid_vg {}
    set grid_vd {}
    foreach d $vds {
        foreach g $vgs {
            lappend grid_vg $g
            lappend grid_vd $d
        }
    }
    set fine_zero [sweep 0 $fine_end $fine_step]
    set fine_vdd [sweep $vt_start $fine_end $fine_step]
    set rows [llength $grid_vg]
    set grid_data [load $folder grid.txt \
        [list v(g) v(d) {*}[probes {id gm gds cgg cgso cgdo cgbo}]] $rows]
    bias $grid_data grid.txt $grid_vg $grid_vd
    set zero_data [load $folder zero.txt \
        [list v(g) v(d) {*}[probes {cgg cgso cgdo cgbo}]] [llength $fine_zero]]
    bias $zero_data zero.txt $fine_zero [lrepeat [llength $fine_zero] 0]
    set vdd_data [load $folder vdd.txt [list v(g) v(d) {*}[probes id]] [llength $fine_vdd]]
    bias $vdd_data vdd.txt $fine_vdd [lrepeat [llength $fine_vdd] $vdd]
    set ron_data [load $folder ron.txt [list v(g) v(d) {*}[probes id]] 1]
    bias $ron_data ron.txt [list $vdd] [list 0.05]
    set off_data [load $folder off.txt [list v(g) v(d) {*}[probes {cdd capbd cgdo}]] 1]
    bias $off_data off.txt [list 0] [list [expr {$vdd / 2.0}]]

    # Devices
    set entries {}
    set index 0
    foreach {key model l finger_w} $devices {
        incr index
        set type [expr {[string match *pfet* $model] ? "p" : "n"}]
        foreach param {id gm gds cgg cgso cgdo cgbo} {
            set $param [dict get $grid_data [probe $index $param]]
        }

        # Matrices
        set id_w {}
        set gm_id {}
        set gds_w {}
        set cgg_w {}
        set columns [llength $vgs]
        for {set row 0} {$row < [llength $vds]} {incr row} {
            set row_id {}
            set row_gm {}
            set row_gds {}
            set row_cgg {}
            for {set column 0} {$column < $columns} {incr column} {
                set k [expr {$row * $columns + $column}]
                set current [expr {abs([lindex $id $k])}]
                if {$current == 0} {
                    error "gmid: $key carries no current at point $k of the grid"
                }
                lappend row_id [value [expr {$current / $finger_w}]]
                lappend row_gm [value [expr {abs([lindex $gm $k]) / $current}]]
                lappend row_gds [value [expr {abs([lindex $gds $k]) / $finger_w}]]
                set total [expr {abs([lindex $cgg $k]) + [lindex $cgso $k]
                    + [lindex $cgdo $k] + [lindex $cgbo $k]}]
                lappend row_cgg [value [expr {$total / $finger_w}]]
            }
            lappend id_w $row_id
            lappend gm_id $row_gm
            lappend gds_w $row_gds
            lappend cgg_w $row_cgg
        }

        # Gate at VDS = 0
        set cgg0 {}
        foreach c [dict get $zero_data [probe $index cgg]] \
                s [dict get $zero_data [probe $index cgso]] \
                d [dict get $zero_data [probe $index cgdo]] \
                b [dict get $zero_data [probe $index cgbo]] {
            lappend cgg0 [expr {(abs($c) + $s + $d + $b) / $finger_w}]
        }
        set cgg0_w {}
        foreach v $vgs {
            lappend cgg0_w [value [interpolate $fine_zero $cgg0 $v]]
        }
        set qg_w [integral $fine_zero $cgg0 $vdd]
        set cgg_on_w [interpolate $fine_zero $cgg0 $vdd]

        # Threshold, saturation current and on-resistance
        set ids [dict get $vdd_data [probe $index id]]
        set vt [threshold $fine_vdd $ids [expr {$target * $finger_w / $l}] $key]
        set idsat_w [expr {abs([interpolate $fine_vdd $ids $vdd]) / $finger_w}]
        set on [expr {abs([dict get $ron_data [probe $index id]])}]
        if {$on == 0} {
            error "gmid: $key carries no current at the on-resistance point"
        }
        set ron_w [expr {0.05 / $on * $finger_w}]

        # Drain with the gate off
        set cdd_off_w [expr {(abs([dict get $off_data [probe $index cdd]])
            + [dict get $off_data [probe $index capbd]]
            + [dict get $off_data [probe $index cgdo]]) / $finger_w}]
        set cgd_off_w [expr {[dict get $off_data [probe $index cgdo]] / $finger_w}]

        set vgs_list {}
        foreach v $vgs {
            lappend vgs_list [value $v]
        }
        set vds_list {}
        foreach v $vds {
            lappend vds_list [value $v]
        }
        dict set entries $key [dict create \
            model $model type $type l $l finger_w $finger_w \
            vt [value $vt] ron_w [value $ron_w] idsat_w [value $idsat_w] \
            qg_w [value $qg_w] cgg_on_w [value $cgg_on_w] cdd_off_w [value $cdd_off_w] \
            cgd_off_w [value $cgd_off_w] \
            vgs $vgs_list vds $vds_list cgg0_w $cgg0_w \
            id_w $id_w gm_id $gm_id gds_w $gds_w cgg_w $cgg_w]
    }
    dict create corner $name process $process vdd $vdd temp $temp devices $entries
}

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------

proc gmid::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "gmid: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A]
    if {![file isdirectory $kit]} {
        error "gmid: no kit folder sky130A in PDK_ROOT $::env(PDK_ROOT)"
    }
    set ngspice [file join $kit libs.tech ngspice]
    foreach file {spinit sky130.lib.spice} {
        if {![file isfile [file join $ngspice $file]]} {
            error "gmid: the kit has no [file join libs.tech ngspice $file]"
        }
    }
    return $ngspice
}

proc gmid::run {name outfile {limits {}}} {
    variable root
    if {$limits eq ""} {
        set limits [file join $root signoff buck.limits.toml]
    }
    set outfile [file normalize $outfile]
    file delete $outfile

    # Tools, kit and corner
    if {[auto_execok ngspice] eq ""} {
        error "gmid: ngspice is not on PATH"
    }
    set ngspice [kit]
    set corners [corners::load $limits]
    if {![dict exists $corners $name]} {
        error "gmid: unknown corner '$name' (corners of $limits: [dict keys $corners])"
    }
    set corner [dict get $corners $name]

    # Run folder, a sibling run/ of the table folder
    set folder [file join [file dirname [file dirname $outfile]] run gmid_$name]
    file delete -force $folder
    file mkdir $folder [file dirname $outfile]
    file copy [file join $ngspice spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder gmid.sp] w]
    puts -nonewline $channel [deck $name $corner [file join $ngspice sky130.lib.spice]]
    close $channel

    # Simulation
    set log [file join $folder ngspice.log]
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b gmid.sp > ngspice.log 2>@1} message]
    cd $start
    set channel [open $log]
    set text [::read $channel]
    close $channel
    if {$status} {
        set tail [join [lrange [split [string trim $text] \n] end-5 end] \n]
        error "gmid: ngspice failed at corner $name ($message), see $log:\n$tail"
    }
    check_log $text

    # Table, checked on its way in
    set table [reduce $folder $name $corner]
    set comments [list \
        "Corner $name: sky130A [dict get $corner process] models,\
            [dict get $corner vdd] V, [dict get $corner temp] C." \
        "Per um of width: id_w A, gds_w S, cgg_w cgg0_w cdd_off_w cgd_off_w cgg_on_w F, qg_w C, ron_w ohm um." \
        "gm_id 1/V, vt V (below 0 when on at VGS = 0), vgs and vds in V, matrix rows along vds."]
    set temporary $outfile.[pid].tmp
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel [text $table $comments]
        close $channel
        gmid::read $temporary
    } message]} {
        file delete $temporary
        error $message
    }
    file rename -force $temporary $outfile
    return $outfile
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2 || $argc > 3} {
        puts stderr "usage: tclsh sizing/gmid.tcl CORNER OUTFILE \[LIMITS\]"
        exit 2
    }
    if {[catch {gmid::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "gmid: wrote [lindex $argv 1]"
}
