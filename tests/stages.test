package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim
set mim::progress ""

tcltest::configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid]]
file mkdir [tcltest::temporaryDirectory]
set vdd 1.2
set made {}
set pattern [makeFile "idle\nwrite 3 a5c\nread 3\nidle" stages.pat]
set options [dict merge $mim::pattern::defaults $mim::stages::defaults [list pattern $pattern read_cycle 2 write_cycle 1]]
set cycles [mim::pattern::expect [mim::pattern::read_file $pattern]]

# SYNTHETIC WAVEFORMS
# A write of word 3 in cycle 1 and its read in cycle 2, drawn as straight
# ramps of 20 ps centred on the times given, so that a 50 % crossing lies
# exactly there. Each node is {initial steps}, the steps as {delay level}
# in ns after CLK's rise, drawn alike in both cycles. Q changes in the read
# only. EDGES overrides the steps of any node, in ns from time 0.
set drawn {
    xdut.lclk               {0 {0.10 1.2 3.0 0}}
    xdut.xcontrol_pclk      {0 {0.15 1.2 3.0 0}}
    xdut.xcontrol_p_b       {1.2 {0.25 0 1.10 1.2}}
    xdut.wlen               {0 {0.40 1.2 1.20 0}}
    xdut.pch_b              {0 {0.45 1.2 3.0 0}}
    xdut.xrows_rbl          {1.2 {0.70 0 3.0 1.2}}
    xdut.wl3                {0 {0.60 1.2 1.30 0}}
    xdut.done               {0 {0.90 1.2 3.0 0}}
    xdut.xcontrol_fin_b     {1.2 {1.00 0 3.0 1.2}}
    xdut.sae                {0 {1.00 1.2 3.0 0}}
    xdut.iso                {0 {1.05 1.2 3.0 0}}
    xdut.xcontrol_end       {0 {1.15 1.2 3.0 0}}
    xdut.sao_0              {1.2 {}}
    xdut.saob_0             {1.2 {1.20 0 3.0 1.2}}
    xdut.xcontrol_end_b     {1.2 {1.25 0 3.0 1.2}}
}

proc clock_at {cycle delay} {
    expr {[mim::pattern::rising $mim::pattern::defaults $cycle] + $delay}
}

proc steps_in {cycle steps} {
    set result {}
    foreach {delay level} $steps {
        lappend result [clock_at $cycle $delay] $level
    }
    return $result
}

proc level_at {initial steps time} {
    set level $initial
    foreach {centre target} $steps {
        set start [expr {$centre - 0.01}]
        if {$time <= $start} {
            break
        }
        if {$time >= $centre + 0.01} {
            set level $target
        } else {
            set level [expr {$level + ($target - $level) * ($time - $start) / 0.02}]
            break
        }
    }
    return $level
}

proc write_waves {name {edges {}}} {
    global drawn vdd made
    set period [mim::pattern::period $mim::pattern::defaults]
    set clock {}
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        lappend clock [clock_at $cycle 0] $vdd [expr {$period * ($cycle + 1) + 0.05}] 0
    }
    set nodes [dict create clk [list 0 $clock] q0 [list 0 [steps_in 2 {1.40 1.2}]]]
    dict for {node drawing} $drawn {
        lassign $drawing initial steps
        dict set nodes $node [list $initial [concat [steps_in 1 $steps] [steps_in 2 $steps]]]
    }
    for {set word 0} {$word < 16} {incr word} {
        if {![dict exists $nodes xdut.wl$word]} {
            dict set nodes xdut.wl$word {0 {}}
        }
    }
    dict for {node steps} $edges {
        dict set nodes $node [list [lindex [dict get $nodes $node] 0] $steps]
    }
    set times [list 0 [expr {4 * $period}]]
    dict for {node drawing} $nodes {
        foreach {centre level} [lindex $drawing 1] {
            lappend times [expr {$centre - 0.01}] [expr {$centre + 0.01}]
        }
    }
    set lines [list "time [join [lmap node [dict keys $nodes] {string cat v( $node )}]]"]
    foreach time [lsort -real -unique $times] {
        set row [list [expr {1e-9 * $time}]]
        dict for {node drawing} $nodes {
            lappend row [level_at {*}$drawing $time]
        }
        lappend lines $row
    }
    set path [file join [temporaryDirectory] $name]
    lappend made $path
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Numbers to three decimals
proc rounded {rows} {
    lmap row $rows {
        lmap value $row {
            if {[string is double -strict $value]} {
                format %.3f $value
            } else {
                set value
            }
        }
    }
}

