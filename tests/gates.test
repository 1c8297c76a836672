package require tcltest
namespace import tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require mim
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
mim::leaf::load_script control

proc gate {type inputs n_w p_w {flavour lvt} {length 0.35}} {
    dict create name g type $type inputs $inputs output Y flavour $flavour n_w $n_w p_w $p_w length $length
}

# DEVICES
test gates-1.1 {a gate within the strips is one copy} -body {
    mim::gates::fingers [gate nand2 {a b} 1.0 2.0]
} -result {1 1 2}

test gates-1.2 {a wide nmos splits the whole gate into equal copies} -body {
    list [mim::gates::fingers [gate nand2 {a b} 2.0 2.0]] \
        [regexp -all -line {^X} [join [mim::gates::spice [gate nand2 {a b} 2.0 2.0]] \n]]
} -result {{2 1 1} 8}

test gates-1.3 {each copy keeps its own inner node} -body {
    lsort -unique [regexp -all -inline {g_n1_\d} [join [mim::gates::spice [gate nand2 {a b} 2.0 2.0]] \n]]
} -result {g_n1_0 g_n1_1}

test gates-1.4 {just past the widest pmos finger takes a second copy} -body {
    mim::gates::fingers [gate inv {a} 0.84 2.01]
} -result {2 0.42 1.005}

test gates-1.5 {a copy under the least width fails} -body {
    mim::gates::fingers [gate inv {a} 0.63 4.0]
} -returnCodes error -match glob -result {gates: gate g: 0.63 um in 2 fingers gives 0.315 um, under the least*}

test gates-1.6 {a wrong input count fails} -body {
    mim::gates::spice [gate nand2 {a} 0.42 0.42]
} -returnCodes error -result {gates: gate g: a nand2 takes 2 inputs, got 1}

test gates-1.7 {an unknown type fails} -body {
    mim::gates::spice [gate xor2 {a b} 0.42 0.42]
} -returnCodes error -result {gates: gate g: unknown type 'xor2'}

test gates-1.8 {a missing width fails} -body {
    mim::gates::spice [dict remove [gate inv {a} 0.42 0.42] p_w]
} -returnCodes error -match glob -result {gates: a gate lacks the key p_w*}

test gates-1.9 {the layout copies match the schematic's fingers} -body {
    set copies [mim::gates::copies [gate nand2 {a b} 2.0 2.0]]
    lmap copy $copies {list [dict get $copy name] [dict get $copy n_w] [dict get [dict get $copy nets] B]}
} -result {{g_0 1 b} {g_1 1 b}}

# ROW PLACES
# inv at L 0.35: contact at 0.06 + 0.085, gate 0.055 + 0.085 further, and
# the output column 0.36 from the gate's centre because it crosses the
# input lane, then 0.145 to the diffusion's edge.
test gates-2.1 {an inverter's columns by hand} -body {
    set plan [mim::gates::columns inv 0.35]
    list [lmap x [dict get $plan columns] {format %.3f $x}] [lmap x [lindex [dict get $plan polys] 0] {format %.3f $x}] \
        [format %.3f [dict get $plan width]] [format %.3f [dict get $plan pin]]
} -result {{0.145 0.820} {0.285 0.635} 0.965 0.820}

# Short gates keep their poly pads 0.21 apart: 0.33 between the gates of a
# nor2 at L 0.15, where the contact alone would need 0.28.
test gates-2.2 {gate contacts of short gates keep the poly space} -body {
    set polys [dict get [mim::gates::columns nor2 0.15] polys]
    format %.3f [expr {[lindex $polys 1 0] - [lindex $polys 0 1]}]
} -result 0.330

test gates-2.3 {two inverters a diffusion space apart} -body {
    set copies [mim::gates::copies [gate inv {a} 0.42 0.42]]
    lappend copies {*}[mim::gates::copies [dict replace [gate inv {b} 0.42 0.42] name h]]
    set plan [mim::gates::row_plan $copies 1.0 10.0]
    list [lmap x [dict get $plan places] {format %.3f $x}] [format %.3f [dict get $plan right]]
} -result {{1.000 2.235} 3.200}

test gates-2.4 {a row past its limit fails with the overflow} -body {
    mim::gates::row_plan [mim::gates::copies [gate inv {a} 0.42 0.42]] 1.0 1.96
} -returnCodes error -result {gates: row g ends at 1.965 um, 0.005 um past its limit of 1.96 um}

# The second inverter would start at 2.235, across the slot, so it starts at
# the slot's right edge. A slot that ends where a copy starts is not crossed.
test gates-2.5 {a copy that would cross a tap slot starts past it} -body {
    set copies [mim::gates::copies [gate inv {a} 0.42 0.42]]
    lappend copies {*}[mim::gates::copies [dict replace [gate inv {b} 0.42 0.42] name h]]
    lmap slots {{{2.0 2.9}} {{0.5 1.0}} {{5.0 6.0} {2.0 2.9}}} {
        lmap x [dict get [mim::gates::row_plan $copies 1.0 10.0 $slots] places] {format %.3f $x}
    }
} -result {{1.000 2.900} {1.000 2.235} {1.000 2.900}}

# CONTROL ROWS
# Taps at 0.6 and 1.76 from the right edge. At 22.36 um they are exactly
# 20 um apart, so no tap goes between them; 0.005 um more needs one.
test gates-4.1 {a tap goes between the end taps just past the spacing} -body {
    list [leaf::control::taps 22.36] [leaf::control::taps 22.365] [leaf::control::slots 22.36]
} -result {{0.600 20.600} {0.600 10.605 20.605} {}}

