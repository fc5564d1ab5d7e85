# ------------------------------------------------------------------------
# stale-one.test   A listed miss that passes
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test stale-1 {sum} -body {expr {1 + 1}} -result 2

cleanupTests
