# ------------------------------------------------------------------------
# gmid.test   gm/ID tables against a second simulation
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) gmid]
set cases [file join $root tests cases gmid]
set script [file join $root sizing gmid.tcl]
source $script
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------
# Tables and the second simulation, run side by side
# ------------------------------------------------------------------------

# A table that make built is used when it is newer than its sources,
# otherwise the corner is built in the work folder.
proc fresh {file} {
    if {![file isfile $file]} {
        return 0
    }
    foreach source {sizing/gmid.tcl sizing/corners.tcl sizing/table.tcl
            signoff/buck.limits.toml} {
        if {[file mtime [file join $::root $source]] > [file mtime $file]} {
            return 0
        }
    }
    return 1
}

set tables {}
set jobs {}
foreach corner {tt ss_cold ss_hot} {
    set built [file join $root build sizing gmid $corner.tcl]
    if {[fresh $built]} {
        dict set tables $corner $built
        continue
    }
    set file [file join $work gmid $corner.tcl]
    dict set tables $corner $file
    dict set jobs $corner [open |[list [info nameofexecutable] $script $corner $file 2>@1]]
}

set second [file join $work second]
file mkdir $second
set kit [file join $env(PDK_ROOT) sky130A libs.tech ngspice]
file copy [file join $kit spinit] [file join $second .spiceinit]
set channel [open [file join $cases second.sp]]
set deck [string map [list @LIB@ [file join $kit sky130.lib.spice]] [read $channel]]
close $channel
set channel [open [file join $second second.sp] w]
puts -nonewline $channel $deck
close $channel
cd $second
dict set jobs second [open |[list ngspice -b second.sp 2>@1]]
cd $root

set outputs {}
dict for {name channel} $jobs {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        append text \n$message
    }
    dict set outputs $name $text
}
dict for {corner file} $tables {
    if {[dict exists $outputs $corner]} {
        puts "table $corner built in the work folder: [string trim [dict get $outputs $corner]]"
    } else {
        puts "table $corner from make"
    }
}

# Figures of the second simulation, printed as "name = value"
set figures {}
foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} \
        [dict get $outputs second]] {
    dict set figures $name $value
}

proc table {corner} {
    gmid::read [dict get $::tables $corner]
}

proc figure {name} {
    if {![dict exists $::figures $name]} {
        error "the second simulation printed no $name"
    }
    dict get $::figures $name
}

# ok, or both figures when they differ by more than the tolerance
proc near {label value reference tolerance {source second}} {
    set offset [expr {$value / $reference - 1}]
    set line [format "%-34s table %-12.5g %-6s %-12.5g %+6.1f %%" \
        $label $value $source $reference [expr {100 * $offset}]]
    puts $line
    if {abs($offset) > $tolerance} {
        return $line
    }
    return ok
}

# ------------------------------------------------------------------------
# Second simulation at tt
# ------------------------------------------------------------------------

test gmid-1.0 {the second simulation runs without an error} -body {
    set channel [open [file join $second ngspice.log] w]
    puts -nonewline $channel [dict get $outputs second]
    close $channel
    gmid::check_log [dict get $outputs second]
} -result {}

test gmid-1.1 {gm/ID of nfet_01v8_lvt/0.15 at 0.5 V, 0.6 V against a difference of ID} -body {
    near "gm_id nfet_01v8_lvt/0.15" \
        [gmid::lookup [table tt] nfet_01v8_lvt/0.15 gm_id 0.5 0.6] [figure gm_id] 0.03
} -result ok

test gmid-1.2 {cgg of pfet_01v8_lvt/0.35 at 1.2 V, VDS 0 against AC} -body {
    set table [table tt]
    list [near "cgg0_w pfet_01v8_lvt/0.35" \
              [gmid::lookup $table pfet_01v8_lvt/0.35 cgg0_w 1.2 0] [figure cgg0_w] 0.05] \
         [near "cgg_on_w pfet_01v8_lvt/0.35" \
              [gmid::scalar $table pfet_01v8_lvt/0.35 cgg_on_w] [figure cgg0_w] 0.05]
} -result {ok ok}

test gmid-1.3 {ron_w of nfet_01v8_lvt/0.15 against 20 fingers of 5 um} -body {
    near "ron_w nfet_01v8_lvt/0.15" \
        [gmid::scalar [table tt] nfet_01v8_lvt/0.15 ron_w] [figure ron_w] 0.03
} -result ok

