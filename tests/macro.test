package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim

tcltest::configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid]]
file mkdir [tcltest::temporaryDirectory]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# STAND-IN CELLS
# The drawn figures of the leaves that the plan reads, in each cell's own um.
proc latch_cell {} {
    dict create width 3.235 height 4.085 pins {
        {D m2 2.265 0 2.525 0.475} {DI m4 0.84 3.585 1.24 4.085} {CLK m3 0 1.65 3.235 1.99}
    } shapes {
        {"" m3 0 1.65 3.235 1.99} {"" m3 1.305 2.86 1.685 3.5}
        {"" m4 0.84 3.5 1.24 4.085} {"" m4 0.84 2.86 1.685 3.5}
    }
}

# The control's pins stand at fixed offsets from its right edge, given here
# as x - 19.41.
proc control_cell {{height 25.65} {width 19.41}} {
    set pins {}
    foreach {port layer left y1 right y2} {
        CLK m4 -17.425 0 -17.025 0.5  LCLK m4 -16.725 0 -16.325 0.5  PCH_B m4 -1.81 25.15 -1.41 25.65
        WEN m3 -0.3 20.95 0 21.29  SAE m3 -0.3 10.82 0 11.16  ISO m3 -0.3 17.765 0 18.105
    } {
        lappend pins [list $port $layer [expr {$width + $left}] $y1 [expr {$width + $right}] $y2]
    }
    foreach port {CSL WEL AL0 AL1 AL2 AL3} index {0 1 2 3 4 5} {
        set x [expr {$width - 19.41 + 3.235 * $index}]
        lappend pins [list $port m4 [expr {$x + 0.84}] 0 [expr {$x + 1.24}] 0.5]
    }
    dict create width $width height $height pins $pins shapes {}
}

# Word lines 0.34 um tall on the bitcell pitch of 2.02 um, a tap row of
# 1.12 um after eight rows.
proc word_lines {first {pitch 2.02}} {
    set pins {}
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$first + $row * $pitch + ($row >= 8 ? 1.12 : 0.0)}]
        lappend pins [list WL$row m3 0 $y 3.235 [expr {$y + 0.34}]]
    }
    return $pins
}

proc column_cell {} {
    set pins [concat [word_lines 34.14] {
        {PCH_B m3 0 31.51 3.235 31.85} {Q m1 0.91 12.365 1.14 12.76} {D m2 2.265 0 2.525 1.58}
        {VGND m2 0.91 3.87 1.17 67.86} {VGND m2 0.39 0.645 1.17 0.905} {VPWR m2 2.715 0 2.975 67.86}
        {SAO m2 0.51 4.69 0.77 18.76} {BL m2 0.51 21.04 0.77 67.86} {WGND m3 0 23.935 3.235 24.275}
        {WEN m3 0 25.035 3.235 25.375} {SAE m3 0 14.905 3.235 15.245} {ISO m3 0 21.85 3.235 22.19}
    }]
    dict create width 3.235 height 67.86 periphery 32.18 pins $pins shapes {}
}

proc rows_cell {{height 38.125} {pitch 2.02}} {
    set pins [concat [word_lines 4.405 $pitch] {{PCH_B m3 13.1 0.435 16.335 0.775}}]
    set pins [lmap pin $pins {lreplace $pin 2 2 [expr {[lindex $pin 4] - 0.5}]}]
    dict create width 16.335 height $height bottom 2.445 pins $pins shapes {}
}

proc plan {args} {
    set cells [dict create latch [latch_cell] control [control_cell] column [column_cell] rows [rows_cell]]
    set cells [dict merge $cells $args]
    dict with cells {}
    mim::tile::macro_plan 16 12 $latch $control $column $rows
}

proc place_of {plan instance} {
    lrange [lsearch -inline -index 1 [dict get $plan places] $instance] 2 3
}

proc pin_of {plan name} {
    lrange [lsearch -inline -index 0 [dict get $plan pins] $name] 1 5
}

