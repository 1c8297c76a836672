package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim
set mim::progress ""

tcltest::configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid]]
file mkdir [tcltest::temporaryDirectory]
set cases [file join $root tests cases control]
testConstraint spice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $root build extracted colslice.spice]]
    && [file exists [file join $root build extracted rowslice.spice]]}]

proc made_up_options {args} {
    global cases
    mim::control::options [list -extracted [file join $cases colslice_caps.spice] \
        -rows_extracted [file join $cases rowslice_caps.spice] -macro_extracted "" {*}$args]
}

proc femto {value} {
    format %.2f [expr {1e15 * $value}]
}

# OPTIONS
test control-1.1 {an effort under 1.5 fails} -body {
    mimsize control -effort 1
} -returnCodes error -match glob -result {mimsize control: -effort '1' must be a stage effort from 1.5 to 30}

test control-1.4 {an end effort just past 30 fails} -body {
    mimsize control -effort_end 30.01
} -returnCodes error -match glob -result {*-effort_end '30.01' must be a stage effort from 1.5 to 30}

test control-1.5 {a garbled setup effort fails} -body {
    mimsize control -effort_setup fast
} -returnCodes error -match glob -result {*-effort_setup 'fast' must be a stage effort*}

test control-1.2 {a negative write margin fails} -body {
    mimsize control -margin -5
} -returnCodes error -match glob -result {*-margin '-5' must be a time in ps*}

test control-1.3 {a corner the kit does not have fails} -body {
    mimsize control -corner xx
} -returnCodes error -match glob -result {*unknown corner 'xx'*}

# EXTRACTED WIRING
test control-2.1 {a missing rowslice extraction fails and says how to make it} -body {
    mim::control::wiring [made_up_options -rows_extracted [file join [temporaryDirectory] none rowslice.spice]]
} -returnCodes error -match glob -result {*no extracted rowslice netlist */none/rowslice.spice (run signoff extract signoff/colbuf16x12.toml rowslice)}

