namespace eval mim::tile::rows {
    variable defaults {rows 16 tap_every 8 leaves build/leaf out build/rowslice name rowslice}
    variable help {
        rows        {count  "word lines, one decoder slice each"}
        tap_every   {count  "rows between tap rows, as in the array"}
        leaves      {folder "where the drawn leaves (.mag and .spice) are found"}
        out         {folder "where rowslice's .mag, .gds, .lef and .spice are written"}
        name        {word   "cell name"}
    }
    # Vertical metal2 lines left of the decoder slices, left to right
    variable lines {VGND VPWR PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN}
    variable line_width 0.26            ;# a via1 wide
    variable line_pitch 0.46
    variable line_margin 0.03            ;# the first line's via pad meets the left edge
    variable bus_gap 0.3                ;# last line to the decoder slices
    variable leaves {decoder replica replicaoff replicabot taprow}
}

# The ports of the row slice in subckt order, as a port table. WLEN is an
# output in the committed LEF, so it stays one until that view is written
# anew.
proc mim::tile::rows_table {rows} {
    set table {}
    foreach line {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3} {
        lappend table [list $line input m2 signal]
    }
    lappend table {WLEN output m2 signal} {RWL input m1 signal} {PCH_B input m3 signal}
    for {set row 0} {$row < $rows} {incr row} {
        lappend table [list WL$row output m3 signal]
    }
    lappend table {DONE output m2 signal} {VPWR inout m2 power} {VGND inout m2 ground}
    return [mim::leaf::check_ports rowslice $table]
}

proc mim::tile::rows_ports {rows} {
    lmap entry [rows_table $rows] {lindex $entry 0}
}

# ROW PLAN
# The replica column is the array's column plan with replicabot below it, and
# each bitcell row holds a decoder slice to its left, flipped as the row is.
# The k active replica cells are the rows nearest the detector. Returns the
# places {leaf instance x y flipped}, the bus lines {name x}, and the sizes.
proc mim::tile::rows_plan {rows tap_every k cell_height cell_width tap_height bottom_height decoder_width} {
    variable rows::lines
    variable rows::line_width
    variable rows::line_pitch
    variable rows::line_margin
    variable rows::bus_gap
    if {$rows ne "16"} {
        fail "rows: -rows must be 16, because two 2-to-4 predecoders select one of 16 rows, got '$rows'"
    }
    if {![string is integer -strict $k] || $k < 1 || $k > $rows} {
        fail "rows: the replica's k must be a whole number from 1 to $rows, got '$k'"
    }
    set column [column_plan $rows $tap_every $cell_height $tap_height [list [list replicabot $bottom_height]]]

    set bus [mim::draw::snap [expr {$line_margin + ([llength $lines] - 1) * $line_pitch + $line_width + $bus_gap}]]
    set line_x {}
    foreach name $lines index [lsearch -all $lines *] {
        dict set line_x $name [mim::draw::snap [expr {$line_margin + $line_width / 2.0 + $index * $line_pitch}]]
    }
    set decoder_x $bus
    set replica_x [mim::draw::snap [expr {$bus + $decoder_width}]]

    set places {}
    foreach place [dict get $column places] {
        lassign $place leaf instance y flipped
        if {$leaf eq "bitcell"} {
            set row [string range $instance 3 end]
            lappend places [list [expr {$row < $k ? "replica" : "replicaoff"}] $instance $replica_x $y $flipped]
            lappend places [list decoder dec$row $decoder_x $y $flipped]
        } else {
            lappend places [list $leaf $instance $replica_x $y $flipped]
        }
    }
    return [dict create places $places lines $line_x decoder_x $decoder_x replica_x $replica_x \
        width [mim::draw::snap [expr {$replica_x + $cell_width}]] height [dict get $column height]]
}

# Predecoded lines of a row: A from the low address bits, B from the high.
proc mim::tile::row_lines {row} {
    list PA[expr {$row % 4}] PB[expr {$row / 4}]
}

