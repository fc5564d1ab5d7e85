# ------------------------------------------------------------------------
# review.test   Decks that show the cases of the design review
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set work [file join $env(OVATA_WORK) review]
file mkdir $work

# Figures printed by a deck as "name = value"
proc figures {deck} {
    cd $::work
    set output [exec ngspice -b [file join $::root $deck] 2>@1]
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name [format %.1f $value]
    }
    return $result
}

# Hand figures: a 60 % window A leaves 100 - 60 = 40 %. With A falling at
# 75 % and a 75 % window B from 47 %, the output is low from 47 to 75 and
# from 100 to 122, so 100 - 28 - 22 = 50 %. B falling at 97 % leaves 72 %.
test review-2.2 {NAND of ideal windows against the hand figures} -body {
    figures benches/review/pwm_windows.sp
} -result {duty_a60_pct 40.0 duty_b75_pct 50.0 duty_b50_pct 72.0}

cleanupTests