test control-2.2 {a garbled capacitor line of the rowslice fails with its line number} -setup {
    set path [makeFile ".subckt rowslice PA0\nCw0 PA0 VGND 1f\nCw1 WLEN VGND some\n.ends\n" garbled.spice]
} -body {
    mim::control::wiring [made_up_options -rows_extracted $path]
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {*garbled.spice line 3: 'some' is not a capacitance}

test control-2.3 {a colslice extraction without the CLK wiring fails} -setup {
    set text [string map {"Cw4 CLK VGND 2.0f" ""} [read [set channel [open [file join $cases colslice_caps.spice]]]]]
    close $channel
    set path [makeFile $text noclock.spice]
} -body {
    mim::control::wiring [made_up_options -extracted $path]
} -cleanup {
    removeFile noclock.spice
} -returnCodes error -match glob -result {*has no wiring capacitance on CLK}

test control-2.4 {a rowslice file given as the colslice extraction fails} -body {
    mim::control::wiring [made_up_options -extracted [file join $cases rowslice_caps.spice]]
} -returnCodes error -match glob -result {*holds no colslice subcircuit}

# COUNTED LOADS
# WLEN by hand: the NAND3 enable input of 16 decoder slices, one nmos and one
# pmos each, with the replica's gate model, the made-up rowslice wire, and
# the driver's drains as drawn (an inverter's drain is its end region, 0.33
# um long, with its whole perimeter) at 70 % of the kit's zero-bias figures.
test control-3.1 {the WLEN load against a hand count} -body {
    set sizes [mim::control::leaf_sizes]
    set wires [mim::control::wiring [made_up_options]]
    set decoder [dict get $sizes replica]
    set per_um [expr {8.3e-15 * [dict get $decoder length] + 0.4e-15}]
    lassign [mim::gates::fingers [mim::control::gate_of [dict get $sizes control] wlen]] copies n_w p_w
    set drains 0.0
    foreach width [list $n_w $p_w] unit {{1.21e-15 3.23e-17 1.80e-16} {7.71e-16 9.16e-17 2.39e-16}} {
        lassign $unit bottom side edge
        set drains [expr {$drains + $copies * 0.7 * (0.33 * $width * $bottom + ($width + 0.66) * $side + $width * $edge)}]
    }
    set hand [expr {16 * ([dict get $decoder nand_n_w] + [dict get $decoder nand_p_w]) * $per_um + 30e-15 + $drains}]
    set load [mim::control::line_load $sizes $wires wlen]
    list [expr {abs([dict get $load total] - $hand) < 1e-18}] [femto [dict get $load wiring]]
} -result {1 30.00}

test control-3.3 {PCH_B counts twelve columns of wire and the rowslice wire} -body {
    set load [mim::control::line_load [mim::control::leaf_sizes] [mim::control::wiring [made_up_options]] pch]
    femto [dict get $load wiring]
} -result 13.00

test control-3.4 {LCLK counts the clock pins of eighteen data latches} -body {
    set sizes [mim::control::leaf_sizes]
    set latch [dict get $sizes datalatch]
    set per_um [expr {8.3e-15 * [dict get $latch length] + 0.4e-15}]
    set load [mim::control::line_load $sizes [mim::control::wiring [made_up_options]] ck2]
    list [lindex [dict get $load parts] 0 0] \
        [expr {abs([lindex [dict get $load parts] 0 1] - 18 * 2 * ([dict get $latch nmos_w] + [dict get $latch pmos_w]) * $per_um) < 1e-18}]
} -result {{18 datalatch CLK} 1}

test control-3.5 {a leaf port that no gate uses fails} -body {
    mim::control::port_load ".subckt decoder A B EN WL VPWR VGND\nXN1 wl_b EN s VGND n w=0.84 l=0.35\n.ends" A
} -result 0.0

test control-3.6 {a device line without its width fails} -body {
    mim::control::port_load ".subckt decoder A B EN WL VPWR VGND\nXN1 wl_b EN s VGND n l=0.35\n.ends" EN
} -returnCodes error -match glob -result {*a device line without its w and l*}

# EFFORT SIZING
test control-4.1 {an inverter at effort 4 with a drive ratio of 1.5} -body {
    mim::control::effort_widths inv 0.35 33.05e-15 4 1.5
} -result {1.0 1.5}

test control-4.2 {a NAND2 at effort 4 folds into two copies} -body {
    mim::control::effort_widths nand2 0.35 39.66e-15 4 2.0
} -result {2.0 2.0}

test control-4.3 {a small load gives the narrowest devices} -body {
    mim::control::effort_widths inv 0.35 1e-15 4 2.0
} -result {0.42 0.42}

test control-4.4 {a NOR2 whose wide pmos folds raises its nmos to the narrowest finger per copy} -body {
    mim::control::effort_widths nor2 0.15 35.49e-15 4 2.5
} -result {1.68 7.72}

test control-4.5 {a gate timed on its falling output keeps its pmos fingers narrowest} -body {
    mim::control::effort_widths nand2 0.35 55.4e-15 {4 -} 1.94
} -result {2.85 1.26}

test control-4.9 {each edge takes its own effort: the nmos from the fall, the pmos from the rise} -body {
    list [mim::control::effort_widths inv 0.35 33.05e-15 {12 4} 1.5] [mim::control::effort_widths inv 0.35 33.05e-15 {4 12} 1.5]
} -result {{0.42 1.5} {1.0 0.5}}

test control-4.10 {an effort of three values fails} -body {
    mim::control::effort_widths inv 0.35 10e-15 {4 4 4} 2.0
} -returnCodes error -match glob -result {*effort '4 4 4' is not one effort or {fall rise}}

test control-4.11 {a zero effort fails} -body {
    mim::control::effort_widths inv 0.35 10e-15 {0 4} 2.0
} -returnCodes error -match glob -result {*effort '0' is not a positive number or -}

# The effort class of every timed edge. Only the edges that start a read
# keep the read effort.
test control-4.12 {the effort class of each driver's edges} -body {
    lmap {name line} $mim::control::lines {
        list $name [dict get $line rise] [dict get $line fall]
    }
} -result {{wlen read end} {rwl read end} {pch read restore} {pd2 delay delay} {wen write write} {sae read restore}\
 {iso read restore} {pa0 setup setup} {pa1 setup setup} {pa2 setup setup} {pa3 setup setup} {pb0 setup setup}\
 {pb1 setup setup} {pb2 setup setup} {pb3 setup setup} {wenn write write} {pi write write} {saen none read}\
 {rp enable restore} {pg end read} {pcb read none} {pcn none read} {el2 none end} {el1 end none} {fin none read}\
 {rd setup setup} {ia0 address address} {ia1 address address} {ia2 address address} {ia3 address address}\
 {ck2 read read} {ck1 read read}}

test control-4.13 {the default efforts of each class} -body {
    set options [mim::control::options {}]
    lmap name {effort effort_end effort_write effort_restore effort_setup} {dict get $options $name}
} -result {4 2.5 5 6 16}

test control-4.14 {a line whose class has no effort fails} -body {
    mim::control::size_drivers [mim::control::leaf_sizes] [mim::control::wiring [made_up_options]] {lvt 1.94 std 2.5} \
        {read 4 end 2.5 write 5 enable 5 restore 12 setup 16 address 4}
} -returnCodes error -match glob -result {*line pd2 has no effort for its fall class 'delay'}

test control-4.6 {an unknown gate type fails} -body {
    mim::control::effort_widths xor2 0.35 10e-15 4 2.0
} -returnCodes error -match glob -result {*no effort for a gate of type 'xor2'}

# Lines that share keys take the greatest load, whichever line carries it.
proc predecode_note {pa0 pb3} {
    global cases
    set text [read [set channel [open [file join $cases rowslice_caps.spice]]]]
    close $channel
    set text [string map [list "Cw0 PA0 VGND 18f" "Cw0 PA0 VGND ${pa0}f" "Cw7 PB3 VGND 15f" "Cw7 PB3 VGND ${pb3}f"] $text]
    set path [makeFile $text rows.spice]
    set wires [mim::control::wiring [made_up_options -rows_extracted $path]]
    lassign [mim::control::size_drivers [mim::control::leaf_sizes] $wires {lvt 1.94 std 2.5} \
        {read 4 delay 4 end 2.5 write 5 enable 5 restore 12 setup 16 address 4}] sizes notes
    removeFile rows.spice
    lindex [lsearch -inline -glob $notes predecode_n/*] 4
}

test control-4.7 {the predecoders are sized for PA0 when its wire is the longest} -body {
    predecode_note 25 20
} -result pa0

test control-4.8 {the predecoders are sized for PB3 when its wire is the longest} -body {
    predecode_note 20 25
} -result pb3

# WRITE DELAY
# A made-up margin in ps: 400 per um of length, 300 per pair of stages
# beyond the first, so two stages at 0.25 um give exactly 100 ps.
proc made_up_margin {candidate} {
    lassign $candidate stages length
    expr {400.0 * $length + 300.0 * ($stages - 2) / 2}
}

test control-5.1 {a target met exactly keeps the length that meets it} -body {
    set chosen [mim::control::write_delay made_up_margin 2 100.0]
    list [dict get $chosen stages] [dict get $chosen length] [dict get $chosen margin]
} -result {2 0.25 100.0}

test control-5.2 {a target just past it takes the next length} -body {
    set chosen [mim::control::write_delay made_up_margin 2 100.01]
    list [dict get $chosen stages] [dict get $chosen length]
} -result {2 0.3}

test control-5.3 {a target that two stages cannot reach adds two} -body {
    set chosen [mim::control::write_delay made_up_margin 2 410.0]
    list [dict get $chosen stages] [dict get $chosen length]
} -result {4 0.3}

test control-5.4 {a committed count whose shortest length passes steps down} -body {
    set chosen [mim::control::write_delay made_up_margin 6 100.0]
    list [dict get $chosen stages] [dict get $chosen length]
} -result {2 0.25}

test control-5.9 {two stages at the shortest length that pass try a write without delay, which passes} -body {
    set chosen [mim::control::write_delay made_up_margin 2 -240.0]
    list [dict get $chosen stages] [dict get $chosen length] [dict get $chosen margin]
} -result {0 0.15 -240.0}

test control-5.10 {a write without delay just short of the target keeps two stages} -body {
    set chosen [mim::control::write_delay made_up_margin 2 -239.9]
    list [dict get $chosen stages] [dict get $chosen length]
} -result {2 0.15}

test control-5.5 {an odd committed count starts at the next even one} -body {
    dict get [mim::control::write_delay made_up_margin 3 410.0] stages
} -result 4

test control-5.6 {a target out of reach fails} -body {
    mim::control::write_delay made_up_margin 2 5000.0 0.15 1.0 0.05 6
} -returnCodes error -match glob -result {*no write delay of up to 6 stages at L 1.0 um leaves 5000.0 ps}

test control-5.7 {a write run without its word line fall fails} -body {
    mim::control::write_margin {t_clk 5e-10 t_wl 2e-9 t_regen 3e-9}
} -returnCodes error -match glob -result {*the write run printed no t_wl_fall}

test control-5.8 {the margin is the word line's fall after the regeneration} -body {
    format %.1f [dict get [mim::control::write_margin {t_clk 5e-10 t_wl 2e-9 t_regen 3e-9 t_wl_fall 3.25e-9}] margin]
} -result 250.0

# FIRST RUN: PLAN
test control-6.1 {an unknown operation fails} -body {
    mim::control::plan {idle {erase 3}}
} -returnCodes error -match glob -result {*cycle 1: unknown operation 'erase'*}

test control-6.2 {an address of 16 fails} -body {
    mim::control::plan {{write 16 0x123}}
} -returnCodes error -match glob -result {*cycle 0: address '16' is not a word from 0 to 15}

test control-6.3 {data wider than 12 bits fails} -body {
    mim::control::plan {{write 3 0x1000}}
} -returnCodes error -match glob -result {*data '0x1000' is not a 12-bit word}

test control-6.4 {a read of a word never written fails} -body {
    mim::control::plan {{write 3 0xA5C} {read 4}}
} -returnCodes error -match glob -result {*word 4 is read before it is written*}

test control-6.5 {a read with a data word fails} -body {
    mim::control::plan {{read 3 0x12}}
} -returnCodes error -match glob -result {*'read 3 0x12' is not read ADDRESS}

test control-6.6 {Q follows the reads and the changed bits are counted from the last word read} -body {
    set plan [mim::control::plan {idle {write 3 0xA5C} {write 12 0x5A3} {read 3} {read 12}}]
    lmap cycle [dict get $plan cycles] {
        list [format %03X [dict get $cycle q]] [expr {[dict exists $cycle changes] ? [llength [dict get $cycle changes]] : "-"}]
    }
} -result {{000 -} {000 -} {000 -} {A5C 6} {5A3 12}}

# FIRST RUN: SCHEMATIC AND DECK
# A made-up macro schematic with the shared contract's nets and only the
# cells that the deck reaches into.
proc made_up_macro {} {
    set lines {".subckt bitcell BL BLB WL Q QB VPWR VGND" ".ends bitcell"
        ".subckt outlatch SAO SAOB Q VPWR VGND" "XP5 Q hold_b VPWR VPWR p w=2 l=0.35" "XN5 Q hold_b VGND VGND n w=1 l=0.35" ".ends outlatch"}
    set word_lines [lmap row [mim::control::Range 0 15] {string cat WL $row}]
    lappend lines ".subckt colslice BL BLB [join $word_lines] Q0 QB0 PCH_B WEN D CLK WGND ISO SAE SAO SAOB Q VPWR VGND"
    foreach row [mim::control::Range 0 15] {
        set nodes [expr {$row ? "q_$row qb_$row" : "Q0 QB0"}]
        lappend lines "Xrow$row BL BLB WL$row $nodes VPWR VGND bitcell"
    }
    lappend lines "Xoutlatch SAO SAOB Q VPWR VGND outlatch" ".ends colslice"
    set ports {CLK CS WE A0 A1 A2 A3}
    foreach bit [mim::control::Range 0 11] {lappend ports D$bit}
    foreach bit [mim::control::Range 0 11] {lappend ports Q$bit}
    lappend lines ".subckt colbuf16x12 [join $ports] VPWR VGND"
    set wls [lmap row [mim::control::Range 0 15] {string cat wl $row}]
    foreach column [lreverse [mim::control::Range 0 11]] {
        lappend lines "Xcol$column bl_$column blb_$column [join $wls] q0_$column qb0_$column pch_b wen D$column lclk VGND iso sae sao_$column saob_$column Q$column VPWR VGND colslice"
    }
    lappend lines ".ends colbuf16x12"
    makeFile [join $lines \n] macro.spice
}

test control-7.1 {the schematic map finds every column by its bitline, in any order} -body {
    set map [mim::control::macro_map [made_up_macro]]
    list [dict get $map columns 0 name] [dict get $map columns 11 name] [dict get $map storage 3] \
        [dict get $map driver] [mim::control::column_node $map 5 q_3] [mim::control::column_node $map 5 Q0]
} -cleanup {
    removeFile macro.spice
} -result {xcol0 xcol11 {q_3 qb_3} hold_b xm.xcol5.q_3 xm.q0_5}

test control-7.2 {a schematic without a column fails} -body {
    set path [made_up_macro]
    set text [read [set channel [open $path]]]
    close $channel
    makeFile [regsub -line {^Xcol7 .*$} $text ""] macro.spice
    mim::control::macro_map $path
} -cleanup {
    removeFile macro.spice
} -returnCodes error -match glob -result {*has no colslice on bl_7}

test control-7.3 {a missing schematic fails and names its writer} -body {
    mim::control::macro_map [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*no macro schematic */none.spice (mimtile macro writes it)}

test control-7.4 {the deck measures every figure that the parser reads, once} -constraints spice -body {
    set operations {idle {write 3 0xA5C} {read 3}}
    set deck [mim::control::first_run_deck [made_up_macro] $operations tt 27]
    set measured [regexp -all -inline -line {^meas tran (\S+)} $deck]
    set measured [lmap {- name} $measured {set name}]
    list [expr {[lsort $measured] eq [lsort [mim::control::first_run_names [mim::control::plan $operations]]]}] \
        [regexp -line {^\.option klu$} $deck] [regexp -line {^Xm clk cs we a0 a1 a2 a3 d0 .* q11 vpwr 0 colbuf16x12$} $deck] \
        [regexp {v\(xm\.xcol0\.q_3\)=1\.2 v\(xm\.xcol0\.qb_3\)=0} $deck]
} -cleanup {
    removeFile macro.spice
} -result {1 1 1 1}

# FIRST RUN: MEASURES
proc figures {plan overrides} {
    set values {}
    foreach name [mim::control::first_run_names $plan] {
        switch -glob -- $name {
            q_* {
                lassign [split $name _] - cycle bit
                set word [dict get [lindex [dict get $plan cycles] $cycle] q]
                dict set values $name [expr {($word >> $bit) & 1 ? 1.2 : 0.0}]
            }
            top_* {dict set values $name 0.001}
            width_* {dict set values $name 1.5e-9}
            fall_* {dict set values $name [expr {[lindex [split $name _] 1] * 7.692e-9 + 7.0e-9}]}
            sae_* {dict set values $name [expr {[lindex [split $name _] 1] * 7.692e-9 + 5.5e-9}]}
            bl_* {dict set values $name 1.2}
            blb_* {dict set values $name 1.0}
            cq_* {dict set values $name 2.0e-9}
            cell* {
                lassign [split $name _] kind cycle column
                set data [dict get [lindex [dict get $plan cycles] $cycle] data]
                set bit [expr {($data >> $column) & 1}]
                dict set values $name [expr {($kind eq "cell") == $bit ? 1.2 : 0.0}]
            }
        }
    }
    dict merge $values $overrides
}

set plan [mim::control::plan {idle {write 3 0xA5C} {read 3}}]

test control-8.1 {a log line with a garbled figure fails} -body {
    mim::control::first_run_values "q_0_0 = 1.2.3\n" [mim::control::first_run_names $plan]
} -returnCodes error -match glob -result {*the figure q_0_0 is garbled: 'q_0_0 = 1.2.3'}

test control-8.2 {a log without a figure fails and names it} -body {
    set log [join [lmap {name value} [figures $plan {}] {expr {$name eq "cq_2_4" ? [continue] : "$name = $value"}}] \n]
    mim::control::first_run_values $log [mim::control::first_run_names $plan]
} -returnCodes error -match glob -result {*the run printed no cq_2_4}

test control-8.3 {a log with every figure reads back} -body {
    set log [join [lmap {name value} [figures $plan {}] {string cat "$name = $value"}] \n]
    dict size [mim::control::first_run_values "meas output   = 1\n$log" [mim::control::first_run_names $plan]]
} -result [llength [mim::control::first_run_names $plan]]

test control-8.4 {clean figures give no error and the worst clock to Q} -body {
    set results [mim::control::first_run_results [figures $plan {cq_2_3 2.4e-9 cq_2_11 2.1e-9}] $plan 1.2]
    list [llength [dict get $results errors]] [dict get $results clk_to_q bit] [dict get $results idle_clear]
} -result {0 3 1}

test control-8.5 {the worst clock to Q in the other order} -body {
    dict get [mim::control::first_run_results [figures $plan {cq_2_3 2.1e-9 cq_2_11 2.4e-9}] $plan 1.2] clk_to_q bit
} -result 11

test control-8.6 {the least split over the columns, in both orders} -body {
    set first [mim::control::first_run_results [figures $plan {bl_2_4 1.15 bl_2_9 1.1}] $plan 1.2]
    set second [mim::control::first_run_results [figures $plan {bl_2_4 1.1 bl_2_9 1.15}] $plan 1.2]
    list [dict get [lindex [dict get $first splits] 0] column] [format %.1f [dict get [lindex [dict get $first splits] 0] split]] \
        [dict get [lindex [dict get $second splits] 0] column]
} -result {9 100.0 4}

test control-8.7 {a wrong Q bit is an error of its cycle} -body {
    set results [mim::control::first_run_results [figures $plan {q_2_5 1.2}] $plan 1.2]
    set error [lindex [dict get $results errors] 0]
    list [dict get $error cycle] [format %03X [dict get $error read]] [dict get $error bits]
} -result {2 A7C 5}

test control-8.8 {a written cell just over 10 % from its rail has not flipped} -body {
    set results [mim::control::first_run_results [figures $plan {cell_1_0 0.121}] $plan 1.2]
    dict get [lindex [dict get $results cells] 0] flipped
} -result 0

test control-8.9 {a written cell just inside 10 % of its rail has flipped} -body {
    set results [mim::control::first_run_results [figures $plan {cell_1_0 0.119}] $plan 1.2]
    dict get [lindex [dict get $results cells] 0] flipped
} -result 1

test control-8.10 {a word line over 10 % in an idle cycle is reported} -body {
    set results [mim::control::first_run_results [figures $plan {top_0_wl9 0.13}] $plan 1.2]
    list [dict get $results idle_clear] [dict get $results idle_top row]
} -result {0 9}

# NGSPICE
# The slice deck at ss and 85 C with the committed sizes and both extractions.
proc slice_run {name deck} {
    set work [file join [temporaryDirectory] control]
    set result [mim::control::run_jobs [list [dict create name $name folder [file join $work $name] deck $deck]] 1 $work]
    dict get $result $name values
}

proc slice_inputs {} {
    global root
    set options [mim::control::options [list -extracted [file join $root build extracted colslice.spice] \
        -rows_extracted [file join $root build extracted rowslice.spice] -macro_extracted ""]]
    list [mim::control::leaf_sizes] [mim::control::wiring $options]
}

test control-9.1 {a cycle with CS low raises no line} -constraints spice -body {
    lassign [slice_inputs] sizes wires
    set values [slice_run idle [mim::control::idle_deck $sizes $wires ss 85 1.2]]
    set high [dict filter $values script {name value} {expr {[string match top_* $name] && $value > 0.12}}]
    list [dict size [dict filter $values key top_*]] $high
} -cleanup {
    file delete -force [file join [temporaryDirectory] control]
} -result {21 {}}

test control-9.2 {a pulse on at power-up ends through the replica before CLK falls} -constraints spice -body {
    lassign [slice_inputs] sizes wires
    set values [slice_run powerup [mim::control::powerup_deck $sizes $wires ss 85 1.2]]
    list [expr {[dict get $values start_wlen] > 1.08}] \
        [expr {[dict get $values t_done] < [dict get $values t_wlen_fall]}] \
        [expr {[dict get $values t_wl_fall] < [dict get $values t_clk_fall]}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] control]
} -result {1 1 1}

# The hand delay of the WLEN driver, a step into its counted load, against
# p_b falling to WLEN rising in the write deck. Within a factor of 1.5 either
# way, so a factor of 2 is caught.
test control-9.3 {hand WLEN driver delay against ngspice at ss and 85 C} -constraints spice -body {
    lassign [slice_inputs] sizes wires
    set values [slice_run write [mim::control::write_deck $sizes $wires ss 85 1.2]]
    set run [expr {[dict get $values t_wlen] - [dict get $values t_pb]}]
    set fits [mim::model::load_fits [file join $root tests cases models]]
    set hand [mim::control::hand_wlen $fits $sizes $wires ss 85 1.2]
    set ratio [expr {$hand / $run}]
    list [expr {$ratio > 0.67 && $ratio < 1.5}] [format %.2f $ratio]
} -cleanup {
    file delete -force [file join [temporaryDirectory] control]
} -match glob -result {1 *}

# The pulse end on a write at ss and 85 C: DONE to the word line falling took
# 2.73 ns at effort 4 and takes 2.24 ns with the end path at effort 2.5.
test control-9.4 {DONE to the word line falling on a write at ss and 85 C is under 2.4 ns} -constraints spice -body {
    lassign [slice_inputs] sizes wires
    set values [slice_run end [mim::control::write_deck $sizes $wires ss 85 1.2]]
    set end [expr {1e9 * ([dict get $values t_wl_fall] - [dict get $values t_done])}]
    list [expr {$end < 2.4}] [format %.2f $end]
} -cleanup {
    file delete -force [file join [temporaryDirectory] control]
} -match glob -result {1 *}

# DRAWN DRAINS AND THE FIXED POINT
# make extracts the control leaf and the macro beside the slices.
proc extracted {cell} {
    global root
    set path [file join $root build extracted $cell.spice]
    if {![file isfile $path]} {
        error "no $path (make runs signoff extract for it)"
    }
    return $path
}

# The drain or source on NET of the device of gate GATE and model MODEL in
# an extracted netlist, as {area perimeter}.
proc extracted_side {path gate model net} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name drain input source - device
        if {![string match X* $name] || $input ne $gate || $device ne $model || $net ni [list $drain $source]} {
            continue
        }
        set side [expr {$drain eq $net ? {ad pd} : {as ps}}]
        return [lmap key $side {regexp "\\m$key=(\\S+)" $line -> value; set value}]
    }
    error "no $model with gate $gate on $net in $path"
}

