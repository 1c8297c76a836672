namespace eval mim::pattern {
    variable defaults {
        words 16 bits 12 freq_mhz 130 edge_ns 0.1 sample_ns 0.1 load_ff 10 step_ns 0.02 max_step_ns 0.1
        cell colbuf16x12 data pattern.dat
    }
    # Nodes of the read chain, in order, with the edge that starts each stage
    variable stages {
        {LCLK rise xdut.lclk}
        {p_b fall xdut.xcontrol.p_b}
        {WLEN rise xdut.wlen}
        {WL rise xdut.wl@}
        {DONE rise xdut.done}
        {SAE rise xdut.sae}
    }
}

proc mim::pattern::fail {code message} {
    return -code error -errorcode [list MIM PATTERN $code] $message
}

# READER
# One operation a line: idle, write ADDRESS DATA or read ADDRESS, with the
# address in decimal and the data in hex. A # starts a comment.
proc mim::pattern::parse {text {source pattern} {words 16} {bits 12}} {
    set operations {}
    set number 0
    set top [expr {(1 << $bits) - 1}]
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        set where "$source line $number"
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields kind address data
        if {![dict exists {idle 1 read 2 write 3} $kind]} {
            fail UNKNOWN "$where: unknown operation '$kind' (known: idle, read, write)"
        }
        set expected [dict get {idle 1 read 2 write 3} $kind]
        if {[llength $fields] != $expected} {
            fail GARBLED "$where: '$line' takes [expr {$expected - 1}] value(s) after $kind"
        }
        if {$kind eq "idle"} {
            lappend operations {idle}
            continue
        }
        if {![regexp {^[0-9]+$} $address] || [scan $address %d] >= $words} {
            fail ADDRESS "$where: address '$address' is not a word from 0 to [expr {$words - 1}]"
        }
        set address [scan $address %d]
        if {$kind eq "read"} {
            lappend operations [list read $address]
            continue
        }
        if {![regexp -nocase {^[0-9a-f]+$} $data] || [scan $data %x] > $top} {
            fail DATA "$where: data '$data' is not a $bits-bit word in hex"
        }
        lappend operations [list write $address [scan $data %x]]
    }
    if {![llength $operations]} {
        fail EMPTY "$source holds no operation"
    }
    return $operations
}

proc mim::pattern::read_file {path {words 16} {bits 12}} {
    if {![file readable $path]} {
        fail MISSING "no pattern file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text $path $words $bits]
}

# MODEL
# Per operation, the word that Q holds before the next rising edge ("" while
# no read has set it) and the word that a read should bring to the sense
# amplifiers. A write leaves Q as it was.
proc mim::pattern::expect {operations} {
    set memory {}
    set q ""
    set cycles {}
    foreach operation $operations {
        lassign $operation kind address data
        set read ""
        switch -- $kind {
            write {
                dict set memory $address $data
            }
            read {
                set q [expr {[dict exists $memory $address] ? [dict get $memory $address] : ""}]
                set read $q
            }
        }
        lappend cycles [dict create kind $kind address $address q $q read $read]
    }
    return $cycles
}

# TIMING
# CLK rises at (n + 1/2) T and falls at n T, each edge starting there, so its
# 50 % points are half an edge later. The inputs for cycle n change with the
# falling edge before it.
proc mim::pattern::period {options} {
    return [expr {1000.0 / [dict get $options freq_mhz]}]
}

proc mim::pattern::rising {options cycle} {
    expr {([period $options]) * ($cycle + 0.5) + [dict get $options edge_ns] / 2.0}
}

proc mim::pattern::sample_time {options cycle} {
    expr {[rising $options [expr {$cycle + 1}]] - [dict get $options sample_ns]}
}

# The levels of each input pin, cycle by cycle, with an idle cycle after the
# last operation so that its extra rising edge does nothing.
proc mim::pattern::levels {operations bits} {
    set table {}
    foreach operation [concat $operations {idle}] {
        lassign $operation kind address data
        set cs [expr {$kind ne "idle"}]
        set we [expr {$kind eq "write"}]
        set address [expr {$kind eq "idle" ? 0 : $address}]
        set data [expr {$kind eq "write" ? $data : 0}]
        dict lappend table CS $cs
        dict lappend table WE $we
        for {set bit 0} {$bit < 4} {incr bit} {
            dict lappend table A$bit [expr {($address >> $bit) & 1}]
        }
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict lappend table D$bit [expr {($data >> $bit) & 1}]
        }
    }
    return $table
}

