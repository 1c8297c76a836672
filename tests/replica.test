package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim
set mim::progress ""

tcltest::configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid]]
file mkdir [tcltest::temporaryDirectory]
set cases [file join $root tests cases replica]

proc rows {args} {
    lmap {point split} $args {
        lassign [split $point /] corner temp
        dict create corner $corner temp $temp split $split
    }
}

proc points {pair} {
    lmap row $pair {list [dict get $row corner] [dict get $row temp] [dict get $row split]}
}

# OPTIONS
test replica-1.1 {k of 0 fails} -body {
    mimsize replica -k 0
} -returnCodes error -match glob -result {mimsize replica: -k '0' must be auto or a whole number*1 to 16}

test replica-1.2 {a split window with its bounds swapped fails} -body {
    mimsize replica -split {250 150}
} -returnCodes error -match glob -result {*-split '250 150': the least split must be above 0 and below the greatest}

test replica-1.3 {a split window of one number fails} -body {
    mimsize replica -split 150
} -returnCodes error -match glob -result {*-split '150' must be two numbers*}

test replica-1.4 {a missing colslice extraction fails and says how to make it} -body {
    mimsize replica -extracted [file join [temporaryDirectory] none colslice.spice] -out [file join [temporaryDirectory] r.tcl]
} -returnCodes error -match glob -result {*no extracted colslice netlist */none/colslice.spice (run signoff extract*}

test replica-1.5 {k above the row count fails} -body {
    mimsize replica -k 17
} -returnCodes error -match glob -result {*-k '17'*}

test replica-1.6 {a word line rise of zero fails} -body {
    mimsize replica -wl_rise 0
} -returnCodes error -match glob -result {*-wl_rise '0' must be a time*}

# EXTRACTED WIRING
test replica-2.1 {wire capacitance sums every capacitor on a net, with units} -body {
    set wires [mim::replica::wiring [file join $cases colslice_caps.spice]]
    lmap net {BL BLB WL0 SAE ISO} {format %.3g [expr {1e15 * [dict get $wires $net]}]}
} -result {5.1 6.1 1.2 0.5 1.5}

test replica-2.2 {a garbled capacitor line fails with its line number} -setup {
    set path [makeFile ".subckt colslice BL BLB\nCw0 BL VGND 1f\nCw1 BL VGND lots\n.ends\n" garbled.spice]
} -body {
    mim::replica::wiring $path
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {*garbled.spice line 3: 'lots' is not a capacitance}

test replica-2.3 {a netlist without colslice fails} -setup {
    set path [makeFile ".subckt other BL\n.ends\n" other.spice]
} -body {
    mim::replica::wiring $path
} -cleanup {
    removeFile other.spice
} -returnCodes error -match glob -result {*holds no colslice subcircuit}

test replica-2.4 {a net without wiring fails} -setup {
    set path [makeFile ".subckt colslice BL BLB\nCw0 BL VGND 1f\n.ends\n" bare.spice]
} -body {
    mim::replica::wiring $path
} -cleanup {
    removeFile bare.spice
} -returnCodes error -match glob -result {*has no wiring capacitance on BLB}

# LEAST AND GREATEST
test replica-3.1 {least and greatest from unequal splits} -body {
    points [mim::replica::spread [rows tt/0 180.0 ss/85 151.0 ff/0 249.0]]
} -result {{ss 85 151.0} {ff 0 249.0}}

test replica-3.2 {least and greatest in the other order} -body {
    points [mim::replica::spread [rows ff/0 249.0 ss/85 151.0 tt/0 180.0]]
} -result {{ss 85 151.0} {ff 0 249.0}}

test replica-3.3 {a run without a split is the least} -body {
    points [mim::replica::spread [rows tt/0 180.0 ss/85 {} ff/0 249.0]]
} -result {{ss 85 {}} {ff 0 249.0}}

test replica-3.4 {no rows fail} -body {
    mim::replica::spread {}
} -returnCodes error -match glob -result {*no splits to compare}

test replica-3.5 {a least split just under the floor asks for fewer cells} -body {
    mim::replica::verdict [rows tt/0 149.9 ff/0 200.0] {150 250}
} -result fewer

test replica-3.6 {a greatest split just over the ceiling asks for more cells} -body {
    mim::replica::verdict [rows tt/0 150.0 ff/0 250.1] {150 250}
} -result more

test replica-3.7 {splits at the bounds fit} -body {
    mim::replica::verdict [rows tt/0 150.0 ff/0 250.0] {150 250}
} -result {}

test replica-3.8 {splits too wide for the window} -body {
    mim::replica::verdict [rows tt/0 140.0 ff/0 260.0] {150 250}
} -result narrow

# WALK
# A made-up column whose split is 420 mV over k, times a corner factor, plus
# 20 mV for each step of the detector below the committed one.
set start [lsearch -exact $mim::replica::detectors {0.42 0.84}]
proc made_up {candidate} {
    lassign $candidate k n p
    set index [lsearch -exact $mim::replica::detectors [list $n $p]]
    set base [expr {420.0 / $k + 20.0 * ($::start - $index)}]
    rows tt/0 [format %.1f [expr {0.85 * $base}]] ff/0 [format %.1f [expr {1.1 * $base}]]
}

test replica-4.1 {the walk moves k to the window and keeps a fit that a detector step does not centre} -body {
    set walked [mim::replica::walk made_up 4 {1 2 3 4 5 6} $mim::replica::detectors $start {150 250} 8]
    list [dict get $walked found] [dict get $walked order]
} -result {{2 0.42 0.84} {{4 0.42 0.84} {3 0.42 0.84} {2 0.42 0.84} {2 0.42 0.92}}}

test replica-4.2 {the walk turns to the detector when no k fits, then centres the fit} -body {
    set walked [mim::replica::walk made_up 3 {3} $mim::replica::detectors $start {150 250} 8]
    list [dict get $walked found] [dict get $walked order]
} -result {{3 0.42 0.42} {{3 0.42 0.84} {3 0.42 0.74} {3 0.42 0.63} {3 0.42 0.42} {3 0.84 0.42}}}

test replica-4.3 {the walk stops at its step count with the closest candidate} -body {
    set walked [mim::replica::walk made_up 16 [mim::replica::Range 1 16] $mim::replica::detectors $start {150 250} 2]
    list [dict get $walked found] [dict get $walked chosen]
} -result {{} {15 0.42 0.84}}

# HAND AGAINST NGSPICE
# One run of the sizing deck at ss and 85 C with the committed sizes. The hand
# split and word line figures must come within a factor of 1.5 either way.
proc committed_sizes {} {
    set sizes [mim::replica::leaf_sizes]
    dict set sizes replica [dict merge [dict get $sizes replica] $mim::replica::fixed [mim::leaf::sizes replica]]
    return $sizes
}

test replica-5.1 {hand split against one ngspice run at ss and 85 C} -body {
    set sizes [committed_sizes]
    set wires [mim::replica::wiring [file join $root build extracted colslice.spice]]
    set fits [mim::model::load_fits [file join $root tests cases models]]
    set replica [dict get $sizes replica]
    set candidate [list [dict get $replica k] [dict get $replica detector_n_w] [dict get $replica detector_p_w]]
    set options [dict create vdd 1.2 work [file join [temporaryDirectory] replica] jobs 1]
    set run [lindex [mim::replica::splits $sizes $candidate {{ss 85}} $options $wires] 0]
    set hand [lindex [mim::replica::hand_rows $fits $sizes $candidate {{ss 85}} $options $wires] 0]
    set ratio [expr {[dict get $hand split] / [dict get $run split]}]
    list [expr {$ratio > 0.67 && $ratio < 1.5}] [format %.2f $ratio]
} -cleanup {
    file delete -force [file join [temporaryDirectory] replica]
} -match glob -result {1 *}

test replica-5.2 {hand word line rise and delay against one ngspice run at ss and 85 C} -body {
    set sizes [committed_sizes]
    set wires [mim::replica::wiring [file join $root build extracted colslice.spice]]
    set fits [mim::model::load_fits [file join $root tests cases models]]
    set replica [dict get $sizes replica]
    set candidate [list [dict get $replica k] [dict get $replica detector_n_w] [dict get $replica detector_p_w]]
    set options [dict create vdd 1.2 work [file join [temporaryDirectory] replica] jobs 1]
    set run [lindex [mim::replica::rises $sizes [dict get $replica driver_p_w] {{ss 85}} $options $wires] 0]
    set hand [lindex [mim::replica::hand_rows $fits $sizes $candidate {{ss 85}} $options $wires] 0]
    set rise [expr {1e9 * [dict get $hand t_rise] / [dict get $run rise]}]
    set delay [expr {1e9 * [dict get $hand t_wl] / [dict get $run delay]}]
    list [expr {$rise > 0.67 && $rise < 1.5}] [expr {$delay > 0.67 && $delay < 1.5}] [format "%.2f %.2f" $rise $delay]
} -cleanup {
    file delete -force [file join [temporaryDirectory] replica]
} -match glob -result {1 1 *}

test replica-5.3 {hand DONE and SAE times against one ngspice run at ss and 85 C} -body {
    set sizes [committed_sizes]
    set wires [mim::replica::wiring [file join $root build extracted colslice.spice]]
    set fits [mim::model::load_fits [file join $root tests cases models]]
    set replica [dict get $sizes replica]
    set candidate [list [dict get $replica k] [dict get $replica detector_n_w] [dict get $replica detector_p_w]]
    set options [dict create vdd 1.2 work [file join [temporaryDirectory] replica] jobs 1]
    set run [lindex [mim::replica::splits $sizes $candidate {{ss 85}} $options $wires] 0]
    set hand [lindex [mim::replica::hand_rows $fits $sizes $candidate {{ss 85}} $options $wires] 0]
    set done [expr {1e9 * [dict get $hand t_done] / [dict get $run t_done]}]
    set sae [expr {1e9 * [dict get $hand t_sae] / [dict get $run t_sae]}]
    list [expr {$done > 0.67 && $done < 1.5}] [expr {$sae > 0.67 && $sae < 1.5}] [format "%.2f %.2f" $done $sae]
} -cleanup {
    file delete -force [file join [temporaryDirectory] replica]
} -match glob -result {1 1 *}

cleanupTests
