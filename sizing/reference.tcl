# ------------------------------------------------------------------------
# reference.tcl   Search for the reference clock buffer's output stage
# ------------------------------------------------------------------------

namespace eval reference {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Output nfet widths tried
    variable widths {300 350 400 450 500}
    variable edge   100.0
    variable jobs   5
}

foreach file {sizing/loss.tcl sizing/stage.tcl} {
    source [file join $reference::root $file]
}

proc reference::buffer {table wn} {
    return [study::reference $table $wn]
}

# Least output nfet width whose rise and fall are both within the edge
# limit, from a list of {wn rise fall}, or an empty string
proc reference::least {results} {
    variable edge
    set chosen {}
    foreach result $results {
        lassign $result wn rise fall
        if {$rise <= $edge && $fall <= $edge && ($chosen eq "" || $wn < $chosen)} {
            set chosen $wn
        }
    }
    return $chosen
}

# reference.tcl SIZES OUT: edges and Pin2 of each output stage at tt
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh sizing/reference.tcl SIZES OUT"
        exit 2
    }
    lassign $argv sizes_file out
    if {[catch {
        namespace eval :: [list source $sizes_file]
        set corners [corners::load [file join $reference::root signoff buck.limits.toml]]
        set typical [dict merge [dict get $corners tt] {name tt}]
        set table [gmid::read [file join $reference::root build sizing gmid tt.tcl]]
        set cases {}
        foreach wn $reference::widths {
            set sizes [dict replace $::sizes ref [reference::buffer $table $wn]]
            lappend cases [dict create corner $typical sizes $sizes iload 0.02 vout 0.6 \
                ctrl 0.5 periods 20]
        }
        set base [file join $reference::root build sizing reference]
        file delete -force $base
        set folders [stage::run_all $cases $base $reference::jobs]
        set lines [list [format "%-6s %-6s %-8s %8s %8s %8s %s" wn wp fanout rise_ps fall_ps pin2_mw edges]]
        set edges {}
        foreach folder $folders case $cases {
            set message [stage::failure $folder]
            if {$message ne ""} {
                error $message
            }
            set figures [stage::figures $folder $case]
            set ref [dict get $case sizes ref]
            set rise [dict get $figures ref_rise_ps]
            set fall [dict get $figures ref_fall_ps]
            set holds [expr {$rise <= $reference::edge && $fall <= $reference::edge}]
            lappend edges [list [dict get $ref wn] $rise $fall]
            lappend lines [format "%-6g %-6g %-8s %8.1f %8.1f %8.2f %s" [dict get $ref wn] \
                [dict get $ref wp] [dict get $ref chain fanout] $rise $fall \
                [dict get $figures pin2_mw] [expr {$holds ? "within 100 ps" : "slower"}]]
        }
        set chosen [reference::least $edges]
        if {$chosen eq ""} {
            lappend lines "" "no output stage tried gives both edges within 100 ps"
        } else {
            lappend lines "" "least output stage with both edges within 100 ps: wn $chosen"
        }
        set text "Written by sizing/reference.tcl (make study) from $sizes_file, do not edit.\n\n"
        append text [join $lines \n]\n
        study::write $out $text
        puts -nonewline $text
    } message]} {
        puts stderr "reference: $message"
        exit 1
    }
}