proc mim::pattern::pwl {levels options} {
    set period [period $options]
    set edge [dict get $options edge_ns]
    set points [list 0 [Level [lindex $levels 0]]]
    set last [lindex $levels 0]
    foreach level [lrange $levels 1 end] cycle [lsearch -all [lrange $levels 1 end] *] {
        if {$level != $last} {
            set start [expr {$period * ($cycle + 1)}]
            lappend points [format %.4fn $start] [Level $last] [format %.4fn [expr {$start + $edge}]] [Level $level]
        }
        set last $level
    }
    set rows {}
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        lappend rows [join [lrange $points $index [expr {$index + 7}]]]
    }
    return "pwl([join $rows "\n+ "])"
}

proc mim::pattern::Level {bit} {
    expr {$bit ? "{vdd}" : 0}
}

# DECK
proc mim::pattern::deck {path args} {
    variable defaults
    set options [dict merge $defaults $args]
    dict with options {}
    set operations [read_file $path $words $bits]
    set count [llength $operations]
    set period [period $options]
    set source [Relative $path]
    set levels [levels $operations $bits]
    set stop [expr {[rising $options $count] - $edge_ns / 2.0}]
    set pins [concat CLK CS WE A0 A1 A2 A3 [lmap bit [Bits $bits] {string cat D $bit}] \
        [lmap bit [Bits $bits] {string cat Q $bit}] VPWR VGND]

    set lines [list "* pattern bench of $cell, written by mim::pattern::deck from $source" ""]
    lappend lines "* SUPPLY AND CLOCK" \
        "* CLK at $freq_mhz MHz with $edge_ns ns edges, rising at (n + 1/2) T and falling at n T." \
        "VDD vpwr 0 {vdd}" \
        [format "VCLK clk 0 pulse(0 {vdd} %.4fn %gn %gn %.4fn %.4fn)" \
            [expr {$period / 2.0}] $edge_ns $edge_ns [expr {$period / 2.0 - $edge_ns}] $period] ""
    lappend lines "* INPUTS" "* [llength $operations] cycles of $source, each set at the falling edge before it."
    foreach pin [lrange $pins 1 [expr {6 + $bits}]] {
        lappend lines "V$pin [string tolower $pin] 0 [pwl [dict get $levels $pin] $options]"
    }
    lappend lines "" "* MACRO AND LOADS" \
        "XDUT [string tolower [join [lrange $pins 0 end-2]]] vpwr 0 $cell"
    foreach bit [Bits $bits] {
        lappend lines "CQ$bit q$bit 0 ${load_ff}f"
    }
    lappend lines "" "* KLU, and only the measured nodes are kept, to hold one run to a few minutes." \
        ".option klu" \
        [format ".tran %gn %.4fn 0 %gn" $step_ns $stop $max_step_ns] "" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join [Vectors $options]]" "run" "wrdata $data [join [Vectors $options]]" ".endc" "" ".end"
    return [join $lines \n]\n
}

proc mim::pattern::Bits {bits} {
    set list {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend list $bit
    }
    return $list
}

# The vectors that the post reads: CLK, Q, the sense amplifier nodes and the
# read chain with every word line.
proc mim::pattern::Vectors {options} {
    variable stages
    dict with options {}
    set vectors [list v(clk)]
    foreach bit [Bits $bits] {
        lappend vectors v(q$bit)
    }
    foreach bit [Bits $bits] {
        lappend vectors v(xdut.sao_$bit) v(xdut.saob_$bit)
    }
    foreach stage $stages {
        set node [lindex $stage 2]
        if {[string match *@ $node]} {
            for {set word 0} {$word < $words} {incr word} {
                lappend vectors "v([string range $node 0 end-1]$word)"
            }
        } else {
            lappend vectors "v($node)"
        }
    }
    return $vectors
}

