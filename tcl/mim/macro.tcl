namespace eval mim::tile::macro {
    variable defaults {words 16 bits 12 leaves leaf cells build out build/colbuf16x12 name colbuf16x12}
    variable help {
        words       {count  "words, one row each; two 2-to-4 predecoders select one of 16"}
        bits        {count  "bits, one colslice each; the control's drivers are sized for 12"}
        leaves      {folder "leaf scripts (rules and port tables)"}
        cells       {folder "drawn cells: leaf/, colslice/ and rowslice/ below it"}
        out         {folder "where the macro's .mag, .gds, .lef and .spice are written"}
        name        {word   "cell name"}
    }
    variable inputs {CS WE A0 A1 A2 A3}     ;# the input latches, left to right
    variable latched {csl wel al0 al1 al2 al3}
    variable route_width 0.4                ;# metal4 routes, as wide as the columns' DI
    variable m4_spacing 0.3
    variable pin_height 0.5
    variable straps {VGND {0.0 0.34} VPWR {0.64 0.98}}   ;# metal3 across the latch row, below its CLK line
}

# PORTS
proc mim::tile::macro_table {bits} {
    set table [list {CLK input m4 signal}]
    foreach input $mim::tile::macro::inputs {
        lappend table [list $input input m2 signal]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend table [list D$bit input m2 signal]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend table [list Q$bit output m4 signal]
    }
    return [concat $table {{VPWR inout m2 power} {VGND inout m3 ground}}]
}

proc mim::tile::macro_ports {bits} {
    lmap port [macro_table $bits] {lindex $port 0}
}

proc mim::tile::macro_counts {words bits} {
    if {$words ne "16"} {
        fail "macro: -words must be 16, because two 2-to-4 predecoders select one of 16 rows, got '$words'"
    }
    if {$bits ne "12"} {
        fail "macro: -bits must be 12, because the control's drivers are sized for 12 columns, got '$bits'"
    }
}

# DRAWN CELLS
# Size, pins and upper metal of a cell as {width height pins shapes}, pins
# and shapes as {name layer x1 y1 x2 y2} in um with layers m1 to m4. A slice
# is read from its LEF in FOLDER, which holds every shape of each pin, and a
# leaf from its plan, recorded from its script in SCRIPTS without Magic.
proc mim::tile::drawn_cell {folder name {scripts ""}} {
    set lef [file join $folder $name.lef]
    if {[file exists $lef]} {
        return [lef_cell $lef]
    }
    try {
        set plan [mim::leaf::plan $name $scripts]
    } trap {MIM} {message} {
        fail "macro: leaf $name: $message"
    }
    set pins {}
    foreach pin [dict get $plan pins] {
        lassign $pin pin_name layer x1 y1 x2 y2
        lappend pins [list $pin_name [layer_name $layer] $x1 $y1 $x2 $y2]
    }
    set shapes {}
    foreach shape [dict get $plan shapes] {
        set layer [layer_name [lindex $shape 0]]
        if {$layer in {m3 m4}} {
            lappend shapes [list "" $layer {*}[lrange $shape 1 end]]
        }
    }
    return [dict create width [dict get $plan width] height [dict get $plan height] pins $pins shapes $shapes]
}

proc mim::tile::layer_name {layer} {
    if {[regexp {^(?:metal|met|m)([1-5])$} $layer -> level]} {
        return m$level
    }
    return $layer
}

proc mim::tile::lef_cell {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width height]} {
        fail "macro: $path has no SIZE"
    }
    set pins {}
    set shapes {}
    set owner ""
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN (\S+)} $line -> owner]} {
        } elseif {[regexp {^\s*OBS\s*$} $line]} {
            set owner ""
        } elseif {[regexp {^\s*LAYER (\S+) ;} $line -> layer]} {
            set layer [layer_name $layer]
        } elseif {[regexp {^\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x1 y1 x2 y2]} {
            set shape [list $owner $layer $x1 $y1 $x2 $y2]
            if {$owner eq ""} {
                lappend shapes $shape
            } else {
                lappend pins $shape
            }
        }
    }
    return [dict create width $width height $height pins $pins shapes $shapes]
}

