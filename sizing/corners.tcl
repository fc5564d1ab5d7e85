# ------------------------------------------------------------------------
# corners.tcl   Corner tables of the specification file
# ------------------------------------------------------------------------

namespace eval corners {
    variable keys     {name process vdd temp res cap}
    variable required {name process vdd temp}
}

# Corners of a limits file as a dict: name -> {process P vdd V temp T},
# with res and cap where the table gives them.
# Only [[corner]] tables are read, and they are read strictly.
proc corners::load {file} {
    variable keys
    variable required
    if {![file isfile $file]} {
        error "corners: limits file $file not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    # Tables
    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]
            set current [list line $number]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*("[^"]*"|[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:#.*)?$} \
                $line -> key value]} {
            error "corners: $file line $number: '$line' is not key = value"
        }
        if {$key ni $keys} {
            error "corners: $file line $number: unknown corner key '$key'"
        }
        if {[dict exists $current $key]} {
            error "corners: $file line $number: '$key' given twice"
        }
        dict set current $key [string trim $value \"]
    }
    if {$inside} {
        lappend tables $current
    }

    # Corners
    set corners {}
    foreach table $tables {
        set where "$file corner at line [dict get $table line]"
        foreach key $required {
            if {![dict exists $table $key]} {
                error "corners: $where has no $key"
            }
        }
        dict with table {}
        if {![regexp {^\w+$} $name]} {
            error "corners: $where: name '$name' is not a plain word"
        }
        if {![regexp {^[a-z]+$} $process]} {
            error "corners: $where: process '$process' is not a model section"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [set $key]]} {
                error "corners: $where: $key '[set $key]' is not a number"
            }
        }
        if {$vdd <= 0} {
            error "corners: $where: vdd $vdd is not positive"
        }
        if {[dict exists $corners $name]} {
            error "corners: $where: corner $name given twice"
        }
        set corner [dict create process $process vdd $vdd temp $temp]
        foreach key {res cap} {
            if {[dict exists $table $key]} {
                if {[dict get $table $key] ni {nom high low}} {
                    error "corners: $where: $key '[dict get $table $key]' is none of nom, high and low"
                }
                dict set corner $key [dict get $table $key]
            }
        }
        dict set corners $name $corner
    }
    if {[dict size $corners] == 0} {
        error "corners: $file has no \[\[corner\]\] table"
    }
    return $corners
}

# One bound of a [[spec]] row of a limits file. Only the name, min and
# max lines of the [[spec]] tables are read.
proc corners::limit {file row bound} {
    if {$bound ni {min max}} {
        error "corners: bound '$bound' is neither min nor max"
    }
    if {![file isfile $file]} {
        error "corners: limits file $file not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    set inside 0
    set current {}
    set found {}
    foreach line [concat [split $text \n] {[[end]]}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside && [dict exists $current name] && [dict get $current name] eq $row} {
                lappend found $current
            }
            set inside [regexp {^\[\[\s*spec\s*\]\]} $line]
            set current {}
            continue
        }
        if {!$inside} continue
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            dict set current name $name
        } elseif {[regexp {^(min|max)\s*=\s*(\S+)\s*(#.*)?$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "corners: $file: $key of a spec row is not a number: $value"
            }
            dict set current $key $value
        }
    }
    if {[llength $found] != 1} {
        error "corners: $file has [llength $found] spec rows named $row"
    }
    set spec [lindex $found 0]
    if {![dict exists $spec $bound]} {
        error "corners: spec row $row of $file has no $bound"
    }
    return [dict get $spec $bound]
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2 || [lindex $argv 0] ne "names"} {
        puts stderr "usage: tclsh sizing/corners.tcl names LIMITS"
        exit 2
    }
    if {[catch {corners::load [lindex $argv 1]} result]} {
        puts stderr $result
        exit 1
    }
    puts [dict keys $result]
}