proc small_sizes {} {
    set sizes [mim::leaf::sizes control]
    dict for {key value} $sizes {
        if {[regexp {_[np]$} $key]} {
            dict set sizes $key 0.42
        }
    }
    return $sizes
}

test gates-4.2 {narrowest gates fit the frame's own width, in five rows} -body {
    set placement [leaf::control::placement [small_sizes]]
    list [dict get $placement width] [llength [dict get $placement rows]]
} -result {19.410 5}

# Every gate once, each row within the width less the right margin, and the
# width on a step of 0.1 um past the frame.
test gates-4.3 {the committed sizes widen the leaf and every row fits it} -body {
    set placement [leaf::control::placement [mim::leaf::sizes control]]
    set width [dict get $placement width]
    set names {}
    set longest 0.0
    foreach row [dict get $placement rows] {
        lappend names {*}[lmap copy $row {regsub {_\d+$} [dict get $copy name] {}}]
        set plan [mim::gates::row_plan $row 1.4 1e9 [dict get $placement slots]]
        set longest [expr {max($longest, [dict get $plan right])}]
    }
    set gates [lmap gate [leaf::control::gates [mim::leaf::sizes control]] {dict get $gate name}]
    list [expr {$width > 19.41}] [expr {$longest <= $width - 2.21 + 1e-6}] \
        [expr {abs(($width - 19.41) / 0.1 - round(($width - 19.41) / 0.1)) < 1e-6}] \
        [expr {[lsort [lsort -unique $names]] eq [lsort $gates]}]
} -result {1 1 1 1}

test gates-4.4 {a row pattern that matches no gate fails} -setup {
    set saved $leaf::control::order
    lappend leaf::control::order xyz*
} -body {
    leaf::control::placement [mim::leaf::sizes control]
} -cleanup {
    set leaf::control::order $saved
} -returnCodes error -result {control: no gate matches the row entry xyz*}

test gates-4.5 {a gate left out of the order fails} -setup {
    set saved $leaf::control::order
    set leaf::control::order [lsearch -all -inline -not -exact $leaf::control::order iso]
} -body {
    leaf::control::placement [mim::leaf::sizes control]
} -cleanup {
    set leaf::control::order $saved
} -returnCodes error -result {control: gate iso is in no row}

# ROUTES
set frame {top 10.0 right 10.0 low 1.0 high 3.0 step 0.5}

test gates-3.1 {two pins on one height share a track there} -body {
    mim::route::reset
    set routes [mim::route::route [list {name n pins {{1.0 1.0 0} {3.0 1.0 0}} edges {}}] $frame]
    set m3 [lsearch -inline -index 0 [dict get [lindex $routes 0] items] m3]
    lmap value [lrange $m3 1 end] {format %.2f $value}
} -result {0.83 0.83 3.17 1.17}

# Another net's metal3 up to 1.2 keeps the track's lower edge at 1.5 or
# above, so the track centre must reach 1.67, and the next step is 2.0.
test gates-3.2 {a blocked track moves to the next free step} -body {
    mim::route::reset
    mim::route::block m3 other 0.0 0.8 5.0 1.2
    set routes [mim::route::route [list {name n pins {{1.0 1.0 0} {3.0 1.0 0}} edges {}}] $frame]
    lindex [lsearch -inline -index 0 [dict get [lindex $routes 0] items] m3] 2
} -result 1.83

# Another net's via2 cut 0.16 um right of the pin's at y 1.0 keeps the
# track's own cut 0.2 um away, so the track goes up to the next step at 1.5.
test gates-3.5 {a track keeps its via2 the cut space from another net's} -body {
    mim::route::reset
    mim::route::block via2 other 3.3 0.86 3.58 1.14
    set routes [mim::route::route [list {name n pins {{1.0 1.0 0} {3.0 1.0 0}} edges {}}] $frame]
    lindex [lsearch -inline -index 0 [dict get [lindex $routes 0] items] m3] 2
} -result 1.33

# Cuts 0.3 um apart are 0.02 um apart at the edges, under the 0.2 um space,
# so one goes; 0.48 um apart they keep exactly the space and both stay.
test gates-3.6 {via2 cuts of one net closer than the cut space merge} -body {
    lmap second {1.3 1.48} {
        mim::route::reset
        set routes [mim::route::route [list [list name n pins [list {1.0 1.0 0} [list $second 1.0 0]] edges {}]] $frame]
        llength [lsearch -all -index 1 [dict get [lindex $routes 0] items] via2]
    }
} -result {1 2}

test gates-3.3 {a net with one pin fails} -body {
    mim::route::reset
    mim::route::route [list {name n pins {{1.0 1.0 0}} edges {}}] $frame
} -returnCodes error -result {route: net n has fewer than two pins}

test gates-3.4 {a net with no way out fails} -body {
    mim::route::reset
    mim::route::block m3 other 0.0 0.0 5.0 5.0
    mim::route::block m4 other 0.0 0.0 10.0 10.0
    mim::route::route [list {name n pins {{1.0 1.0 0} {3.0 1.0 0}} edges {}}] $frame
} -returnCodes error -result {route: no tracks and metal4 trunk join the pins of net n, after 1 orders of the nets}

cleanupTests
