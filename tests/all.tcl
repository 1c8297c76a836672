package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv

# Counts survive from file to file in one process, so the hook keeps the largest.
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {max($::failed, $numTests(Failed))}]
}
tcltest::runAllTests
if {$failed} {
    puts stderr "$failed test(s) failed"
    exit 1
}
