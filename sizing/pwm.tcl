# ------------------------------------------------------------------------
# pwm.tcl   PWM entries of design/sizes.tcl from the sizing inputs
# ------------------------------------------------------------------------

namespace eval pwm_sizes {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $pwm_sizes::root sizing reference.tcl]

# New sizes text with the PWM entries of sizing/inputs.tcl, which the
# writer takes from there
proc pwm_sizes::rewrite {sizes_file} {
    lassign [reference::study_sizes $sizes_file] sizes name old
    return [reference::replace $sizes_file $sizes $name $old {^\s+pwm_} "PWM entries"]
}

# pwm.tcl SIZES
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh sizing/pwm.tcl SIZES"
        exit 2
    }
    set sizes_file [lindex $argv 0]
    if {[catch {
        namespace eval :: [list source $sizes_file]
        study::write $sizes_file [pwm_sizes::rewrite $sizes_file]
    } message]} {
        puts stderr "pwm: $message"
        exit 1
    }
    puts "pwm: wrote the PWM entries of $sizes_file"
}