# MACRO PLAN
# A control leaf W wide has its six latches of 3.235 um under its right
# 19.41 um, from x W - 19.41, and column i at W + 3.235 i, so column 11 at
# W + 35.585 and the macro ends at W + 38.82. The control is 32.18 - 2.445
# - 4.085 = 25.65 um tall, so rowslice sits at y 4.085 + 25.65 = 29.735 and
# x W - 16.335. At W 19.41 the latches start at 0, and at W 25.41 at 6.
test macro-1.1 {columns and rowslice sit where the hand puts them} -body {
    lmap width {19.41 25.41} {
        set plan [plan control [control_cell 25.65 $width]]
        list [place_of $plan col0] [place_of $plan col11] [place_of $plan rows] [place_of $plan control] \
            [place_of $plan latch0] [place_of $plan latch5] [dict get $plan width] [dict get $plan height]
    }
} -result {{{19.410 0.000} {54.995 0.000} {3.075 29.735} {0.000 4.085} {0.000 0.000} {16.175 0.000} 58.230 67.860} {{25.410 0.000} {60.995 0.000} {9.075 29.735} {0.000 4.085} {6.000 0.000} {22.175 0.000} 64.230 67.860}}

# CLK comes straight down from the control's pin, 0.3 um right of the DI
# pad's edge at W - 19.41 + 1.685, and is 0.4 um wide. A3 is latch 5's D at W - 19.41 + 16.175 + 2.265. D0 is column 0's D
# at W + 2.265. Q11 runs 0.3 um right of the DI pad's edge at 1.685 in
# column 11: W + 35.585 + 1.985. VPWR is column 11's track at W + 35.585 +
# 2.715.
test macro-1.2 {pins of CLK, A3, D0, Q11 and VPWR against the hand} -body {
    lmap width {19.41 25.41} {
        set plan [plan control [control_cell 25.65 $width]]
        lmap name {CLK A3 D0 Q11 VPWR} {pin_of $plan $name}
    }
} -result {{{m4 1.985 0.000 2.385 0.500} {m2 18.440 0.000 18.700 0.475} {m2 21.675 0.000 21.935 0.500} {m4 56.980 0.000 57.380 0.500} {m2 57.710 0.000 57.970 0.500}} {{m4 7.985 0.000 8.385 0.500} {m2 24.440 0.000 24.700 0.475} {m2 27.675 0.000 27.935 0.500} {m4 62.980 0.000 63.380 0.500} {m2 63.710 0.000 63.970 0.500}}}

test macro-1.3 {pins go left to right in the order of the pin table} -body {
    set names [lmap pin [dict get [plan] pins] {lindex $pin 0}]
    list [lrange $names 0 8] [lrange $names end-3 end]
} -result {{CLK CS WE A0 A1 A2 A3 D0 D1} {Q10 Q11 VPWR VGND}}

# The via3 onto the latch row's CLK line is centred on it, at y 1.82, and
# under the pin at W - 19.41 + 2.885.
test macro-1.4 {LCLK comes down onto the latch row's CLK line} -body {
    lmap width {19.41 25.41} {
        set shapes [lsearch -all -inline -index 0 [dict get [plan control [control_cell 25.65 $width]] shapes] lclk]
        lrange [lsearch -inline -index 1 $shapes via3] 2 end
    }
} -result {{2.725 1.660 3.045 1.980} {8.725 1.660 9.045 1.980}}

# With CLK at 1.6 to 1.9 over the DI pad and LCLK at 2.4 to 2.8, CLK rises
# 0.3 um left of the latch's DI at x 0.84 and crosses over on metal3.
test macro-1.13 {CLK jogs round the DI lines where the latch row leaves no room} -body {
    set control [control_cell]
    dict set control pins [lmap pin [dict get $control pins] {
        switch [lindex $pin 0] {
            CLK {list CLK m4 1.6 0 1.9 0.5}
            LCLK {list LCLK m4 2.4 0 2.8 0.5}
            default {set pin}
        }
    }]
    set plan [plan control $control]
    list [pin_of $plan CLK] [lrange [lsearch -inline -index 0 [dict get $plan shapes] CLK] 1 end]
} -result {{m4 0.140 0.000 0.540 0.500} {m4 0.140 0.000 0.540 3.990}}