test gmid-1.4 {idsat_w of nfet_01v8_lvt/0.15 against 20 fingers of 5 um} -body {
    near "idsat_w nfet_01v8_lvt/0.15" \
        [gmid::scalar [table tt] nfet_01v8_lvt/0.15 idsat_w] [figure idsat_w] 0.03
} -result ok

test gmid-1.5 {gds_w of nfet_01v8_lvt/0.15 at 0.5 V, 0.6 V against a difference of ID} -body {
    near "gds_w nfet_01v8_lvt/0.15" \
        [gmid::lookup [table tt] nfet_01v8_lvt/0.15 gds_w 0.5 0.6] [figure gds_w] 0.05
} -result ok

test gmid-1.6 {cgg_w of nfet_01v8_lvt/0.15 at 0.5 V, 0.6 V against AC} -body {
    near "cgg_w nfet_01v8_lvt/0.15" \
        [gmid::lookup [table tt] nfet_01v8_lvt/0.15 cgg_w 0.5 0.6] [figure cgg_w] 0.05
} -result ok

test gmid-1.7 {cdd_off_w of pfet_01v8/0.15 against AC at the drain} -body {
    near "cdd_off_w pfet_01v8/0.15" \
        [gmid::scalar [table tt] pfet_01v8/0.15 cdd_off_w] [figure cdd_off_w] 0.05
} -result ok

test gmid-1.11 {cgd_off_w of pfet_01v8/0.15 against the gate current of AC at the drain} -body {
    near "cgd_off_w pfet_01v8/0.15" \
        [gmid::scalar [table tt] pfet_01v8/0.15 cgd_off_w] [figure cgd_off_w] 0.05
} -result ok

test gmid-1.8 {qg_w of pfet_01v8_lvt/0.35 against the charge of a slow gate ramp} -body {
    near "qg_w pfet_01v8_lvt/0.35" \
        [gmid::scalar [table tt] pfet_01v8_lvt/0.35 qg_w] [figure qg_w] 0.05
} -result ok

test gmid-1.9 {vt of nfet_01v8_lvt/0.15 within 5 mV of a 1 mV sweep} -body {
    set vt [gmid::scalar [table tt] nfet_01v8_lvt/0.15 vt]
    puts [format "%-34s table %-12.5g second %-12.5g" "vt nfet_01v8_lvt/0.15" $vt [figure vt]]
    expr {abs($vt - [figure vt]) <= 0.005}
} -result 1

test gmid-1.10 {id_w of nfet_01v8_lvt/0.15 at 0.5 V, 0.6 V against an op point} -body {
    near "id_w nfet_01v8_lvt/0.15" \
        [gmid::lookup [table tt] nfet_01v8_lvt/0.15 id_w 0.5 0.6] [figure id_w] 0.03
} -result ok

# ------------------------------------------------------------------------
# Figures of the plan, within 15 %
# ------------------------------------------------------------------------

test gmid-2.1 {pfet_01v8_lvt/0.35 ron_w at ss_hot is near 9.5 kohm um} -body {
    near "ron_w pfet_01v8_lvt/0.35 ss_hot" \
        [gmid::scalar [table ss_hot] pfet_01v8_lvt/0.35 ron_w] 9.5e3 0.15 plan
} -result ok

test gmid-2.2 {pfet_01v8/0.15 ron_w at ss_cold is near 23.8 kohm um} -body {
    near "ron_w pfet_01v8/0.15 ss_cold" \
        [gmid::scalar [table ss_cold] pfet_01v8/0.15 ron_w] 23.8e3 0.15 plan
} -result ok

test gmid-2.3 {pfet_01v8_lvt/0.35 gate is near 2.8 fF/um at tt} -body {
    near "cgg_on_w pfet_01v8_lvt/0.35 tt" \
        [gmid::scalar [table tt] pfet_01v8_lvt/0.35 cgg_on_w] 2.8e-15 0.15 plan
} -result ok

test gmid-2.4 {pfet_01v8/0.15 idsat_w at ss_cold is near 10 uA/um} -body {
    near "idsat_w pfet_01v8/0.15 ss_cold" \
        [gmid::scalar [table ss_cold] pfet_01v8/0.15 idsat_w] 10e-6 0.15 plan
} -result ok

