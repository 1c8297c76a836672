namespace eval mim::stages {
    variable defaults {
        points {{tt 27} {ss 85} {fs 0}} vdd 1.2 jobs 3
        pattern tests/cases/patterns/stages.pat extracted build/extracted/colbuf16x12.spice
        work build/stages read_cycle 8 write_cycle 4 bit 0 simulate 1 optional {}
    }
    # Read edges in order from CLK's rise, as {label node edge level from}.
    # Each edge is the first after the edge of FROM, by default the row
    # above. A node ending in @ is the cycle's word line, and sao@ is
    # whichever of SAO and SAOB falls. RBL is taken at 80 %, because the
    # detector trips before it reaches 50 %, and it leads the word line.
    variable read {
        {CLK clk rise}
        {LCLK xdut.lclk rise {} CLK}
        {pclk xdut.xcontrol_pclk rise {} CLK}
        {p_b xdut.xcontrol_p_b fall}
        {WLEN xdut.wlen rise}
        {PCH_B xdut.pch_b rise {} p_b}
        {RBL xdut.xrows_rbl fall 0.8}
        {WL xdut.wl@ rise {} WLEN}
        {DONE xdut.done rise {} RBL}
        {SAE xdut.sae rise}
        {ISO xdut.iso rise {} DONE}
        {SAO/SAOB xdut.sao@ fall {} SAE}
        {Q q# both}
    }
    # Pulse end, from DONE to the word line's fall, with the end latch, and
    # the restore that lets DONE fall again before the next edge
    variable end {
        {DONE xdut.done rise}
        {fin_b xdut.xcontrol_fin_b fall}
        {p_b xdut.xcontrol_p_b rise}
        {WLEN xdut.wlen fall}
        {WL xdut.wl@ fall}
        {end xdut.xcontrol_end rise {} fin_b}
        {end_b xdut.xcontrol_end_b fall}
        {PCH_B xdut.pch_b fall {} p_b}
        {DONE xdut.done fall}
    }
}

proc mim::stages::fail {code message} {
    return -code error -errorcode [list MIM STAGES $code] "stages: $message"
}

# DECK
# The pattern deck on the extracted macro, with the stage nodes saved too.
proc mim::stages::deck {options corner temp} {
    variable read
    variable end
    set text [mim::pattern::deck [dict get $options pattern]]
    set text [string map {xdut.xcontrol.p_b xdut.xcontrol_p_b} $text]
    set extra {}
    foreach entry [concat $read $end] {
        foreach vector [Nodes [lindex $entry 1]] {
            if {"v($vector)" ni $extra && [string first "v($vector)" $text] < 0} {
                lappend extra "v($vector)"
            }
        }
    }
    if {![regsub -line {^(save .*)$} $text "\\1 [join $extra]" text]
            || ![regsub -line {^(wrdata \S+ .*)$} $text "\\1 [join $extra]" text]} {
        fail DECK "the pattern deck has no save and wrdata lines"
    }
    return [join [list "* stage table run of colbuf16x12 at $corner, $temp C" \
        [mim::spice::header $corner $temp] ".param vdd=[dict get $options vdd]" \
        ".include [dict get $options extracted]" $text] \n]
}

# Vectors that a node stands for: every word line for @, both sense
# amplifier nodes of bit 0 for sao@, and Q0 for q#.
proc mim::stages::Nodes {node} {
    switch -glob -- $node {
        *sao@ {return [list [string map {@ _0} $node] [string map {sao@ saob_0} $node]]}
        *wl@ {return [lmap word [mim::pattern::Bits 16] {string map [list @ $word] $node}]}
        q# {return {q0}}
    }
    return [list $node]
}

# TABLE
# The crossings of a chain of ENTRIES in CYCLE, each the first after its
# FROM edge and before the next rising edge, as {label after_clk_ns
# stage_ns}. A node that does not cross gives "" for both, and an edge that
# follows it is taken from the last one that did.
proc mim::stages::chain {waves cycles options vdd cycle entries start} {
    set times [mim::pattern::vector $waves time]
    set half [expr {$vdd / 2.0}]
    set rise [mim::pattern::rising $options $cycle]
    set stop [expr {1e-9 * [mim::pattern::rising $options [expr {$cycle + 1}]]}]
    set address [dict get [lindex $cycles $cycle] address]
    set bit [dict get $options bit]
    set seen [dict create]
    set last [expr {1e-9 * $start}]
    set rows {}
    foreach entry $entries {
        lassign $entry label node direction level from
        set level [expr {$level eq "" ? $half : $level * $vdd}]
        set begin [expr {$from ne "" && [dict exists $seen $from] ? [dict get $seen $from] : $last}]
        if {$label in [dict get $options optional] && [catch {mim::pattern::vector $waves [lindex [Nodes $node] 0]}]} {
            lappend rows [list $label absent absent]
            continue
        }
        if {$node eq "clk"} {
            set found [mim::pattern::crossings $times [mim::pattern::vector $waves clk] $half rise \
                [expr {1e-9 * ($rise - 1.0)}] $stop]
        } elseif {[string match *sao@ $node]} {
            set found {}
            foreach side {sao_ saob_} {
                set vector [string map [list sao@ $side$bit] $node]
                lappend found {*}[mim::pattern::crossings $times [mim::pattern::vector $waves $vector] $level fall $begin $stop]
            }
            set found [lsort -real $found]
        } else {
            set node [string map [list wl@ wl$address q# q$bit] $node]
            set found [mim::pattern::crossings $times [mim::pattern::vector $waves $node] $level $direction $begin $stop]
        }
        if {![llength $found]} {
            lappend rows [list $label "" ""]
            continue
        }
        set time [lindex $found 0]
        set after [expr {1e9 * $time - $rise}]
        set stage [expr {[llength $rows] ? 1e9 * ($time - $begin) : ""}]
        lappend rows [list $label [expr {abs($after) < 5e-4 ? 0.0 : $after}] $stage]
        dict set seen $label $time
        set last $time
    }
    return $rows
}

# The read chain and the pulse ends of a read and a write of one run.
proc mim::stages::measure {data options} {
    variable read
    variable end
    set vdd [dict get $options vdd]
    set cycles [mim::pattern::expect [mim::pattern::read_file [dict get $options pattern]]]
    set waves [mim::pattern::read_waves $data]
    set result {}
    foreach {name cycle} [list read [dict get $options read_cycle] write [dict get $options write_cycle]] {
        if {$cycle >= [llength $cycles] || [dict get [lindex $cycles $cycle] kind] ne $name} {
            fail PATTERN "cycle $cycle of [dict get $options pattern] is not a $name"
        }
        set start [expr {[mim::pattern::rising $options $cycle] - 1.0}]
        dict set result ${name}_path [chain $waves $cycles $options $vdd $cycle $read $start]
        set done [lindex [lsearch -inline -index 0 [dict get $result ${name}_path] DONE] 1]
        if {$done in {"" absent}} {
            dict set result ${name}_end [lmap entry $end {list [lindex $entry 0] "" ""}]
        } else {
            set from [expr {[mim::pattern::rising $options $cycle] + $done - 0.001}]
            dict set result ${name}_end [chain $waves $cycles $options $vdd $cycle $end $from]
        }
    }
    return $result
}

proc mim::stages::Cell {value} {
    switch -- $value {
        "" {return none}
        absent {return absent}
    }
    format %.3f $value
}

# Markdown table of one part of the results, a column pair per point.
proc mim::stages::table {results part points} {
    set head "| node, edge |"
    set rule "|---|"
    foreach point $points {
        append head " [lindex $point 0] [lindex $point 1] C, after CLK | stage |"
        append rule "---|---|"
    }
    set lines [list $head $rule]
    set first [dict get $results [lindex $points 0] $part]
    foreach row $first index [lsearch -all $first *] {
        set line "| [lindex $row 0] |"
        foreach point $points {
            lassign [lindex [dict get $results $point $part] $index] label after stage
            append line " [Cell $after] | [Cell $stage] |"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# RUN
# Runs the deck at every point and returns the options and the
# measurements by point.
proc mim::stages::results {args} {
    variable defaults
    set options [dict merge $mim::pattern::defaults $defaults $args]
    foreach name {pattern extracted work} {
        dict set options $name [file normalize [file join $mim::root [dict get $options $name]]]
    }
    if {![file readable [dict get $options extracted]]} {
        fail MISSING "no extracted macro [dict get $options extracted] (signoff extract writes it)"
    }
    set jobs {}
    foreach point [dict get $options points] {
        lassign $point corner temp
        lappend jobs [dict create name $corner$temp folder [file join [dict get $options work] ${corner}_$temp] \
            deck [deck $options $corner $temp]]
    }
    if {[dict get $options simulate]} {
        mim::spice::run_all $jobs [dict get $options jobs]
    }
    set results {}
    foreach point [dict get $options points] {
        lassign $point corner temp
        dict set results $point [measure [file join [dict get $options work] ${corner}_$temp pattern.dat] $options]
    }
    return [list $options $results]
}

# The stage tables of a run, for the notes.
proc mim::stages::run {args} {
    lassign [results {*}$args] options results
    set titles [list read_path "Read of cycle [dict get $options read_cycle]" read_end "Pulse end of the read" \
        write_end "Pulse end of the write of cycle [dict get $options write_cycle]"]
    set lines {}
    foreach {part title} $titles {
        lappend lines "$title, 50 % crossings in ns" "" [table $results $part [dict get $options points]] ""
    }
    return [join $lines \n]
}