test macro-1.5 {-words 8 fails} -body {
    mim::tile::macro_plan 8 12 [latch_cell] [control_cell] [column_cell] [rows_cell]
} -returnCodes error -match glob -result {*-words must be 16, because two 2-to-4 predecoders*got '8'}

test macro-1.6 {-bits 11 fails} -body {
    mim::tile::macro_plan 16 11 [latch_cell] [control_cell] [column_cell] [rows_cell]
} -returnCodes error -match glob -result {*-bits must be 12, because the control's drivers are sized for 12 columns, got '11'}

test macro-1.7 {a control leaf taller than the latch row allows fails} -body {
    plan control [control_cell 25.655]
} -returnCodes error -match glob -result {*control leaf is 25.655 um tall, but it must be 25.650 um*}

test macro-1.14 {a control leaf narrower than the six latches fails} -body {
    plan control [control_cell 25.65 19.405]
} -returnCodes error -match glob -result {*control leaf is 19.405 um wide, narrower than the 6 latches under it (19.410 um)}

test macro-1.8 {a rowslice whose rows are taller than the columns' fails} -body {
    plan rows [rows_cell 38.68]
} -returnCodes error -match glob -result {*rowslice's rows do not line up*36.235 um tall above replicabot, the columns' 35.680*}

test macro-1.9 {word lines on another row pitch fail} -body {
    plan rows [rows_cell 38.125 2.03]
} -returnCodes error -match glob -result {*rowslice's WL1 is at y 36.170 to 36.510, column 0's at 36.160 to 36.500: the row pitch differs}

test macro-1.10 {a latched input of the control that misses its latch fails} -body {
    set control [control_cell]
    dict set control pins [lmap pin [dict get $control pins] {
        expr {[lindex $pin 0] eq "AL2" ? [lreplace $pin 2 4 8.0 0 8.4] : $pin}
    }]
    plan control $control
} -returnCodes error -match glob -result {*AL2 (x 8.0 to 8.4) misses latch 4's DI*}

# AL2 at 13.78 to 14.18, its place from the left edge of a 19.41 um leaf,
# misses latch 4's DI at 6 + 12.94 + 0.84 in a leaf 25.41 um wide.
test macro-1.15 {a wider control leaf whose pins keep their x from its left edge fails} -body {
    set control [control_cell 25.65 25.41]
    dict set control pins [lmap pin [dict get $control pins] {
        expr {[lindex $pin 0] eq "AL2" ? [lreplace $pin 2 4 13.78 0 14.18] : $pin}
    }]
    plan control $control
} -returnCodes error -match glob -result {*AL2 (x 13.78 to 14.18) misses latch 4's DI*}

test macro-1.11 {a control leaf without WEN fails by name} -body {
    set control [control_cell]
    dict set control pins [lsearch -all -inline -not -index 0 [dict get $control pins] WEN]
    plan control $control
} -returnCodes error -match glob -result {*control has no pin WEN on m3}

test macro-1.12 {the tallest, lowest and highest shape, given in both orders} -body {
    set low {VGND m2 0 0 1 2}
    set high {VGND m2 0 5 1 6}
    set tall {VGND m2 0 1 1 4.5}
    lmap order [list [list $low $high $tall] [list $tall $high $low]] {
        set cell [dict create pins $order]
        lmap pick {tallest lowest highest} {mim::tile::pin_shape $cell test VGND m2 $pick}
    }
} -result {{{0 1 1 4.5} {0 0 1 2} {0 5 1 6}} {{0 1 1 4.5} {0 0 1 2} {0 5 1 6}}}

# DRAWN CELLS
test macro-2.1 {a leaf's size, pins and upper metal come from its plan, lower metal left out} -setup {
    set scripts [file join [temporaryDirectory] scripts]
    file mkdir $scripts
    file copy -force [file join $root leaf rules.tcl] $scripts
    write_file [file join $scripts stub.tcl] [join {
        "namespace eval leaf::stub { variable ports {{DI output m4 signal}} }"
        "proc leaf::stub::layout {sizes} {"
        "    mim::draw::rect m4 0.84 2.86 1.685 3.5"
        "    mim::draw::rect m2 0 0 1 1"
        "    mim::draw::pin DI m4 0.84 3.585 1.24 4.085"
        "    mim::draw::fixed_box 3.235 4.085"
        "}"
    } \n]
} -body {
    set cell [mim::tile::drawn_cell [file join [temporaryDirectory] nocells] stub $scripts]
    list [dict get $cell width] [dict get $cell height] [dict get $cell pins] [dict get $cell shapes]
} -cleanup {
    file delete -force $scripts
} -result {3.235 4.085 {{DI m4 0.840 3.585 1.240 4.085}} {{{} m4 0.840 2.860 1.685 3.500}}}

test macro-2.2 {a leaf whose layout sets no size fails} -setup {
    set scripts [file join [temporaryDirectory] scripts]
    file mkdir $scripts
    file copy -force [file join $root leaf rules.tcl] $scripts
    write_file [file join $scripts stub.tcl] [join {
        "namespace eval leaf::stub { variable ports {{DI output m4 signal}} }"
        "proc leaf::stub::layout {sizes} { mim::draw::pin DI m4 0.84 3.585 1.24 4.085 }"
    } \n]
} -body {
    mim::tile::drawn_cell [file join [temporaryDirectory] nocells] stub $scripts
} -cleanup {
    file delete -force $scripts
} -returnCodes error -match glob -result {*leaf stub*sets no fixed box*}

test macro-2.3 {a slice's pins and size come from its LEF, OBS apart} -setup {
    set path [write_file [file join [temporaryDirectory] drawn slice.lef] [join {
        "MACRO slice" "  SIZE 3.235 BY 67.860 ;" "  PIN Q" "    PORT" "      LAYER met1 ;"
        "        RECT 0.910 12.365 1.140 12.760 ;" "    END" "  END Q" "  OBS" "      LAYER met4 ;"
        "        RECT 0.840 3.500 1.240 27.200 ;" "  END" "END slice"
    } \n]]
} -body {
    set cell [mim::tile::drawn_cell [file dirname $path] slice]
    list [dict get $cell width] [dict get $cell height] [dict get $cell pins] [dict get $cell shapes]
} -cleanup {
    file delete -force [file dirname $path]
} -result {3.235 67.860 {{Q m1 0.910 12.365 1.140 12.760}} {{{} m4 0.840 3.500 1.240 27.200}}}

test macro-2.4 {a LEF without SIZE fails} -setup {
    set path [write_file [file join [temporaryDirectory] drawn slice.lef] "MACRO slice\nEND slice\n"]
} -body {
    mim::tile::drawn_cell [file dirname $path] slice
} -cleanup {
    file delete -force [file dirname $path]
} -returnCodes error -match glob -result {*/drawn/slice.lef has no SIZE}

# SCHEMATIC
proc stand_in_schematics {folder} {
    set ports {
        datalatch {D CLK DI VPWR VGND}
        control {CLK CSL WEL AL0 AL1 AL2 AL3 DONE LCLK PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN RWL PCH_B WEN SAE ISO VPWR VGND}
        rowslice {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN RWL PCH_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DONE VPWR VGND}
        colslice {BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 Q0 QB0 PCH_B WEN D CLK WGND ISO SAE SAO SAOB Q VPWR VGND}
    }
    set files {}
    dict for {cell list} $ports {
        set text "* $cell\n.subckt $cell $list\n.ends $cell\n"
        if {$cell eq "colslice"} {
            set text ".subckt datalatch D CLK DI VPWR VGND\n.ends datalatch\n$text"
        }
        lappend files [write_file [file join $folder $cell.spice] $text]
    }
    return $files
}

test macro-3.1 {the top subckt's ports and column 0's instance} -setup {
    set files [stand_in_schematics [file join [temporaryDirectory] schematics]]
} -body {
    set text [mim::tile::macro_schematic 16 12 $files colbuf16x12]
    list [regexp -line {^\.subckt colbuf16x12 CLK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 VPWR VGND$} $text] \
        [regexp -line {^Xcol0 bl_0 blb_0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 q0_0 qb0_0 pch_b wen D0 lclk VGND iso sae sao_0 saob_0 Q0 VPWR VGND colslice$} $text] \
        [regexp -line {^Xlatch5 A3 lclk al3 VPWR VGND datalatch$} $text] \
        [regexp -line {^Xcontrol CLK csl wel al0 al1 al2 al3 done lclk pa0 .* pch_b wen sae iso VPWR VGND control$} $text] \
        [regexp -all -line {^\.subckt datalatch } $text] \
        [regexp -all -line {^X.* colslice$} $text]
} -cleanup {
    file delete -force [file join [temporaryDirectory] schematics]
} -result {1 1 1 1 1 12}

test macro-3.2 {no ideal element in the top subckt} -setup {
    set files [stand_in_schematics [file join [temporaryDirectory] schematics]]
} -body {
    set text [mim::tile::macro_schematic 16 12 $files colbuf16x12]
    regexp -all -nocase -line {^[VRCLIE]} $text
} -cleanup {
    file delete -force [file join [temporaryDirectory] schematics]
} -result 0

test macro-3.3 {a subckt defined two ways fails} -setup {
    set files [stand_in_schematics [file join [temporaryDirectory] schematics]]
    write_file [lindex $files 0] ".subckt datalatch D CLK DI VGND\n.ends datalatch\n"
} -body {
    mim::tile::macro_schematic 16 12 $files colbuf16x12
} -cleanup {
    file delete -force [file join [temporaryDirectory] schematics]
} -returnCodes error -match glob -result {*subcircuit datalatch differs between the files*}

test macro-3.4 {a column port that the macro does not wire fails} -setup {
    set files [stand_in_schematics [file join [temporaryDirectory] schematics]]
    write_file [lindex $files 3] ".subckt colslice BL BLB TEST VPWR VGND\n.ends colslice\n"
} -body {
    mim::tile::macro_schematic 16 12 $files colbuf16x12
} -cleanup {
    file delete -force [file join [temporaryDirectory] schematics]
} -returnCodes error -match glob -result {*colslice has a port TEST that the macro does not wire}

# COMMAND
test macro-4.1 {a wrong bit count fails before any leaf is read} -body {
    mimtile macro -bits 11 -cells /nonexistent
} -returnCodes error -match glob -result {*-bits must be 12*got '11'}

test macro-4.2 {a missing leaf names the file it looked for} -setup {
    set folder [makeDirectory halfmacro]
    foreach suffix {mag spice} {
        write_file [file join $folder leaf datalatch.$suffix] ""
    }
} -body {
    mimtile macro -leaves [file join $root leaf] -cells $folder
} -cleanup {
    removeDirectory halfmacro
} -returnCodes error -match glob -result {*leaf control has no */halfmacro/leaf/control.mag*}

test macro-4.3 {a missing leaf script names the file it looked for} -setup {
    set folder [makeDirectory scripts]
    write_file [file join $folder rules.tcl] ""
} -body {
    mimtile macro -leaves $folder
} -cleanup {
    removeDirectory scripts
} -returnCodes error -match glob -result {*leaf script datalatch has no */scripts/datalatch.tcl}

test macro-4.4 {the wrapper fails on a missing leaf with the message} -constraints magic -body {
    list [catch {exec [file join $root bin mimtile] macro -cells /nonexistent/cells 2>@1} message] \
        [string match {*leaf datalatch has no /nonexistent/cells/leaf/datalatch.mag*} $message]
} -result {1 1}

cleanupTests
file delete -force [tcltest::temporaryDirectory]
