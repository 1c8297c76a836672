namespace eval leaf::control {
    variable ports {
        {CLK    input  m4 signal}
        {CSL    input  m4 signal}
        {WEL    input  m4 signal}
        {AL0    input  m4 signal}
        {AL1    input  m4 signal}
        {AL2    input  m4 signal}
        {AL3    input  m4 signal}
        {DONE   input  m2 signal}
        {LCLK   output m4 signal}
        {PA0    output m2 signal}
        {PA1    output m2 signal}
        {PA2    output m2 signal}
        {PA3    output m2 signal}
        {PB0    output m2 signal}
        {PB1    output m2 signal}
        {PB2    output m2 signal}
        {PB3    output m2 signal}
        {WLEN   output m2 signal}
        {RWL    output m1 signal}
        {PCH_B  output m4 signal}
        {WEN    output m3 signal}
        {SAE    output m3 signal}
        {ISO    output m3 signal}
        {VPWR   inout  m2 power}
        {VGND   inout  m2 ground}
    }
}

# GATES
# The input latches (datalatch leaves) sit below this leaf and hand it CSL,
# WEL and AL0 to AL3. The pulse is the AND of the pulse clock (CLK and the
# latched CS), the end latch's complement and fin_b, so it starts at the
# rising edge, and fin_b, low once DONE has risen on a read or DONE through
# the write delay on a write, ends it. The end latch holds it off after
# that, and clears while the clock is low, so a pulse that starts at
# power-up runs through the replica and ends within the cycle.
# Precharge returns after the pulse by the restore delay. Gates on the read
# edge and the drivers that rest with their pmos off are lvt at the least
# width that does the job (DR-14); the rest are standard Vt (DR-9).
proc leaf::control::gates {sizes} {
    dict with sizes {}
    set gates {}
    set std 0.15
    set least 0.42

    # Clock buffer
    lappend gates [gate ck1 inv CLK clk_b lvt $ck1_n $ck1_p $length]
    lappend gates [gate ck2 inv clk_b LCLK lvt $lclk_n $lclk_p $length]

    # The pulse gate takes its clock from its own buffer, gated by CSL, so
    # that the 18 latch clocks on LCLK stay off the read edge.
    lappend gates [gate pcn nand2 {CLK CSL} pclk_b lvt $pclkn_n $pclkn_p $length]
    lappend gates [gate pcb inv pclk_b pclk lvt $pclk_n $pclk_p $length]

    # Predecoders: PA from A1 A0, PB from A3 A2
    foreach bit {0 1 2 3} {
        lappend gates [gate ia$bit inv AL$bit al${bit}_b std $address_n $address_p $std]
    }
    foreach {line low high} {PA 0 1 PB 2 3} {
        foreach code {0 1 2 3} {
            set first [expr {$code & 1 ? "al${low}_b" : "AL$low"}]
            set second [expr {$code & 2 ? "al${high}_b" : "AL$high"}]
            lappend gates [gate [string tolower $line]$code nor2 [list $first $second] $line$code std \
                $predecode_n $predecode_p $std]
        }
    }

    # Pulse and its drivers. fin_b ends the pulse two stages after DONE, and
    # the end latch holds it off once DONE has fallen.
    lappend gates [gate pg nand3 {pclk end_b fin_b} p_b lvt $pulse_n $pulse_p $length]
    lappend gates [gate wlen inv p_b WLEN lvt $wlen_n $wlen_p $length]
    lappend gates [gate rwl inv p_b RWL lvt $rwl_n $rwl_p $length]
    lappend gates [gate pd1 inv p_b pd std $least $least $restore_l]
    lappend gates [gate pd2 inv pd pd_b std $restore_n $restore_p $restore_l]
    lappend gates [gate pch nand2 {pd_b p_b} PCH_B lvt $pch_n $pch_p $length]
    lappend gates [gate pi inv p_b p std $pi_n $pi_p $std]
    lappend gates [gate wenn nand2 {p WEL} wen_b std $wenn_n $wenn_p $std]
    lappend gates [gate wen inv wen_b WEN std $wen_n $wen_p $std]

    # Read: SAE, and ISO for the whole of a write. SAE also waits for the
    # pulse (rdp is the read ANDed with it), because a pulse that ends late
    # at ss leaves DONE high into the low phase, where WEL may already have
    # turned to a read.
    lappend gates [gate rd inv WEL rd_l std $read_n $read_p $std]
    lappend gates [gate rp nor2 {p_b WEL} rdp std $rdp_n $rdp_p $std]
    lappend gates [gate saen nand2 {DONE rdp} sae_b lvt $saen_n $saen_p $length]
    lappend gates [gate sae inv sae_b SAE lvt $sae_n $sae_p $length]
    lappend gates [gate iso nand2 {sae_b rd_l} ISO lvt $iso_n $iso_p $length]

    # Write delay and end latch
    set net DONE
    for {set stage 1} {$stage <= $write_delay_stages} {incr stage} {
        set next [expr {$stage == $write_delay_stages ? "done_d" : "wd$stage"}]
        lappend gates [gate wd$stage inv $net $next std $least $least $write_delay_l]
        set net $next
    }
    # Without a write delay a write ends as a read does, and fin is DONE's
    # inverter.
    if {$write_delay_stages == 0} {
        lappend gates [gate fin inv DONE fin_b lvt $finish_n $finish_p $length]
    } else {
        lappend gates [gate fin aoi22 {DONE rd_l done_d WEL} fin_b lvt $finish_n $finish_p $length]
    }
    lappend gates [gate el1 nand2 {fin_b end_b} end lvt $latch_n $latch_p $length]
    lappend gates [gate el2 nand2 {end LCLK} end_b lvt $end_n $end_p $length]
    return $gates
}

