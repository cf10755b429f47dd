# ----------------------------------------------------------------------------
# all.tcl  run every test file, fail on any failure
# ----------------------------------------------------------------------------

# listed misses: none

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# failures reported by the children
set failed 0
set passed 0
proc ::tcltest::cleanupTestsHook {} {
    incr ::failed $::tcltest::numTests(Failed)
    incr ::passed $::tcltest::numTests(Passed)
}

set troubled [runAllTests]
puts "tcltest: $passed passed, $failed failed"
exit [expr {$troubled || $failed ? 1 : 0}]
