# ------------------------------------------------------------------------
# run.tcl   Runs every test file and adds up the results
# ------------------------------------------------------------------------

# A file whose first line names magic runs inside Magic with the kit's
# setup, any other in tclsh. A file that ends without tcltest's summary
# counts as one failure, so that a crash is never a pass. Cases listed in
# the folder's misses file are known failures: they still run and are
# reported, but do not fail the run. The folder is tests/ unless named.

set root [file dirname [file dirname [file normalize [info script]]]]
set here [file join $root tests]
if {$argc > 0} {
    set here [file normalize [lindex $argv 0]]
}
cd $root

proc interpreter {file} {
    set channel [open $file]
    gets $channel first
    close $channel
    if {[string match "*interpreter: magic*" $first]} {
        set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        return [list magic -dnull -noconsole -rcfile $rc]
    }
    return [list [info nameofexecutable]]
}

# Known misses
set misses {}
set list_file [file join $here misses]
if {[file exists $list_file]} {
    set channel [open $list_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed {}
set work [file join $root build tests]
file mkdir $work
set env(OVATA_ROOT) $root
set env(OVATA_WORK) $work

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    set log [file join $work [file rootname $name].txt]
    set status [catch {
        set command [interpreter $file]
        if {[lindex $command 0] eq "magic"} {
            # Magic loads a file named on its command line as a layout,
            # so the test file is sourced from standard input instead.
            exec {*}$command << "source {$file}\nquit -noprompt\n" > $log 2>@1
        } else {
            exec {*}$command $file < /dev/null > $log 2>@1
        }
    }]
    set channel [open $log]
    set text [read $channel]
    close $channel

    set found [regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
        $text -> total file_passed skipped file_failed]
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
    set failures {}
    foreach {line case} $names {
        lappend failures $case
    }

    if {!$found} {
        puts "$name: no summary (exit status $status), see [file join build tests [file tail $log]]"
        incr failed
        continue
    }
    set known 0
    foreach case $failures {
        if {$case in $misses} {
            incr known
            lappend missed $case
        } else {
            puts "$name: $case FAILED"
        }
    }
    if {[llength $failures] != $file_failed} {
        puts "$name: $file_failed failures counted but [llength $failures] named"
        incr failed
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped, which counts as failed"
        incr failed $skipped
    }
    incr passed $file_passed
    incr failed [expr {$file_failed - $known}]
    puts [format "%-28s %3d passed, %d failed, %d known misses" $name $file_passed \
        [expr {$file_failed - $known}] $known]
}

foreach case $misses {
    if {$case ni $missed} {
        puts "listed miss $case did not fail: remove it from tests/misses"
        incr failed
    }
}
if {[llength $missed]} {
    puts "known misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