# ROW SCHEMATIC
# The replica column's BLB track is tied to VPWR.
proc mim::tile::rows_schematic {rows tap_every k name} {
    set lines [list "* $name, written by mimtile rows" {*}[leaf_subckts $mim::tile::rows::leaves]]
    lappend lines ".subckt $name [join [rows_ports $rows]]"
    set supplies {VPWR VPWR VGND VGND}
    foreach place [dict get [column_plan $rows $tap_every 1.0 1.0] places] {
        lassign $place leaf instance
        if {$leaf eq "taprow"} {
            lappend lines [mim::leaf::instance $instance taprow [list BL RBL BLB VPWR {*}$supplies]]
            continue
        }
        set row [string range $instance 3 end]
        lassign [row_lines $row] a b
        lappend lines [mim::leaf::instance dec$row decoder [list A $a B $b EN WLEN WL WL$row {*}$supplies]]
        if {$row < $k} {
            lappend lines [mim::leaf::instance $instance replica [list RBL RBL RBLB VPWR RWL RWL {*}$supplies]]
        } else {
            lappend lines [mim::leaf::instance $instance replicaoff [list RBL RBL RBLB VPWR {*}$supplies]]
        }
    }
    lappend lines [mim::leaf::instance bottom replicabot [list RBL RBL PCH_B PCH_B DONE DONE {*}$supplies]] \
        ".ends $name"
    return [join $lines \n]\n
}

