lappend auto_path [file join [file dirname [info script]] .. tcl]

try {
    package require mim
    lassign [mim::offset::main [lindex $argv 0] $mim::root] passed report
} on error {message} {
    puts stderr "offset_budget: $message"
    exit 1
}
puts $report
exit [expr {!$passed}]
