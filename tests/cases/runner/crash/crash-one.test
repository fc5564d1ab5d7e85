# ------------------------------------------------------------------------
# crash-one.test   A file that stops before its summary
# ------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test crash-1 {sum} -body {expr {1 + 1}} -result 2
error "stops here"

cleanupTests
