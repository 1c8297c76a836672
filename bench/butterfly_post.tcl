lappend auto_path [file join [file dirname [info script]] .. tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "butterfly_post: SIGNOFF_DIR is not set, so the butterfly run folder is unknown"
    exit 1
}

try {
    package require mim
    set snm_mv [mim::snm::from_files \
        [file join $env(SIGNOFF_DIR) butterfly_a.dat] \
        [file join $env(SIGNOFF_DIR) butterfly_b.dat]]
} on error {message} {
    puts stderr "butterfly_post: $message"
    exit 1
}

puts [format "read_snm_mv = %.1f" $snm_mv]
