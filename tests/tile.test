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

# SCHEMATIC
test tile-3.1 {the column schematic brings out row 0 and every word line} -body {
    set text [mim::tile::column_schematic 16]
    set ports [mim::tile::column_ports 16]
    list [llength $ports] [lindex $ports 2] [lrange $ports 18 end] \
        [regexp -all -line {^Xrow[0-9]+ } $text] \
        [regexp -line {^Xrow0 BL BLB WL0 Q0 QB0 VPWR VGND bitcell$} $text] \
        [regexp -line {^Xrow5 BL BLB WL5 q_5 qb_5 VPWR VGND bitcell$} $text] \
        [regexp -line {^Xdatalatch D CLK DI VPWR VGND datalatch$} $text] \
        [regexp -line {^Xwritedriver BL BLB WEN DI WGND VPWR VGND writedriver$} $text]
} -result {32 WL0 {Q0 QB0 PCH_B WEN D CLK WGND ISO SAE SAO SAOB Q VPWR VGND} 16 1 1 1 1}

# The Monte Carlo seeds of the sizing decks follow this order.
test tile-3.2 {subckts and instances keep the device order} -body {
    set text [mim::tile::column_schematic 16]
    list [regexp -all -inline -line {^\.subckt \S+} $text] \
        [lmap line [regexp -all -inline -line {^X[a-z]+ .*$} $text] {lindex $line 0}]
} -result {{{.subckt bitcell} {.subckt outlatch} {.subckt senseamp} {.subckt writedriver} {.subckt precharge} {.subckt datalatch} {.subckt colslice}} {Xoutlatch Xsenseamp Xwritedriver Xprecharge Xdatalatch}}

test tile-3.3 {overrides replace the sizes of their leaf only} -body {
    set text [mim::tile::column_schematic 16 {writedriver {driver_w 2.5}}]
    set driver [dict get [mim::leaf::sizes writedriver] driver_w]
    list [regexp -all -line {^XN[1-4] .* w=2\.5 } $text] [regexp -all -line " w=$driver " $text]
} -result {4 0}

test tile-3.4 {the column's port table gives every port a direction and use} -body {
    set table [mim::tile::column_table 16]
    list [lsearch -inline -index 0 $table WL3] [lsearch -inline -index 0 $table WGND] \
        [lsearch -inline -index 0 $table VGND]
} -result {{WL3 input m3 signal} {WGND inout m3 signal} {VGND inout m2 ground}}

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
