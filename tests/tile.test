package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim

tcltest::configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid]]
file mkdir [tcltest::temporaryDirectory]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

# COLUMN PLAN
test tile-1.1 {sixteen rows get three tap rows and mirrored pairs} -body {
    set plan [mim::tile::column_plan 16 8 1.81 1.0]
    set places [dict get $plan places]
    list [llength $places] \
        [lmap place $places {lindex $place 0}] \
        [lmap place [lrange $places 1 4] {lindex $place 3}] \
        [dict get $plan height]
} -result {19 {taprow bitcell bitcell bitcell bitcell bitcell bitcell bitcell bitcell taprow bitcell bitcell bitcell bitcell bitcell bitcell bitcell bitcell taprow} {0 1 0 1} 31.960}

test tile-1.2 {rows sit on the pitch of the cell} -body {
    set places [dict get [mim::tile::column_plan 16 8 1.81 1.0] places]
    lmap index {1 2 9 10 11} {format %.3f [lindex $places $index 2]}
} -result {1.000 2.810 15.480 16.480 18.290}

test tile-1.3 {an odd row count fails} -body {
    mim::tile::column_plan 15 8 1.81 1.0
} -returnCodes error -match glob -result {*-rows must be even*got 15}

test tile-1.4 {a row count that is no whole number of tap groups fails} -body {
    mim::tile::column_plan 12 8 1.81 1.0
} -returnCodes error -match glob -result {*-rows 12 is not a whole number of 8-row groups*}

test tile-1.5 {a row count that is not a number fails} -body {
    mim::tile::column_plan sixteen 8 1.81 1.0
} -returnCodes error -match glob -result {*-rows must be a whole number*got 'sixteen'}

test tile-1.6 {zero rows fail} -body {
    mim::tile::column_plan 0 8 1.81 1.0
} -returnCodes error -match glob -result {*-rows must be a whole number of at least 2*}

# LEAVES AND OPTIONS
test tile-2.1 {a missing leaf names the file it looked for} -setup {
    set empty [makeDirectory noleaves]
} -body {
    mimtile column -leaves $empty
} -cleanup {
    removeDirectory noleaves
} -returnCodes error -match glob -result {*leaf bitcell has no */noleaves/bitcell.mag*}

test tile-2.2 {a leaf with a layout and no schematic fails} -setup {
    set folder [makeDirectory halfleaves]
    foreach name {bitcell taprow} {
        close [open [file join $folder $name.mag] w]
    }
} -body {
    mimtile column -leaves $folder
} -cleanup {
    removeDirectory halfleaves
} -returnCodes error -match glob -result {*leaf bitcell has no */halfleaves/bitcell.spice*}

test tile-2.3 {an unknown option fails} -body {
    mimtile column -words 16
} -returnCodes error -match glob -result {*unknown option -words*}

test tile-2.4 {a wrong row count fails before any leaf is read} -body {
    mimtile column -rows 10 -leaves /nonexistent
} -returnCodes error -match glob -result {*-rows 10 is not a whole number*}

test tile-2.5 {an unknown leaf script fails} -body {
    mimtile leaf nosuch -out [makeDirectory leafout]
} -cleanup {
    removeDirectory leafout
} -returnCodes error -match glob -result {*leaf nosuch: no script*}

test tile-2.6 {a missing periphery leaf names the file it looked for} -setup {
    set folder [makeDirectory noperiphery]
    foreach name {bitcell taprow} {
        foreach suffix {mag spice} {
            close [open [file join $folder $name.$suffix] w]
        }
    }
} -body {
    mimtile column -leaves $folder
} -cleanup {
    removeDirectory noperiphery
} -returnCodes error -match glob -result {*leaf datalatch has no */noperiphery/datalatch.mag*}

test tile-2.7 {port labels of a leaf come out in um} -setup {
    set folder [makeDirectory labels]
    set path [file join $folder leaf.mag]
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\n<< labels >>\nrlabel metal3 0 29 647 97 0 SAE\nport 4 nsew signal input\nrlabel metal1 170 1214 216 1294 0 SAO"
    close $channel
} -body {
    mim::tile::leaf_pins $path
} -cleanup {
    removeDirectory labels
} -result {{SAE metal3 0.0 0.145 3.235 0.485} {SAO metal1 0.85 6.07 1.08 6.47}}

# SCHEMATIC
test tile-3.1 {the column schematic brings out row 0 and every word line} -setup {
    set folder [makeDirectory schematic]
    foreach {leaf ports} {
        bitcell {BL BLB WL Q QB VPWR VGND}
        datalatch {D CLK DI VPWR VGND}
        outlatch {SAO SAOB Q VPWR VGND}
        senseamp {BL BLB ISO SAE SAO SAOB VPWR VGND}
        writedriver {BL BLB WEN D WGND VPWR VGND}
        precharge {BL BLB PCH_B VPWR VGND}
    } {
        set channel [open [file join $folder $leaf.spice] w]
        puts $channel ".subckt $leaf $ports\n.ends $leaf"
        close $channel
    }
} -body {
    set text [mim::tile::column_schematic 16 $folder]
    set ports [mim::tile::column_ports 16]
    list [llength $ports] [lindex $ports 2] [lrange $ports 18 end] \
        [regexp -all -line {^Xrow[0-9]+ } $text] \
        [regexp -line {^Xrow0 BL BLB WL0 Q0 QB0 VPWR VGND bitcell$} $text] \
        [regexp -line {^Xdatalatch D CLK DI VPWR VGND datalatch$} $text] \
        [regexp -line {^Xwritedriver BL BLB WEN DI WGND VPWR VGND writedriver$} $text]
} -cleanup {
    removeDirectory schematic
} -result {32 WL0 {Q0 QB0 PCH_B WEN D CLK WGND ISO SAE SAO SAOB Q VPWR VGND} 16 1 1 1}

# WRAPPER
test tile-4.1 {the wrapper fails on a wrong row count with the message} -constraints magic -body {
    list [catch {exec [file join $root bin mimtile] column -rows 15 2>@1} message] \
        [string match {*-rows must be even*} $message]
} -result {1 1}

test tile-4.2 {the wrapper fails on a missing leaf with the message} -constraints magic -body {
    list [catch {exec [file join $root bin mimtile] column -leaves /nonexistent/leaves 2>@1} message] \
        [string match {*leaf bitcell has no /nonexistent/leaves/bitcell.mag*} $message]
} -result {1 1}

cleanupTests
file delete -force [tcltest::temporaryDirectory]
