namespace eval mim::route {
    variable spacing {m2 0.14 m3 0.3 m4 0.3 via2 0.2 via3 0.2}
    variable bin 1.0                ;# width of a bucket of shapes, um
    variable shapes                 ;# layer,bucket -> {net x1 y1 x2 y2} ...
    array set shapes {}
}

proc mim::route::fail {message} {
    return -code error -errorcode {MIM ROUTE} "route: $message"
}

# OBSTACLES
proc mim::route::reset {} {
    variable shapes
    array unset shapes
    array set shapes {}
}

proc mim::route::buckets {x1 x2} {
    variable bin
    set buckets {}
    for {set bucket [expr {int(floor($x1 / $bin))}]} {$bucket <= int(floor($x2 / $bin))} {incr bucket} {
        lappend buckets $bucket
    }
    return $buckets
}

proc mim::route::block {layer net x1 y1 x2 y2} {
    variable shapes
    foreach bucket [buckets $x1 $x2] {
        lappend shapes($layer,$bucket) [list $net $x1 $y1 $x2 $y2]
    }
}

# 1 if a rectangle of NET on LAYER keeps its space from every other net.
proc mim::route::clear {layer net x1 y1 x2 y2} {
    variable shapes
    variable spacing
    set space [dict get $spacing $layer]
    set left [expr {$x1 - $space + 1e-6}]
    set right [expr {$x2 + $space - 1e-6}]
    set low [expr {$y1 - $space + 1e-6}]
    set high [expr {$y2 + $space - 1e-6}]
    foreach bucket [buckets [expr {$x1 - $space}] [expr {$x2 + $space}]] {
        if {![info exists shapes($layer,$bucket)]} {
            continue
        }
        foreach shape $shapes($layer,$bucket) {
            lassign $shape other a b c d
            if {$other ne $net && $a < $right && $c > $left && $b < $high && $d > $low} {
                return 0
            }
        }
    }
    return 1
}