test gmid-2.5 {pfet_01v8_lvt/0.35 idsat_w at ss_cold is near 35 uA/um} -body {
    near "idsat_w pfet_01v8_lvt/0.35 ss_cold" \
        [gmid::scalar [table ss_cold] pfet_01v8_lvt/0.35 idsat_w] 35e-6 0.15 plan
} -result ok

test gmid-2.6 {pfet_01v8/0.15 cdd_off_w at tt is near 0.26 fF/um} -body {
    near "cdd_off_w pfet_01v8/0.15 tt" \
        [gmid::scalar [table tt] pfet_01v8/0.15 cdd_off_w] 0.26e-15 0.15 plan
} -result ok

test gmid-2.7 {pfet_01v8_lvt/0.35 cdd_off_w at tt is near 0.20 fF/um} -body {
    near "cdd_off_w pfet_01v8_lvt/0.35 tt" \
        [gmid::scalar [table tt] pfet_01v8_lvt/0.35 cdd_off_w] 0.20e-15 0.15 plan
} -result ok

# ------------------------------------------------------------------------
# Lookup in the real table
# ------------------------------------------------------------------------

test gmid-3.1 {halfway between two VGS points is the mean of the two} -body {
    set table [table tt]
    set row [lsearch -real [dict get $table devices nfet_01v8_lvt/0.15 vds] 0.6]
    set values [lindex [dict get $table devices nfet_01v8_lvt/0.15 id_w] $row]
    set mean [expr {([lindex $values 20] + [lindex $values 21]) / 2}]
    set value [gmid::lookup $table nfet_01v8_lvt/0.15 id_w 0.5125 0.6]
    expr {abs($value / $mean - 1) < 1e-9}
} -result 1

test gmid-3.2 {halfway between two VDS points is the mean of the two} -body {
    set table [table tt]
    set matrix [dict get $table devices pfet_01v8_lvt/0.35 gm_id]
    set mean [expr {([lindex $matrix 11 20] + [lindex $matrix 12 20]) / 2}]
    set value [gmid::lookup $table pfet_01v8_lvt/0.35 gm_id 0.5 0.625]
    expr {abs($value / $mean - 1) < 1e-9}
} -result 1