proc drawn_side {name device} {
    set gate [mim::control::gate_of [dict get [mim::control::leaf_sizes] control] $name]
    set line [lsearch -inline -regexp [mim::gates::spice $gate] "^$device "]
    regexp {ad=(\S+) pd=(\S+)} $line -> area perimeter
    list [lindex [mim::gates::fingers $gate] 0] [list $area $perimeter]
}

test control-10.1 {the drawn drain of a folded pch pmos against the extracted control leaf} -body {
    lassign [drawn_side pch Xpch_p3_0] copies drawn
    set found [extracted_side [extracted control] pd_b sky130_fd_pr__pfet_01v8_lvt PCH_B]
    list [expr {$copies > 1}] [expr {$drawn eq $found}] $drawn $found
} -match glob -result {1 1 *}

test control-10.2 {the drawn drain of a folded pch nmos against the extracted control leaf} -body {
    lassign [drawn_side pch Xpch_n1_0] copies drawn
    set found [extracted_side [extracted control] pd_b sky130_fd_pr__nfet_01v8_lvt PCH_B]
    list [expr {$copies > 1}] [expr {$drawn eq $found}] $drawn $found
} -match glob -result {1 1 *}

test control-10.3 {a size that moves by one grid step has not moved} -body {
    mim::control::moved {pulse_n 5.46 pulse_p 5.7} {pulse_n 5.47 pulse_p 5.69}
} -result {}