# The chain of ENTRIES through the read of cycle 2
proc read_rows {name {edges {}} {entries {}} {extra {}}} {
    global options cycles vdd
    if {![llength $entries]} {
        set entries $mim::stages::read
    }
    set waves [mim::pattern::read_waves [write_waves $name $edges]]
    set start [expr {[mim::pattern::rising $options 2] - 1.0}]
    rounded [mim::stages::chain $waves $cycles [dict merge $options $extra] $vdd 2 $entries $start]
}

proc row_of {rows label} {
    lsearch -inline -index 0 $rows $label
}

# CHAIN
test stages-1.1 {the read chain gives the drawn edges after CLK and stage by stage} -body {
    join [read_rows drawn.dat] \n
} -result [join {
    {CLK 0.000 {}}
    {LCLK 0.100 0.100}
    {pclk 0.150 0.150}
    {p_b 0.250 0.100}
    {WLEN 0.400 0.150}
    {PCH_B 0.450 0.200}
    {RBL 0.694 0.244}
    {WL 0.600 0.200}
    {DONE 0.900 0.206}
    {SAE 1.000 0.100}
    {ISO 1.050 0.150}
    {SAO/SAOB 1.200 0.200}
    {Q 1.400 0.200}
} \n]

test stages-1.2 {an edge with a FROM is measured from that edge, not the row above} -body {
    read_rows from.dat {} {{CLK clk rise} {WLEN xdut.wlen rise} {PCH_B xdut.pch_b rise {} CLK}}
} -result {{CLK 0.000 {}} {WLEN 0.400 0.400} {PCH_B 0.450 0.450}}

test stages-1.3 {a node that never crosses gives none, and the next is taken from the last that did} -body {
    lrange [read_rows no_pclk.dat {xdut.xcontrol_pclk {}}] 1 3
} -result {{LCLK 0.100 0.100} {pclk {} {}} {p_b 0.250 0.150}}

test stages-1.4 {the first of two word line pulses is taken} -body {
    row_of [read_rows two_pulses.dat [list xdut.wl3 [steps_in 2 {0.60 1.2 0.80 0 1.00 1.2 1.30 0}]]] WL
} -result {WL 0.600 0.200}

test stages-1.5 {a node that crosses only before its FROM edge gives none} -body {
    # DONE rises after WL, the row above, but before RBL
    row_of [read_rows early_done.dat [list xdut.done [steps_in 2 {0.65 1.2 3.0 0}]]] DONE
} -result {DONE {} {}}

test stages-1.6 {RBL falling to 0.97 V does not cross 80 % of VDD} -body {
    row_of [read_rows rbl_097.dat [list xdut.xrows_rbl [steps_in 2 {0.70 0.97 3.0 1.2}]]] RBL
} -result {RBL {} {}}

test stages-1.7 {RBL falling to 0.95 V crosses 80 % of VDD} -body {
    # 0.96 V is 24 of the 25 parts of the ramp, 9.2 ps past its middle
    row_of [read_rows rbl_095.dat [list xdut.xrows_rbl [steps_in 2 {0.70 0.95 3.0 1.2}]]] RBL
} -result {RBL 0.709 0.259}

test stages-1.8 {SAO falling before SAOB is taken} -body {
    row_of [read_rows sao_first.dat [list xdut.sao_0 [steps_in 2 {1.20 0 3.0 1.2}] \
        xdut.saob_0 [steps_in 2 {1.30 0 3.0 1.2}]]] SAO/SAOB
} -result {SAO/SAOB 1.200 0.200}

test stages-1.9 {SAOB falling before SAO is taken} -body {
    row_of [read_rows saob_first.dat [list xdut.sao_0 [steps_in 2 {1.35 0 3.0 1.2}] \
        xdut.saob_0 [steps_in 2 {1.25 0 3.0 1.2}]]] SAO/SAOB
} -result {SAO/SAOB 1.250 0.250}