test gmid-3.3 {the log of a real run passes the log check} -body {
    set file [dict get $tables tt]
    set log [file join [file dirname [file dirname $file]] run gmid_tt ngspice.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    gmid::check_log $text
} -result {}

# ------------------------------------------------------------------------
# Synthetic table
# ------------------------------------------------------------------------

# ID / W is bilinear in VGS and VDS, so bilinear interpolation is exact.
proc synthetic_id {vgs vds} {
    expr {1e-6 * (1 + 2 * $vgs + 3 * $vds + 4 * $vgs * $vds)}
}

proc synthetic {} {
    set vgs [gmid::grid vgs_grid]
    set vds [gmid::grid vds_grid]
    set matrix {}
    foreach d $vds {
        set row {}
        foreach g $vgs {
            lappend row [synthetic_id $g $d]
        }
        lappend matrix $row
    }
    set line {}
    foreach g $vgs {
        lappend line [expr {1e-15 * (1 + $g)}]
    }
    set entries {}
    foreach {key model l finger_w} $gmid::devices {
        dict set entries $key [dict create model $model \
            type [expr {[string match *pfet* $model] ? "p" : "n"}] l $l finger_w $finger_w \
            vt 0.4 ron_w 1000 idsat_w 1e-4 qg_w 1e-15 cgg_on_w 2e-15 cdd_off_w 2e-16 cgd_off_w 1e-16 \
            vgs $vgs vds $vds cgg0_w $line \
            id_w $matrix gm_id $matrix gds_w $matrix cgg_w $matrix]
    }
    dict create corner tt process tt vdd 1.20 temp 27 devices $entries
}

proc write {name text} {
    set file [file join $::work tables $name.tcl]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

set synthetic [synthetic]
set synthetic_text [gmid::text $synthetic {{synthetic table}}]

test gmid-4.1 {a written table reads back} -body {
    set table [gmid::read [write good $synthetic_text]]
    list [gmid::scalar $table pfet_01v8/0.25 vt] [gmid::scalar $table nfet_03v3_nvt/0.5 type]
} -result {0.4 n}

test gmid-4.2 {a missing table file fails} -body {
    gmid::read [file join $work tables no_such_table.tcl]
} -returnCodes error -match glob -result {gmid: table * not found}

test gmid-4.3 {a truncated table file fails} -body {
    gmid::read [write truncated [string range $synthetic_text 0 [expr {[string length $synthetic_text] / 2}]]]
} -returnCodes error -match glob -result {gmid: table * is truncated or garbled}

test gmid-4.4 {a table without one device fails} -body {
    set table $synthetic
    dict unset table devices pfet_01v8/0.25
    gmid::read [write no_device [gmid::text $table]]
} -returnCodes error -match glob -result {gmid: table * has no device pfet_01v8/0.25}

test gmid-4.5 {a device without ron_w fails} -body {
    set table $synthetic
    dict unset table devices nfet_01v8_lvt/0.15 ron_w
    gmid::read [write no_ron [gmid::text $table]]
} -returnCodes error -match glob -result {gmid: table *: device nfet_01v8_lvt/0.15 has no 'ron_w'}

test gmid-4.6 {a matrix row one value short fails} -body {
    set table $synthetic
    set matrix [dict get $table devices pfet_01v8_lvt/0.5 gds_w]
    lset matrix 3 [lrange [lindex $matrix 3] 0 end-1]
    dict set table devices pfet_01v8_lvt/0.5 gds_w $matrix
    gmid::read [write short_row [gmid::text $table]]
} -returnCodes error -match glob -result {*device pfet_01v8_lvt/0.5: gds_w row holds 72 values, not 73}

test gmid-4.7 {a file without the header of gmid.tcl fails} -body {
    gmid::read [write headless [string range $synthetic_text [string first \n $synthetic_text] end]]
} -returnCodes error -match glob -result {gmid: * does not start with the header of sizing/gmid.tcl}

test gmid-4.8 {a table missing its corner key fails} -body {
    set table $synthetic
    dict unset table vdd
    gmid::check $table
} -returnCodes error -result {table has no key 'vdd'}

# ------------------------------------------------------------------------
# Lookup edges
# ------------------------------------------------------------------------

test gmid-5.1 {lookup inside a cell is exact for a bilinear ID} -body {
    set value [gmid::lookup $synthetic nfet_01v8_lvt/0.15 id_w 0.6125 0.725]
    expr {abs($value / [synthetic_id 0.6125 0.725] - 1) < 1e-12}
} -result 1

test gmid-5.2 {every corner of the grid passes} -body {
    set values {}
    foreach {vgs vds} {0 0.05 1.8 0.05 0 1.8 1.8 1.8} {
        lappend values [expr {abs([gmid::lookup $synthetic nfet_01v8_lvt/0.15 id_w $vgs $vds]
            / [synthetic_id $vgs $vds] - 1) < 1e-12}]
    }
    return $values
} -result {1 1 1 1}

test gmid-5.3 {VGS just above 1.8 V fails} -body {
    gmid::lookup $synthetic nfet_01v8_lvt/0.15 id_w 1.801 0.6
} -returnCodes error -result {gmid: VGS 1.801 is outside the grid 0 to 1.8 V}

test gmid-5.4 {VGS just below 0 V fails} -body {
    gmid::lookup $synthetic nfet_01v8_lvt/0.15 id_w -0.001 0.6
} -returnCodes error -result {gmid: VGS -0.001 is outside the grid 0 to 1.8 V}

test gmid-5.5 {VDS just above 1.8 V fails} -body {
    gmid::lookup $synthetic nfet_01v8_lvt/0.15 id_w 0.6 1.801
} -returnCodes error -result {gmid: VDS 1.801 is outside the grid 0.05 to 1.8 V}

test gmid-5.6 {VDS just below 50 mV fails} -body {
    gmid::lookup $synthetic nfet_01v8_lvt/0.15 id_w 0.6 0.049
} -returnCodes error -result {gmid: VDS 0.049 is outside the grid 0.05 to 1.8 V}

test gmid-5.7 {an unknown device fails} -body {
    gmid::lookup $synthetic nfet_01v8/0.15 id_w 0.6 0.6
} -returnCodes error -result {gmid: unknown device 'nfet_01v8/0.15'}

test gmid-5.8 {an unknown quantity fails} -body {
    gmid::lookup $synthetic nfet_01v8_lvt/0.15 gm_w 0.6 0.6
} -returnCodes error -match glob -result {gmid: unknown quantity 'gm_w'*}

test gmid-5.9 {cgg0_w interpolates along VGS at VDS 0 and fails elsewhere} -body {
    list [format %.4g [gmid::lookup $synthetic pfet_01v8/0.15 cgg0_w 0.6125 0]] \
        [catch {gmid::lookup $synthetic pfet_01v8/0.15 cgg0_w 0.6125 0.05}]
} -result {1.613e-15 1}

test gmid-5.10 {scalar returns a key and fails on a matrix or unknown key} -body {
    list [gmid::scalar $synthetic pfet_01v8/0.35 cdd_off_w] \
        [catch {gmid::scalar $synthetic pfet_01v8/0.35 id_w}] \
        [catch {gmid::scalar $synthetic pfet_01v8/0.35 vth}]
} -result {2e-16 1 1}

# ------------------------------------------------------------------------
# Output parser
# ------------------------------------------------------------------------

set header " v-sweep         v(g)            v(d)"
set good "$header\n 0.00000000e+00  0.00000000e+00  5.00000000e-02\n 2.50000000e-02  2.50000000e-02  5.00000000e-02\n"

test gmid-6.1 {wrdata text parses into columns} -body {
    gmid::section $good {v(g) v(d)} 2
} -result {v-sweep {0.00000000e+00 2.50000000e-02} v(g) {0.00000000e+00 2.50000000e-02} v(d) {5.00000000e-02 5.00000000e-02}}

test gmid-6.2 {an unparsed line in the output fails} -body {
    gmid::parse "$header\n 0.0e+00  0.0e+00  5.0e-02\nWarning: singular matrix\n"
} -returnCodes error -result {gmid: unparsed output line 3: 'Warning: singular matrix'}

test gmid-6.3 {a value that is not a number fails} -body {
    gmid::parse "$header\n 0.0e+00  nan  5.0e-02\n"
} -returnCodes error -result {gmid: unparsed output line 2: '0.0e+00  nan  5.0e-02'}

test gmid-6.4 {a missing vector fails} -body {
    gmid::section $good {v(g) @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]} 2 grid.txt
} -returnCodes error -result {gmid: vector @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm] missing from grid.txt}