test control-10.4 {a size that moves by two grid steps has moved, up or down} -body {
    list [mim::control::moved {pulse_n 5.46 wlen_n 3.96} {pulse_n 5.48 wlen_n 3.96}] \
        [mim::control::moved {pulse_n 5.48 wlen_n 3.96} {pulse_n 5.46 wlen_n 3.96}]
} -result {{{pulse_n 5.46 5.48}} {{pulse_n 5.48 5.46}}}

test control-10.5 {a key on one side only has moved} -body {
    mim::control::moved {pulse_n 5.46} {pulse_n 5.46 pclk_n 0.84}
} -result {{pclk_n {} 0.84}}

test control-10.13 {a folded width moves by one grid step on each of its fingers} -body {
    set steps {control.wlen_p 0.03}
    list [mim::control::moved {control.wlen_p 5.01} {control.wlen_p 5.04} 1 $steps] \
        [mim::control::moved {control.wlen_p 5.01} {control.wlen_p 5.07} 1 $steps]
} -result {{} {{control.wlen_p 5.01 5.07}}}

proc sizes_folder {name control replica} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    foreach leaf {control replica} values [list $control $replica] {
        set channel [open [file join $folder $leaf.tcl] w]
        puts $channel "return {$values}"
        close $channel
    }
    return $folder
}

