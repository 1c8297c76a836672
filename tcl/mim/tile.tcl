namespace eval mim::tile {
    namespace export column
    # periphery leaves from the bottom up, with the net of each port
    variable periphery_nets {
        datalatch   {D D CLK CLK DI DI VPWR VPWR VGND VGND}
        outlatch    {SAO SAO SAOB SAOB Q Q VPWR VPWR VGND VGND}
        senseamp    {BL BL BLB BLB ISO ISO SAE SAE SAO SAO SAOB SAOB VPWR VPWR VGND VGND}
        writedriver {BL BL BLB BLB WEN WEN D DI WGND WGND VPWR VPWR VGND VGND}
        precharge   {BL BL BLB BLB PCH_B PCH_B VPWR VPWR VGND VGND}
    }
    # The data latch comes last in the netlists, so that the devices of the
    # other leaves keep their places and fixed seeds give them the same
    # mismatch samples with or without it.
    variable netlist_order {outlatch senseamp writedriver precharge datalatch}
}

namespace eval mim::tile::leaf {
    variable positional {NAME "leaf script under leaf/ (bitcell, taprow, precharge, writedriver, senseamp, outlatch, datalatch, decoder, replica, replicaoff, replicabot)"}
    variable defaults {out build/leaf}
    variable help {
        out         {folder "where NAME.mag and NAME.spice are written"}
    }
}

namespace eval mim::tile::column {
    variable defaults {rows 16 tap_every 8 leaves build/leaf out build/colslice name colslice}
    variable help {
        rows        {count  "bitcell rows, in mirrored pairs"}
        tap_every   {count  "rows between tap rows"}
        leaves      {folder "where the drawn leaves (.mag and .spice) are found"}
        out         {folder "where the column's .mag, .gds, .lef and .spice are written"}
        name        {word   "cell name"}
    }
}

proc mim::tile::fail {message} {
    return -code error -errorcode {MIM TILE} "mimtile: $message"
}

proc mim::tile::options {command defaults arguments} {
    try {
        return [mim::options::parse $defaults $arguments]
    } trap {MIM OPTION} {message} {
        fail "$command: $message"
    }
}

# LEAF
# The schematic is made first and both views are written only once the layout
# is drawn, so that a failure leaves no stub behind.
proc mim::tile::leaf {name args} {
    set options [options leaf $mim::tile::leaf::defaults $args]
    set out [dict get $options out]
    try {
        mim::leaf::check_sizes
        set text [mim::leaf::schematic_text $name]
    } trap {MIM SIZES} {message} {
        fail "leaf $name: $message"
    } trap {MIM PORTS} {message} {
        fail "leaf $name: $message"
    }
    if {[info commands ::getcell] eq ""} {
        fail "leaf $name: the layout must be drawn inside Magic (bin/mimtile runs it there)"
    }
    set layout [mim::leaf::layout $name $out]
    mim::leaf::write_text [file join $out $name.spice] $text
    return $layout
}

# COLUMN PLAN
# PERIPHERY lists {leaf height} from the bottom up, below the array. Rows
# alternate in orientation so that neighbours share their bitline contacts. A
# tap row sits below the first row, after every TAP_EVERY rows, and above the
# last.
proc mim::tile::column_plan {rows tap_every cell_height tap_height {periphery {}}} {
    if {![string is integer -strict $rows] || $rows < 2} {
        fail "column: -rows must be a whole number of at least 2, got '$rows'"
    }
    if {![string is integer -strict $tap_every] || $tap_every < 2} {
        fail "column: -tap_every must be a whole number of at least 2, got '$tap_every'"
    }
    if {$rows % 2} {
        fail "column: -rows must be even because rows are placed in mirrored pairs, got $rows"
    }
    if {$tap_every % 2 || $rows % $tap_every} {
        fail "column: -rows $rows is not a whole number of $tap_every-row groups between tap rows"
    }
    set places {}
    set y 0.0
    foreach leaf $periphery {
        lassign $leaf name height
        lappend places [list $name $name $y 0]
        set y [expr {$y + $height}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % $tap_every == 0} {
            lappend places [list taprow tap[expr {$row / $tap_every}] $y 0]
            set y [expr {$y + $tap_height}]
        }
        lappend places [list bitcell row$row $y [expr {$row % 2}]]
        set y [expr {$y + $cell_height}]
    }
    lappend places [list taprow tap[expr {$rows / $tap_every}] $y 0]
    set y [expr {$y + $tap_height}]
    return [dict create places $places height [mim::draw::snap $y]]
}

