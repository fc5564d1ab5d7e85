# ------------------------------------------------------------------------
# miss-one.test   A listed miss and a pass
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test miss-pass {sum} -body {expr {1 + 1}} -result 2
test miss-known {wrong sum} -body {expr {1 + 1}} -result 3

cleanupTests