# The shapes of pin NAME on LAYER; the tallest, lowest, highest or all.
proc mim::tile::pin_shape {cell which name layer {pick tallest}} {
    set found [lsearch -all -inline -exact -index 0 [dict get $cell pins] $name]
    set found [lsearch -all -inline -exact -index 1 $found $layer]
    if {![llength $found]} {
        fail "macro: $which has no pin $name on $layer"
    }
    switch $pick {
        all {return [lmap shape $found {lrange $shape 2 end}]}
        tallest {set found [lsort -real -decreasing -index 0 [lmap shape $found {list [expr {[lindex $shape 5] - [lindex $shape 3]}] {*}$shape}]]}
        lowest {set found [lsort -real -index 4 [lmap shape $found {list 0 {*}$shape}]]}
        highest {set found [lsort -real -decreasing -index 6 [lmap shape $found {list 0 {*}$shape}]]}
    }
    return [lrange [lindex $found 0] 3 end]
}

proc mim::tile::moved {rect x y} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc mim::tile::overlap {low1 high1 low2 high2} {
    expr {min($high1, $high2) - max($low1, $low2) > 1e-6}
}

proc mim::tile::near {a b} {
    expr {abs($a - $b) < 1e-6}
}

proc mim::tile::macro_rules {} {
    if {![info exists ::leaf::rules]} {
        namespace eval ::leaf {}
        uplevel #0 [list source [file join $mim::root leaf rules.tcl]]
    }
    return $::leaf::rules
}

