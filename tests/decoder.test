package require tcltest
namespace import tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require mim

# Devices of a subckt as {name model width length}
proc devices {text} {
    set found {}
    foreach {- name model width length} [regexp -all -inline -line \
            {^(X\S+)\s.*\s(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)$} $text] {
        lappend found [list $name $model $width $length]
    }
    return $found
}

# SCHEMATIC
test decoder-1.1 {the slice has its ports and only lvt devices at L 0.35 or more} -body {
    set text [mim::leaf::schematic_text decoder]
    set devices [devices $text]
    set wrong {}
    foreach device $devices {
        lassign $device name model width length
        if {$model ni {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} || $length < 0.35} {
            lappend wrong $device
        }
    }
    regexp -line {^\.subckt decoder (.*)$} $text -> ports
    list $ports [expr {[llength $devices] >= 8}] $wrong
} -result {{A B EN WL VPWR VGND} 1 {}}

test decoder-1.2 {wide devices fold into fingers of 0.42 um or more that add up} -body {
    mim::leaf::load_script decoder
    set sizes {nand_n_w 1.2 nand_p_w 1.0 driver_n_w 1.5 driver_p_w 2.41 length 0.35}
    set fingers {}
    set narrow {}
    foreach device [devices [leaf::decoder::schematic $sizes]] {
        lassign $device name - width
        if {$width < 0.42} {
            lappend narrow $name
        }
        regexp {^X[NP]\d} $name key
        dict lappend fingers $key $width
    }
    list [lmap key {XN1 XP1 XN4 XP4} {
        list [llength [dict get $fingers $key]] [format %.2f [tcl::mathop::+ {*}[dict get $fingers $key]]]
    }] $narrow
} -result {{{2 1.20} {2 1.00} {2 1.50} {3 2.41}} {}}

test decoder-1.3 {a folded NAND stack keeps the inner nodes of each stack apart} -body {
    mim::leaf::load_script decoder
    set text [leaf::decoder::schematic {nand_n_w 1.2 nand_p_w 0.42 driver_n_w 0.84 driver_p_w 1.4 length 0.35}]
    lmap line [regexp -all -inline -line {^XN[123][AB] .*$} $text] {lrange $line 0 4}
} -result {{XN1A wl_b EN stack_a1 VGND} {XN2A stack_a1 A stack_b1 VGND} {XN3A stack_b1 B VGND VGND} {XN1B wl_b EN stack_a2 VGND} {XN2B stack_a2 A stack_b2 VGND} {XN3B stack_b2 B VGND VGND}}

cleanupTests
