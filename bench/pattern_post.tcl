lappend auto_path [file join [file dirname [info script]] .. tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "pattern_post: $name is not set, so the run is unknown"
        exit 1
    }
}

try {
    package require mim
    puts [mim::pattern::post [file join $env(SIGNOFF_DIR) pattern.dat] \
        [file join $mim::root tests cases patterns main.pat] $env(SIGNOFF_VDD)]
} on error {message} {
    puts stderr "pattern_post: $message"
    exit 1
}