# A via's cut and the pads of the metals on either side, as shapes of NET.
# The pads reach their end enclosure along DIRECTION (x or y). LONG stretches
# the upper pad of a via3 along DIRECTION to meet the least metal area.
proc mim::tile::via {net cut x y {direction y} {long 0}} {
    set rules [macro_rules]
    set size [dict get $rules $cut]
    set half [expr {$size / 2.0}]
    switch $cut {
        via1 {
            set end [expr {$half + [dict get $rules via1_end]}]
            set pads [list m1 $half $end m2 $half $end]
        }
        via2 {
            set m3_half [expr {$half + [dict get $rules m3_over_via2]}]
            set pads [list m2 $half [expr {$half + [dict get $rules via2_end]}] m3 $m3_half $m3_half]
        }
        via3 {
            set side [expr {$half + [dict get $rules via3_end]}]
            set pads [list m3 $side [expr {max($side, $long / 2.0)}] m4 $side [expr {max($side, $long / 2.0)}]]
        }
    }
    set shapes {}
    foreach {layer side end} $pads {
        if {$direction eq "x"} {
            lassign [list $end $side] side end
        }
        lappend shapes [list $net $layer [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]]
    }
    lappend shapes [list $net $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    return $shapes
}

# MACRO PLAN
# LATCH, CONTROL, COLUMN and ROWS are drawn cells as drawn_cell gives them.
# COLUMN also holds periphery, the height below its first tap row, and ROWS
# bottom, the height of replicabot. The control leaf stands left of column
# 0, as wide as its gates need. Six input latches continue the columns'
# latch row to the left under its right part, and rowslice sits on the
# control with its right edge on column 0, so that its rows are the
# columns' rows. The space left of the latches and of rowslice stays empty. Returns the places {cell instance x y}, the shapes {net layer x1 y1
# x2 y2}, the pins {name layer x1 y1 x2 y2 class use} in port order, and the
# macro's width and height.
proc mim::tile::macro_plan {words bits latch control column rows} {
    variable macro::inputs
    variable macro::route_width
    variable macro::m4_spacing
    variable macro::pin_height
    variable macro::straps
    macro_counts $words $bits
    foreach {which cell} [list datalatch $latch control $control colslice $column rowslice $rows] {
        set w($which) [dict get $cell width]
        set h($which) [dict get $cell height]
    }
    set periphery [dict get $column periphery]
    set bottom [dict get $rows bottom]

    # FIT
    set latches [llength $inputs]
    if {![near $w(datalatch) $w(colslice)]} {
        fail "macro: the data latch is $w(datalatch) um wide, not the column pitch of $w(colslice) um"
    }
    set latch_row [expr {$latches * $w(datalatch)}]
    set control_height [expr {$periphery - $bottom - $h(datalatch)}]
    if {![near $h(control) $control_height]} {
        fail [format "macro: the control leaf is %s um tall, but it must be %.3f um: as tall as colslice's periphery (%s) less replicabot (%s) and the latch row (%s)" \
            $h(control) $control_height $periphery $bottom $h(datalatch)]
    }
    if {$w(control) < $latch_row - 1e-6} {
        fail [format "macro: the control leaf is %s um wide, narrower than the %d latches under it (%.3f um)" \
            $w(control) $latches $latch_row]
    }
    set latch_x [expr {$w(control) - $latch_row}]
    set control_y $h(datalatch)
    set rows_y [expr {$control_y + $h(control)}]
    set rows_x [expr {$w(control) - $w(rowslice)}]
    if {$rows_x < -1e-6} {
        fail "macro: rowslice is $w(rowslice) um wide, wider than the control leaf ($w(control) um)"
    }
    if {![near [expr {$h(rowslice) - $bottom}] [expr {$h(colslice) - $periphery}]]} {
        fail [format "macro: rowslice's rows do not line up with the columns' rows: its array is %.3f um tall above replicabot, the columns' %.3f um above their periphery" \
            [expr {$h(rowslice) - $bottom}] [expr {$h(colslice) - $periphery}]]
    }
    for {set row 0} {$row < $words} {incr row} {
        lassign [pin_shape $rows rowslice WL$row m3] - y1 - y2
        lassign [pin_shape $column colslice WL$row m3] - c1 - c2
        if {![near [expr {$rows_y + $y1}] $c1] || ![near [expr {$rows_y + $y2}] $c2]} {
            fail [format "macro: rowslice's WL%d is at y %.3f to %.3f, column 0's at %.3f to %.3f: the row pitch differs" \
                $row [expr {$rows_y + $y1}] [expr {$rows_y + $y2}] $c1 $c2]
        }
    }
    set width [expr {$w(control) + $bits * $w(colslice)}]
    set height [expr {max($h(colslice), $rows_y + $h(rowslice))}]

    # PLACES
    set places {}
    for {set index 0} {$index < $latches} {incr index} {
        lappend places [list datalatch latch$index [expr {$latch_x + $index * $w(datalatch)}] 0.0]
    }
    lappend places [list control control 0.0 $control_y]
    lappend places [list rowslice rows $rows_x $rows_y]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend places [list colslice col$bit [expr {$w(control) + $bit * $w(colslice)}] 0.0]
    }
    set column_x [lmap bit [lsearch -all -index 1 $places col*] {lindex $places $bit 2}]
    set first [lindex $column_x 0]
    set last [lindex $column_x end]

    # Abutting pins of the control leaf
    check_control $control $control_y $latch $latch_x $column $rows $rows_x $rows_y

    set rules [macro_rules]
    set shapes {}
    set half [expr {$route_width / 2.0}]
    set via3_half [expr {[dict get $rules via3] / 2.0 + [dict get $rules via3_end]}]
    set m4 [lsearch -all -inline -index 1 [dict get $latch shapes] m4]
    set first_latch [lmap shape [dict get $latch shapes] {
        lassign $shape net layer x1 y1 x2 y2
        list $net $layer [expr {$latch_x + $x1}] $y1 [expr {$latch_x + $x2}] $y2
    }]

    # LCLK down onto the latch row's CLK line
    lassign [pin_shape $latch datalatch CLK m3] - line_y1 - line_y2
    lassign [pin_shape $control control LCLK m4 lowest] x1 - x2
    set line_y [expr {($line_y1 + $line_y2) / 2.0}]
    set lclk [list lclk m4 $x1 [expr {$line_y - $via3_half}] $x2 $control_y]
    lappend shapes $lclk {*}[via lclk via3 [expr {($x1 + $x2) / 2.0}] $line_y]

    # CLK
    # Straight up to the control's pin where that keeps clear of the latch's
    # DI and of LCLK. Otherwise it rises left of the DI lines and crosses to
    # the pin on metal3 above the DI via pad, whose pads then reach 0.1 um
    # into the control's edge.
    lassign [pin_shape $control control CLK m4 lowest] clk_x1 - clk_x2
    set straight [list CLK m4 $clk_x1 0.0 $clk_x2 $control_y]
    set clear 1
    foreach shape [concat [lsearch -all -inline -index 1 $first_latch m4] [list $lclk]] {
        lassign $shape - - sx1 sy1 sx2 sy2
        if {[overlap [expr {$sx1 - $m4_spacing}] [expr {$sx2 + $m4_spacing}] $clk_x1 $clk_x2]
                && [overlap [expr {$sy1 - $m4_spacing}] [expr {$sy2 + $m4_spacing}] 0.0 $control_y]} {
            set clear 0
        }
    }
    if {$clear} {
        lappend shapes $straight
    } else {
        set pin_x [expr {($clk_x1 + $clk_x2) / 2.0}]
        set top 0.0
        set left [expr {$latch_x + $w(datalatch)}]
        foreach shape $first_latch {
            lassign $shape - layer sx1 sy1 sx2 sy2
            if {$layer eq "m3" && ![near $sy1 $line_y1]} {
                set top [expr {max($top, $sy2)}]
            } elseif {$layer eq "m4"} {
                set left [expr {min($left, $sx1)}]
                if {$sx2 > $pin_x - $via3_half - $m4_spacing} {
                    set top [expr {max($top, $sy2)}]
                }
            }
        }
        set jog_y [mim::draw::snap [expr {$top + $m4_spacing + $via3_half}]]
        set clk_x2 [mim::draw::snap [expr {$left - $m4_spacing}]]
        set clk_x1 [expr {$clk_x2 - $route_width}]
        set clk_x [expr {$clk_x2 - $half}]
        lappend shapes [list CLK m4 $clk_x1 0.0 $clk_x2 $jog_y]
        lappend shapes {*}[via CLK via3 $clk_x $jog_y]
        lappend shapes [list CLK m3 $clk_x [expr {$jog_y - $via3_half}] $pin_x [expr {$jog_y + $via3_half}]]
        lappend shapes {*}[via CLK via3 $pin_x $jog_y]
        lappend shapes [list CLK m4 [expr {$pin_x - $via3_half}] $jog_y [expr {$pin_x + $via3_half}] $control_y]
    }

    # PCH_B up onto replicabot's line and across onto column 0's
    lassign [pin_shape $control control PCH_B m4 highest] x1 - x2
    set pch_x [expr {($x1 + $x2) / 2.0}]
    lassign [moved [pin_shape $rows rowslice PCH_B m3] $rows_x $rows_y] - y1 - y2
    set bottom_y [expr {($y1 + $y2) / 2.0}]
    lassign [pin_shape $column colslice PCH_B m3] - y1 - y2
    set column_y [expr {($y1 + $y2) / 2.0}]
    set column_via [expr {$first + $via3_half}]
    lappend shapes [list pch_b m4 $x1 $rows_y $x2 [expr {$column_y + $via3_half}]]
    lappend shapes [list pch_b m4 $x1 [expr {$column_y - $via3_half}] [expr {$column_via + $via3_half}] [expr {$column_y + $via3_half}]]
    lappend shapes {*}[via pch_b via3 $pch_x $bottom_y] {*}[via pch_b via3 $column_via $column_y]

    # Q of each column down a free metal4 track to the bottom edge, clear of
    # the latch's DI pad. The via stack stands on the track's left edge.
    set q_x1 0.0
    foreach shape $m4 {
        set q_x1 [expr {max($q_x1, [lindex $shape 4])}]
    }
    set q_x1 [mim::draw::snap [expr {$q_x1 + $m4_spacing}]]
    lassign [pin_shape $column colslice Q m1] x1 y1 x2 y2
    set q_y [mim::draw::snap [expr {($y1 + $y2) / 2.0}]]
    set via1_half [expr {[dict get $rules via1] / 2.0}]
    set stack_long [expr {2.0 * [mim::draw::snap [expr {max($via3_half, [dict get $rules m3_area] / (4.0 * $via3_half))}]]}]
    foreach x $column_x bit [lsearch -all $column_x *] {
        set stack_x [expr {$x + $q_x1}]
        lappend shapes [list Q$bit m1 [expr {$x + $x1}] [expr {$q_y - $via1_half}] $stack_x [expr {$q_y + $via1_half}]]
        lappend shapes {*}[via Q$bit via1 $stack_x $q_y] {*}[via Q$bit via2 $stack_x $q_y] \
            {*}[via Q$bit via3 $stack_x $q_y y $stack_long]
        lappend shapes [list Q$bit m4 $stack_x 0.0 [expr {$stack_x + $route_width}] [expr {$q_y + $stack_long / 2.0}]]
    }

    # WGND to VGND in the last column: a via2 onto the VGND track where no
    # bitline or sense amplifier line flanks it, then over the DI line on
    # metal4 and down onto the WGND line.
    set track [pin_shape $column colslice VGND m2]
    set track_x [expr {$last + ([lindex $track 0] + [lindex $track 2]) / 2.0}]
    set tie_y [mim::draw::snap [expr {([lindex [pin_shape $column colslice SAO m2 highest] 3] \
        + [lindex [pin_shape $column colslice BL m2 lowest] 1]) / 2.0}]]
    lassign [pin_shape $column colslice WGND m3] - y1 - y2
    set wgnd_y [expr {($y1 + $y2) / 2.0}]
    set hop_x [expr {$last + $q_x1 + $half}]
    lappend shapes {*}[via VGND via2 $track_x $tie_y]
    lappend shapes [list VGND m3 $track_x [expr {$tie_y - $via3_half}] $hop_x [expr {$tie_y + $via3_half}]]
    lappend shapes {*}[via VGND via3 $hop_x $tie_y]
    lappend shapes [list VGND m4 [expr {$hop_x - $via3_half}] $tie_y [expr {$hop_x + $via3_half}] $wgnd_y]
    lappend shapes {*}[via VGND via3 $hop_x $wgnd_y]

    # Supply straps joining every latch and column track
    set cells [concat [lmap index [lsearch -all -index 1 $places latch*] {lindex $places $index 2}] $column_x]
    dict for {net span} $straps {
        lassign $span y1 y2
        lappend shapes [list $net m3 0.0 $y1 $width $y2]
        set track [pin_shape $column colslice $net m2]
        set y [expr {($y1 + $y2) / 2.0}]
        # The VGND pads lie across, clear of the strip's edge.
        set direction [expr {$net eq "VGND" ? "x" : "y"}]
        foreach x $cells {
            lappend shapes {*}[via $net via2 [expr {$x + ([lindex $track 0] + [lindex $track 2]) / 2.0}] $y $direction]
        }
    }

    # PINS
    set pins [list [list CLK m4 $clk_x1 0.0 $clk_x2 $pin_height input signal]]
    lassign [pin_shape $latch datalatch D m2] x1 y1 x2 y2
    foreach input $inputs index [lsearch -all $inputs *] {
        set x [expr {$latch_x + $index * $w(datalatch)}]
        lappend pins [list $input m2 [expr {$x + $x1}] 0.0 [expr {$x + $x2}] [expr {min($y2, $pin_height)}] input signal]
    }
    lassign [pin_shape $column colslice D m2] x1 y1 x2 y2
    foreach x $column_x bit [lsearch -all $column_x *] {
        lappend pins [list D$bit m2 [expr {$x + $x1}] 0.0 [expr {$x + $x2}] [expr {min($y2, $pin_height)}] input signal]
    }
    foreach x $column_x bit [lsearch -all $column_x *] {
        lappend pins [list Q$bit m4 [expr {$x + $q_x1}] 0.0 [expr {$x + $q_x1 + $route_width}] $pin_height output signal]
    }
    lassign [pin_shape $column colslice VPWR m2] x1 - x2
    lappend pins [list VPWR m2 [expr {$last + $x1}] 0.0 [expr {$last + $x2}] $pin_height inout power]
    lassign [dict get $straps VGND] y1 y2
    lappend pins [list VGND m3 [expr {$width - $m4_spacing}] $y1 $width $y2 inout ground]

    set snapped {}
    foreach shape $shapes {
        lassign $shape net layer x1 y1 x2 y2
        lappend snapped [list $net $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {mim::draw::snap $value}]]
    }
    set pins [lmap pin $pins {lassign $pin name layer x1 y1 x2 y2 class use
        list $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {mim::draw::snap $value}] $class $use}]
    set places [lmap place $places {lassign $place cell instance x y
        list $cell $instance [mim::draw::snap $x] [mim::draw::snap $y]}]
    return [dict create places $places shapes $snapped pins $pins \
        width [mim::draw::snap $width] height [mim::draw::snap $height]]
}