proc leaf::control::gate {name type inputs output flavour n_w p_w length} {
    dict create name $name type $type inputs $inputs output $output flavour $flavour \
        n_w $n_w p_w $p_w length $length
}

# SCHEMATIC
proc leaf::control::schematic {sizes} {
    set lines [list [mim::leaf::subckt control]]
    foreach gate [gates $sizes] {
        lappend lines {*}[mim::gates::spice $gate]
    }
    lappend lines ".ends control"
    return [join $lines \n]
}

# LAYOUT
namespace eval leaf::control {
    # Gate-name patterns in the order drawn. The gates fill the rows from the
    # bottom up, each row as far as the leaf's width allows. Odd rows have
    # VGND below, even rows are mirrored.
    variable order {
        ck1 ck2 pcn pcb fin pg el1 el2
        wd* pd1 pd2
        rd rp saen sae pi wenn
        ia* wlen rwl pch wen iso
        pa* pb*
    }
    variable optional {wd*}         ;# the write delay may have no stages
    variable row_count 5
    variable frame 19.41            ;# the edge pins' frame, on the right edge
    variable width_step 0.1
    variable spare 0.0              ;# width added past the least, for the router
    variable height 25.65
    variable pitch 3.235            ;# data latch width
    variable row_left 1.4             ;# a first pin's via pad clears the VGND spine
    variable row_margin 2.21        ;# right edge to the end of the rows
    variable tap_margin 1.76        ;# right edge to the last tap
    variable tap_left 0.6
    variable tap_every 20.0
    variable tap_clear 0.45         ;# tap centre to the nearest copy
    variable vpwr_spine 0.43
    variable vgnd_spine 1.04
    variable keep_right 1.3         ;# column 0's wells and devices
    # Nets that the router takes first, the order its last search found for
    # the committed sizes. Other sizes still route, after a longer search.
    variable route_first {
        pd_b DONE p_b CLK LCLK fin_b end_b pclk CSL PA0 AL0 al2_b wen_b PA3 AL3 AL2 PB0 PA1 al3_b AL1 PA2
        PCH_B WEL WLEN WEN ISO RWL rd_l p end al0_b al1_b sae_b PB1 PB3 PB2 SAE
    }
}

# Edge pins that the router reaches, by net, placed from the right edge of a
# leaf WIDTH wide.
proc leaf::control::edges {width} {
    variable pitch
    set edges [dict create \
        CSL [list [list bottom m4 [expr {$width - 18.37}] 0.4]] \
        CLK [list [list bottom m4 [expr {$width - 17.225}] 0.4]] \
        LCLK [list [list bottom m4 [expr {$width - 16.525}] 0.4]] \
        DONE [list [list top m2 [expr {$width - 0.825}] 0.26]] \
        PCH_B [list [list top m4 [expr {$width - 1.61}] 0.4]] \
        SAE [list {right m3 10.99}] \
        ISO [list {right m3 17.935}] \
        WEN [list {right m3 21.12}]]
    foreach name {WEL AL0 AL1 AL2 AL3} index {1 2 3 4 5} {
        dict set edges $name [list [list bottom m4 [expr {$width - 18.37 + $pitch * $index}] 0.4]]
    }
    foreach name {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN} index {2 3 4 5 6 7 8 9 10} {
        dict set edges $name [list [list top m2 [expr {$width - 16.175 + 0.46 * $index}] 0.26]]
    }
    return $edges
}

