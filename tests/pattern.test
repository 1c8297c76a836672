package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim
set mim::progress ""

tcltest::configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid]]
file mkdir [tcltest::temporaryDirectory]
set cases [file join $root tests cases patterns]
set short [file join $cases short.pat]
set small {bits 2 words 4}
set vdd 1.2
set made {}

# SYNTHETIC WAVEFORMS
# The short pattern on two bits, drawn as straight ramps of 40 ps. Every
# node is a list of {start level} steps, and the file holds each node at
# every ramp's ends, so a crossing lies exactly where it was drawn. EDGES
# overrides the default edges of any node.
proc rise_at {cycle delay} {
    global small
    expr {1e-9 * ([mim::pattern::rising $mim::pattern::defaults $cycle] + $delay)}
}

# A word line's steps from {cycle rise fall} pulses, in ns after CLK's rise
proc pulses {args} {
    global vdd
    set steps {}
    foreach {cycle rise fall} $args {
        lappend steps [rise_at $cycle $rise] $vdd [rise_at $cycle $fall] 0
    }
    return $steps
}

# The start of a fall, in ns after CLK's rise, that crosses 50 % AHEAD ns
# before CLK falls
proc ahead_of_clock {ahead} {
    expr {[mim::pattern::period $mim::pattern::defaults] / 2.0 - 0.02 - $ahead}
}

proc steps_of {edges name default} {
    expr {[dict exists $edges $name] ? [dict get $edges $name] : $default}
}

