lappend auto_path [file join [file dirname [info script]] .. tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "writetrip_post: SIGNOFF_DIR is not set, so the writetrip run folder is unknown"
    exit 1
}

try {
    package require mim
    set margin_mv [expr {1000.0 * [mim::margin::write_level [file join $env(SIGNOFF_DIR) writetrip_a.dat]]}]
    set cell_trip_mv [expr {1000.0 * [mim::margin::write_level [file join $env(SIGNOFF_DIR) writetrip_b.dat]]}]
} on error {message} {
    puts stderr "writetrip_post: $message"
    exit 1
}

puts [format "margin_mv = %.2f" $margin_mv]
puts [format "cell_trip_mv = %.2f" $cell_trip_mv]