# The control leaf's pins that meet others by abutment must meet them: its
# latched inputs the latches' DI, its bus outputs and DONE rowslice's lines,
# and WEN, SAE and ISO column 0's lines.
proc mim::tile::check_control {control control_y latch latch_x column rows rows_x rows_y} {
    set missed {}
    lassign [pin_shape $latch datalatch DI m4] x1 - x2
    foreach port $mim::tile::macro::latched index [lsearch -all $mim::tile::macro::latched *] {
        set port [string toupper $port]
        lassign [pin_shape $control control $port m4 lowest] c1 - c2
        set offset [expr {$latch_x + $index * [dict get $latch width]}]
        if {![overlap $c1 $c2 [expr {$offset + $x1}] [expr {$offset + $x2}]]} {
            lappend missed "$port (x $c1 to $c2) misses latch $index's DI"
        }
    }
    set bus [lsort -unique [lmap pin [dict get $rows pins] {lindex $pin 0}]]
    foreach port {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN RWL DONE} {
        if {$port ni $bus} {
            continue
        }
        set lines [lsearch -all -inline -exact -index 0 [dict get $rows pins] $port]
        set lines [lsearch -all -inline -exact -real -index 3 $lines 0.0]
        set layer [lindex $lines 0 1]
        lassign [pin_shape $control control $port $layer highest] c1 - c2
        set met 0
        foreach line $lines {
            lassign [moved [lrange $line 2 end] $rows_x $rows_y] r1 - r2
            set met [expr {$met || [overlap $c1 $c2 $r1 $r2]}]
        }
        if {!$met} {
            lappend missed "$port (x $c1 to $c2) misses rowslice's $port"
        }
    }
    foreach port {WEN SAE ISO} {
        lassign [pin_shape $column colslice $port m3] - y1 - y2
        lassign [moved [pin_shape $control control $port m3] 0.0 $control_y] - c1 - c2
        if {![overlap $c1 $c2 $y1 $y2]} {
            lappend missed "$port (y $c1 to $c2) misses column 0's $port line"
        }
    }
    if {[llength $missed]} {
        fail "macro: the control leaf's pins do not meet their neighbours: [join $missed {; }]"
    }
}