proc mim::pattern::Relative {path} {
    set path [file normalize $path]
    set root [file normalize $mim::root]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# WAVEFORMS
# A wrdata file with one time column and a header of vector names. Returns
# {names columns}, each column a list of numbers.
proc mim::pattern::read_waves {path} {
    if {![file readable $path]} {
        fail MISSING "no waveform file $path"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [lmap name $header {string tolower [regsub {^v\((.*)\)$} $name {\1}]}]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        fail GARBLED "$path: the first line names no time column and vectors"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            close $channel
            fail GARBLED "$path line $number: [llength $values] values for $width columns"
        }
        foreach value $values index [lsearch -all $values *] {
            if {![string is double -strict $value]} {
                close $channel
                fail GARBLED "$path line $number: '$value' is not a number"
            }
            lset columns $index end+1 $value
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 2} {
        fail GARBLED "$path holds fewer than two time points"
    }
    set waves {}
    foreach name $names column $columns {
        dict set waves $name $column
    }
    return $waves
}

# An extracted cell is flat, so xdut.xcontrol.p_b is saved as xdut.xcontrol_p_b.
proc mim::pattern::vector {waves name} {
    set flat [regsub -all {\.} [regsub {^([^.]*)\.} $name {\1/}] _]
    foreach candidate [list $name [string map {/ .} $flat]] {
        if {[dict exists $waves $candidate]} {
            return [dict get $waves $candidate]
        }
    }
    fail VECTOR "the waveforms have no vector $name"
}

# Value of a vector at TIME, by linear interpolation.
proc mim::pattern::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail RANGE "time [format %.4g $time] is outside the waveforms"
    }
    set low [First $times $time]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Times at which a vector crosses LEVEL in DIRECTION (rise, fall or both)