test control-10.14 {a pass whose widths move by a finger's grid step at most is the fixed point} -body {
    set before [sizes_folder before {wlen_n 3.4 wlen_p 6.6 restore_l 0.3} {k 2 driver_p_w 1.79}]
    set after [sizes_folder after {wlen_n 3.42 wlen_p 6.62 restore_l 0.3} {k 2 driver_p_w 1.8}]
    mim::control::fixpoint_pass $before $after
} -cleanup {
    file delete -force [file join [temporaryDirectory] before] [file join [temporaryDirectory] after]
} -result fixed

test control-10.15 {a pass that moves the replica's k or a width by two steps is not} -body {
    set before [sizes_folder before {wlen_n 3.4 wlen_p 6.6} {k 2 driver_p_w 1.79}]
    set after [sizes_folder after {wlen_n 3.4 wlen_p 6.66} {k 3 driver_p_w 1.79}]
    mim::control::fixpoint_pass $before $after
} -cleanup {
    file delete -force [file join [temporaryDirectory] before] [file join [temporaryDirectory] after]
} -result "control.wlen_p 6.6 -> 6.66\nreplica.k 2 -> 3"

test control-10.16 {a pass without its replica sizes fails} -body {
    set before [sizes_folder before {wlen_n 3.4 wlen_p 6.6} {k 2}]
    file delete [file join $before replica.tcl]
    mim::control::fixpoint_pass $before $before
} -cleanup {
    file delete -force [file join [temporaryDirectory] before]
} -returnCodes error -match glob -result {*no sizes file */replica.tcl}

