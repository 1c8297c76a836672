package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim

tcltest::configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid]]
file mkdir [tcltest::temporaryDirectory]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

proc place_of {plan instance} {
    lsearch -inline -index 1 [dict get $plan places] $instance
}

# ROW PLAN
# Bus of eleven lines at 0.46 um after a 0.03 um margin, then a 0.3 um gap:
# 0.03 + 10 * 0.46 + 0.26 + 0.3 = 5.19 um. Row 15 sits over the 3 um foot,
# two tap rows and 15 rows.
test rows-1.1 {the first and last decoder slices sit where the hand puts them} -body {
    set plan [mim::tile::rows_plan 16 8 2 2.02 3.235 1.12 3.0 7.5]
    set first [place_of $plan dec0]
    set last [place_of $plan dec15]
    list [lindex $first 2] [format %.3f [lindex $first 3]] [lindex $first 4] \
        [lindex $last 2] [format %.3f [lindex $last 3]] [lindex $last 4] \
        [dict get $plan replica_x] [dict get $plan width] [format %.3f [dict get $plan height]]
} -result {5.190 4.120 0 5.190 35.540 1 12.690 15.925 38.680}

test rows-1.2 {k active replica cells from the detector up, the rest held off} -body {
    set plan [mim::tile::rows_plan 16 8 3 2.02 3.235 1.12 3.0 7.5]
    lmap row {0 1 2 3 15} {lindex [place_of $plan row$row] 0}
} -result {replica replica replica replicaoff replicaoff}

test rows-1.3 {the bus lines sit on their pitch} -body {
    set lines [dict get [mim::tile::rows_plan 16 8 2 2.02 3.235 1.12 3.0 7.5] lines]
    list [dict get $lines VGND] [dict get $lines PA0] [dict get $lines WLEN]
} -result {0.160 1.080 4.760}

test rows-1.4 {a row count other than 16 fails} -body {
    mim::tile::rows_plan 8 8 2 2.02 3.235 1.12 3.0 7.5
} -returnCodes error -match glob -result {*-rows must be 16, because two 2-to-4 predecoders*got '8'}

test rows-1.5 {a k of 0 fails} -body {
    mim::tile::rows_plan 16 8 0 2.02 3.235 1.12 3.0 7.5
} -returnCodes error -match glob -result {*k must be a whole number from 1 to 16, got '0'}

test rows-1.6 {a k above the row count fails} -body {
    mim::tile::rows_plan 16 8 17 2.02 3.235 1.12 3.0 7.5
} -returnCodes error -match glob -result {*got '17'}

test rows-1.7 {predecoded lines of the first, a middle and the last row} -body {
    list [mim::tile::row_lines 0] [mim::tile::row_lines 6] [mim::tile::row_lines 15]
} -result {{PA0 PB0} {PA2 PB1} {PA3 PB3}}

test rows-1.8 {a flipped pin mirrors about the leaf's middle} -body {
    set pins {{A metal1 0 0.5 0.3 0.76} {WL metal3 7.0 0.84 7.5 1.18}}
    list [mim::tile::placed_pin $pins A 5.0 10.0 2.02 0] [mim::tile::placed_pin $pins A 5.0 10.0 2.02 1]
} -result {{metal1 5.0 10.5 5.3 10.76} {metal1 5.0 11.26 5.3 11.52}}

test rows-1.9 {a missing pin fails} -body {
    mim::tile::placed_pin {{A metal1 0 0 1 1}} EN 0 0 2.02 0
} -returnCodes error -match glob -result {*has no pin EN}

# SCHEMATIC
test rows-2.1 {the row schematic wires each slice to its predecoded lines} -body {
    set text [mim::tile::rows_schematic 16 8 2 rowslice]
    list [regexp -line {^\.subckt rowslice PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN RWL PCH_B WL0 .* WL15 DONE VPWR VGND$} $text] \
        [regexp -all -line {^Xdec} $text] \
        [regexp -line {^Xdec6 PA2 PB1 WLEN WL6 VPWR VGND decoder$} $text] \
        [regexp -all -line {^X.* replica$} $text] \
        [regexp -all -line {^X.* replicaoff$} $text] \
        [regexp -all -line {^X.* taprow$} $text] \
        [regexp -line {^Xtap1 RBL VPWR VPWR VGND taprow$} $text] \
        [regexp -line {^Xrow1 RBL VPWR RWL VPWR VGND replica$} $text] \
        [regexp -line {^Xbottom RBL PCH_B DONE VPWR VGND replicabot$} $text]
} -result {1 16 1 2 14 3 1 1 1}

test rows-2.2 {the row slice's port table gives every port a direction and use} -body {
    set table [mim::tile::rows_table 16]
    list [llength $table] [lsearch -inline -index 0 $table PB2] [lsearch -inline -index 0 $table WL15] \
        [lsearch -inline -index 0 $table DONE] [lsearch -inline -index 0 $table VPWR]
} -result {30 {PB2 input m2 signal} {WL15 output m3 signal} {DONE output m2 signal} {VPWR inout m2 power}}

# COMMAND
test rows-3.1 {a wrong row count fails before any leaf is read} -body {
    mimtile rows -rows 12 -leaves /nonexistent
} -returnCodes error -match glob -result {*-rows must be 16*got '12'}

test rows-3.2 {a missing leaf names the file it looked for} -setup {
    set folder [makeDirectory halfrows]
    foreach name {decoder replica} {
        foreach suffix {mag spice} {
            close [open [file join $folder $name.$suffix] w]
        }
    }
} -body {
    mimtile rows -leaves $folder
} -cleanup {
    removeDirectory halfrows
} -returnCodes error -match glob -result {*leaf replicaoff has no */halfrows/replicaoff.mag*}

test rows-3.3 {the wrapper fails on a missing leaf with the message} -constraints magic -body {
    list [catch {exec [file join $root bin mimtile] rows -leaves /nonexistent/leaves 2>@1} message] \
        [string match {*leaf decoder has no /nonexistent/leaves/decoder.mag*} $message]
} -result {1 1}

cleanupTests
file delete -force [tcltest::temporaryDirectory]