# Every leaf's layout and schematic in FOLDER, sound sizes files and Magic,
# before COMMAND places anything.
proc mim::tile::ready {command folder names} {
    foreach name $names {
        foreach suffix {mag spice} {
            set path [file join $folder $name.$suffix]
            if {![file exists $path]} {
                fail "$command: leaf $name has no $path (run 'make leaves' first)"
            }
        }
    }
    try {
        mim::leaf::check_sizes
    } trap {MIM SIZES} {message} {
        fail "$command: $message"
    }
    if {[info commands ::getcell] eq ""} {
        fail "$command: the layout must be placed inside Magic (bin/mimtile runs it there)"
    }
}

# The column's ports in subckt order, as a port table. SAO, SAOB and Q are
# kept inout, as the column's LEF has them.
proc mim::tile::column_table {rows} {
    set table {{BL inout m2 signal} {BLB inout m2 signal}}
    for {set row 0} {$row < $rows} {incr row} {
        lappend table [list WL$row input m3 signal]
    }
    lappend table {Q0 inout m1 signal} {QB0 inout m1 signal} {PCH_B input m3 signal} {WEN input m3 signal} \
        {D input m2 signal} {CLK input m3 signal} {WGND inout m3 signal} {ISO input m3 signal} \
        {SAE input m3 signal} {SAO inout m2 signal} {SAOB inout m2 signal} {Q inout m1 signal} \
        {VPWR inout m2 power} {VGND inout m2 ground}
    return [mim::leaf::check_ports colslice $table]
}

proc mim::tile::column_ports {rows} {
    lmap entry [column_table $rows] {lindex $entry 0}
}

# Subckts of LEAVES from their scripts and sizes files, each followed by a
# blank line, with OVERRIDES ({leaf {key value ...}}) merged over the sizes.
proc mim::tile::leaf_subckts {leaves {overrides {}}} {
    set lines {}
    foreach leaf $leaves {
        mim::leaf::load_script $leaf
        set sizes [mim::leaf::sizes $leaf]
        if {[dict exists $overrides $leaf]} {
            set sizes [dict merge $sizes [dict get $overrides $leaf]]
        }
        lappend lines [::leaf::${leaf}::schematic $sizes] ""
    }
    return $lines
}

# COLUMN SCHEMATIC
# mimtile column writes it, and the sizing decks take it with their
# OVERRIDES. Monte Carlo seeds follow the device order, so the leaves keep
# the order of netlist_order.
proc mim::tile::column_schematic {rows {overrides {}}} {
    variable periphery_nets
    variable netlist_order
    set lines [leaf_subckts [concat bitcell $netlist_order] $overrides]
    lappend lines ".subckt colslice [join [column_ports $rows]]"
    for {set row 0} {$row < $rows} {incr row} {
        set nodes [expr {$row == 0 ? {Q0 QB0} : [list q_$row qb_$row]}]
        lappend lines [mim::leaf::instance row$row bitcell \
            [dict create BL BL BLB BLB WL WL$row Q [lindex $nodes 0] QB [lindex $nodes 1] VPWR VPWR VGND VGND]]
    }
    foreach leaf $netlist_order {
        lappend lines [mim::leaf::instance $leaf $leaf [dict get $periphery_nets $leaf]]
    }
    lappend lines ".ends colslice"
    return [join $lines \n]
}

# DI leaves the data latch on metal4, climbs over the output latch and the
# sense amplifier, and comes down through a via stack beside the write
# driver's D contact, between the BLB and VPWR tracks. Metal4 is used nowhere
# else in the column.
proc mim::tile::data_route {plan leaf_pins blb_x vpwr_x} {
    namespace import -force ::mim::draw::rect ::mim::draw::stack ::mim::draw::rule ::mim::draw::snap
    foreach place [dict get $plan places] {
        lassign $place leaf - y
        set bottom($leaf) $y
    }
    lassign [lsearch -inline -index 0 [dict get $leaf_pins datalatch] DI] - - x1 - x2 y2
    lassign [lsearch -inline -index 0 [dict get $leaf_pins writedriver] D] - - d_x1 d_y1 - d_y2
    set d_y [expr {$bottom(writedriver) + ($d_y1 + $d_y2) / 2.0}]
    set stack_x [snap [expr {($blb_x + $vpwr_x) / 2.0}]]
    set via_half [expr {[rule via1] / 2.0}]
    rect m1 $d_x1 [expr {$d_y - $via_half}] [expr {$stack_x + $via_half + [rule via1_end]}] [expr {$d_y + $via_half}]
    stack $stack_x $d_y m4 horizontal m1
    set half [expr {($x2 - $x1) / 2.0}]
    rect m4 $x1 [expr {$bottom(datalatch) + $y2}] $x2 [expr {$d_y + $half}]
    rect m4 $x1 [expr {$d_y - $half}] [expr {$stack_x + $half}] [expr {$d_y + $half}]
}

