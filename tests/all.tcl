package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# tests that fail for a known reason stay in and are reported, but do not fail the run
set knownMisses {}

set missed {}
rename ::tcltest::test ::tcltest::RealTest
proc ::tcltest::test {name args} {
    variable numTests
    set before $numTests(Failed)
    uplevel 1 [list ::tcltest::RealTest $name {*}$args]
    if {$numTests(Failed) > $before && $name in $::knownMisses} {
        incr numTests(Failed) -1
        lappend ::missed $name
    }
}

# counts are reset once printed, so keep the last copy
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set broken [runAllTests]
array set count $totals
set failed $count(Failed)
if {$broken && $failed == 0} {
    puts "a test file did not run to its end"
    incr failed
}
if {$count(Skipped) > 0} {
    puts "$count(Skipped) tests skipped, counted as failed"
    incr failed $count(Skipped)
}
foreach name $missed {
    puts "known miss: $name"
}
puts "$count(Passed) passed, $failed failed"
exit [expr {$failed > 0}]