test control-10.17 {a garbled sizes file fails} -body {
    set before [sizes_folder before {wlen_n 3.4 wlen_p} {k 2}]
    mim::control::fixpoint_pass $before $before
} -cleanup {
    file delete -force [file join [temporaryDirectory] before]
} -returnCodes error -match glob -result {*sizes file */control.tcl does not parse}

test control-10.6 {a size that is not a number fails} -body {
    mim::control::moved {pulse_n 5.46} {pulse_n wide}
} -returnCodes error -match glob -result {*size pulse_n is '5.46' before and 'wide' after*}

# A width's own drains follow its committed value, so the nudge is taken
# from the width that the nudged sizes give, one or two finger steps away.
test control-10.7 {a committed width one grid step a finger away is kept, two steps away is not} -body {
    set sizes [mim::control::leaf_sizes]
    set wires [mim::control::wiring [made_up_options]]
    set efforts {read 4 delay 4 end 2.5 write 5 enable 5 restore 12 setup 16 address 4}
    set free [dict get [lindex [mim::control::size_drivers $sizes $wires {lvt 1.94 std 2.5} $efforts 0] 0] control]
    set copies [mim::control::Copies [dict get $free wlen_n] [dict get $free wlen_p]]
    set result [list [expr {$copies > 1}]]
    foreach steps {1 2} {
        set offset [expr {0.01 * $copies * $steps}]
        set control [dict replace [dict get $sizes control] wlen_p [expr {[dict get $free wlen_p] + $offset}]]
        set again [dict get [lindex [mim::control::size_drivers [dict replace $sizes control $control] $wires \
            {lvt 1.94 std 2.5} $efforts 0] 0] control wlen_p]
        set nudged [dict replace $control wlen_p [expr {$again + $offset}]]
        set held [dict get [lindex [mim::control::size_drivers [dict replace $sizes control $nudged] $wires \
            {lvt 1.94 std 2.5} $efforts 1] 0] control]
        lappend result [expr {abs([dict get $held wlen_p] - [dict get $nudged wlen_p]) < 1e-9 ? "kept" : "sized"}]
    }
    set result
} -result {1 kept sized}

