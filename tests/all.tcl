package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 failed failed
    incr failed $numTests(Failed)
}
tcltest::runAllTests
if {$failed} {
    puts stderr "$failed test(s) failed"
    exit 1
}
