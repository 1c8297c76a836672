package require tcltest
set ::all_tests(here) [file dirname [file normalize [info script]]]
tcltest::configure -testdir $::all_tests(here) -singleproc 0
tcltest::configure {*}$argv

# Failures are read back from the output so that a known miss is listed
# without failing the run. The test files share this interpreter, so every
# name here lives in one global array.
set ::all_tests(log) [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid].log]
tcltest::configure -outfile $::all_tests(log) -errfile $::all_tests(log)
tcltest::runAllTests
catch {flush [tcltest::outputChannel]}
set ::all_tests(reader) [open $::all_tests(log)]
set ::all_tests(text) [read $::all_tests(reader)]
close $::all_tests(reader)
file delete $::all_tests(log)
puts -nonewline $::all_tests(text)

set ::all_tests(known) {}
set ::all_tests(reader) [open [file join $::all_tests(here) known_misses]]
foreach line [split [read $::all_tests(reader)] \n] {
    if {[regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        dict set ::all_tests(known) $name $reason
    }
}
close $::all_tests(reader)

set ::all_tests(errors) {}
set ::all_tests(misses) {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $::all_tests(text)] {
    if {[dict exists $::all_tests(known) $name]} {
        dict set ::all_tests(misses) $name [dict get $::all_tests(known) $name]
    } elseif {$name ni $::all_tests(errors)} {
        lappend ::all_tests(errors) $name
    }
}
dict for {name reason} $::all_tests(misses) {
    puts "known miss: $name, $reason"
}
if {![regexp {Total\s+\d+} $::all_tests(text)]} {
    puts stderr "no test summary was printed"
    exit 1
}
if {[llength $::all_tests(errors)]} {
    puts stderr "failed: [join $::all_tests(errors) {, }]"
    exit 1
}