test stages-1.10 {a missing vector fails with its name} -body {
    set waves [mim::pattern::read_waves [write_waves no_iso.dat]]
    dict unset waves xdut.iso
    mim::stages::chain $waves $cycles $options $vdd 2 $mim::stages::read [expr {[mim::pattern::rising $options 2] - 1.0}]
} -returnCodes error -result {the waveforms have no vector xdut.iso}

test stages-1.11 {an optional node without its vector is absent} -body {
    set waves [mim::pattern::read_waves [write_waves optional_iso.dat]]
    dict unset waves xdut.iso
    set rows [rounded [mim::stages::chain $waves $cycles [dict merge $options {optional ISO}] $vdd 2 \
        $mim::stages::read [expr {[mim::pattern::rising $options 2] - 1.0}]]]
    list [row_of $rows ISO] [row_of $rows SAO/SAOB]
} -result {{ISO absent absent} {SAO/SAOB 1.200 0.200}}

test stages-1.12 {an optional node that is present is measured} -body {
    row_of [read_rows optional_pclk.dat {} {} {optional pclk}] pclk
} -result {pclk 0.150 0.150}

test stages-1.13 {an optional word line that is present is measured} -body {
    row_of [read_rows optional_wl.dat {} {} {optional WL}] WL
} -result {WL 0.600 0.200}

# MEASURE
test stages-2.1 {measure gives the pulse ends of the read and the write} -body {
    set result [mim::stages::measure [write_waves measure.dat] $options]
    list [rounded [dict get $result read_end]] [expr {[rounded [dict get $result write_end]] eq [rounded [dict get $result read_end]]}]
} -result {{{DONE 0.900 {}} {fin_b 1.000 0.100} {p_b 1.100 0.100} {WLEN 1.200 0.100} {WL 1.300 0.100} {end 1.150 0.150} {end_b 1.250 0.100} {PCH_B 3.000 1.900} {DONE {} {}}} 1}

test stages-2.2 {a read whose DONE does not rise leaves its pulse end empty} -body {
    set result [mim::stages::measure [write_waves no_done.dat [list xdut.done [steps_in 1 {0.90 1.2 3.0 0}]]] $options]
    list [dict get $result read_end] [rounded [row_of [dict get $result write_end] fin_b]]
} -result {{{DONE {} {}} {fin_b {} {}} {p_b {} {}} {WLEN {} {}} {WL {} {}} {end {} {}} {end_b {} {}} {PCH_B {} {}} {DONE {} {}}} {fin_b 1.000 0.100}}

test stages-2.3 {a read cycle that holds a write fails} -body {
    mim::stages::measure [write_waves wrong_cycle.dat] [dict merge $options {read_cycle 1}]
} -returnCodes error -match glob -result {stages: cycle 1 of */stages.pat is not a read}

test stages-2.4 {a waveform value that is no number fails} -setup {
    set path [makeFile "time v(clk) v(xdut.lclk)\n0 0 0\n1e-9 1.2 high\n" garbled.dat]
} -body {
    mim::stages::measure $path $options
} -returnCodes error -match glob -result {*garbled.dat line 3: 'high' is not a number}

# TABLE
test stages-3.1 {the table prints none, absent and three decimals} -body {
    set results {
        {tt 27} {read_path {{CLK 0.0 {}} {pclk absent absent} {WL 0.6004 0.2}}}
        {ss 85} {read_path {{CLK 0.0 {}} {pclk 0.15 0.15} {WL {} {}}}}
    }
    mim::stages::table $results read_path {{tt 27} {ss 85}}
} -result [join {
    {| node, edge | tt 27 C, after CLK | stage | ss 85 C, after CLK | stage |}
    {|---|---|---|---|---|}
    {| CLK | 0.000 | none | 0.000 | none |}
    {| pclk | absent | absent | 0.150 | 0.150 |}
    {| WL | 0.600 | 0.200 | none | none |}
} \n]

file delete {*}$made
cleanupTests
