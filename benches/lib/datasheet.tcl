# ------------------------------------------------------------------------
# datasheet.tcl   Cell tables from the characterisation runs
# ------------------------------------------------------------------------

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Gate oxide from toxe of the kit's models (4.148 nm, 4.23 nm), and
    # the overlap capacitance of each side (cgso, cgdo) in fF/um
    variable oxide {
        nfet_01v8_lvt  {cox 8.325  overlap 0.259}
        pfet_01v8      {cox 8.163  overlap 0.055}
    }
}
source [file join $datasheet::root sizing table.tcl]
source [file join $datasheet::root sizing corners.tcl]
set datasheet::corners [dict keys [corners::load [file join $datasheet::root signoff buck.limits.toml]]]

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

# Lines "BENCH WHERE: name=value, ..." of signoff sim, as a dictionary
# WHERE -> name -> value. Any other line that names the bench is an error,
# so that a failed run never reads as a short table.
proc datasheet::read_sim {file bench} {
    variable number
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {![string match "$bench *" $line]} continue
        if {![regexp "^$bench (\[^:\]+): (.*)\$" $line -> where rest]} {
            error "$file: '$line' is not a line of figures"
        }
        foreach pair [split $rest ,] {
            if {![regexp "^\\s*(\\w+)=($number)\\s*\$" $pair -> name value]} {
                error "$file: $bench $where: '[string trim $pair]' is not a figure"
            }
            dict set result $where $name $value
        }
    }
    if {[dict size $result] == 0} {
        error "$file: no figures of bench $bench"
    }
    return $result
}

proc datasheet::figure {runs where name} {
    if {![dict exists $runs $where $name]} {
        error "no $name at $where"
    }
    return [dict get $runs $where $name]
}

# ------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------

proc datasheet::device_size {sizes name} {
    foreach key {device w l} {
        if {![dict exists $sizes $name $key]} {
            error "sizes have no $key of $name"
        }
    }
    return [dict get $sizes $name]
}

# Gate charge of Cclk from 0 V to VDD: each half's channel above its
# threshold at Cox, plus both overlaps across the full swing. Charge in pC.
proc datasheet::cclk_hand {sizes table vdd} {
    variable oxide
    set charge 0.0
    foreach name {cclkn cclkp} {
        set size [device_size $sizes $name]
        set device [dict get $size device]
        if {![dict exists $oxide $device]} {
            error "no oxide figures for $device"
        }
        set vt [expr {abs([gmid::scalar $table $device/[dict get $size l] vt])}]
        set w [dict get $size w]
        set area [expr {$w * [dict get $size l]}]
        set charge [expr {$charge + [dict get $oxide $device cox] * $area * ($vdd - $vt)
            + 2 * [dict get $oxide $device overlap] * $w * $vdd}]
    }
    return [expr {1e-3 * $charge}]
}

# Cf in accumulation at Cox, plus both overlaps, in pF
proc datasheet::cf_hand {sizes} {
    variable oxide
    set size [device_size $sizes cf]
    set device [dict get $size device]
    if {![dict exists $oxide $device]} {
        error "no oxide figures for $device"
    }
    set w [dict get $size w]
    return [expr {1e-3 * ([dict get $oxide $device cox] * $w * [dict get $size l]
        + 2 * [dict get $oxide $device overlap] * $w)}]
}

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

proc datasheet::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap cell $row width $widths {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]\n
}

proc datasheet::arrays {caps sizes table} {
    set hand [cclk_hand $sizes $table 1.2]
    set measured [figure $caps tt cclk_charge_pc]
    set rows [list [list "cclk_array charge, 0 V to 1.2 V" pC [format %.2f $measured] \
        [format %.2f $hand] [format %.2f [expr {$measured / $hand}]]]]
    set cf [cf_hand $sizes]
    foreach bias {0.45 0.6 0.7} {
        set value [figure $caps "tt vcf=$bias" cf_pf]
        lappend rows [list "cf_array at [format %.2f $bias] V" pF [format %.1f $value] \
            [format %.1f $cf] [format %.2f [expr {$value / $cf}]]]
    }
    table {figure unit bench hand "bench / hand"} $rows
}

proc datasheet::chain {runs} {
    variable corners
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach name {chain_rise_ps chain_fall_ps chain_skew_ps vdr_rise_ps vdr_fall_ps
                vp_rise_ps vp_fall_ps least_off_pulse_ps least_on_pulse_ps} {
            lappend row [format %.0f [figure $runs $corner $name]]
        }
        lappend rows $row
    }
    table {corner "rise delay" "fall delay" skew "Vdr rise" "Vdr fall" "Vp rise" "Vp fall" \
        "least off pulse" "least on pulse"} $rows
}

proc datasheet::ref {runs} {
    variable corners
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner \
            [format %.0f [figure $runs $corner ref_rise_ps]] \
            [format %.0f [figure $runs $corner ref_fall_ps]] \
            [format %.0f [expr {100 * [figure $runs $corner ref_swing]}]] \
            [format %.1f [figure $runs $corner pin2_mw]]]
    }
    table {corner "rise 20-70 % (ps)" "fall 20-70 % (ps)" "least stage swing (%)" "Pin2 (mW)"} $rows
}

# Least off pulse of each corner for the sizing study, with the candidate
# that design/sizes.tcl was written for
proc datasheet::pulses {runs sizes_file} {
    variable corners
    set channel [open $sizes_file]
    set text [read $channel]
    close $channel
    if {![regexp {\(candidate ([^)]+)\)} $text -> candidate]} {
        error "$sizes_file names no candidate"
    }
    set values {}
    foreach corner $corners {
        lappend values $corner [list least_off_pulse_ps [figure $runs $corner least_off_pulse_ps]]
    }
    return "candidate $candidate\ncorners \{\n[join [lmap {corner value} $values {format "    %-8s \{%s\}" $corner $value}] \n]\n\}\n"
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

# datasheet.tcl RUNS OUT: RUNS holds caps.txt, chain.txt and ref.txt from
# signoff sim; OUT gets the tables and the pulses for the study.
proc datasheet::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        error "usage: datasheet.tcl RUNS OUT"
    }
    lassign $arguments runs out
    set sizes_file [file join $root design sizes.tcl]
    namespace eval :: [list source $sizes_file]
    set table [gmid::read [file join $root build sizing gmid tt.tcl]]
    set caps [read_sim [file join $runs caps.txt] caps]
    set chain [read_sim [file join $runs chain.txt] chain]
    set ref [read_sim [file join $runs ref.txt] ref]

    set header ".. Written by benches/lib/datasheet.tcl from the runs of make characterise, do not edit.\n\n"
    set outputs [dict create \
        arrays.rst  $header[arrays $caps $::sizes $table] \
        chain.rst   $header[chain $chain] \
        ref.rst     $header[ref $ref] \
        pulses.tcl  "# Written by benches/lib/datasheet.tcl from the chain bench of make\n# characterise, do not edit.\n\n[pulses $chain $sizes_file]"]
    write_outputs $out $outputs
}

# Each text of a dict name -> text into its file under a folder, through a
# part file so that a failed run leaves the last table whole
proc datasheet::write_outputs {out outputs} {
    file mkdir $out
    dict for {name text} $outputs {
        set channel [open [file join $out $name.part] w]
        puts -nonewline $channel $text
        close $channel
        file rename -force [file join $out $name.part] [file join $out $name]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
}