# SHAPES OF ONE ROUTE
# A net is a dict: name, pins (each {x y}, already on a metal2 pad), and
# edges, each {top m2|m4 x width}, {bottom m4 x width} or {right m3 y}. A
# route is one metal3 track at y with a metal2 stub from every pin, and the
# edges reach it on their own layer. Returns {layer x1 y1 x2 y2} and
# {via name x y} items, or "" where the track would cross a pin's pad.
proc mim::route::shapes {net y frame} {
    dict with frame {}
    set via2 [expr {[mim::draw::rule via2] / 2.0}]
    set via2_long [expr {$via2 + [mim::draw::rule via2_end]}]
    set track [expr {$via2 + [mim::draw::rule m3_over_via2]}]
    set via3 [expr {[mim::draw::rule via3] / 2.0}]
    set via3_long [expr {$via3 + [mim::draw::rule via3_end]}]
    set stub [expr {[mim::draw::rule m2_width] / 2.0}]
    set items {}
    set xs {}
    set reach $track
    foreach pin [dict get $net pins] {
        lassign $pin x pin_y
        lappend xs $x
        if {abs($pin_y - $y) > 1e-6} {
            lappend items [list m2 [expr {$x - $stub}] [expr {min($y, $pin_y)}] [expr {$x + $stub}] [expr {max($y, $pin_y)}]]
        }
        lappend items [list m2 [expr {$x - $via2}] [expr {$y - $via2_long}] [expr {$x + $via2}] [expr {$y + $via2_long}]]
        lappend items [list via via2 $x $y]
    }
    set right_end ""
    foreach edge [dict get $net edges] {
        lassign $edge side layer x width
        switch -- $side {
            right {
                set right_end $right
                continue
            }
            via {
                set x $layer
                lappend xs $x
                lappend items [list m4 [expr {$x - $via3 - 0.01}] [expr {$y - $via3_long}] [expr {$x + $via3 + 0.01}] [expr {$y + $via3_long}]]
                lappend items [list via via3 $x $y]
                set reach [expr {max($reach, $via3_long)}]
                continue
            }
            top {
                set far $top
            }
            bottom {
                set far 0
            }
        }
        lappend xs $x
        set half [expr {$width / 2.0}]
        if {$layer eq "m2"} {
            lappend items [list m2 [expr {$x - $half}] [expr {min($y - $via2_long, $far)}] [expr {$x + $half}] [expr {max($y + $via2_long, $far)}]]
            lappend items [list m2 [expr {$x - $via2}] [expr {$y - $via2_long}] [expr {$x + $via2}] [expr {$y + $via2_long}]]
            lappend items [list via via2 $x $y]
        } else {
            set pad [expr {max($half, $via3 + 0.01)}]
            lappend items [list m4 [expr {$x - $half}] [expr {min($y, $far)}] [expr {$x + $half}] [expr {max($y, $far)}]]
            lappend items [list m4 [expr {$x - $pad}] [expr {$y - $via3_long}] [expr {$x + $pad}] [expr {$y + $via3_long}]]
            lappend items [list m3 [expr {$x - $via3_long}] [expr {$y - $via3}] [expr {$x + $via3_long}] [expr {$y + $via3}]]
            lappend items [list via via3 $x $y]
            set reach [expr {max($reach, $via3_long)}]
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
    set x2 [expr {$right_end ne "" ? $right_end : [tcl::mathfunc::max {*}$xs] + $reach}]
    set least [expr {[mim::draw::rule m3_area] / (2 * $track)}]
    if {$x2 - $x1 < $least} {
        set grow [mim::draw::snap [expr {($least - ($x2 - $x1)) / 2.0}]]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
    }
    set items [merged_vias $items]
    lappend items [list m3 $x1 [expr {$y - $track}] $x2 [expr {$y + $track}]]
    return $items
}

# Via2 cuts of one track nearer each other than the cut space become one,
# with their metal2 pads joined.
proc mim::route::merged_vias {items} {
    variable spacing
    set least [expr {[mim::draw::rule via2] + [dict get $spacing via2]}]
    set half [expr {[mim::draw::rule via2] / 2.0}]
    set long [expr {$half + [mim::draw::rule via2_end]}]
    set vias [lsort -real -index 2 [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $items via] via2]]
    set kept [lsearch -all -inline -not -index 1 $items via2]
    set last ""
    foreach via $vias {
        lassign $via - - x y
        if {$last ne "" && $x - $last < $least - 1e-6} {
            lappend kept [list m2 [expr {$last - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]]
            continue
        }
        lappend kept $via
        set last $x
    }
    return $kept
}

proc mim::route::cost {net y frame} {
    set length 0.0
    foreach pin [dict get $net pins] {
        set length [expr {$length + abs([lindex $pin 1] - $y)}]
    }
    foreach edge [dict get $net edges] {
        lassign $edge side
        if {$side eq "top"} {
            set length [expr {$length + [dict get $frame top] - $y}]
        } elseif {$side eq "bottom"} {
            set length [expr {$length + $y}]
        }
    }
    return $length
}

# ROUTER
# A net that finds no way moves to the front of the order, ahead of the
# nets with fixed trunks or tracks too, and the routes start again, up to
# ATTEMPTS orders, starting with the nets in FIRST. Each net first tries one track for all of its pins, the free one that
# needs the least stub length. A net that finds none gets a track for each
# group of pins (one gate row, or the top edge) and a metal4 trunk that
# joins them, because metal4 crosses the rows where a metal2 stub would
# meet their pins. Nets with a pin on metal4 at the bottom edge, which
# fixes their trunk, go first, then those with a fixed track. FRAME holds top, right,
# and the tracks' range, low to high by step.
proc mim::route::route {nets frame {attempts 1} {first {}}} {
    variable shapes
    set base [array get shapes]
    set urgent [lmap name $first {expr {[lsearch -index 1 $nets $name] >= 0 ? $name : [continue]}}]
    for {set attempt 1} {1} {incr attempt} {
        try {
            set routes [route_once $nets $frame $urgent]
            mim::progress "route: [llength $nets] nets in $attempt orders, first [join $urgent]"
            return $routes
        } trap {MIM ROUTE NET} {message options} {
            if {$attempt >= $attempts} {
                fail "$message, after $attempt orders of the nets"
            }
            set name [lindex [dict get $options -errorcode] end]
            set urgent [linsert [lsearch -all -inline -not -exact $urgent $name] 0 $name]
            array unset shapes
            array set shapes $base
        }
    }
}

# One pass over NETS in order, those named in URGENT first.
proc mim::route::route_once {nets frame {urgent {}}} {
    set first {}
    foreach name $urgent {
        set index [lsearch -index 1 $nets $name]
        lappend first [lindex $nets $index]
        set nets [lreplace $nets $index $index]
    }
    set trunks {}
    set fixed {}
    set free {}
    foreach net $nets {
        set edges [dict get $net edges]
        if {[lsearch -index 0 $edges bottom] >= 0} {
            lappend trunks $net
        } elseif {[lsearch -index 0 $edges right] >= 0} {
            lappend fixed $net
        } else {
            lappend free $net
        }
    }
    set routes {}
    foreach net [concat $first $trunks $fixed $free] {
        set name [dict get $net name]
        if {[llength [dict get $net pins]] + [llength [dict get $net edges]] < 2} {
            fail "net $name has fewer than two pins"
        }
        set best [track $net $frame]
        if {$best ne ""} {
            set items [lindex $best 2]
            commit $name $items
        } else {
            try {
                set items [grouped $net $frame]
            } trap {MIM ROUTE NET} {} {
                set items [grouped $net $frame lane]
            }
        }
        lappend routes [dict create net $name items [concat $items [bridges $items]]]
    }
    return $routes
}

# Fillers between shapes of one route that face each other closer than
# their layer's space, which would otherwise be a notch.
proc mim::route::bridges {items} {
    variable spacing
    set fillers {}
    foreach first $items index [lsearch -all $items *] {
        lassign $first layer x1 y1 x2 y2
        if {$layer eq "via"} {
            continue
        }
        set space [dict get $spacing $layer]
        foreach second [lrange $items $index+1 end] {
            lassign $second other a b c d
            if {$other ne $layer} {
                continue
            }
            set left [expr {max($x1, $a)}]
            set right [expr {min($x2, $c)}]
            set low [expr {max($y1, $b)}]
            set high [expr {min($y2, $d)}]
            if {$right > $left + 1e-6 && $low > $high + 1e-6 && $low - $high < $space - 1e-6} {
                lappend fillers [list $layer $left $high $right $low]
            } elseif {$high > $low + 1e-6 && $left > $right + 1e-6 && $left - $right < $space - 1e-6} {
                lappend fillers [list $layer $right $low $left $high]
            }
        }
    }
    return $fillers
}

proc mim::route::candidates {net frame} {
    set right [lsearch -inline -index 0 [dict get $net edges] right]
    if {$right ne ""} {
        return [list [lindex $right 2]]
    }
    set candidates {}
    dict with frame {}
    for {set y $low} {$y <= $high + 1e-6} {set y [expr {$y + $step}]} {
        lappend candidates [mim::draw::snap $y]
    }
    return $candidates
}

# The cheapest free track of NET as {cost y items}, or "".
proc mim::route::track {net frame} {
    set name [dict get $net name]
    set ranked [lsort -real -index 0 [lmap y [candidates $net $frame] {list [cost $net $y $frame] $y}]]
    foreach item $ranked {
        lassign $item length y
        set items [shapes $net $y $frame]
        if {[fits $name $items]} {
            return [list $length $y $items]
        }
    }
    return ""
}

proc mim::route::commit {name items} {
    foreach item $items {
        lassign $item layer
        if {$layer ne "via"} {
            block $layer $name {*}[lrange $item 1 end]
        } else {
            lassign [lindex [cuts [list $item]] 0] cut x1 y1 x2 y2
            block $cut $name $x1 $y1 $x2 $y2
        }
    }
}

# The cut of each via item as {layer x1 y1 x2 y2}.
proc mim::route::cuts {items} {
    set result {}
    foreach item $items {
        lassign $item layer cut x y
        if {$layer eq "via"} {
            set half [expr {[mim::draw::rule $cut] / 2.0}]
            lappend result [list $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        }
    }
    return $result
}

# Tracks for each group of pins and a metal4 trunk between them, at the x
# that costs the least wire. By lane, the pins of one group at another
# height (an output and the inputs it drives) take tracks of their own too.
proc mim::route::grouped {net frame {by group}} {
    set name [dict get $net name]
    set groups {}
    foreach pin [dict get $net pins] {
        set key [lindex $pin 2]
        if {$by eq "lane"} {
            append key /[mim::draw::snap [lindex $pin 1]]
        }
        dict lappend groups $key $pin
    }
    set trunk_x ""
    set trunk_ends {}
    set trunk_half [expr {[mim::draw::rule via3] / 2.0 + 0.01}]
    set top_edges {}
    foreach edge [dict get $net edges] {
        lassign $edge side layer x width
        if {$side eq "right"} {
            dict set groups right {}
            set right $edge
        } elseif {$layer eq "m4" && $side eq "bottom"} {
            set trunk_x $x
            set trunk_half [expr {$width / 2.0}]
            lappend trunk_ends [expr {$side eq "top" ? [dict get $frame top] : 0}]
        } else {
            lappend top_edges $edge
        }
    }
    if {[llength $top_edges]} {
        dict set groups top {}
    }
    set via3_long [expr {[mim::draw::rule via3] / 2.0 + [mim::draw::rule via3_end]}]

    if {$trunk_x ne ""} {
        set xs [list $trunk_x]
    } else {
        set xs {}
        for {set x 0.6} {$x <= [dict get $frame right] - 0.6} {set x [expr {$x + 0.25}]} {
            lappend xs [mim::draw::snap $x]
        }
    }
    set best ""
    foreach x $xs {
        set total 0.0
        set items {}
        set ys {}
        foreach {group pins} $groups {
            set edges [list [list via $x]]
            if {$group eq "top"} {
                lappend edges {*}$top_edges
            } elseif {$group eq "right"} {
                lappend edges $right
            }
            set part [track [dict create name $name pins $pins edges $edges] $frame]
            if {$part eq ""} {
                set total ""
                break
            }
            lassign $part length y part_items
            set m3 [lindex $part_items end]
            set total [expr {$total + $length + [lindex $m3 3] - [lindex $m3 1]}]
            lappend items {*}$part_items
            lappend ys $y
        }
        if {$total eq ""} {
            continue
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - $via3_long}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $via3_long}]
        if {0 in $trunk_ends} {
            set low 0
        }
        if {[dict get $frame top] in $trunk_ends} {
            set high [dict get $frame top]
        }
        set least [expr {[mim::draw::rule m4_area] / (2.0 * $trunk_half) + 2 * [mim::draw::rule grid]}]
        if {$high - $low < $least} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {max(0.0, $middle - $least / 2.0)}]
            set high [expr {min([dict get $frame top], $low + $least)}]
            set low [expr {$high - $least}]
        }
        set trunk [list m4 [expr {$x - $trunk_half}] $low [expr {$x + $trunk_half}] $high]
        set total [expr {$total + 0.2 * ($high - $low)}]
        if {($best eq "" || $total < [lindex $best 0]) && [fits $name [list $trunk]]} {
            set best [list $total [concat $items [list $trunk]]]
        }
    }
    if {$best eq ""} {
        return -code error -errorcode [list MIM ROUTE NET $name] "no tracks and metal4 trunk join the pins of net $name"
    }
    set items [lindex $best 1]
    commit $name $items
    return $items
}

