package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim

# Devices of a leaf schematic as {name {nodes model w l}}.
proc schematic_devices {leaf} {
    mim::leaf::load_script $leaf
    set devices {}
    foreach line [split [::leaf::${leaf}::schematic [mim::leaf::sizes $leaf]] \n] {
        if {[regexp {^(X\S+) (\S+ \S+ \S+ \S+) (\S+) w=(\S+) l=(\S+)$} $line -> name nodes model w l]} {
            dict set devices $name [list $nodes $model $w $l]
        }
    }
    return $devices
}

# REPLICA CELLS
test replicaleaf-1.1 {replica cells have the bitcell's devices and sizes} -body {
    set sizes [mim::leaf::sizes bitcell]
    set cell [schematic_devices bitcell]
    set wrong {}
    foreach leaf {replica replicaoff} {
        set devices [schematic_devices $leaf]
        if {[lsort [dict keys $devices]] ne [lsort [dict keys $cell]]} {
            lappend wrong "$leaf has [lsort [dict keys $devices]]"
            continue
        }
        dict for {name device} $devices {
            lassign $device - model w l
            set role [dict get {PD pull_down PG access PU pull_up} [string range $name 1 2]]
            if {$model ne [lindex [dict get $cell $name] 1]
                    || $w != [dict get $sizes ${role}_w] || $l != [dict get $sizes ${role}_l]} {
                lappend wrong "$leaf $name: $model w=$w l=$l"
            }
        }
    }
    set wrong
} -result {}

test replicaleaf-1.2 {replicaoff holds its access gates on VGND and replica drives them from RWL} -body {
    lmap leaf {replica replicaoff} {
        set devices [schematic_devices $leaf]
        lmap name {XPG1 XPG2} {lindex [dict get $devices $name] 0 1}
    }
} -result {{RWL RWL} {VGND VGND}}

# DETECTOR
# replicabot drawn with the replica sizes but for KEY VALUE pairs, as
# {width height pins devices}.
proc detector_leaf {args} {
    set sizes [dict merge [mim::leaf::sizes replica] $args]
    mim::leaf::load_script replicabot
    set record [mim::draw::record {
        mim::draw::with_ports replicabot [mim::leaf::ports replicabot] [list ::leaf::replicabot::layout $sizes]
    }]
    set devices {}
    foreach line [split [::leaf::replicabot::schematic $sizes] \n] {
        if {[regexp {^(X\S+) .* w=(\S+) l=\S+$} $line -> name w]} {
            lappend devices $name $w
        }
    }
    return [list [dict get $record width] [dict get $record height] [dict get $record pins] $devices]
}

test replicaleaf-2.1 {a 1.68 um detector pmos folds into two fingers and keeps replicabot's height} -body {
    lassign [detector_leaf detector_n_w 0.42 detector_p_w 1.68] width height - devices
    list $width $height $devices
} -result {3.235 2.445 {XP1 1.0 XN2 0.42 XP2A 0.84 XP2B 0.84}}

test replicaleaf-2.2 {the folded detector leaves every pin where the single finger has it} -body {
    expr {[lindex [detector_leaf detector_p_w 1.68] 2] eq [lindex [detector_leaf detector_p_w 0.92] 2]}
} -result 1

test replicaleaf-2.3 {a detector pmos wider than two fingers fails and says what fits} -body {
    detector_leaf detector_p_w 2.52
} -returnCodes error -match glob -result {replicabot: detector_p_w 2.52 *2.0 um or less}

cleanupTests
