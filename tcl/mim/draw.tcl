namespace eval mim::draw {
    variable grid 0.005
    variable recording 0            ;# 1 while shapes are recorded instead of painted
    variable record {}              ;# shapes, pins and size of the recorded drawing
    variable cell ""                ;# cell whose port table is in use
    variable ports {}               ;# that table as name -> {direction layer use}
    variable pinned {}              ;# ports given a pin so far
    variable layer_names {locali li metal1 m1 metal2 m2 metal3 m3 metal4 m4}
    namespace export rect cut pin snap fixed_box strip polycont stack rule
}

# Round up to the manufacturing grid, in um.
proc mim::draw::snap {value} {
    variable grid
    set steps [expr {$value / $grid}]
    set rounded [expr {round($steps)}]
    if {abs($steps - $rounded) > 1e-6} {
        set rounded [expr {int(ceil($steps - 1e-6))}]
    }
    return [format %.3f [expr {$rounded * $grid}]]
}

proc mim::draw::rect {layer x1 y1 x2 y2} {
    variable recording
    if {$recording} {
        variable record
        dict lappend record shapes [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
        return
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A square cut of SIZE centred on X Y, with PAD painted around it as LAYERS.
proc mim::draw::cut {cut size x y} {
    set half [expr {$size / 2.0}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The port's class and use come from the port table in use, and its layer
# must be the table's.
proc mim::draw::pin {name layer x1 y1 x2 y2} {
    variable cell
    variable ports
    variable pinned
    variable recording
    if {$cell eq ""} {
        return -code error -errorcode {MIM PORTS TABLE} \
            "pin $name: no port table is in use, so its direction and use are unknown"
    }
    if {![dict exists $ports $name]} {
        return -code error -errorcode {MIM PORTS UNKNOWN} "pin $name: $cell has no port $name in its port table"
    }
    lassign [dict get $ports $name] direction table_layer use
    if {[layer_name $layer] ne $table_layer} {
        return -code error -errorcode {MIM PORTS LAYER} \
            "pin $name of $cell is drawn on $layer, but its port table puts it on $table_layer"
    }
    lappend pinned $name
    set box [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
    if {$recording} {
        variable record
        dict lappend record pins [list $name $table_layer {*}$box]
        return
    }
    box values {*}[lmap value $box {string cat $value um}]
    label $name c $layer
    port make
    # A label whose box holds another label is named here, because Magic
    # finds no single label under such a box.
    port $name class $direction
    port $name use $use
}

proc mim::draw::layer_name {layer} {
    variable layer_names
    if {[dict exists $layer_names $layer]} {
        return [dict get $layer_names $layer]
    }
    return $layer
}

# Internal units change as finer geometry is painted, so the box does the scaling.
proc mim::draw::fixed_box {width height} {
    variable recording
    if {$recording} {
        variable record
        dict set record width [snap $width]
        dict set record height [snap $height]
        return
    }
    box values 0um 0um [snap $width]um [snap $height]um
    property FIXED_BBOX [box values]
    property mim_size "[snap $width] [snap $height]"
}

# Magic writes FIXED_BBOX at twice its size into a file with magscale 1 2,
# and reads it back unscaled, so the saved line is rewritten from mim_size.
proc mim::draw::mend_fixed_box {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {string mim_size ([0-9.]+) ([0-9.]+)} $text -> width height]} {
        return
    }
    set scale [expr {[regexp {magscale 1 2} $text] ? 200 : 100}]
    set box [format "0 0 %d %d" [expr {round($width * $scale)}] [expr {round($height * $scale)}]]
    regsub {string FIXED_BBOX [-0-9 ]+} $text "string FIXED_BBOX $box" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# RECORDING AND PORT TABLES
# SCRIPT runs in the caller's scope with the drawing commands recording
# instead of painting, so a layout can be planned in plain tclsh. Returns the
# shapes and pins as {layer x1 y1 x2 y2} and {name layer x1 y1 x2 y2} on the
# grid, and the fixed box's width and height.
proc mim::draw::record {script} {
    variable recording
    variable record
    set saved [list $recording $record]
    set recording 1
    set record [dict create shapes {} pins {} width "" height ""]
    try {
        uplevel 1 $script
        return $record
    } finally {
        lassign $saved recording record
    }
}

# SCRIPT runs in the caller's scope with TABLE, the port table of cell NAME
# as {name direction layer use} entries, in use by pin. Every port must get a
# pin.
proc mim::draw::with_ports {name table script} {
    variable cell
    variable ports
    variable pinned
    set saved [list $cell $ports $pinned]
    set cell $name
    set ports {}
    foreach entry $table {
        dict set ports [lindex $entry 0] [lrange $entry 1 3]
    }
    set pinned {}
    try {
        set result [uplevel 1 $script]
        set missing {}
        foreach port [dict keys $ports] {
            if {$port ni $pinned} {
                lappend missing $port
            }
        }
        if {[llength $missing]} {
            return -code error -errorcode {MIM PORTS PIN} "$name: no pin is drawn for [join $missing {, }]"
        }
        return $result
    } finally {
        lassign $saved cell ports pinned
    }
}

# DEVICES AND STACKS
# Rule values come from the leaves' table.
proc mim::draw::rule {name} {
    return [dict get $::leaf::rules $name]
}

# A horizontal diffusion strip of DEVICE (nfet, pfet, nfetlvt or pfetlvt) whose lower left corner
# is X Y and whose height is WIDTH, the device width. TERMINALS names the
# diffusion regions left to right, one more than LENGTHS, the gate lengths. A
# region named "" is a series node with no contact. Returns the x of each
# region's contact column, the gate spans and the strip's right edge.
proc mim::draw::strip {device x y width terminals lengths} {
    set type [dict get {nfet ndiff pfet pdiff nfetlvt ndiff pfetlvt pdiff} $device]
    if {[llength $terminals] != [llength $lengths] + 1} {
        return -code error "strip: [llength $terminals] regions for [llength $lengths] gates"
    }
    set licon [rule licon]
    set enclosure [rule diff_over_licon]
    set to_gate [rule licon_to_gate]
    set series [rule series_gate_spacing]
    set contact [dict create pdiff pdc ndiff ndc]
    set cut [dict get $contact $type]

    set columns {}
    set gates {}
    set edge $x
    foreach terminal $terminals length [concat $lengths {{}}] index [lsearch -all $terminals *] {
        if {$terminal ne ""} {
            set centre [expr {$edge + ($index == 0 ? $enclosure : $to_gate) + $licon / 2.0}]
            lappend columns $terminal $centre
            set edge [expr {$centre + $licon / 2.0}]
            if {$length ne ""} {
                set edge [expr {$edge + $to_gate}]
            }
        } elseif {$index == 0 || $index == [llength $terminals] - 1} {
            return -code error "strip: the end regions must be contacted"
        } else {
            set edge [expr {$edge + $series}]
        }
        if {$length ne ""} {
            lappend gates [list $edge [expr {$edge + $length}]]
            set edge [expr {$edge + $length}]
        }
    }
    if {[lindex $terminals end] ne ""} {
        set edge [expr {$edge + $enclosure}]
    }
    rect $type $x $y $edge [expr {$y + $width}]

    # Gates over the diffusion
    set endcap [rule poly_endcap]
    foreach gate $gates {
        rect poly [lindex $gate 0] [expr {$y - $endcap}] [lindex $gate 1] [expr {$y + $width + $endcap}]
        rect $device [lindex $gate 0] $y [lindex $gate 1] [expr {$y + $width}]
    }

    # Contact columns
    set pitch [expr {$licon + [rule licon_spacing]}]
    set count [expr {max(1, int(floor(($width - 2 * $enclosure - $licon) / $pitch + 1e-9)) + 1)}]
    set span [expr {($count - 1) * $pitch}]
    set first [expr {$y + $width / 2.0 - $span / 2.0}]
    set li_end [rule li_over_licon_end]
    foreach {terminal centre} $columns {
        for {set index 0} {$index < $count} {incr index} {
            cut $cut $licon $centre [expr {$first + $index * $pitch}]
        }
        rect li [expr {$centre - $licon / 2.0}] [expr {$first - $licon / 2.0 - $li_end}] \
            [expr {$centre + $licon / 2.0}] [expr {$first + $span + $licon / 2.0 + $li_end}]
    }
    return [dict create columns $columns gates $gates right $edge bottom $y top [expr {$y + $width}]]
}

# A poly contact centred on X Y with its poly pad, long in DIRECTION, and an li pad.
proc mim::draw::polycont {x y {direction horizontal}} {
    set half [expr {[rule licon] / 2.0}]
    set side [expr {$half + [rule poly_over_licon]}]
    set end [expr {$half + [rule poly_over_licon_end]}]
    set li_end [expr {$half + [rule li_over_licon_end]}]
    if {$direction eq "horizontal"} {
        rect poly [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
        rect li [expr {$x - $li_end}] [expr {$y - $half}] [expr {$x + $li_end}] [expr {$y + $half}]
    } else {
        rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
        rect li [expr {$x - $half}] [expr {$y - $li_end}] [expr {$x + $half}] [expr {$y + $li_end}]
    }
    cut pc [rule licon] $x $y
}

# Vias from BOTTOM (li or m1) up to TOP (m1 to m4) centred on X Y, with pads
# that meet each via's enclosure along DIRECTION. A stack to m4 returns the
# half sizes of its top pad.
proc mim::draw::stack {x y top {direction horizontal} {bottom li}} {
    set mcon [rule mcon]
    set via1 [rule via1]
    set via2 [rule via2]
    if {$bottom eq "li"} {
        cut mcon $mcon $x $y
    }
    set half [expr {$via1 / 2.0}]
    set long [expr {$half + [rule via1_end]}]
    if {$direction eq "horizontal"} {
        rect m1 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    } else {
        rect m1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
    if {$top eq "m1"} {
        return
    }
    cut via1 $via1 $x $y
    if {$top eq "m2"} {
        if {$direction eq "horizontal"} {
            rect m2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
        } else {
            rect m2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
        }
        return
    }
    set half2 [expr {$via2 / 2.0}]
    set long2 [expr {$half2 + [rule via2_end]}]
    if {$direction eq "horizontal"} {
        rect m2 [expr {$x - $long2}] [expr {$y - $half2}] [expr {$x + $long2}] [expr {$y + $half2}]
    } else {
        rect m2 [expr {$x - $half2}] [expr {$y - $long2}] [expr {$x + $half2}] [expr {$y + $long2}]
    }
    cut via2 $via2 $x $y
    set m3_half [expr {$half2 + [rule m3_over_via2]}]
    if {$top eq "m3"} {
        rect m3 [expr {$x - $m3_half}] [expr {$y - $m3_half}] [expr {$x + $m3_half}] [expr {$y + $m3_half}]
        return
    }

    # The metal3 and metal4 pads reach the least area on their own, so that
    # the stack passes DRC before a route joins it.
    set via3 [rule via3]
    set side [expr {max($m3_half, $via3 / 2.0 + [rule via3_end])}]
    set long [snap [expr {max($side, [rule m3_area] / (4.0 * $side))}]]
    if {$direction eq "horizontal"} {
        lassign [list $long $side] half_x half_y
    } else {
        lassign [list $side $long] half_x half_y
    }
    foreach layer {m3 m4} {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    cut via3 $via3 $x $y
    return [list $half_x $half_y]
}