proc short_waves {path {edges {}}} {
    global vdd small made
    lappend made $path
    set options [dict merge $mim::pattern::defaults $small]
    set period [mim::pattern::period $options]
    set count 5
    set clock {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend clock [rise_at $cycle -0.02] $vdd [expr {1e-9 * ($period * ($cycle + 1) + 0.03)}] 0
    }
    # Read chain of the reads in cycles 2 (word 1) and 4 (word 0)
    set chain {}
    foreach {node delay back} {xdut.lclk 0.3 3.5 xdut.xcontrol.p_b 0.5 3.3 xdut.wlen 0.7 3.0 xdut.done 1.1 3.0 xdut.sae 1.5 3.0} {
        set start [expr {$node eq "xdut.xcontrol.p_b" ? $vdd : 0}]
        set end [expr {$vdd - $start}]
        dict set chain $node [list [rise_at 2 $delay] $end [rise_at 2 $back] $start [rise_at 4 $delay] $end [rise_at 4 $back] $start]
    }
    # Word lines of the writes in cycles 1 (word 1) and 3 (word 0) and of the reads
    dict set chain xdut.wl1 [pulses 1 1.0 2.9 2 1.0 2.8]
    dict set chain xdut.wl0 [pulses 3 1.0 3.0 4 1.0 2.8]
    # Splits at SAE: 150 and 120 mV in cycle 2, 180 and 200 mV in cycle 4
    set sense {
        xdut.sao_0  {2 -0.15 4 0}
        xdut.saob_0 {2 0 4 -0.18}
        xdut.sao_1  {2 0 4 -0.2}
        xdut.saob_1 {2 -0.12 4 0}
    }
    dict for {node drops} $sense {
        set steps {}
        foreach {cycle drop} $drops {
            lappend steps [rise_at $cycle 1.2] [expr {$vdd + $drop}] [rise_at $cycle 3.5] $vdd
        }
        dict set chain $node $steps
    }
    set nodes [dict create clk [steps_of $edges clk $clock] \
        q0 [steps_of $edges q0 [list [rise_at 4 2.3] $vdd]] \
        q1 [steps_of $edges q1 [list [rise_at 2 2.4] $vdd [rise_at 4 2.2] 0]]]
    dict for {node steps} $chain {
        dict set nodes $node [steps_of $edges $node $steps]
    }
    foreach node {xdut.wl2 xdut.wl3} {
        dict set nodes $node {}
    }
    set stop [expr {1e-9 * [mim::pattern::rising $options $count]}]
    set times [list 0 $stop]
    dict for {node steps} $nodes {
        foreach {start level} $steps {
            lappend times $start [expr {$start + 40e-12}]
        }
    }
    set times [lsort -real -unique $times]
    set names [dict keys $nodes]
    set lines [list "time [join [lmap name $names {string cat v( $name )}]]"]
    foreach time $times {
        set row [list $time]
        foreach name $names {
            lappend row [level_at [dict get $nodes $name] $time [expr {$name eq "xdut.xcontrol.p_b" ? $vdd : ($name in {xdut.sao_0 xdut.saob_0 xdut.sao_1 xdut.saob_1} ? $vdd : 0)}]]
        }
        lappend lines $row
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc level_at {steps time first} {
    set level $first
    foreach {start target} $steps {
        if {$time <= $start} {
            break
        }
        if {$time >= $start + 40e-12} {
            set level $target
        } else {
            set level [expr {$level + ($target - $level) * ($time - $start) / 40e-12}]
            break
        }
    }
    return $level
}

proc post_lines {path args} {
    global short vdd small
    mim::pattern::post $path $short $vdd {*}$small {*}$args
}

proc figure {text name} {
    if {[regexp -line "^$name = (\\S+)$" $text -> value]} {
        return $value
    }
    return none
}

# READER
test pattern-1.1 {the short pattern reads as five operations} -body {
    mim::pattern::read_file $short 4 2
} -result {idle {write 1 2} {read 1} {write 0 1} {read 0}}

test pattern-1.2 {an unknown operation fails with its line} -body {
    mim::pattern::read_file [file join $cases unknown.pat]
} -returnCodes error -match glob -result {*unknown.pat line 2: unknown operation 'erase'*}

test pattern-1.3 {an address of 16 fails} -body {
    mim::pattern::read_file [file join $cases address16.pat]
} -returnCodes error -match glob -result {*address16.pat line 2: address '16' is not a word from 0 to 15}

test pattern-1.4 {a missing pattern file fails} -body {
    mim::pattern::read_file [file join $cases none.pat]
} -returnCodes error -match glob -result {no pattern file */none.pat}

test pattern-1.5 {a write without data fails as garbled} -body {
    mim::pattern::read_file [file join $cases garbled.pat]
} -returnCodes error -match glob -result {*garbled.pat line 2: 'write 3' takes 2 value(s) after write}

test pattern-1.6 {data wider than 12 bits fails} -body {
    mim::pattern::read_file [file join $cases wide.pat]
} -returnCodes error -match glob -result {*wide.pat line 1: data '1000' is not a 12-bit word in hex}

test pattern-1.7 {an address of 15 is the last word} -body {
    mim::pattern::parse "read 15"
} -result {{read 15}}

test pattern-1.8 {a pattern with only comments fails} -body {
    mim::pattern::parse "# nothing\n\n"
} -returnCodes error -result {pattern holds no operation}

# MODEL
test pattern-2.1 {a write leaves Q as the last read left it} -body {
    lmap cycle [mim::pattern::expect {{write 0 5} {read 0} {write 1 10} {idle} {read 1}}] {dict get $cycle q}
} -result {{} 5 5 5 10}

test pattern-2.2 {a read of a word never written expects nothing} -body {
    lmap cycle [mim::pattern::expect {{read 3} {write 3 7} {read 3}}] {dict get $cycle q}
} -result {{} {} 7}

test pattern-2.3 {every Q bit of the main pattern toggles both ways} -body {
    set cycles [mim::pattern::expect [mim::pattern::read_file [file join $cases main.pat]]]
    set missing {}
    for {set bit 0} {$bit < 12} {incr bit} {
        set rises 0
        set falls 0
        set last ""
        foreach cycle $cycles {
            set word [dict get $cycle q]
            if {$word eq ""} {
                continue
            }
            set level [expr {($word >> $bit) & 1}]
            if {$last ne "" && $level > $last} {
                incr rises
            } elseif {$last ne "" && $level < $last} {
                incr falls
            }
            set last $level
        }
        if {!$rises || !$falls} {
            lappend missing $bit
        }
    }
    set missing
} -result {}

test pattern-2.4 {the main pattern reads a word through a write of the opposite data to another word} -body {
    set operations [mim::pattern::read_file [file join $cases main.pat]]
    set found 0
    for {set index 0} {$index + 2 < [llength $operations]} {incr index} {
        lassign [lrange $operations $index [expr {$index + 2}]] first second third
        if {[lindex $first 0] eq "read" && [lindex $second 0] eq "write" && [lindex $third 0] eq "read"
                && [lindex $second 1] != [lindex $first 1]} {
            set q [dict get [lindex [mim::pattern::expect [lrange $operations 0 $index]] end] q]
            if {([lindex $second 2] ^ $q) == 0xfff} {
                set found 1
            }
        }
    }
    set found
} -result 1

# DECK
test pattern-3.1 {the committed deck is the generator's output} -body {
    set channel [open [file join $root bench pattern.sp]]
    set committed [read $channel]
    close $channel
    expr {$committed eq [mim::pattern::deck [file join $cases main.pat]]}
} -result 1

test pattern-3.2 {the deck's first line names its generator} -body {
    lindex [split [mim::pattern::deck $short {*}$small] \n] 0
} -result {* pattern bench of colbuf16x12, written by mim::pattern::deck from tests/cases/patterns/short.pat}

test pattern-3.3 {an input changes with the falling edge before its cycle} -body {
    mim::pattern::pwl {0 1 1 0} $mim::pattern::defaults
} -result "pwl(0 0 7.6923n 0 7.7923n {vdd} 23.0769n {vdd}\n+ 23.1769n 0)"

# WAVEFORMS
test pattern-4.1 {a missing waveform file fails} -body {
    mim::pattern::read_waves [file join [temporaryDirectory] none.dat]
} -returnCodes error -match glob -result {no waveform file */none.dat}

test pattern-4.2 {a waveform line with a missing value fails} -setup {
    set path [makeFile "time v(clk) v(q0)\n0 0 0\n1e-9 1.2\n" short_line.dat]
} -body {
    mim::pattern::read_waves $path
} -returnCodes error -match glob -result {*short_line.dat line 3: 2 values for 3 columns}

test pattern-4.3 {a waveform value that is no number fails} -setup {
    set path [makeFile "time v(clk)\n0 0\n1e-9 high\n" word.dat]
} -body {
    mim::pattern::read_waves $path
} -returnCodes error -match glob -result {*word.dat line 3: 'high' is not a number}

test pattern-4.4 {a missing vector fails} -setup {
    set path [makeFile "time v(clk)\n0 0\n1e-9 1.2\n" clock_only.dat]
} -body {
    mim::pattern::vector [mim::pattern::read_waves $path] q0
} -returnCodes error -result {the waveforms have no vector q0}

test pattern-4.5 {a node inside the control block is found under its flat name} -setup {
    set path [makeFile "time v(xdut.xcontrol_p_b)\n0 0\n1e-9 1.2\n" flat.dat]
} -body {
    mim::pattern::vector [mim::pattern::read_waves $path] xdut.xcontrol.p_b
} -result {0 1.2}

test pattern-4.6 {crossings interpolate between points, in each direction} -body {
    list [mim::pattern::crossings {0 1 2 3} {0 1 1 0} 0.5 rise -1 4] \
        [mim::pattern::crossings {0 1 2 3} {0 1 1 0} 0.5 fall -1 4] \
        [mim::pattern::crossings {0 1 2 3} {0 1 1 0} 0.5 both -1 4]
} -result {0.5 2.5 {0.5 2.5}}

test pattern-4.7 {a clock edge 10 ps off the pattern's timing fails} -body {
    set edges [dict create clk [list [rise_at 0 -0.04] 1.2 [expr {1e-9 * 7.6923}] 0]]
    set path [short_waves [file join [temporaryDirectory] late_clock.dat] $edges]
    post_lines $path
} -returnCodes error -match glob -result {CLK rises 1 times*}

# MEASUREMENTS
test pattern-5.1 {the short run reads right, with CLK to Q from its slowest bit} -body {
    set text [post_lines [short_waves [file join [temporaryDirectory] right.dat]]]
    list [figure $text bit_errors] [figure $text clk_to_q_ns] [figure $text late_q_changes]
} -result {0 2.4200 0}

test pattern-5.2 {the slowest change is picked whichever cycle holds it} -body {
    # q1 rises 2.62 ns after the edge in cycle 2; q0 still rises at 2.32 ns in cycle 4
    set edges [dict create q1 [list [rise_at 2 2.6] 1.2 [rise_at 4 2.2] 0]]
    set text [post_lines [short_waves [file join [temporaryDirectory] slow_first.dat] $edges]]
    list [figure $text clk_to_q_ns] [regexp {cycle 2 Q1} $text]
} -result {2.6200 1}

test pattern-5.3 {the stage sum of the slowest read is its CLK to Q, stage by stage from the drawn edges} -body {
    set text [post_lines [short_waves [file join [temporaryDirectory] stages.dat]]]
    regexp -line {stage by stage in ns: (.*)$} $text -> stages
    list [figure $text clk_to_q_stages_ns] $stages
} -result {2.4200 {LCLK 0.320, p_b 0.200, WLEN 0.200, WL 0.300, DONE 0.100, SAE 0.400, Q1 0.900}}

test pattern-5.4 {a pulse that rises where it should fall breaks the stage chain} -body {
    set edges [dict create xdut.xcontrol.p_b [list 0 0 [rise_at 2 0.5] 1.2 [rise_at 2 3.3] 0]]
    set options [dict merge $mim::pattern::defaults $small]
    set cycles [mim::pattern::expect [mim::pattern::read_file $short 4 2]]
    set waves [mim::pattern::read_waves [short_waves [file join [temporaryDirectory] swapped.dat] $edges]]
    mim::pattern::chain $waves $cycles $options $vdd 2 1
} -returnCodes error -result {WLEN does not rise in cycle 2}

test pattern-5.5 {one wrong bit just before an edge counts, one just after it does not} -body {
    # q1 drops 50 ps before the sample of write cycle 3, and q0 rises just
    # after the edge of cycle 3 and is back before its sample.
    set edges [dict create \
        q1 [list [rise_at 2 2.4] 1.2 [rise_at 4 -0.15] 0] \
        q0 [list [rise_at 3 0.01] 1.2 [rise_at 3 0.3] 0 [rise_at 4 2.3] 1.2]]
    set text [post_lines [short_waves [file join [temporaryDirectory] edges.dat] $edges]]
    figure $text bit_errors
} -result 1

test pattern-5.6 {a Q that stops short of 90 % of VDD is wrong} -body {
    set edges [dict create q0 [list [rise_at 4 2.3] 1.05]]
    set text [post_lines [short_waves [file join [temporaryDirectory] short_rise.dat] $edges]]
    figure $text bit_errors
} -result 1

test pattern-5.7 {a change that does not come within its cycle leaves CLK to Q unprinted} -body {
    set edges [dict create q0 {}]
    set text [post_lines [short_waves [file join [temporaryDirectory] never.dat] $edges]]
    list [figure $text bit_errors] [figure $text late_q_changes] [figure $text clk_to_q_ns] [figure $text clk_to_q_seen_ns]
} -result {1 1 none 2.4200}

test pattern-5.8 {the least split is the smallest signed split at SAE} -body {
    set text [post_lines [short_waves [file join [temporaryDirectory] split.dat]]]
    list [figure $text bl_split_mv] [regexp {cycle 2, column 1} $text]
} -result {120.0 1}

test pattern-5.9 {splits are signed toward the word read} -body {
    set options [dict merge $mim::pattern::defaults $small]
    set cycles [mim::pattern::expect [mim::pattern::read_file $short 4 2]]
    set waves [mim::pattern::read_waves [short_waves [file join [temporaryDirectory] signs.dat]]]
    lmap entry [lindex [mim::pattern::splits $waves $cycles $options $vdd] 0] {format %.1f [lindex $entry 2]}
} -result {150.0 120.0 180.0 200.0}

test pattern-5.10 {a read whose SAE does not rise leaves the split unprinted} -body {
    set edges [dict create xdut.sae [list [rise_at 2 1.5] 1.2 [rise_at 2 3.0] 0]]
    set text [post_lines [short_waves [file join [temporaryDirectory] no_sae.dat] $edges]]
    list [figure $text bl_split_mv] [figure $text bl_split_seen_mv] [figure $text reads_without_sae] \
        [regexp {SAE does not rise in the reads of cycles 4} $text]
} -result {none 120.0 1 1}

test pattern-5.11 {the greatest and the least are picked in either order} -body {
    list [mim::pattern::extreme {{a 1 2.1} {b 0 3.4}} 2 greatest] [mim::pattern::extreme {{b 0 3.4} {a 1 2.1}} 2 greatest] \
        [mim::pattern::extreme {{a 1 150} {b 0 120}} 2 least] [mim::pattern::extreme {{b 0 120} {a 1 150}} 2 least]
} -result {{b 0 3.4} {b 0 3.4} {b 0 120} {b 0 120}}

test pattern-5.12 {nothing to pick from fails} -body {
    mim::pattern::extreme {} 2 least
} -returnCodes error -result {nothing to pick the least from}

# WORD LINE END
# CLK falls through 50 % 3.8462 ns after its rise. The word lines of the
# short run fall through 50 % 2.92 and 3.02 ns after it in the writes and
# 2.82 ns after it in the reads.
test pattern-6.1 {the least word line margin of the short run is the later write} -body {
    set text [post_lines [short_waves [file join [temporaryDirectory] wl_right.dat]]]
    list [figure $text wl_end_margin_ns] [figure $text wl_end_margin_seen_ns] \
        [regexp -line {^least word line margin in the write of cycle 3$} $text]
} -result {0.8262 0.8262 1}

test pattern-6.2 {each access has its margin, and none is missing} -body {
    set options [dict merge $mim::pattern::defaults $small]
    set cycles [mim::pattern::expect [mim::pattern::read_file $short 4 2]]
    set waves [mim::pattern::read_waves [short_waves [file join [temporaryDirectory] wl_each.dat]]]
    lassign [mim::pattern::wl_end_margins $waves $cycles $options $vdd] found missing
    list [lmap entry $found {list [lindex $entry 0] [format %.4f [lindex $entry 1]]}] $missing
} -result {{{1 0.9262} {2 1.0262} {3 0.8262} {4 1.0262}} {}}

test pattern-6.3 {a word line that falls 10 ps before CLK leaves a margin of 0.01 ns} -body {
    set edges [dict create xdut.wl0 [pulses 3 1.0 3.0 4 1.0 [ahead_of_clock 0.01]]]
    set text [post_lines [short_waves [file join [temporaryDirectory] wl_ahead.dat] $edges]]
    list [figure $text wl_end_margin_ns] [regexp -line {^least word line margin in the read of cycle 4$} $text]
} -result {0.0100 1}

test pattern-6.4 {a word line that falls 10 ps after CLK leaves a margin of -0.01 ns} -body {
    set edges [dict create xdut.wl0 [pulses 3 1.0 3.0 4 1.0 [ahead_of_clock -0.01]]]
    set text [post_lines [short_waves [file join [temporaryDirectory] wl_behind.dat] $edges]]
    list [figure $text wl_end_margin_ns] [figure $text wl_end_margin_seen_ns] \
        [regexp -line {^least word line margin in the read of cycle 4$} $text]
} -result {-0.0100 -0.0100 1}

test pattern-6.5 {the least margin is picked whichever access holds it} -body {
    set results {}
    foreach {second fourth} {0.3 0.5 0.5 0.3} {
        set edges [dict create \
            xdut.wl1 [pulses 1 1.0 2.0 2 1.0 [ahead_of_clock $second]] \
            xdut.wl0 [pulses 3 1.0 2.0 4 1.0 [ahead_of_clock $fourth]]]
        set text [post_lines [short_waves [file join [temporaryDirectory] wl_order.dat] $edges]]
        regexp -line {^least word line margin in the (.*)$} $text -> where
        lappend results [figure $text wl_end_margin_ns] $where
    }
    set results
} -result {0.3000 {read of cycle 2} 0.3000 {read of cycle 4}}

test pattern-6.6 {a word line that never falls leaves the margin unprinted} -body {
    set edges [dict create xdut.wl0 [concat [pulses 3 1.0 3.0] [list [rise_at 4 1.0] $vdd]]]
    set text [post_lines [short_waves [file join [temporaryDirectory] wl_stuck.dat] $edges]]
    list [figure $text wl_end_margin_ns] [figure $text wl_end_margin_seen_ns] \
        [regexp -line {^wl_end_margin_ns is not printed: the word line of cycle 4 does not fall within its cycle$} $text]
} -result {none 0.8262 1}

test pattern-6.7 {a word line that falls after the next rising edge leaves the margin unprinted} -body {
    # The write of cycle 1 holds word 1 until 0.5 ns into the read of it
    set edges [dict create xdut.wl1 [pulses 1 1.0 [expr {[mim::pattern::period $mim::pattern::defaults] + 0.5}] 2 1.0 2.8]]
    set text [post_lines [short_waves [file join [temporaryDirectory] wl_late.dat] $edges]]
    list [figure $text wl_end_margin_ns] [figure $text wl_end_margin_seen_ns] \
        [regexp -line {^wl_end_margin_ns is not printed: the word line of cycle 1 does not fall within its cycle$} $text]
} -result {none 0.8262 1}

test pattern-6.8 {two missing word line ends are named together} -body {
    set edges [dict create \
        xdut.wl1 [concat [list [rise_at 1 1.0] $vdd [rise_at 2 0.5] 0] [pulses 2 1.0 2.8]] \
        xdut.wl0 [pulses 3 1.0 3.0]]
    set text [post_lines [short_waves [file join [temporaryDirectory] wl_two.dat] $edges]]
    list [figure $text wl_end_margin_ns] [figure $text wl_end_margin_seen_ns] \
        [regexp -line {^wl_end_margin_ns is not printed: the word lines of cycles 1, 4 do not fall within their cycles$} $text] \
        [regexp -line {^least word line margin in the write of cycle 3$} $text]
} -result {none 0.8262 1 1}

test pattern-6.9 {a missing word line vector fails} -body {
    set options [dict merge $mim::pattern::defaults $small]
    set cycles [mim::pattern::expect [mim::pattern::read_file $short 4 2]]
    set waves [mim::pattern::read_waves [short_waves [file join [temporaryDirectory] wl_none.dat]]]
    mim::pattern::wl_end_margins [dict remove $waves xdut.wl0] $cycles $options $vdd
} -returnCodes error -result {the waveforms have no vector xdut.wl0}

test pattern-6.10 {a CLK that does not fall in an access fails} -body {
    set options [dict merge $mim::pattern::defaults $small]
    set cycles [mim::pattern::expect [mim::pattern::read_file $short 4 2]]
    set edges [dict create clk [list [rise_at 0 -0.02] $vdd]]
    set waves [mim::pattern::read_waves [short_waves [file join [temporaryDirectory] wl_clock.dat] $edges]]
    mim::pattern::wl_end_margins $waves $cycles $options $vdd
} -returnCodes error -result {CLK does not fall in cycle 1}

test pattern-6.11 {a pattern of idle cycles has no word line to measure} -body {
    set options [dict merge $mim::pattern::defaults $small]
    set cycles [mim::pattern::expect {idle idle idle idle idle}]
    set waves [mim::pattern::read_waves [short_waves [file join [temporaryDirectory] wl_idle.dat]]]
    mim::pattern::wl_end_margins $waves $cycles $options $vdd
} -returnCodes error -result {the pattern has no read or write}

file delete {*}$made
cleanupTests
