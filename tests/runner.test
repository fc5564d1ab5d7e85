# ------------------------------------------------------------------------
# runner.test   Counting of the test runner
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root $env(OVATA_ROOT)
set cases [file join $root tests cases runner]

# Last line and exit status of the runner on one case folder
proc run {folder} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root tests run.tcl] \
            [file join $::cases $folder] 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    list [lindex [split [string trimright $output] \n] end] $status
}

test runner-1 {passing cases are counted} -body {
    run clean
} -result {{2 passed, 0 failed} 0}

test runner-2 {a file that stops before its summary fails} -body {
    run crash
} -result {{0 passed, 1 failed} 1}

test runner-3 {a listed miss fails without failing the run} -body {
    run miss
} -result {{1 passed, 0 failed} 0}

test runner-4 {a listed miss that passes fails the run} -body {
    run stale
} -result {{1 passed, 1 failed} 1}

test runner-5 {a failure that is not listed fails the run} -body {
    run failing
} -result {{1 passed, 1 failed} 1}

test runner-6 {a skipped case counts as failed} -body {
    run skipped
} -result {{1 passed, 1 failed} 1}

test runner-7 {a folder without test files fails} -body {
    run no_such_folder
} -result {{0 passed, 1 failed} 1}

cleanupTests