test control-10.8 {a missing extracted netlist fails} -body {
    mim::control::extracted_load [file join [temporaryDirectory] none.spice] wlen
} -returnCodes error -match glob -result {*no extracted netlist*}

test control-10.9 {a device line without its drain area fails} -setup {
    set path [makeFile "X1 wlen p_b VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 pd=1 as=0.3 ps=1" bad.spice]
} -body {
    mim::control::extracted_load $path wlen
} -cleanup {
    removeFile bad.spice
} -returnCodes error -match glob -result {*a device without its ad*}

test control-10.10 {a net that the netlist does not hold fails} -setup {
    set path [makeFile "X1 wlen p_b VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.3 pd=1 as=0.3 ps=1" one.spice]
} -body {
    mim::control::extracted_load $path sae
} -cleanup {
    removeFile one.spice
} -returnCodes error -match glob -result {*has no net sae}

# The count that mimsize control sizes WLEN's driver from, held against
# the extracted macro's own devices and capacitors on wlen.
test control-10.11 {the counted WLEN load against the extracted macro within 10 %} -body {
    set options [mim::control::options [list -extracted [extracted colslice] -rows_extracted [extracted rowslice] \
        -macro_extracted [extracted colbuf16x12]]]
    set counted [dict get [mim::control::line_load [mim::control::leaf_sizes] [mim::control::wiring $options] wlen] total]
    set found [dict get [mim::control::extracted_load [extracted colbuf16x12] wlen] total]
    set ratio [expr {$counted / $found}]
    list [expr {$ratio > 0.9 && $ratio < 1.1}] [format %.3f $ratio]
} -match glob -result {1 *}