# The gates in the order of the patterns, each as its list of copies.
proc leaf::control::ordered {sizes} {
    variable order
    variable optional
    set gates [gates $sizes]
    set placed {}
    set result {}
    foreach pattern $order {
        set found 0
        foreach gate $gates {
            set name [dict get $gate name]
            if {[string match $pattern $name]} {
                if {$name in $placed} {
                    return -code error "control: gate $name is placed twice"
                }
                lappend placed $name
                lappend result [mim::gates::copies $gate]
                set found 1
            }
        }
        if {!$found && $pattern ni $optional} {
            return -code error "control: no gate matches the row entry $pattern"
        }
    }
    foreach gate $gates {
        if {[dict get $gate name] ni $placed} {
            return -code error "control: gate [dict get $gate name] is in no row"
        }
    }
    return $result
}

# Tap columns of a leaf WIDTH wide: one at each end and evenly between
# them, no two further apart than tap_every. The rows keep a slot clear
# around each one between the ends.
proc leaf::control::taps {width} {
    variable tap_left
    variable tap_margin
    variable tap_every
    set right [expr {$width - $tap_margin}]
    set spans [expr {max(1, int(ceil(($right - $tap_left) / $tap_every - 1e-9)))}]
    set taps {}
    for {set index 0} {$index <= $spans} {incr index} {
        lappend taps [mim::draw::snap [expr {$tap_left + ($right - $tap_left) * $index / $spans}]]
    }
    return $taps
}

proc leaf::control::slots {width} {
    variable tap_clear
    lmap x [lrange [taps $width] 1 end-1] {
        list [expr {$x - $tap_clear}] [expr {$x + $tap_clear}]
    }
}

# The copies of a row with the drivers of the right edge's pins moved to
# its end, so that their tracks to the edge stay short.
proc leaf::control::arranged {copies} {
    set right {}
    dict for {net list} [edges 0.0] {
        if {[lsearch -index 0 $list right] >= 0} {
            lappend right $net
        }
    }
    set inner {}
    set outer {}
    foreach copy $copies {
        if {[dict get $copy nets Y] in $right} {
            lappend outer $copy
        } else {
            lappend inner $copy
        }
    }
    return [concat $inner $outer]
}

# Copies of each row when the gates fill rows that end by LIMIT in order,
# a gate never split between rows, or "" when they need more rows.
proc leaf::control::fill {gates limit slots} {
    variable row_count
    variable row_left
    set rows {}
    set row {}
    foreach copies $gates {
        set longer [arranged [concat $row $copies]]
        if {[dict get [mim::gates::row_plan $longer $row_left 1e9 $slots] right] <= $limit + 1e-6} {
            set row $longer
            continue
        }
        if {![llength $row] || [llength $rows] + 1 >= $row_count} {
            return ""
        }
        lappend rows $row
        set row $copies
    }
    lappend rows $row
    return $rows
}

# The leaf's width and its rows. The width is the frame's, or the least on
# steps of width_step past it whose rows hold every gate. The rows are then
# filled to the shortest length that still holds them, so that they come
# out even, and rows left empty go on top.
proc leaf::control::placement {sizes} {
    variable frame
    variable width_step
    variable row_count
    variable row_left
    variable row_margin
    set gates [ordered $sizes]
    set length 0.0
    foreach copies $gates {
        set length [expr {$length + [dict get [mim::gates::row_plan $copies 0.0 1e9] right]}]
    }
    set least [expr {$row_left + $length / $row_count}]
    variable spare
    set steps [expr {max(0, int(floor(($least + $row_margin + $spare - $frame) / $width_step)))}]
    set rows ""
    for {set step $steps} {$rows eq ""} {incr step} {
        set width [mim::draw::snap [expr {$frame + $step * $width_step}]]
        if {$step > $steps + 1000} {
            return -code error "control: the gates fill no $row_count rows up to $width um wide"
        }
        set slots [slots $width]
        set rows [fill $gates [expr {$width - $row_margin}] $slots]
    }
    for {set limit [expr {$width - $row_margin - $width_step}]} {$limit > $least} {set limit [expr {$limit - $width_step}]} {
        set shorter [fill $gates $limit $slots]
        if {$shorter eq ""} {
            break
        }
        set rows $shorter
    }
    while {[llength $rows] < $row_count} {
        lappend rows {}
    }
    return [dict create width $width rows $rows slots $slots]
}