# A pin of a leaf placed at X Y, flipped or not, as {layer x1 y1 x2 y2}.
proc mim::tile::placed_pin {pins name x y height flipped} {
    foreach pin $pins {
        lassign $pin pin_name layer x1 y1 x2 y2
        if {$pin_name ne $name} {
            continue
        }
        if {$flipped} {
            lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
        }
        return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    fail "rows: the leaf has no pin $name"
}

# ROWS
proc mim::tile::rows {args} {
    set line_width $rows::line_width
    set options [options rows $mim::tile::rows::defaults $args]
    dict with options {}
    rows_plan $rows $tap_every 1 1.0 1.0 1.0 1.0 1.0
    set leaf_folder $leaves
    ready rows $leaf_folder $mim::tile::rows::leaves
    set k [dict get [mim::leaf::sizes replica] k]

    mim::leaf::load_script bitcell
    mim::leaf::load_script taprow
    set cell [leaf::bitcell::plan [mim::leaf::sizes bitcell]]
    set cell_height [dict get $cell height]
    set tap_height [::leaf::taprow::height]
    set decoder [mim::leaf::plan decoder]
    set bottom [mim::leaf::plan replicabot]
    set decoder_width [dict get $decoder width]
    set decoder_height [dict get $decoder height]
    set bottom_height [dict get $bottom height]
    if {abs($decoder_height - $cell_height) > 1e-6} {
        fail "rows: the decoder slice is $decoder_height um tall, not the row pitch of $cell_height um"
    }
    set plan [rows_plan $rows $tap_every $k $cell_height [dict get $cell width] $tap_height $bottom_height $decoder_width]
    set schematic [rows_schematic $rows $tap_every $k $name]
    set decoder_pins [dict get $decoder pins]
    set bottom_pins [dict get $bottom pins]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set replica_x [dict get $plan replica_x]

    # PLACE
    addpath [file normalize $leaf_folder]
    load $name -silent
    cellname delete $name
    load $name -silent
    foreach place [dict get $plan places] {
        lassign $place leaf instance x y flipped
        box values [mim::draw::snap $x]um [mim::draw::snap $y]um [mim::draw::snap $x]um [mim::draw::snap $y]um
        getcell $leaf
        if {$flipped} {
            upsidedown
        }
        identify $instance
    }

    # BUS
    namespace import -force ::mim::draw::pin ::mim::draw::rect ::mim::draw::cut
    set line_half [expr {$line_width / 2.0}]
    set via1 [dict get $::leaf::rules via1]
    set via2 [dict get $::leaf::rules via2]
    set pad_end [expr {$via1 / 2.0 + [dict get $::leaf::rules via1_end]}]
    set pad2 [expr {$via2 / 2.0 + [dict get $::leaf::rules via2_end]}]
    set m3_half [expr {$via2 / 2.0 + [dict get $::leaf::rules m3_over_via2]}]
    dict for {line x} [dict get $plan lines] {
        rect m2 [expr {$x - $line_half}] 0 [expr {$x + $line_half}] $height
    }

    # Inputs and rails of each slice, from the line to the pin
    set found {}
    foreach place [dict get $plan places] {
        lassign $place leaf instance x y flipped
        if {$leaf ne "decoder"} {
            continue
        }
        set row [string range $instance 3 end]
        lassign [row_lines $row] a b
        foreach pin_name {A B EN VPWR VGND} line [list $a $b WLEN VPWR VGND] {
            lassign [placed_pin $decoder_pins $pin_name $x $y $cell_height $flipped] layer x1 y1 x2 y2
            set line_x [dict get $plan lines $line]
            set middle [expr {($y1 + $y2) / 2.0}]
            set half [expr {max(($y2 - $y1) / 2.0, $via1 / 2.0)}]
            rect m1 [expr {$line_x - $pad_end}] [expr {$middle - $half}] $x [expr {$middle + $half}]
            rect m1 [expr {$x - 0.01}] $y1 $x2 $y2
            cut via1 $via1 $line_x $middle
        }
        lassign [placed_pin $decoder_pins WL $x $y $cell_height $flipped] layer x1 y1 x2 y2
        rect m3 $x1 $y1 $width $y2
        dict set found WL$row [list m3 [expr {$width - 0.5}] $y1 $width $y2]
    }

    # Tap rows: VGND on metal1 to the tap's pad, VPWR on metal3, and RWL
    # hops to metal2 across the VGND strap.
    set vgnd_x [expr {$replica_x + [dict get $cell vgnd_x]}]
    set vpwr_x [expr {$replica_x + [dict get $cell vpwr_x]}]
    set rwl_x [expr {$replica_x + [dict get $cell wl_x]}]
    set rwl_top [expr {[lindex [lsearch -inline -index 1 [dict get $plan places] row[expr {$k - 1}]] 3] + $cell_height}]
    set rwl_pieces [list 0.0]
    foreach place [dict get $plan places] {
        lassign $place leaf instance x y
        if {$leaf ne "taprow"} {
            continue
        }
        set middle [expr {$y + $tap_height / 2.0}]
        set line_x [dict get $plan lines VGND]
        rect m1 [expr {$line_x - $pad_end}] [expr {$middle - 0.07}] $vgnd_x [expr {$middle + 0.07}]
        rect m1 [expr {$line_x - $pad_end}] [expr {$middle - $via1 / 2.0}] [expr {$line_x + $pad_end}] [expr {$middle + $via1 / 2.0}]
        cut via1 $via1 $line_x $middle
        set line_x [dict get $plan lines VPWR]
        rect m3 [expr {$line_x - $m3_half}] [expr {$middle - $m3_half}] [expr {$vpwr_x + $m3_half}] [expr {$middle + $m3_half}]
        foreach at [list $line_x $vpwr_x] {
            rect m2 [expr {$at - $via2 / 2.0}] [expr {$middle - $pad2}] [expr {$at + $via2 / 2.0}] [expr {$middle + $pad2}]
            cut via2 $via2 $at $middle
        }
        if {$y < $rwl_top} {
            set low [expr {$y + $pad_end}]
            set high [expr {$y + $tap_height - $pad_end}]
            lappend rwl_pieces [expr {$low + $pad_end}] [expr {$high - $pad_end}]
            rect m2 [expr {$rwl_x - $via1 / 2.0}] [expr {$low - $pad_end}] [expr {$rwl_x + $via1 / 2.0}] [expr {$high + $pad_end}]
            foreach at [list $low $high] {
                rect m1 [expr {$rwl_x - $via1 / 2.0}] [expr {$at - $pad_end}] [expr {$rwl_x + $via1 / 2.0}] [expr {$at + $pad_end}]
                cut via1 $via1 $rwl_x $at
            }
        }
    }
    lappend rwl_pieces $rwl_top
    foreach {low high} $rwl_pieces {
        rect m1 [expr {$rwl_x - 0.07}] $low [expr {$rwl_x + 0.07}] $high
    }

    # PORTS
    dict for {line x} [dict get $plan lines] {
        dict set found $line [list m2 [expr {$x - $line_half}] 0 [expr {$x + $line_half}] $height]
    }
    dict set found RWL [list m1 [expr {$rwl_x - 0.07}] 0 [expr {$rwl_x + 0.07}] 0.5]
    foreach port {PCH_B DONE} {
        dict set found $port [placed_pin $bottom_pins $port $replica_x 0 $bottom_height 0]
    }
    foreach port [rows_ports $rows] {
        if {![dict exists $found $port]} {
            fail "rows: nothing brings out port $port"
        }
    }
    mim::draw::with_ports $name [rows_table $rows] {
        foreach port [rows_ports $rows] {
            lassign [dict get $found $port] layer x1 y1 x2 y2
            rect $layer $x1 $y1 $x2 $y2
            pin $port $layer $x1 $y1 $x2 $y2
        }
    }

    # WRITE
    select top cell
    file mkdir $out
    mim::leaf::save_in $out $name {gds lef}
    mim::leaf::write_text [file join $out $name.spice] $schematic
    return [dict create width $width height $height k $k]
}