test gmid-6.5 {a sweep one row short fails} -body {
    gmid::section $good {v(g) v(d)} 3 zero.txt
} -returnCodes error -result {gmid: zero.txt holds 2 rows, not 3}

test gmid-6.6 {an output without rows fails} -body {
    gmid::parse $header
} -returnCodes error -result {gmid: output holds no data rows}

test gmid-6.7 {an error line in the ngspice log fails} -body {
    gmid::check_log "Circuit: * probe\n\nError on line 844 or its substitute:\ncould not find a valid modelname\n"
} -returnCodes error -result {gmid: ngspice log line 3: Error on line 844 or its substitute:}

# ------------------------------------------------------------------------
# Threshold and gate charge reduction
# ------------------------------------------------------------------------

# ID rises a decade every 100 mV from 1 nA at 0 V, so it reaches
# 3.333 uA at 0.1 log10(3333.3) = 0.35229 V.
set sweep [gmid::sweep -0.5 1.3 0.005]
set decades {}
foreach v $sweep {
    lappend decades [expr {1e-9 * pow(10, $v / 0.1)}]
}

test gmid-9.1 {threshold of an exponential ID} -body {
    format %.5f [gmid::threshold $sweep $decades [expr {100e-9 * 5 / 0.15}] probe]
} -result 0.35229

test gmid-9.2 {a device above the target at the start of the sweep fails} -body {
    gmid::threshold $sweep $decades 1e-15 probe
} -returnCodes error -result {gmid: probe already carries 1e-14 A at the start of the threshold sweep}

test gmid-9.3 {a device that never reaches the target fails} -body {
    gmid::threshold $sweep $decades 1e6 probe
} -returnCodes error -result {gmid: probe never reaches 1e+06 A in the threshold sweep}

