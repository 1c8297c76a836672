package provide mim 0.1

namespace eval mim {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
    variable progress stdout        ;# channel for progress lines, "" for none
}

# One progress line of a long step, flushed at once.
proc mim::progress {text} {
    variable progress
    if {$progress eq ""} {
        return
    }
    puts $progress $text
    flush $progress
}

foreach module {draw options snm spice search model bitcell latch senseamp margin writedriver replica gates route leaf tile rows control macro pattern stages offset commands} {
    set path [file join $mim::home $module.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset module path
