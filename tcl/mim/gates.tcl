namespace eval mim::gates {
    # Inputs of each type from the output side of the stack, so the input
    # listed first is the one that should arrive last.
    variable inputs {
        inv   {A}
        nand2 {A B}
        nand3 {A B C}
        nor2  {A B}
        aoi22 {A1 A2 B1 B2}
    }
    variable models {
        lvt {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
        std {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
    }
    variable least {lvt 0.42 std 0.42}      ;# narrowest finger of each flavour
    variable most_n 1.0                     ;# widest nmos finger
    variable most_p 2.0                     ;# widest pmos finger
}

proc mim::gates::fail {message} {
    return -code error -errorcode {MIM GATES} "gates: $message"
}

# A gate is a dict: name, type, inputs (nets in the order of the type's
# inputs), output, flavour (lvt or std), n_w, p_w and length in um.
proc mim::gates::check {gate} {
    foreach key {name type inputs output flavour n_w p_w length} {
        if {![dict exists $gate $key]} {
            fail "a gate lacks the key $key: $gate"
        }
    }
    dict with gate {}
    if {![dict exists $mim::gates::inputs $type]} {
        fail "gate $name: unknown type '$type'"
    }
    if {[llength $inputs] != [llength [dict get $mim::gates::inputs $type]]} {
        fail "gate $name: a $type takes [llength [dict get $mim::gates::inputs $type]] inputs, got [llength $inputs]"
    }
    if {![dict exists $mim::gates::models $flavour]} {
        fail "gate $name: flavour must be lvt or std, got '$flavour'"
    }
    foreach key {n_w p_w length} {
        set value [set $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "gate $name: $key is '$value', not a positive number"
        }
    }
}

# Copies of the whole gate side by side, each with its own inner nodes, so
# that no finger of either device is wider than its strip allows.
proc mim::gates::fingers {gate} {
    variable most_n
    variable most_p
    variable least
    dict with gate {}
    set count [expr {max(int(ceil($n_w / $most_n - 1e-9)), int(ceil($p_w / $most_p - 1e-9)), 1)}]
    set grid [mim::draw::rule grid]
    set widths {}
    foreach width [list $n_w $p_w] {
        set share [expr {round($width / $count / $grid) * $grid}]
        if {$share < [dict get $least $flavour] - 1e-9} {
            fail "gate $name: $width um in $count fingers gives $share um, under the least of [dict get $least $flavour] um"
        }
        lappend widths [string trimright [string trimright [format %.3f $share] 0] .]
    }
    return [list $count {*}$widths]
}

# Devices of one copy as {device drain gate source bulk-side} with the
# type's input names and the inner nodes n1, n2, p1.
proc mim::gates::topology {type} {
    switch -- $type {
        inv {
            return {{n Y A VGND} {p Y A VPWR}}
        }
        nand2 {
            return {{n Y A n1} {n n1 B VGND} {p Y A VPWR} {p Y B VPWR}}
        }
        nand3 {
            return {{n Y A n1} {n n1 B n2} {n n2 C VGND} {p Y A VPWR} {p Y B VPWR} {p Y C VPWR}}
        }
        nor2 {
            return {{n Y A VGND} {n Y B VGND} {p Y A p1} {p p1 B VPWR}}
        }
        aoi22 {
            return {{n Y A1 n1} {n n1 A2 VGND} {n Y B1 n2} {n n2 B2 VGND}
                {p Y B1 p1} {p Y B2 p1} {p p1 A1 VPWR} {p p1 A2 VPWR}}
        }
    }
    fail "unknown type '$type'"
}

# DIFFUSION
# Drain and source of each device of one copy as drawn, in topology order,
# as {ad pd as ps} in um2 and um. A region between two polys is shared by
# its two devices, each taking half its area and a perimeter of the width
# plus the region's length, as Magic's extraction splits it. An end region
# belongs to its one device with its whole perimeter.
proc mim::gates::diffusion {type length n_w p_w} {
    variable shapes
    set plan [columns $type $length]
    set polys [dict get $plan polys]
    set width [dict get $plan width]
    lassign [dict get $shapes $type] order n_terminals p_terminals
    set last [llength $polys]
    set regions {}
    foreach strip {n p} strip_w [list $n_w $p_w] {
        for {set index 0} {$index <= $last} {incr index} {
            set left [expr {$index == 0 ? 0.0 : [lindex $polys $index-1 1]}]
            set right [expr {$index == $last ? $width : [lindex $polys $index 0]}]
            set span [expr {$right - $left}]
            if {$index == 0 || $index == $last} {
                dict set regions $strip $index [list [expr {$strip_w * $span}] [expr {2.0 * ($strip_w + $span)}]]
            } else {
                dict set regions $strip $index [list [expr {$strip_w * $span / 2.0}] [expr {$strip_w + $span}]]
            }
        }
    }
    set result {}
    foreach device [topology $type] {
        lassign $device kind drain gate_port source
        set terminals [expr {$kind eq "n" ? $n_terminals : $p_terminals}]
        set index [lsearch -exact $order $gate_port]
        if {$index < 0} {
            fail "type $type: input $gate_port has no poly"
        }
        set left [lindex $terminals $index]
        set right [lindex $terminals $index+1]
        set drain_side [expr {$right eq $drain || $left eq $source || ($left ne $drain && $right ne $source) ? $index + 1 : $index}]
        set source_side [expr {$drain_side == $index ? $index + 1 : $index}]
        lappend result [concat [dict get $regions $kind $drain_side] [dict get $regions $kind $source_side]]
    }
    return $result
}

proc mim::gates::Area {value} {
    string trimright [string trimright [format %.5f $value] 0] .
}

# SPICE lines of one gate, every finger listed as drawn, with the drawn
# drain and source of each device.
proc mim::gates::spice {gate} {
    variable models
    check $gate
    lassign [fingers $gate] count w_n w_p
    dict with gate {}
    lassign [dict get $models $flavour] model_n model_p
    set map [dict create Y $output VPWR VPWR VGND VGND]
    foreach port [dict get $mim::gates::inputs $type] net $inputs {
        dict set map $port $net
    }
    set areas [diffusion $type $length $w_n $w_p]
    set lines {}
    for {set copy 0} {$copy < $count} {incr copy} {
        set index 0
        foreach device [topology $type] {
            lassign $device kind drain gate_port source
            set nodes {}
            foreach node [list $drain $gate_port $source] {
                if {[dict exists $map $node]} {
                    lappend nodes [dict get $map $node]
                } else {
                    lappend nodes ${name}_$node[expr {$count > 1 ? "_$copy" : ""}]
                }
            }
            lassign [lindex $areas $index] ad pd as ps
            set junctions [format "ad=%s pd=%s as=%s ps=%s" [Area $ad] [Area $pd] [Area $as] [Area $ps]]
            incr index
            set suffix [expr {$count > 1 ? "_$copy" : ""}]
            if {$kind eq "n"} {
                lappend lines "X${name}_n$index$suffix [join $nodes] VGND $model_n w=$w_n l=$length $junctions"
            } else {
                lappend lines "X${name}_p$index$suffix [join $nodes] VPWR $model_p w=$w_p l=$length $junctions"
            }
        }
    }
    return $lines
}

# LAYOUT
# A gate is drawn as an nmos strip along VGND and a pmos strip along VPWR,
# crossed by one vertical poly per input. Between the strips lie two lanes:
# the output lane, next to the nmos, where every output column meets on li
# and the output pin sits, and the input lane, where each poly takes its
# contact and pin. A pmos output column therefore crosses the input lane, so
# the polys beside it keep the clearance from it.
namespace eval mim::gates {
    # Polys left to right, then the terminals of the nmos and the pmos strip
    # below and between them; {} is a series node with no contact. A name
    # other than Y and the supplies is an inner node that joins on a metal1
    # strap over its strip.
    variable shapes {
        inv   {{A} {VGND Y} {VPWR Y}}
        nand2 {{B A} {VGND {} Y} {Y VPWR Y}}
        nand3 {{C B A} {VGND {} {} Y} {VPWR Y VPWR Y}}
        nor2  {{B A} {Y VGND Y} {VPWR {} Y}}
        aoi22 {{A1 B1 B2 A2} {n1 Y {} VGND n1} {VPWR p1 Y p1 VPWR}}
    }
    variable clearance 0.36         ;# column across the input lane to an input pin
    variable pad 0.27               ;# poly pad around a gate contact
    variable rail 0.3               ;# half width of a metal1 rail
    variable rail_contact 0.18      ;# from a rail's centre toward the row it feeds
    variable rail_to_strip 0.45
    variable lane_gap 0.46          ;# output lane to input lane
}

proc mim::gates::up {value} {
    set grid [mim::draw::rule grid]
    return [expr {round(ceil($value / $grid - 1e-6)) * $grid}]
}

# The copies of a gate as drawn, one per finger, each with its nets by port.
proc mim::gates::copies {gate} {
    check $gate
    lassign [fingers $gate] count w_n w_p
    dict with gate {}
    set nets [dict create Y $output VGND VGND VPWR VPWR]
    foreach port [dict get $mim::gates::inputs $type] net $inputs {
        dict set nets $port $net
    }
    set result {}
    for {set copy 0} {$copy < $count} {incr copy} {
        lappend result [dict create name $name[expr {$count > 1 ? "_$copy" : ""}] type $type \
            flavour $flavour n_w $w_n p_w $w_p length $length nets $nets]
    }
    return $result
}

# Columns and polys of one copy from its left edge: the x of each contact
# column, each poly as {left right}, the width, and the column of the pin.
proc mim::gates::columns {type length} {
    variable shapes
    variable clearance
    variable pad
    if {![dict exists $shapes $type]} {
        fail "unknown type '$type'"
    }
    lassign [dict get $shapes $type] order - pmos
    set half [expr {[mim::draw::rule licon] / 2.0}]
    set to_gate [expr {$half + [mim::draw::rule licon_to_gate]}]
    set edge [expr {$half + [mim::draw::rule diff_over_licon]}]
    set overhang [expr {max(0.0, ($pad - $length) / 2.0)}]
    set between [expr {max(2 * $to_gate, [mim::draw::rule poly_spacing] + 2 * $overhang)}]

    set column $edge
    set columns [list $column]
    set polys {}
    foreach input $order index [lsearch -all $order *] {
        set crossing [expr {[lindex $pmos $index] eq "Y"}]
        set left [expr {$column + $to_gate}]
        if {$index > 0} {
            set left [expr {max($left, $right + $between)}]
        }
        if {$crossing} {
            set left [expr {max($left, $column + $clearance - $length / 2.0)}]
        }
        set left [up $left]
        set right [expr {$left + $length}]
        lappend polys [list $left $right]

        set next [expr {$index + 1}]
        set column [expr {$right + $to_gate}]
        if {[lindex $pmos $next] eq "Y"} {
            set column [expr {max($column, $left + $length / 2.0 + $clearance)}]
        } elseif {$next < [llength $order]} {
            set column [expr {$right + $between / 2.0}]
        }
        set column [up $column]
        lappend columns $column
    }
    set pin [lindex $columns [lsearch $pmos Y]]
    return [dict create columns $columns polys $polys width [up [expr {$column + $edge}]] pin $pin]
}

# VERTICAL PLACES OF A ROW
# From the VGND rail's centre toward VPWR, for the widest strips of the row.
proc mim::gates::lanes {n_most p_most} {
    variable rail_to_strip
    variable lane_gap
    set half [expr {[mim::draw::rule licon] / 2.0}]
    set nmos $rail_to_strip
    set output [up [expr {$nmos + $n_most + [mim::draw::rule polycont_to_diff] + $half}]]
    set input [up [expr {$output + $lane_gap}]]
    set pmos [up [expr {$input + $half + [mim::draw::rule li_over_licon_end] + [mim::draw::rule li_spacing] + 0.02}]]
    set height [up [expr {$pmos + $p_most + $rail_to_strip}]]
    return [dict create nmos $nmos output $output input $input pmos $pmos height $height \
        well [expr {$nmos + $n_most + [mim::draw::rule ndiff_to_nwell]}]]
}

# ROW PLAN
# COPIES placed left to right from X, each strip apart by the diffusion
# space and none across one of SLOTS, the {left right} spans kept for taps.
# Returns the lanes, each copy's x, and the pins as {net x lane} with lane
# "input" or "output".
proc mim::gates::row_plan {copies x limit {slots {}}} {
    set n_most 0
    set p_most 0
    foreach copy $copies {
        set n_most [expr {max($n_most, [dict get $copy n_w])}]
        set p_most [expr {max($p_most, [dict get $copy p_w])}]
    }
    set places {}
    set pins {}
    set spacing [mim::draw::rule diff_spacing]
    foreach copy $copies {
        dict with copy {}
        set plan [columns $type $length]
        set x [past_slots $x [dict get $plan width] $slots]
        lappend places $x
        lappend pins [list [dict get $nets Y] [expr {$x + [dict get $plan pin]}] output]
        set order [lindex [dict get $mim::gates::shapes $type] 0]
        foreach input $order poly [dict get $plan polys] {
            lappend pins [list [dict get $nets $input] [expr {$x + ([lindex $poly 0] + [lindex $poly 1]) / 2.0}] input]
        }
        set right [expr {$x + [dict get $plan width]}]
        set x [up [expr {$right + $spacing}]]
    }
    if {[llength $copies] && $right > $limit + 1e-6} {
        fail "row [join [lmap copy $copies {dict get $copy name}]] ends at [format %.3f $right] um,\
            [format %.3f [expr {$right - $limit}]] um past its limit of $limit um"
    }
    return [dict create lanes [lanes $n_most $p_most] places $places pins $pins \
        right [expr {[llength $copies] ? $right : $x}]]
}

# The least x from X where a copy of WIDTH crosses none of SLOTS.
proc mim::gates::past_slots {x width slots} {
    foreach slot [lsort -real -index 0 $slots] {
        lassign $slot left right
        if {$x < $right - 1e-6 && $x + $width > $left + 1e-6} {
            set x [up $right]
        }
    }
    return $x
}

# DRAWING
# A row drawn with its VGND rail centre at BASE, growing up, or down when
# FLIPPED. Returns the pins as {net x y}.
proc mim::gates::draw_row {copies x limit base flipped {slots {}}} {
    set plan [row_plan $copies $x $limit $slots]
    set lanes [dict get $plan lanes]
    set pins {}
    foreach copy $copies place [dict get $plan places] {
        lappend pins {*}[draw_copy $copy $place $lanes $base $flipped]
    }
    return [dict create pins $pins right [dict get $plan right] lanes $lanes]
}

# Row y to leaf y.
proc mim::gates::at {base flipped y} {
    return [expr {$flipped ? $base - $y : $base + $y}]
}

proc mim::gates::shape {layer base flipped x1 y1 x2 y2} {
    set low [at $base $flipped $y1]
    set high [at $base $flipped $y2]
    mim::draw::rect $layer $x1 [expr {min($low, $high)}] $x2 [expr {max($low, $high)}]
}

proc mim::gates::draw_copy {copy x lanes base flipped} {
    dict with copy {}
    dict with lanes {}
    set plan [columns $type $length]
    lassign [dict get $mim::gates::shapes $type] order n_terminals p_terminals
    set licon [mim::draw::rule licon]
    set half [expr {$licon / 2.0}]
    set li_end [expr {$half + [mim::draw::rule li_over_licon_end]}]
    set endcap [mim::draw::rule poly_endcap]
    set strap_half [expr {$half + [mim::draw::rule m1_over_mcon]}]
    set strap_end [expr {$half + [mim::draw::rule m1_over_mcon_end]}]
    set rail_contact $mim::gates::rail_contact
    set devices [dict get {lvt {nfetlvt pfetlvt} std {nfet pfet}} $flavour]
    set width [dict get $plan width]
    set columns [lmap column [dict get $plan columns] {expr {$x + $column}}]
    set polys [lmap poly [dict get $plan polys] {list [expr {$x + [lindex $poly 0]}] [expr {$x + [lindex $poly 1]}]}]
    set pin_x [expr {$x + [dict get $plan pin]}]

    # Strips and gates
    set p_top [expr {$pmos + $p_w}]
    foreach poly $polys {
        shape poly $base $flipped [lindex $poly 0] [expr {$nmos - $endcap}] [lindex $poly 1] [expr {$p_top + $endcap}]
    }
    foreach {diffusion bottom strip_w device} [list ndiff $nmos $n_w [lindex $devices 0] \
            pdiff $pmos $p_w [lindex $devices 1]] {
        shape $diffusion $base $flipped $x $bottom [expr {$x + $width}] [expr {$bottom + $strip_w}]
        foreach poly $polys {
            shape $device $base $flipped [lindex $poly 0] $bottom [lindex $poly 1] [expr {$bottom + $strip_w}]
        }
    }

    # Contact columns
    set output_columns {}
    foreach {strip bottom strip_w terminals cut} [list n $nmos $n_w $n_terminals ndc p $pmos $p_w $p_terminals pdc] {
        set rows [contact_rows $bottom $strip_w]
        set low [expr {[lindex $rows 0] - $li_end}]
        set high [expr {[lindex $rows end] + $li_end}]
        set straps {}
        foreach terminal $terminals column $columns {
            if {$terminal eq ""} {
                continue
            }
            foreach row $rows {
                mim::draw::cut $cut $licon $column [at $base $flipped $row]
            }
            shape li $base $flipped [expr {$column - $half}] $low [expr {$column + $half}] $high
            switch -- $terminal {
                VGND {
                    set rail $rail_contact
                    shape li $base $flipped [expr {$column - $half}] [expr {$rail - $half}] [expr {$column + $half}] $low
                    mim::draw::cut mcon [mim::draw::rule mcon] $column [at $base $flipped $rail]
                }
                VPWR {
                    set rail [expr {$height - $rail_contact}]
                    shape li $base $flipped [expr {$column - $half}] $high [expr {$column + $half}] [expr {$rail + $half}]
                    mim::draw::cut mcon [mim::draw::rule mcon] $column [at $base $flipped $rail]
                }
                Y {
                    lappend output_columns $column
                    if {$strip eq "n"} {
                        shape li $base $flipped [expr {$column - $half}] $high [expr {$column + $half}] [expr {$output + $half}]
                    } else {
                        shape li $base $flipped [expr {$column - $half}] [expr {$output - $half}] [expr {$column + $half}] $low
                    }
                }
                default {
                    dict lappend straps $terminal $column
                }
            }
        }

        # Inner nodes on metal1 over the strip, on the row nearest the lanes
        set row [expr {$strip eq "n" ? [lindex $rows end] : [lindex $rows 0]}]
        dict for {node places} $straps {
            if {[llength $places] < 2} {
                continue
            }
            foreach column $places {
                mim::draw::cut mcon [mim::draw::rule mcon] $column [at $base $flipped $row]
            }
            shape m1 $base $flipped [expr {[tcl::mathfunc::min {*}$places] - $strap_end}] [expr {$row - $strap_half}] \
                [expr {[tcl::mathfunc::max {*}$places] + $strap_end}] [expr {$row + $strap_half}]
        }
    }

    # Output on li along its lane, pin up to metal2
    shape li $base $flipped [expr {[tcl::mathfunc::min {*}$output_columns] - $half}] [expr {$output - $half}] \
        [expr {[tcl::mathfunc::max {*}$output_columns] + $half}] [expr {$output + $half}]
    set pins [list [list [dict get $nets Y] $pin_x [at $base $flipped $output]]]
    pin_via $pin_x [at $base $flipped $output]

    # Inputs
    set pad_x [expr {$mim::gates::pad / 2.0}]
    set pad_y [expr {$half + [mim::draw::rule poly_over_licon_end]}]
    set y [at $base $flipped $input]
    foreach port $order poly $polys {
        set centre [expr {([lindex $poly 0] + [lindex $poly 1]) / 2.0}]
        mim::draw::rect poly [expr {$centre - $pad_x}] [expr {$y - $pad_y}] [expr {$centre + $pad_x}] [expr {$y + $pad_y}]
        mim::draw::cut pc $licon $centre $y
        mim::draw::rect li [expr {$centre - $half}] [expr {$y - $li_end}] [expr {$centre + $half}] [expr {$y + $li_end}]
        pin_via $centre $y
        lappend pins [list [dict get $nets $port] $centre $y]
    }
    return $pins
}

# Contact rows of a strip of WIDTH from BOTTOM, centred as mim::draw::strip places them.
proc mim::gates::contact_rows {bottom width} {
    set licon [mim::draw::rule licon]
    set pitch [expr {$licon + [mim::draw::rule licon_spacing]}]
    set count [expr {max(1, int(floor(($width - 2 * [mim::draw::rule diff_over_licon] - $licon) / $pitch + 1e-9)) + 1)}]
    set span [expr {($count - 1) * $pitch}]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [expr {[up [expr {$bottom + $width / 2.0 - $span / 2.0}]] + $index * $pitch}]
    }
    return $rows
}

# An mcon and a via1 stacked on li at X Y, with metal1 and metal2 pads long in y.
proc mim::gates::pin_via {x y} {
    set half [expr {[mim::draw::rule via1] / 2.0}]
    set long [expr {$half + [mim::draw::rule via1_end]}]
    mim::draw::cut mcon [mim::draw::rule mcon] $x $y
    foreach layer {m1 m2} {
        mim::draw::rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
    mim::draw::cut via1 [mim::draw::rule via1] $x $y
}