# SCHEMATIC
# The subcircuits of each file, each kept once; one defined twice must be the
# same both times.
proc mim::tile::subcircuits {paths} {
    set found {}
    foreach path $paths {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set name ""
        foreach line [split $text \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set block {}
            }
            if {$name eq ""} {
                continue
            }
            lappend block $line
            if {[regexp -nocase {^\.ends} $line]} {
                set block [join $block \n]
                if {[dict exists $found $name] && [dict get $found $name] ne $block} {
                    fail "macro: subcircuit $name differs between the files ([join $paths {, }])"
                }
                dict set found $name $block
                set name ""
            }
        }
    }
    return $found
}

proc mim::tile::subckt_ports {subcircuits name} {
    if {![dict exists $subcircuits $name]} {
        fail "macro: no subcircuit $name in the schematics read"
    }
    set first [lindex [split [dict get $subcircuits $name] \n] 0]
    return [lrange $first 2 end]
}

# An instance line from NETS, a map of its ports; a port it lacks fails.
proc mim::tile::instance_line {instance subcircuits cell nets} {
    set line X$instance
    foreach port [subckt_ports $subcircuits $cell] {
        if {![dict exists $nets $port]} {
            fail "macro: $cell has a port $port that the macro does not wire"
        }
        append line " [dict get $nets $port]"
    }
    return "$line $cell"
}

