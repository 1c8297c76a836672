package provide mim 0.1

namespace eval mim {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

foreach module {draw options snm spice search model bitcell latch senseamp margin writedriver leaf tile commands} {
    set path [file join $mim::home $module.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset module path