# The x where a row of COPIES starts so that it ends by LIMIT, as far right
# as it goes. The edge pins all stand in the leaf's right part, so the room
# left over goes to the left.
proc leaf::control::row_start {copies limit slots} {
    variable row_left
    set ends [dict get [mim::gates::row_plan $copies $row_left 1e9 $slots] right]
    set start [mim::draw::snap [expr {$row_left + $limit - $ends}]]
    while {$start > $row_left
            && [dict get [mim::gates::row_plan $copies $start 1e9 $slots] right] > $limit + 1e-6} {
        set start [mim::draw::snap [expr {$start - 0.05}]]
    }
    return [expr {max($start, $row_left)}]
}

proc leaf::control::port_pin {name layer x1 y1 x2 y2} {
    mim::draw::pin $name $layer $x1 $y1 $x2 $y2
}

proc leaf::control::layout {sizes} {
    variable frame
    variable route_first
    variable height
    variable pitch
    variable row_left
    variable row_margin
    variable vpwr_spine
    variable vgnd_spine
    variable keep_right
    namespace import -force ::mim::draw::*
    set rail $mim::gates::rail
    set half [expr {[rule licon] / 2.0}]
    set via1 [expr {[rule via1] / 2.0}]
    set via1_long [expr {$via1 + [rule via1_end]}]
    set via2 [expr {[rule via2] / 2.0}]
    set via2_long [expr {$via2 + [rule via2_end]}]
    set track [expr {$via2 + [rule m3_over_via2]}]
    set edge 0.3                    ;# keep-out along the shared edges
    mim::route::reset

    # ROWS
    set placement [placement $sizes]
    set width [dict get $placement width]
    set slots [dict get $placement slots]
    set taps [taps $width]
    set row_right [expr {$width - $row_margin}]
    set shift [expr {$width - $frame}]
    set base [expr {$edge + $rail}]
    set rails [list $base]
    set pins {}
    set wells {}
    set rows [dict get $placement rows]
    foreach copies $rows index [lsearch -all $rows *] {
        set flipped [expr {$index % 2}]
        set start [row_start $copies $row_right $slots]
        set lanes [dict get [mim::gates::row_plan $copies $start $row_right $slots] lanes]
        set row_height [dict get $lanes height]
        set top [expr {[lindex $rails end] + $row_height}]
        set vgnd [expr {$flipped ? $top : [lindex $rails end]}]
        set row [mim::gates::draw_row $copies $start $row_right $vgnd $flipped $slots]
        foreach pin [dict get $row pins] {
            lappend pins [concat $pin $index]
        }
        lappend wells [mim::gates::at $vgnd $flipped [dict get $lanes well]] [mim::gates::at $vgnd $flipped $row_height]
        lappend rails $top
    }
    set top_rail [lindex $rails end]
    if {[llength $rails] % 2} {
        return -code error "control: the rows must be an odd number, so that VPWR is the top rail"
    }
    set ceiling [expr {$height - $edge - 2 * $via1_long - [rule m1_spacing] - $rail}]
    if {$top_rail > $ceiling + 1e-6} {
        return -code error [format "control: the rows are %.3f um tall, %.3f um more than the %.3f um below RWL's via" \
            [expr {$top_rail - $base}] [expr {$top_rail - $ceiling}] [expr {$ceiling - $base}]]
    }

    # Wells
    set well_right [expr {$width - $keep_right - 0.05}]
    set tap_half_x [expr {$half + [rule tap_over_licon_end]}]
    set tap_half_y [expr {$half + [rule diff_over_licon]}]
    foreach {low high} $wells {
        rect nwell 0.1 [expr {min($low, $high)}] $well_right [expr {max($low, $high)}]
    }
    rect nwell 0.1 $top_rail $well_right [expr {$top_rail + $tap_half_y + [rule nwell_over_tap]}]

    # Rails, taps and spines
    set rail_right [expr {[lindex $taps end] + $tap_half_x + 0.1}]
    foreach y $rails index [lsearch -all $rails *] {
        set net [expr {$index % 2 ? "VPWR" : "VGND"}]
        rect m1 [expr {$vpwr_spine - $via1}] [expr {$y - $rail}] $rail_right [expr {$y + $rail}]
        foreach x $taps {
            set type [expr {$net eq "VPWR" ? "nsd" : "psd"}]
            rect $type [expr {$x - $tap_half_x}] [expr {$y - $tap_half_y}] [expr {$x + $tap_half_x}] [expr {$y + $tap_half_y}]
            cut [dict get {psd psc nsd nsc} $type] [rule licon] $x $y
            rect li [expr {$x - $half}] [expr {$y - $half - [rule li_over_licon_end]}] [expr {$x + $half}] [expr {$y + $half + [rule li_over_licon_end]}]
            cut mcon [rule mcon] $x $y
        }
        set spine [expr {$net eq "VPWR" ? $vpwr_spine : $vgnd_spine}]
        cut via1 [rule via1] $spine $y
    }
    set foot [expr {$edge + $track}]
    set head [expr {$height - $edge - $track}]
    set spine_top [expr {$top_rail + $via1_long}]
    rect m2 [expr {$vpwr_spine - $via1}] [expr {$foot - $via2_long}] [expr {$vpwr_spine + $via1}] $spine_top
    rect m2 [expr {$vgnd_spine - $via1}] 0 [expr {$vgnd_spine + $via1}] [expr {$head + $via2_long}]
    mim::route::block m2 VPWR [expr {$vpwr_spine - $via1}] [expr {$foot - $via2_long}] [expr {$vpwr_spine + $via1}] $spine_top
    mim::route::block m2 VGND [expr {$vgnd_spine - $via1}] 0 [expr {$vgnd_spine + $via1}] [expr {$head + $via2_long}]

    # Supplies of the data latches, VPWR through a metal3 foot
    set foot_right [expr {$shift + 2.835 + 5 * $pitch + $track}]
    rect m3 [expr {$vpwr_spine - $track}] [expr {$foot - $track}] $foot_right [expr {$foot + $track}]
    mim::route::block m3 VPWR [expr {$vpwr_spine - $track}] [expr {$foot - $track}] $foot_right [expr {$foot + $track}]
    cut via2 [rule via2] $vpwr_spine $foot
    rect m2 [expr {$vpwr_spine - $via2}] [expr {$foot - $via2_long}] [expr {$vpwr_spine + $via2}] [expr {$foot + $via2_long}]
    set r0 [lindex $rails 0]
    for {set index 0} {$index < 6} {incr index} {
        # The via sits 0.01 um left of the pin's centre, so that its pad
        # stays inside the last pin near the right edge.
        set x [expr {$shift + 2.845 + $pitch * $index}]
        set via_x [expr {$x - 0.01}]
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$foot + $via2_long}]
        rect m2 [expr {$via_x - $via2}] [expr {$foot - $via2_long}] [expr {$via_x + $via2}] [expr {$foot + $via2_long}]
        cut via2 [rule via2] $via_x $foot
        mim::route::block m2 VPWR [expr {$via_x - $via2}] 0 [expr {$x + 0.13}] [expr {$foot + $via2_long}]
        port_pin VPWR m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $edge
        set x [expr {$shift + 1.04 + $pitch * $index}]
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$r0 + $via1_long}]
        cut via1 [rule via1] $x $r0
        mim::route::block m2 VGND [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$r0 + $via1_long}]
        port_pin VGND m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $edge
    }

    # Top supplies: VPWR straight down to the top rail, VGND over a metal3 head to its spine
    set vgnd_x [expr {$shift + $pitch}]
    set vpwr_x [expr {$vgnd_x + 0.46}]
    rect m2 [expr {$vpwr_x - 0.13}] [expr {$top_rail - $via1_long}] [expr {$vpwr_x + 0.13}] $height
    cut via1 [rule via1] $vpwr_x $top_rail
    mim::route::block m2 VPWR [expr {$vpwr_x - 0.13}] [expr {$top_rail - $via1_long}] [expr {$vpwr_x + 0.13}] $height
    rect m2 [expr {$vgnd_x - $via2}] [expr {$head - $via2_long}] [expr {$vgnd_x + $via2}] $height
    foreach x [list $vgnd_spine $vgnd_x] {
        cut via2 [rule via2] $x $head
    }
    rect m2 [expr {$vgnd_spine - $via2}] [expr {$head - $via2_long}] [expr {$vgnd_spine + $via2}] [expr {$head + $via2_long}]
    rect m3 [expr {$vgnd_spine - $track}] [expr {$head - $track}] [expr {$vgnd_x + $track}] [expr {$head + $track}]
    mim::route::block m2 VGND [expr {$vgnd_x - $via2}] [expr {$head - $via2_long}] [expr {$vgnd_x + $via2}] $height
    mim::route::block m3 VGND [expr {$vgnd_spine - $track}] [expr {$head - $track}] [expr {$vgnd_x + $track}] [expr {$head + $track}]
    port_pin VGND m2 [expr {$vgnd_x - 0.13}] [expr {$height - $edge}] [expr {$vgnd_x + 0.13}] $height
    port_pin VPWR m2 [expr {$vpwr_x - 0.13}] [expr {$height - $edge}] [expr {$vpwr_x + 0.13}] $height

    # NEIGHBOURS
    # Rowslice's replica supplies meet the top edge, and colslice's WGND the right one.
    mim::route::block m2 VGND [expr {$width - 2.325}] $height [expr {$width - 2.065}] [expr {$height + 1}]
    mim::route::block m2 VPWR [expr {$width - 0.52}] $height [expr {$width - 0.26}] [expr {$height + 1}]
    mim::route::block m3 WGND $width 19.85 [expr {$width + 1}] 20.19

    # RWL leaves on metal1
    set rwl_x [expr {$width - 3.05}]
    set rwl_y [expr {$height - $edge - $via1_long}]
    rect m1 [expr {$rwl_x - 0.07}] [expr {$rwl_y}] [expr {$rwl_x + 0.07}] $height
    foreach layer {m1 m2} {
        rect $layer [expr {$rwl_x - $via1}] [expr {$rwl_y - $via1_long}] [expr {$rwl_x + $via1}] [expr {$rwl_y + $via1_long}]
    }
    cut via1 [rule via1] $rwl_x $rwl_y
    lappend pins [list RWL $rwl_x $rwl_y top]
    port_pin RWL m1 [expr {$rwl_x - 0.07}] [expr {$height - $edge}] [expr {$rwl_x + 0.07}] $height

    # ROUTES
    set edges [edges $width]
    set nets {}
    foreach pin $pins {
        lassign $pin net x y group
        mim::route::block m2 $net [expr {$x - $via1}] [expr {$y - $via1_long}] [expr {$x + $via1}] [expr {$y + $via1_long}]
        dict lappend nets $net [list $x $y $group]
    }

    # A metal4 pin on the bottom edge fixes its net's trunk, so the column up
    # to the net's highest pin is kept from the other nets' trunks.
    set reach [expr {[rule via3] / 2.0 + [rule via3_end] + 0.5}]
    dict for {net list} $edges {
        foreach item $list {
            lassign $item side layer x wide
            if {$side eq "bottom" && $layer eq "m4" && [dict exists $nets $net]} {
                set top_pin [tcl::mathfunc::max {*}[lmap place [dict get $nets $net] {lindex $place 1}]]
                mim::route::block m4 $net [expr {$x - $wide / 2.0}] 0 [expr {$x + $wide / 2.0}] [expr {$top_pin + $reach}]
            }
        }
    }
    set order {}
    dict for {net places} $nets {
        set net_edges [expr {[dict exists $edges $net] ? [dict get $edges $net] : {}}]
        set xs [lmap place $places {lindex $place 0}]
        foreach item $net_edges {
            if {[lindex $item 0] in {top bottom}} {
                lappend xs [lindex $item 2]
            }
        }
        set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        set groups [lsort -unique [lmap place $places {lindex $place 2}]]
        set weight [expr {[llength $net_edges] || [llength $groups] > 1 ? 1000 + $span : $span}]
        lappend order [list $weight [dict create name $net pins $places edges $net_edges]]
    }
    set order [lmap item [lsort -real -increasing -index 0 $order] {lindex $item 1}]
    set frame [dict create top $height right $width low 1.0 high [expr {$height - $edge - $track}] step 0.17]
    set routes [mim::route::route $order $frame 40 $route_first]
    mim::route::draw $routes

    # PINS
    dict for {net list} $edges {
        foreach item $list {
            lassign $item side layer x wide
            switch -- $side {
                bottom {
                    port_pin $net $layer [expr {$x - $wide / 2.0}] 0 [expr {$x + $wide / 2.0}] $edge
                }
                top {
                    port_pin $net $layer [expr {$x - $wide / 2.0}] [expr {$height - $edge}] [expr {$x + $wide / 2.0}] $height
                }
                right {
                    port_pin $net m3 [expr {$width - $edge}] [expr {$x - 0.17}] $width [expr {$x + 0.17}]
                }
            }
        }
    }
    fixed_box $width $height
}