proc mim::tile::macro_schematic {words bits files name} {
    variable macro::inputs
    variable macro::latched
    macro_counts $words $bits
    set subcircuits [subcircuits $files]
    set lines [list "* $name, written by mimtile macro"]
    dict for {cell block} $subcircuits {
        lappend lines $block ""
    }
    lappend lines ".subckt $name [join [macro_ports $bits]]"
    foreach input $inputs net $latched index [lsearch -all $inputs *] {
        lappend lines [instance_line latch$index $subcircuits datalatch \
            [list D $input CLK lclk DI $net VPWR VPWR VGND VGND]]
    }
    set nets {CLK CLK VPWR VPWR VGND VGND}
    foreach port [subckt_ports $subcircuits control] {
        if {![dict exists $nets $port]} {
            dict set nets $port [string tolower $port]
        }
    }
    lappend lines [instance_line control $subcircuits control $nets]
    set nets {VPWR VPWR VGND VGND}
    foreach port [subckt_ports $subcircuits rowslice] {
        if {![dict exists $nets $port]} {
            dict set nets $port [string tolower $port]
        }
    }
    lappend lines [instance_line rows $subcircuits rowslice $nets]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set nets [list BL bl_$bit BLB blb_$bit Q0 q0_$bit QB0 qb0_$bit PCH_B pch_b WEN wen D D$bit CLK lclk \
            WGND VGND ISO iso SAE sae SAO sao_$bit SAOB saob_$bit Q Q$bit VPWR VPWR VGND VGND]
        for {set row 0} {$row < $words} {incr row} {
            dict set nets WL$row wl$row
        }
        lappend lines [instance_line col$bit $subcircuits colslice $nets]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# MACRO
proc mim::tile::macro {args} {
    set options [options macro $mim::tile::macro::defaults $args]
    dict with options {}
    macro_counts $words $bits
    # -cells is a folder like -leaves, but the option parser does not know it.
    set cells [file normalize [expr {"-cells" in $args ? $cells : [file join $mim::root $cells]}]]
    foreach script {rules datalatch control} {
        if {![file exists [file join $leaves $script.tcl]]} {
            fail "macro: leaf script $script has no [file join $leaves $script.tcl]"
        }
    }
    set folders [dict create datalatch leaf control leaf replicabot leaf colslice colslice rowslice rowslice]
    dict for {cell folder} $folders {
        foreach suffix {mag spice} {
            set path [file join $cells $folder $cell.$suffix]
            if {![file exists $path]} {
                fail "macro: leaf $cell has no $path (run 'make leaves colslice rowslice' first)"
            }
        }
    }
    try {
        mim::leaf::check_sizes
    } trap {MIM SIZES} {message} {
        fail "macro: $message"
    }
    if {[info commands ::getcell] eq ""} {
        fail "macro: the layout must be placed inside Magic (bin/mimtile runs it there)"
    }
    mim::leaf::load_script control $leaves

    # Sizes and pins
    set latch [drawn_cell [file join $cells leaf] datalatch $leaves]
    set control [drawn_cell [file join $cells leaf] control $leaves]
    set labelled [lsort -unique [lmap pin [dict get $control pins] {lindex $pin 0}]]
    set missing {}
    foreach port $::leaf::control::ports {
        if {[lindex $port 0] ni $labelled} {
            lappend missing [lindex $port 0]
        }
    }
    if {[llength $missing]} {
        fail "macro: the control leaf has no pin for [join $missing {, }]"
    }
    set column [drawn_cell [file join $cells colslice] colslice]
    set rows [drawn_cell [file join $cells rowslice] rowslice]
    set periphery 0.0
    foreach leaf [dict keys $mim::tile::periphery_nets] {
        set periphery [expr {$periphery + [dict get [drawn_cell [file join $cells leaf] $leaf $leaves] height]}]
    }
    dict set column periphery $periphery
    dict set rows bottom [dict get [drawn_cell [file join $cells leaf] replicabot $leaves] height]
    set plan [macro_plan $words $bits $latch $control $column $rows]
    set files [lmap {cell folder} {datalatch leaf control leaf rowslice rowslice colslice colslice} {
        file join $cells $folder $cell.spice
    }]
    set schematic [macro_schematic $words $bits $files $name]

    # PLACE
    foreach folder [lsort -unique [dict values $folders]] {
        addpath [file join $cells $folder]
    }
    load $name -silent
    cellname delete $name
    load $name -silent
    foreach place [dict get $plan places] {
        lassign $place cell instance x y
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell
        identify $instance
    }

    # ROUTES
    namespace import -force ::mim::draw::pin ::mim::draw::rect
    foreach shape [dict get $plan shapes] {
        rect {*}[lrange $shape 1 end]
    }
    mim::draw::with_ports $name [macro_table $bits] {
        foreach item [dict get $plan pins] {
            lassign $item port layer x1 y1 x2 y2
            rect $layer $x1 $y1 $x2 $y2
            pin $port $layer $x1 $y1 $x2 $y2
        }
    }
    property mim_size "[dict get $plan width] [dict get $plan height]"

    # WRITE
    select top cell
    file mkdir $out
    mim::leaf::save_in $out $name {gds lef}
    mim::leaf::write_text [file join $out $name.spice] $schematic
    return [dict create width [dict get $plan width] height [dict get $plan height]]
}
