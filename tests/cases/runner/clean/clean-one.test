# ------------------------------------------------------------------------
# clean-one.test   Two cases that pass
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test clean-1 {sum} -body {expr {1 + 1}} -result 2
test clean-2 {text} -body {string length abc} -result 3

cleanupTests