test gmid-9.4 {gate charge stops at VDD between two sweep points} -body {
    set grid [gmid::sweep 0 1.3 0.025]
    list [format %.6f [gmid::integral $grid [lrepeat [llength $grid] 2.0] 1.14]] \
        [format %.6f [gmid::integral $grid $grid 1.14]]
} -result {2.280000 0.649800}

# ------------------------------------------------------------------------
# Limits files
# ------------------------------------------------------------------------

test gmid-7.1 {the corners of the specification table} -body {
    corners::load [file join $root signoff buck.limits.toml]
} -result {tt {process tt vdd 1.20 temp 27} ss_cold {process ss vdd 1.14 temp -40 res high cap high} ss_hot {process ss vdd 1.14 temp 125 res high cap high} ff_cold {process ff vdd 1.26 temp -40 res low cap low} ff_hot {process ff vdd 1.26 temp 125 res low cap low}}

test gmid-7.2 {corner names on the command line} -body {
    exec [info nameofexecutable] [file join $root sizing corners.tcl] names \
        [file join $root signoff buck.limits.toml]
} -result {tt ss_cold ss_hot ff_cold ff_hot}

test gmid-7.3 {a corner without a temperature fails} -body {
    corners::load [file join $cases no_temp.toml]
} -returnCodes error -match glob -result {corners: *no_temp.toml corner at line 5 has no temp}

test gmid-7.4 {an unknown corner key fails} -body {
    corners::load [file join $cases unknown_key.toml]
} -returnCodes error -match glob -result {corners: *unknown_key.toml line 10: unknown corner key 'vmax'}

test gmid-7.5 {two corners of one name fail} -body {
    corners::load [file join $cases twice.toml]
} -returnCodes error -match glob -result {corners: *twice.toml corner at line 11: corner tt given twice}

# ------------------------------------------------------------------------
# Failures of a gmid.tcl run
# ------------------------------------------------------------------------

# Runs gmid.tcl with changed environment variables over a stale table, and
# returns its exit status, whether a table is left, and the first line.
proc run {corner {limits {}} {settings {}}} {
    set file [file join $::work fail tables $corner.tcl]
    file mkdir [file dirname $file]
    close [open $file w]
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set command [list [info nameofexecutable] $::script $corner $file]
    if {$limits ne ""} {
        lappend command [file join $::cases $limits]
    }
    set status [catch {exec {*}$command 2>@1} output]
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [file exists $file] [lindex [split [string trim $output] \n] 0]
}

set nokit [file join $work nokit]
file mkdir $nokit [file join $work empty] [file join $work fake]
file copy -force [file join $cases fake_ngspice.sh] [file join $work fake ngspice]
file attributes [file join $work fake ngspice] -permissions 0755
set fake_path [file join $work fake]:$env(PATH)

test gmid-8.1 {an unknown corner fails} -body {
    run nosuch
} -match glob -result {1 0 {gmid: unknown corner 'nosuch' (corners of *: tt ss_cold ss_hot ff_cold ff_hot)}}

test gmid-8.2 {a garbled corner line fails} -body {
    run tt garbled.toml
} -match glob -result {1 0 {corners: *garbled.toml line 10: 'vdd     1.20' is not key = value}}

test gmid-8.3 {a limits file without a corner fails} -body {
    run tt no_corner.toml
} -match glob -result {1 0 {corners: *no_corner.toml has no \[\[corner\]\] table}}

test gmid-8.4 {a PDK_ROOT without sky130A fails} -body {
    run tt {} [list PDK_ROOT $nokit]
} -match glob -result {1 0 {gmid: no kit folder sky130A in PDK_ROOT */nokit}}

test gmid-8.5 {ngspice missing from PATH fails} -body {
    run tt {} [list PATH [file join $work empty]]
} -result {1 0 {gmid: ngspice is not on PATH}}

test gmid-8.6 {ngspice ending with an error status fails} -body {
    run tt {} [list PATH $fake_path FAKE_NGSPICE exit]
} -match glob -result {1 0 {gmid: ngspice failed at corner tt (child process exited abnormally), see *ngspice.log:}}

test gmid-8.7 {an error in the ngspice log fails despite status 0} -body {
    run tt {} [list PATH $fake_path FAKE_NGSPICE log]
} -result {1 0 {gmid: ngspice log line 2: Error: no such vector @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]}}

cleanupTests
