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

# SPICE lines of one gate, every finger listed as drawn.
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
            incr index
            set suffix [expr {$count > 1 ? "_$copy" : ""}]
            if {$kind eq "n"} {
                lappend lines "X${name}_n$index$suffix [join $nodes] VGND $model_n w=$w_n l=$length"
            } else {
                lappend lines "X${name}_p$index$suffix [join $nodes] VPWR $model_p w=$w_p l=$length"
            }
        }
    }
    return $lines
}