# The hand delay of the WLEN driver against p_b falling to WLEN rising in a
# read on the extracted macro at ss and 85 C, within a factor of 1.5 either
# way, so a factor of 2 is caught.
test control-10.12 {hand WLEN driver delay against the extracted macro at ss and 85 C} -constraints spice -body {
    set options [mim::control::options [list -extracted [extracted colslice] -rows_extracted [extracted rowslice] \
        -macro_extracted [extracted colbuf16x12]]]
    set wires [mim::control::wiring $options]
    lassign [mim::stages::results points {{ss 85}} jobs 1 pattern tests/cases/stages/short.pat \
        read_cycle 4 write_cycle 2 work [file join [temporaryDirectory] stages]] - results
    set run [lindex [lsearch -inline -index 0 [dict get $results {ss 85} read_path] WLEN] 2]
    set fits [mim::model::load_fits [file join $root tests cases models]]
    set hand [expr {1e9 * [mim::control::hand_wlen $fits [mim::control::leaf_sizes] $wires ss 85 1.2]}]
    set ratio [expr {$hand / $run}]
    list [expr {$ratio > 0.67 && $ratio < 1.5}] [format %.2f $ratio]
} -cleanup {
    file delete -force [file join [temporaryDirectory] stages]
} -match glob -result {1 *}

cleanupTests