proc mim::route::fits {name items} {
    foreach item [concat $items [cuts $items]] {
        lassign $item layer x1 y1 x2 y2
        if {$layer ne "via" && ![clear $layer $name $x1 $y1 $x2 $y2]} {
            return 0
        }
    }
    return 1
}

proc mim::route::draw {routes} {
    foreach route $routes {
        foreach item [dict get $route items] {
            lassign $item layer x1 y1 x2 y2
            if {$layer eq "via"} {
                set size [mim::draw::rule $x1]
                mim::draw::cut $x1 $size $y1 $x2
            } else {
                mim::draw::rect $layer $x1 $y1 $x2 $y2
            }
        }
    }
}

# The first shape of another net that a rectangle of NET comes too near, or "".
proc mim::route::blocker {layer net x1 y1 x2 y2} {
    variable shapes
    variable spacing
    set space [dict get $spacing $layer]
    foreach bucket [buckets [expr {$x1 - $space}] [expr {$x2 + $space}]] {
        if {![info exists shapes($layer,$bucket)]} {
            continue
        }
        foreach shape $shapes($layer,$bucket) {
            lassign $shape other a b c d
            if {$other ne $net && $a < $x2 + $space - 1e-6 && $c > $x1 - $space + 1e-6
                    && $b < $y2 + $space - 1e-6 && $d > $y1 - $space + 1e-6} {
                return $shape
            }
        }
    }
    return ""
}
