# ------------------------------------------------------------------------
# failing-one.test   A failure that is not listed
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test failing-pass {sum} -body {expr {1 + 1}} -result 2
test failing-1 {wrong sum} -body {expr {1 + 1}} -result 3

cleanupTests