# between FROM and TO, by linear interpolation.
proc mim::pattern::crossings {times values level direction from to} {
    set found {}
    set first [First $times $from]
    set previous_time [lindex $times $first]
    set previous [lindex $values $first]
    foreach time [lrange $times $first+1 end] value [lrange $values $first+1 end] {
        if {$previous_time > $to} {
            break
        }
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set crossing [expr {$previous_time + ($time - $previous_time) * ($level - $previous) / ($value - $previous)}]
            if {$crossing > $from && $crossing <= $to} {
                lappend found $crossing
            }
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# The last point at or before TIME, by bisection.
proc mim::pattern::First {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# MEASUREMENTS
# Times are in seconds in the waveforms and in ns in the options and results.
proc mim::pattern::check_clock {waves cycles options vdd} {
    set times [vector $waves time]
    set clock [vector $waves clk]
    set edges [crossings $times $clock [expr {$vdd / 2.0}] rise 0 [lindex $times end]]
    if {[llength $edges] != [llength $cycles]} {
        fail CLOCK "CLK rises [llength $edges] times in the waveforms, not once for each of the [llength $cycles] cycles"
    }
    foreach edge $edges cycle [lsearch -all $cycles *] {
        if {abs(1e9 * $edge - [rising $options $cycle]) > 0.002} {
            fail CLOCK "CLK rises at [format %.4f [expr {1e9 * $edge}]] ns in cycle $cycle, not at [format %.4f [rising $options $cycle]] ns"
        }
    }
}

# Wrong Q bits before each rising edge. A bit is right only within 10 % of
# VDD of its expected rail, so a Q that has not settled counts as wrong.
proc mim::pattern::bit_errors {waves cycles options vdd} {
    set times [vector $waves time]
    set errors 0
    foreach cycle $cycles index [lsearch -all $cycles *] {
        set word [dict get $cycle q]
        if {$word eq ""} {
            continue
        }
        set time [expr {1e-9 * [sample_time $options $index]}]
        foreach bit [Bits [dict get $options bits]] {
            set value [at $times [vector $waves q$bit] $time]
            set want [expr {($word >> $bit) & 1}]
            if {$want ? $value < 0.9 * $vdd : $value > 0.1 * $vdd} {
                incr errors
            }
        }
    }
    return $errors
}

# The latest 50 % crossing of each Q bit in each cycle, as {cycle bit delay}
# with the delay from CLK's rise in ns, and the count of changes that were
# due in a cycle and did not come in it.
proc mim::pattern::q_changes {waves cycles options vdd} {
    set times [vector $waves time]
    set half [expr {$vdd / 2.0}]
    set changes {}
    set late 0
    foreach cycle $cycles index [lsearch -all $cycles *] {
        set rise [rising $options $index]
        set from [expr {1e-9 * $rise}]
        set to [expr {1e-9 * [sample_time $options $index]}]
        set before [expr {max([lindex $times 0], 1e-9 * ($rise - [dict get $options sample_ns]))}]
        set word [dict get $cycle q]
        foreach bit [Bits [dict get $options bits]] {
            set values [vector $waves q$bit]
            set found [crossings $times $values $half both $from $to]
            if {[llength $found]} {
                lappend changes [list $index $bit [expr {1e9 * [lindex $found end] - $rise}]]
            } elseif {$word ne "" && ([at $times $values $before] > $half) != (($word >> $bit) & 1)} {
                incr late
            }
        }
    }
    return [list $changes $late]
}

# The entry with the greatest or least value at INDEX.
proc mim::pattern::extreme {entries index which} {
    if {![llength $entries]} {
        fail EMPTY "nothing to pick the $which from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [lindex $entry $index]
        if {$which eq "greatest" ? $value > [lindex $best $index] : $value < [lindex $best $index]} {
            set best $entry
        }
    }
    return $best
}

# The split at each sense amplifier when SAE rises through 50 % in a read,
# signed so that it is positive when it points to the word read, as
# {cycle bit millivolts}, and the reads in which SAE does not rise.
proc mim::pattern::splits {waves cycles options vdd} {
    set times [vector $waves time]
    set sae [vector $waves xdut.sae]
    set found {}
    set missing {}
    foreach cycle $cycles index [lsearch -all $cycles *] {
        set word [dict get $cycle read]
        if {[dict get $cycle kind] ne "read" || $word eq ""} {
            continue
        }
        set edges [crossings $times $sae [expr {$vdd / 2.0}] rise \
            [expr {1e-9 * [rising $options $index]}] [expr {1e-9 * [sample_time $options $index]}]]
        if {![llength $edges]} {
            lappend missing $index
            continue
        }
        set time [lindex $edges 0]
        foreach bit [Bits [dict get $options bits]] {
            set sao [at $times [vector $waves xdut.sao_$bit] $time]
            set saob [at $times [vector $waves xdut.saob_$bit] $time]
            set sign [expr {(($word >> $bit) & 1) ? 1 : -1}]
            lappend found [list $index $bit [expr {1000.0 * $sign * ($sao - $saob)}]]
        }
    }
    if {![llength $found] && ![llength $missing]} {
        fail EMPTY "the pattern has no read of a written word"
    }
    return [list $found $missing]
}

# The time from the selected word line's fall to CLK's fall in each read
# and write, as {cycle margin} in ns, positive when the word line falls
# first, and the accesses whose word line does not rise, or does not fall
# after its rise, before the next rising edge.
proc mim::pattern::wl_end_margins {waves cycles options vdd} {
    set times [vector $waves time]
    set clock [vector $waves clk]
    set half [expr {$vdd / 2.0}]
    set found {}
    set missing {}
    foreach cycle $cycles index [lsearch -all $cycles *] {
        if {[dict get $cycle kind] ni {read write}} {
            continue
        }
        set from [expr {1e-9 * [rising $options $index]}]
        set to [expr {1e-9 * [rising $options [expr {$index + 1}]]}]
        set falls [crossings $times $clock $half fall $from $to]
        if {![llength $falls]} {
            fail CLOCK "CLK does not fall in cycle $index"
        }
        set line [vector $waves xdut.wl[dict get $cycle address]]
        set rises [crossings $times $line $half rise $from $to]
        if {![llength $rises]} {
            lappend missing $index
            continue
        }
        set ends [crossings $times $line $half fall [lindex $rises 0] $to]
        if {![llength $ends]} {
            lappend missing $index
            continue
        }
        lappend found [list $index [expr {1e9 * ([lindex $falls 0] - [lindex $ends 0])}]]
    }
    if {![llength $found] && ![llength $missing]} {
        fail EMPTY "the pattern has no read or write"
    }
    return [list $found $missing]
}

# The read chain of one read, stage by stage: the first crossing of each node
# after the one before, from CLK's rise to the Q bit's last crossing before
# the sample. Returns {name delay} pairs in ns.
proc mim::pattern::chain {waves cycles options vdd index bit} {
    variable stages
    set times [vector $waves time]
    set half [expr {$vdd / 2.0}]
    set last [expr {1e-9 * [rising $options $index]}]
    set end [expr {1e-9 * [sample_time $options $index]}]
    set delays {}
    foreach stage $stages {
        lassign $stage name direction node
        set node [string map [list @ [dict get [lindex $cycles $index] address]] $node]
        set found [crossings $times [vector $waves $node] $half $direction $last $end]
        if {![llength $found]} {
            fail CHAIN "$name does not [dict get {rise rise fall fall} $direction] in cycle $index"
        }
        lappend delays $name [expr {1e9 * ([lindex $found 0] - $last)}]
        set last [lindex $found 0]
    }
    set found [crossings $times [vector $waves q$bit] $half both $last $end]
    if {![llength $found]} {
        fail CHAIN "Q$bit does not change after SAE in cycle $index"
    }
    lappend delays Q$bit [expr {1e9 * ([lindex $found end] - $last)}]
    return $delays
}

# POST
# The lines that the pattern bench prints after a run. A figure that cannot
# be measured is left out, with a line that says why.
proc mim::pattern::post {data pattern vdd args} {
    variable defaults
    set options [dict merge $defaults $args]
    set cycles [expect [read_file $pattern [dict get $options words] [dict get $options bits]]]
    set waves [read_waves $data]
    check_clock $waves $cycles $options $vdd
    set lines [list [format "bit_errors = %d" [bit_errors $waves $cycles $options $vdd]]]

    lassign [q_changes $waves $cycles $options $vdd] changes late
    lappend lines "late_q_changes = $late"
    if {[llength $changes]} {
        lassign [extreme $changes 2 greatest] index bit delay
        lappend lines [format "clk_to_q_seen_ns = %.4f" $delay]
        if {$late} {
            lappend lines "clk_to_q_ns is not printed: $late Q changes did not come within their cycle"
        } else {
            lappend lines [format "clk_to_q_ns = %.4f" $delay]
        }
        if {[dict get [lindex $cycles $index] kind] ne "read"} {
            lappend lines "the slowest Q change, cycle $index Q$bit, is in a [dict get [lindex $cycles $index] kind] cycle"
        } elseif {[catch {chain $waves $cycles $options $vdd $index $bit} stages]} {
            lappend lines "clk_to_q_stages_ns is not printed: $stages"
        } else {
            # Both figures come from the same crossings, so only a wrong edge
            # or window in one of them can part them.
            set sum [tcl::mathop::+ {*}[dict values $stages]]
            if {abs($sum - $delay) > 0.001} {
                fail CHAIN [format "the stages of the slowest read sum to %.4f ns, not the %.4f ns of CLK to Q" $sum $delay]
            }
            lappend lines [format "clk_to_q_stages_ns = %.4f" $sum] \
                "slowest read, cycle $index Q$bit, stage by stage in ns: [join [lmap {name value} $stages {format "%s %.3f" $name $value}] {, }]"
        }
    } else {
        lappend lines "clk_to_q_ns is not printed: no Q bit changed"
    }

    lassign [splits $waves $cycles $options $vdd] found missing
    lappend lines "reads_without_sae = [llength $missing]"
    if {[llength $found]} {
        lassign [extreme $found 2 least] index bit split
        lappend lines [format "bl_split_seen_mv = %.1f" $split]
        if {[llength $missing]} {
            lappend lines "bl_split_mv is not printed: SAE does not rise in the reads of cycles [join $missing {, }]"
        } else {
            lappend lines [format "bl_split_mv = %.1f" $split]
        }
        lappend lines "least split in the read of cycle $index, column $bit"
    } else {
        lappend lines "bl_split_mv is not printed: SAE rises in no read"
    }

    lassign [wl_end_margins $waves $cycles $options $vdd] found missing
    if {[llength $found]} {
        lassign [extreme $found 1 least] index margin
        lappend lines [format "wl_end_margin_seen_ns = %.4f" $margin]
    }
    if {[llength $missing] == 1} {
        lappend lines "wl_end_margin_ns is not printed: the word line of cycle $missing does not fall within its cycle"
    } elseif {[llength $missing]} {
        lappend lines "wl_end_margin_ns is not printed: the word lines of cycles [join $missing {, }] do not fall within their cycles"
    } else {
        lappend lines [format "wl_end_margin_ns = %.4f" $margin]
    }
    if {[llength $found]} {
        lappend lines "least word line margin in the [dict get [lindex $cycles $index] kind] of cycle $index"
    }
    return [join $lines \n]
}

# Writes the deck of PATTERN to PATH, for make decks.
proc mim::pattern::write {pattern path args} {
    set text [deck $pattern {*}$args]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
