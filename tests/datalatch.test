package require tcltest
namespace import tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require mim
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    mim-datalatch-[pid]]
file mkdir $scratch
testConstraint spice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""}]

mim::leaf::load_script datalatch
set text [::leaf::datalatch::schematic [mim::leaf::sizes datalatch]]

# SCHEMATIC
test datalatch-1.1 {the latch brings out D, CLK and DI with the supplies} -body {
    regexp -line -inline {^\.subckt .*$} $text
} -result {{.subckt datalatch D CLK DI VPWR VGND}}

test datalatch-1.2 {every device is standard Vt} -body {
    set models [lsort -unique [regexp -all -inline {sky130_fd_pr__\S+} $text]]
    list [regexp -all -line {^X} $text] $models
} -result {12 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}}

# TRANSIENT
# CLK is low, high, low and high again for 4 ns each. D rises while CLK is
# low, falls while it is high, and rises again in the second high phase.
# DI carries 10 fF for the write driver's gates and the metal4 route.
test datalatch-2.1 {DI follows D while CLK is low and holds it while CLK is high} -constraints spice -body {
    set deck [join [list \
        "* data latch pass and hold at tt" \
        [mim::spice::header tt 27] \
        $text \
        "VDD vpwr 0 1.2" \
        "VCLK clk 0 pwl(0 0 4n 0 4.05n 1.2 8n 1.2 8.05n 0 12n 0 12.05n 1.2)" \
        "VD d 0 pwl(0 0 1n 0 1.05n 1.2 5n 1.2 5.05n 0 13n 0 13.05n 1.2)" \
        "X1 d clk di vpwr 0 datalatch" \
        "CDI di 0 10f" \
        ".tran 5p 16n" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "meas tran passed_high find v(di) at=3.5n" \
        "meas tran held_high find v(di) at=7.5n" \
        "meas tran passed_low find v(di) at=11.5n" \
        "meas tran held_low find v(di) at=15.5n" \
        ".endc" \
        ".end"] \n]
    set result [mim::spice::run_all [list [dict create name latch folder [file join $scratch transient] deck $deck]] 1]
    set values [dict get $result latch values]
    lmap name {passed_high held_high passed_low held_low} {
        set level [dict get $values $name]
        expr {$level > 1.1 ? "high" : $level < 0.1 ? "low" : "at $level V"}
    }
} -result {high high low low}

file delete -force $scratch
cleanupTests
