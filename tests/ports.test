package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim

source [file join $root tests cases ports tables.tcl]

set leaves {bitcell taprow precharge writedriver senseamp outlatch datalatch decoder replica replicaoff replicabot}

# Error code and message of a failing command
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] $message
}

# Port labels that Magic saved in a leaf, as {name layer x1 y1 x2 y2 direction use}
# in um, and the leaf's size. A missing file fails, because the plan then has
# nothing to be held to.
proc saved_leaf {name} {
    set path [file join $::root build leaf $name.mag]
    if {![file exists $path]} {
        error "no $path to compare with (run make leaves first)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set labels {}
    foreach {- layer x1 y1 x2 y2 name use class} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport \d+ \S+ (\S+) (\S+)$} $text] {
        set box [lmap value [list $x1 $y1 $x2 $y2] {format %.3f [expr {$value * $scale}]}]
        set direction [expr {$class eq "bidirectional" ? "inout" : $class}]
        lappend labels [list $name [mim::draw::layer_name $layer] {*}$box $direction $use]
    }
    if {![regexp {string mim_size ([0-9.]+) ([0-9.]+)} $text -> width height]} {
        error "no size in $path"
    }
    return [dict create width $width height $height labels $labels]
}

# Pins of a leaf's plan in the form of saved_leaf, with direction and use from its table
proc planned_leaf {name} {
    set plan [mim::leaf::plan $name]
    set table [mim::leaf::ports $name]
    set labels {}
    foreach pin [dict get $plan pins] {
        lassign $pin port layer
        set box [lmap value [lrange $pin 2 end] {format %.3f $value}]
        lassign [lsearch -inline -index 0 $table $port] - direction - use
        lappend labels [list $port $layer {*}$box $direction $use]
    }
    return [dict create width [dict get $plan width] height [dict get $plan height] labels $labels]
}

# READER
test ports-1.1 {a sound table comes back in port order} -body {
    mim::leaf::ports goodcase
} -result {{IN input m1 signal} {OUT output m3 signal} {VPWR inout m2 power} {VGND inout m2 ground}}

test ports-1.2 {a leaf's table is read from its script} -body {
    lmap entry [mim::leaf::ports datalatch] {lindex $entry 0}
} -result {D CLK DI VPWR VGND}

test ports-1.3 {a duplicate port fails} -body {
    failure {mim::leaf::ports duplicatecase}
} -result {{MIM PORTS DUPLICATE} {the port table of duplicatecase lists IN twice}}

test ports-1.4 {a port with no direction fails} -body {
    failure {mim::leaf::ports nodirectioncase}
} -result {{MIM PORTS DIRECTION} {port OUT of nodirectioncase has no direction (input, output or inout)}}

test ports-1.5 {a port of three fields fails} -body {
    failure {mim::leaf::ports shortcase}
} -result {{MIM PORTS FIELDS} {port IN of shortcase has 3 fields, not the four of name, direction, layer and use}}

test ports-1.6 {a port of five fields fails} -body {
    failure {mim::leaf::ports longcase}
} -result {{MIM PORTS FIELDS} {port IN of longcase has 5 fields, not the four of name, direction, layer and use}}

test ports-1.7 {an unknown direction fails} -body {
    failure {mim::leaf::ports directioncase}
} -result {{MIM PORTS DIRECTION} {port IN of directioncase has the unknown direction 'in' (known: input, output, inout)}}

test ports-1.8 {an unknown layer fails} -body {
    failure {mim::leaf::ports layercase}
} -result {{MIM PORTS LAYER} {port IN of layercase has the unknown layer 'metal5' (known: li, m1, m2, m3, m4)}}

test ports-1.9 {an unknown use fails} -body {
    failure {mim::leaf::ports usecase}
} -result {{MIM PORTS USE} {port VDD of usecase has the unknown use 'supply' (known: signal, power, ground)}}

test ports-1.10 {a leaf without a table fails} -body {
    failure {mim::leaf::ports notablecase}
} -result {{MIM PORTS MISSING} {leaf notablecase has no port table (variable ports in namespace leaf::notablecase)}}

test ports-1.11 {an empty table fails} -body {
    failure {mim::leaf::ports emptycase}
} -result {{MIM PORTS EMPTY} {the port table of emptycase is empty or not a list}}

test ports-1.12 {a garbled entry fails} -body {
    failure {mim::leaf::check_ports garbled {{IN input m1 signal} "\{OUT"}}
} -returnCodes ok -match glob -result {{MIM PORTS FIELDS} *garbled*}

# SUBCKT AND INSTANCES
test ports-2.1 {the subckt line lists the ports in table order} -body {
    mim::leaf::subckt goodcase
} -result {.subckt goodcase IN OUT VPWR VGND}

test ports-2.2 {an instance line places its nets by port name} -body {
    mim::leaf::instance u1 goodcase {VGND gnd OUT y VPWR vdd IN a}
} -result {Xu1 a y vdd gnd goodcase}

