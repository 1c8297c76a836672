namespace eval mim::tile {
    namespace export column
}

proc mim::tile::fail {message} {
    return -code error -errorcode {MIM TILE} "mimtile: $message"
}

proc mim::tile::options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        fail "$command: options come in pairs, got '$arguments'"
    }
    set options $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} {
            fail "$command: unknown option $key (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

# COLUMN PLAN
# Rows alternate in orientation so that neighbours share their bitline
# contacts. A tap row sits below the first row, after every TAP_EVERY rows,
# and above the last.
proc mim::tile::column_plan {rows tap_every cell_height tap_height} {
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

proc mim::tile::find_leaves {folder names} {
    foreach name $names {
        foreach suffix {mag spice} {
            set path [file join $folder $name.$suffix]
            if {![file exists $path]} {
                fail "column: leaf $name has no $path (run 'make leaves' first)"
            }
        }
    }
}

proc mim::tile::column_schematic {rows leaves path} {
    set ports {BL BLB}
    for {set row 0} {$row < $rows} {incr row} {
        lappend ports WL$row
    }
    lappend ports Q0 QB0 VPWR VGND
    set lines [list "* colslice, written by mimtile column"]
    set channel [open [file join $leaves bitcell.spice]]
    lappend lines [string trim [read $channel]]
    close $channel
    lappend lines "" ".subckt colslice [join $ports]"
    for {set row 0} {$row < $rows} {incr row} {
        if {$row == 0} {
            set nodes {Q0 QB0}
        } else {
            set nodes [list q_$row qb_$row]
        }
        lappend lines "Xrow$row BL BLB WL$row [join $nodes] VPWR VGND bitcell"
    }
    lappend lines ".ends colslice"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $ports
}

# COLUMN
proc mim::tile::column {args} {
    set options [options column {rows 16 tap_every 8 leaves build/leaf out build/colslice name colslice} $args]
    dict with options {}
    column_plan $rows $tap_every 1.0 1.0
    find_leaves $leaves {bitcell taprow}
    if {[info commands ::getcell] eq ""} {
        fail "column: the layout must be placed inside Magic (bin/mimtile runs it there)"
    }

    mim::leaf::load_script bitcell
    mim::leaf::load_script taprow
    set cell [leaf::bitcell::plan [mim::leaf::sizes bitcell]]
    set cell_height [dict get $cell height]
    set width [dict get $cell width]
    set plan [column_plan $rows $tap_every $cell_height [::leaf::taprow::height]]
    file mkdir $out
    column_schematic $rows $leaves [file join $out $name.spice]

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
    set tap_height [::leaf::taprow::height]
    set pins {}
    foreach {port track} {BL bl_x BLB blb_x} {
        set x [dict get $cell $track]
        lappend pins [list $port m2 [expr {$x - $via_half}] 0 [expr {$x + $via_half}] $tap_height inout signal]
    }
    foreach place [dict get $plan places] {
        lassign $place leaf instance y
        if {$leaf ne "bitcell"} {
            continue
        }
        set row [string range $instance 3 end]
        set mid [expr {$y + [dict get $cell vgnd_mid]}]
        lappend pins [list WL$row m3 0 [expr {$mid - $m3_half}] $via_half [expr {$mid + $m3_half}] input signal]
        if {$row == 0} {
            set x [dict get $cell pcontact_x]
            set q_mid [expr {$y + [dict get $cell q_mid]}]
            set qb_mid [expr {$y + $cell_height - [dict get $cell q_mid]}]
            lappend pins [list Q0 m1 [expr {$x - 0.2}] [expr {$q_mid - $m1_half}] $x [expr {$q_mid + $m1_half}] inout signal]
            lappend pins [list QB0 m1 [expr {$x - 0.2}] [expr {$qb_mid - $m1_half}] $x [expr {$qb_mid + $m1_half}] inout signal]
        }
    }
    foreach {port track use} {VPWR vpwr_x power VGND vgnd_x ground} {
        set x [dict get $cell $track]
        lappend pins [list $port m2 [expr {$x - $via_half}] 0 [expr {$x + $via_half}] $tap_height inout $use]
    }
    foreach item $pins {
        lassign $item port layer x1 y1 x2 y2 class use
        rect $layer $x1 $y1 $x2 $y2
        pin $port $layer $x1 $y1 $x2 $y2 $class $use
    }

    # WRITE
    select top cell
    mim::leaf::save_in $out $name {gds lef}
    return [dict create width $width height [dict get $plan height]]
}
