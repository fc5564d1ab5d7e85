# ------------------------------------------------------------------------
# skipped-one.test   A case skipped by a constraint
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test skipped-pass {sum} -body {expr {1 + 1}} -result 2
test skipped-1 {never run} -constraints nonexistentConstraint -body {expr {1 + 1}} -result 2

cleanupTests