# COLUMN
proc mim::tile::column {args} {
    variable periphery_nets
    set options [options column $mim::tile::column::defaults $args]
    dict with options {}
    column_plan $rows $tap_every 1.0 1.0
    set periphery [dict keys $periphery_nets]
    ready column $leaves [concat bitcell taprow $periphery]

    mim::leaf::load_script bitcell
    mim::leaf::load_script taprow
    set cell [leaf::bitcell::plan [mim::leaf::sizes bitcell]]
    set cell_height [dict get $cell height]
    set width [dict get $cell width]
    set stack {}
    set leaf_pins {}
    foreach leaf $periphery {
        set leaf_plan [mim::leaf::plan $leaf]
        lappend stack [list $leaf [dict get $leaf_plan height]]
        dict set leaf_pins $leaf [dict get $leaf_plan pins]
    }
    set tap_height [::leaf::taprow::height]
    set plan [column_plan $rows $tap_every $cell_height $tap_height $stack]
    set schematic "* colslice, written by mimtile column\n[column_schematic $rows]\n"

    # PLACE
    addpath [file normalize $leaves]
    load $name -silent
    cellname delete $name
    load $name -silent
    foreach place [dict get $plan places] {
        lassign $place leaf instance y flipped
        box values 0um [mim::draw::snap $y]um 0um [mim::draw::snap $y]um
        getcell $leaf
        if {$flipped} {
            upsidedown
        }
        identify $instance
    }

    # PORTS
    namespace import -force ::mim::draw::pin ::mim::draw::rect
    set via_half [expr {[dict get $::leaf::rules via1] / 2.0}]
    set m1_half [expr {[dict get $::leaf::rules mcon] / 2.0 + [dict get $::leaf::rules m1_over_mcon]}]
    set m3_half [expr {[dict get $::leaf::rules via2] / 2.0 + [dict get $::leaf::rules m3_over_via2]}]
    set found {}
    foreach place [dict get $plan places] {
        lassign $place leaf instance y
        if {$leaf eq "taprow" && $instance eq "tap0"} {
            foreach track {bl_x blb_x vpwr_x vgnd_x} port {BL BLB VPWR VGND} {
                set x [dict get $cell $track]
                dict set found $port [list m2 [expr {$x - $via_half}] $y [expr {$x + $via_half}] [expr {$y + $tap_height}]]
            }
        } elseif {$leaf eq "bitcell"} {
            set row [string range $instance 3 end]
            set mid [expr {$y + [dict get $cell vgnd_mid]}]
            dict set found WL$row [list m3 0 [expr {$mid - $m3_half}] $via_half [expr {$mid + $m3_half}]]
            if {$row == 0} {
                set x [dict get $cell pcontact_x]
                set q_mid [expr {$y + [dict get $cell q_mid]}]
                set qb_mid [expr {$y + $cell_height - [dict get $cell q_mid]}]
                dict set found Q0 [list m1 [expr {$x - 0.2}] [expr {$q_mid - $m1_half}] $x [expr {$q_mid + $m1_half}]]
                dict set found QB0 [list m1 [expr {$x - 0.2}] [expr {$qb_mid - $m1_half}] $x [expr {$qb_mid + $m1_half}]]
            }
        } elseif {[dict exists $leaf_pins $leaf]} {
            foreach pin [dict get $leaf_pins $leaf] {
                lassign $pin port layer x1 y1 x2 y2
                if {$port in {BL BLB VPWR VGND} || [dict exists $found $port]} {
                    continue
                }
                dict set found $port [list $layer $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]]
            }
        }
    }
    foreach port [column_ports $rows] {
        if {![dict exists $found $port]} {
            fail "column: no leaf brings out port $port"
        }
    }
    mim::draw::with_ports $name [column_table $rows] {
        foreach port [column_ports $rows] {
            lassign [dict get $found $port] layer x1 y1 x2 y2
            rect $layer $x1 $y1 $x2 $y2
            pin $port $layer $x1 $y1 $x2 $y2
        }
    }

    # DATA ROUTE
    data_route $plan $leaf_pins [dict get $cell blb_x] [dict get $cell vpwr_x]

    # WRITE
    select top cell
    file mkdir $out
    mim::leaf::save_in $out $name {gds lef}
    mim::leaf::write_text [file join $out $name.spice] $schematic
    return [dict create width $width height [dict get $plan height]]
}