test ports-2.3 {an instance that leaves a port open fails} -body {
    failure {mim::leaf::instance u1 goodcase {IN a OUT y VPWR vdd}}
} -result {{MIM PORTS UNCONNECTED} {instance u1 of goodcase leaves port VGND unconnected}}

test ports-2.4 {an instance that names an unknown port fails} -body {
    failure {mim::leaf::instance u1 goodcase {IN a OUT y VPWR vdd VGND gnd VDD vdd}}
} -result {{MIM PORTS UNKNOWN} {instance u1 connects VDD, but goodcase has no such port}}

test ports-2.5 {connections that are no dict fail} -body {
    failure {mim::leaf::instance u1 goodcase {IN a OUT}}
} -result {{MIM PORTS CONNECTIONS} {instance u1 of goodcase: the connections are no dict of port and net}}

test ports-2.6 {every leaf's schematic opens with the subckt line of its table} -body {
    set wrong {}
    foreach leaf $leaves {
        set text [mim::leaf::schematic_text $leaf]
        if {![regexp -line {^\.subckt .*$} $text line] || $line ne [mim::leaf::subckt $leaf]} {
            lappend wrong $leaf
        }
    }
    set wrong
} -result {}

# PINS
test ports-3.1 {a pin takes its layer from the table and is recorded on the grid} -body {
    mim::draw::record {
        mim::draw::with_ports goodcase [mim::leaf::ports goodcase] {
            mim::draw::pin IN metal1 0 0.1 0.3 0.2525
            mim::draw::pin OUT m3 1 1 2 1.34
            mim::draw::pin VPWR m2 0 0 0.26 2
            mim::draw::pin VGND m2 1 0 1.26 2
            mim::draw::fixed_box 3.235 2.02
        }
    }
} -result {shapes {} pins {{IN m1 0.000 0.100 0.300 0.255} {OUT m3 1.000 1.000 2.000 1.340} {VPWR m2 0.000 0.000 0.260 2.000} {VGND m2 1.000 0.000 1.260 2.000}} width 3.235 height 2.020}

test ports-3.2 {a pin on another layer than its table's fails} -body {
    failure {
        mim::draw::record {
            mim::draw::with_ports goodcase [mim::leaf::ports goodcase] {
                mim::draw::pin OUT m2 1 1 2 1.34
            }
        }
    }
} -result {{MIM PORTS LAYER} {pin OUT of goodcase is drawn on m2, but its port table puts it on m3}}

test ports-3.3 {a pin that is not in the table fails} -body {
    failure {
        mim::draw::record {
            mim::draw::with_ports goodcase [mim::leaf::ports goodcase] {
                mim::draw::pin EN m1 0 0 1 1
            }
        }
    }
} -result {{MIM PORTS UNKNOWN} {pin EN: goodcase has no port EN in its port table}}

test ports-3.4 {a port left without a pin fails} -body {
    failure {
        mim::draw::record {
            mim::draw::with_ports goodcase [mim::leaf::ports goodcase] {
                mim::draw::pin IN m1 0 0 1 1
                mim::draw::pin VPWR m2 0 0 1 1
            }
        }
    }
} -result {{MIM PORTS PIN} {goodcase: no pin is drawn for OUT, VGND}}

test ports-3.5 {a pin with no table in use fails} -body {
    failure {mim::draw::record {mim::draw::pin IN m1 0 0 1 1}}
} -result {{MIM PORTS TABLE} {pin IN: no port table is in use, so its direction and use are unknown}}

test ports-3.6 {recording ends with its script, even a failing one} -body {
    catch {mim::draw::record {error stop}}
    list $mim::draw::recording $mim::draw::cell
} -result {0 {}}

# PLANS
# Magic's saved labels are the second method here. The decoder is placed
# flipped in the row slice, and the data latch has a pin on metal4.
test ports-4.1 {the decoder's plan equals its saved labels pin by pin} -body {
    set saved [saved_leaf decoder]
    set planned [planned_leaf decoder]
    list [expr {$planned eq $saved}] [llength [dict get $planned labels]] [dict get $planned width] \
        [dict get $planned height]
} -result {1 6 7.910 2.020}

test ports-4.2 {the data latch's plan equals its saved labels pin by pin} -body {
    set saved [saved_leaf datalatch]
    set planned [planned_leaf datalatch]
    list [expr {$planned eq $saved}] [lsearch -inline -index 0 [dict get $planned labels] DI]
} -result {1 {DI m4 0.840 3.585 1.240 4.085 output signal}}

test ports-4.3 {every leaf's plan equals its saved labels and size} -body {
    set wrong {}
    foreach leaf $leaves {
        if {[planned_leaf $leaf] ne [saved_leaf $leaf]} {
            lappend wrong $leaf
        }
    }
    set wrong
} -result {}

test ports-4.4 {a flipped decoder pin mirrors about the row's middle} -body {
    set plan [mim::leaf::plan decoder]
    set placed [mim::tile::placed_pin [dict get $plan pins] WL 0 0 [dict get $plan height] 1]
    list [lindex $placed 0] {*}[lmap value [lrange $placed 1 end] {format %.3f $value}]
} -result {m3 5.355 0.840 7.910 1.180}

cleanupTests
