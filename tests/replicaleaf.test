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

cleanupTests
