namespace eval mim::replica {
    variable defaults {
        vdd 1.2 corners {tt ss ff sf fs} temp {0 85} kit sky130 split {150 250} k auto wl_rise 0.5
        models tests/cases/models extracted build/extracted/colslice.spice
        rows_extracted build/extracted/rowslice.spice macro_extracted build/extracted/colbuf16x12.spice
        out sizes/replica.tcl work build/mimsize/replica jobs 0 steps 8 force 0
    }
    variable help {
        vdd         {V      "supply"}
        corners     {corners "process corners checked"}
        temp        {C      "temperatures checked at every corner"}
        kit         {kit    "process kit"}
        split       {mV     "least and greatest bitline split at SAE"}
        k           {count  "active replica cells, or auto to choose"}
        wl_rise     {ns     "longest word line rise, 10 to 90 %"}
        models      {folder "model tables of mimsize model"}
        extracted   {file   "extracted colslice netlist (signoff extract)"}
        rows_extracted {file "extracted rowslice netlist (signoff extract)"}
        macro_extracted {file "extracted macro netlist (signoff extract), whose wiring the split deck takes, or \"\" for the slices"}
        out         {file   "sizes written"}
        work        {folder "one run folder for each ngspice run"}
        jobs        {count  "ngspice runs at once, 0 for one a core"}
        steps       {count  "most candidates run in ngspice"}
        force       {flag   "replace the committed sizes after a partial run"}
    }
    variable coverage {corners temp}
    variable shown {vdd corners temp split}
    variable keys {k detector_n_w detector_p_w detector_l nand_n_w nand_p_w driver_n_w driver_p_w length}
    variable fixed {detector_l 0.35 nand_n_w 0.84 nand_p_w 0.84 driver_n_w 0.84 length 0.35}
    variable rows 16
    variable columns 12
    variable length 0.35                ;# lvt length of the word line and SAE paths
    variable cox 8.3e-15                ;# F/um2
    variable overlap 0.4e-15            ;# F/um of width, both overlaps and fringe
    variable junction 1.0e-15           ;# F/um of width of a drain
    variable narrowest 0.42
    # Detector pmos widths tried in turn when no k fits the window, from a
    # low switching point to a high one. replicabot holds two pmos fingers
    # of 0.84 um, and two of 1.0 um break the poly spacing there.
    variable detectors {
        {1.26 0.42} {0.84 0.42} {0.42 0.42} {0.42 0.63} {0.42 0.74} {0.42 0.84}
        {0.42 0.92} {0.42 1.0} {0.42 1.26} {0.42 1.68}
    }
    variable widest 4.0                 ;# widest word line driver pmos searched
    variable reach 0.2                  ;# um, first bracket around the hand driver width
    variable width_steps 6
    variable measured                   ;# split rows by candidate and point
    variable rise_rows                  ;# rise rows by driver width and point
    variable runs 0
}

proc mim::replica::fail {code message} {
    return -code error -errorcode [list MIM REPLICA $code] "mimsize replica: $message"
}

# OPTIONS
proc mim::replica::options {arguments} {
    variable rows
    try {
        set options [mim::options::parse $mim::replica::defaults $arguments]
        mim::options::vdd $options
        mim::options::counts $options {steps jobs}
        mim::options::kit [dict get $options kit] [dict get $options corners] [dict get $options temp]
    } trap {MIM OPTION} {message details} {
        fail [lindex [dict get $details -errorcode] 2] $message
    }
    set split [dict get $options split]
    if {[llength $split] != 2 || ![string is double -strict [lindex $split 0]]
            || ![string is double -strict [lindex $split 1]]} {
        fail USAGE "-split '$split' must be two numbers of millivolts, the least split then the greatest"
    }
    lassign $split least greatest
    if {$least <= 0 || $least >= $greatest} {
        fail USAGE "-split '$split': the least split must be above 0 and below the greatest"
    }
    set k [dict get $options k]
    if {$k ne "auto" && (![string is integer -strict $k] || $k < 1 || $k > $rows)} {
        fail USAGE "-k '$k' must be auto or a whole number of active cells from 1 to $rows"
    }
    set rise [dict get $options wl_rise]
    if {![string is double -strict $rise] || $rise <= 0} {
        fail USAGE "-wl_rise '$rise' must be a time in ns above 0"
    }
    if {[dict get $options steps] < 1} {
        fail USAGE "-steps must be 1 or more"
    }
    return $options
}

# EXTRACTED WIRING
# Wire capacitance of the column's nets, summed over every capacitor of the
# extracted netlist that touches them. Device junctions come from the models.
proc mim::replica::wiring {path {nets {BL BLB WL0 SAE ISO}} {cell colslice}} {
    if {![file isfile $path]} {
        fail EXTRACTED "no extracted $cell netlist $path (run signoff extract signoff/colbuf16x12.toml $cell)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell\\s" $text]} {
        fail EXTRACTED "$path holds no $cell subcircuit"
    }
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^C} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail EXTRACTED "$path line $number: a capacitor line that does not parse: $line"
        }
        lassign $fields - first second value
        set farads [Farads $value]
        if {$farads eq ""} {
            fail EXTRACTED "$path line $number: '$value' is not a capacitance"
        }
        foreach net [list $first $second] {
            if {[dict exists $totals $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
            }
        }
    }
    foreach net $nets {
        if {[dict get $totals $net] <= 0} {
            fail EXTRACTED "$path has no wiring capacitance on $net"
        }
    }
    return $totals
}

proc mim::replica::Farads {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 a 1e-18}
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpna])F?$} $value -> number unit]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    return ""
}

# LEAST AND GREATEST
# The rows (dicts with corner, temp and split) with the least and the
# greatest split. A row without a split counts as the least.
proc mim::replica::spread {rows} {
    if {![llength $rows]} {
        fail EMPTY "no splits to compare"
    }
    set least [lindex $rows 0]
    set greatest ""
    foreach row $rows {
        set split [dict get $row split]
        if {$split eq ""} {
            if {[dict get $least split] ne ""} {
                set least $row
            }
            continue
        }
        if {[dict get $least split] ne "" && $split < [dict get $least split]} {
            set least $row
        }
        if {$greatest eq "" || $split > [dict get $greatest split]} {
            set greatest $row
        }
    }
    return [list $least $greatest]
}

# Whether a set of rows meets the window, and which way k must move if not:
# "" when it does, "fewer" when the least split is short, "more" when the
# greatest is over, "narrow" when both miss.
proc mim::replica::verdict {rows window} {
    lassign $window low high
    lassign [spread $rows] least greatest
    set short [expr {[dict get $least split] eq "" || [dict get $least split] < $low}]
    set over [expr {$greatest ne "" && [dict get $greatest split] > $high}]
    if {$short && $over} {
        return narrow
    }
    if {$short} {
        return fewer
    }
    if {$over} {
        return more
    }
    return ""
}

# SIZES OF THE DECK
proc mim::replica::leaf_sizes {} {
    set sizes {}
    foreach leaf {bitcell precharge writedriver senseamp replica control} {
        try {
            dict set sizes $leaf [mim::leaf::sizes $leaf]
        } trap {MIM SIZES} {message} {
            fail SIZES $message
        }
    }
    return $sizes
}

proc mim::replica::gate {width length} {
    variable cox
    variable overlap
    expr {$width * ($cox * $length + $overlap)}
}

# Load of SAE: the tails of every column and their line.
proc mim::replica::sae_load {sizes wires} {
    variable columns
    set amp [dict get $sizes senseamp]
    expr {$columns * ([gate [dict get $amp tail_w] [dict get $amp tail_l]] + [dict get $wires SAE])}
}

# The control block's gates on DONE and on the way to SAE and ISO: the SAE
# gate and buffer, the ISO gate, the end latch's input gate and the first
# stage of the write delay, as one subcircuit for a read (rd_l high, WEL low).
proc mim::replica::sae_gates {control} {
    mim::leaf::load_script control
    set rename {rd_l VPWR p VPWR rdp VPWR WEL VGND done_d VGND}
    set lines [list ".subckt saegates DONE SAE ISO VPWR VGND"]
    foreach gate [::leaf::control::gates $control] {
        if {[dict get $gate name] ni {saen sae iso fin wd1}} {
            continue
        }
        dict set gate inputs [lmap net [dict get $gate inputs] {
            expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}
        }]
        lappend lines {*}[mim::gates::spice $gate]
    }
    lappend lines ".ends saegates"
    return [join $lines \n]
}

# HAND ESTIMATE
# Times count from the control edge at 50 %. The word line rises as a ramp
# from the decoder, and the cell's current follows it through the access
# device's alpha-power law, so the real bitline starts late. The replica word
# line is the control edge itself. The split is the charge that the real cell
# has taken from BL when SAE crosses 50 %, over the bitline's capacitance.
proc mim::replica::hand {fits sizes detector k corner temp vdd wires} {
    set sizes [dict set sizes replica [dict merge [dict get $sizes replica] $detector]]
    variable rows
    variable columns
    variable junction
    variable length
    set cell [dict get $sizes bitcell]
    set decoder [dict get $sizes replica]
    set precharge [dict get $sizes precharge]
    set amp [dict get $sizes senseamp]
    set half [expr {$vdd / 2.0}]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        set fit($device) [mim::model::fit $device $length $corner $temp $fits]
    }
    set mim::model::vdd $vdd

    # Read current
    set devices [mim::bitcell::devices $fits $cell $corner $temp]
    set low [mim::bitcell::read_output $devices $vdd $vdd]
    set i_cell [mim::bitcell::current $devices access [expr {$vdd - $low}] [expr {$vdd - $low}]]
    set access [mim::model::fit nfet_01v8 [dict get $cell access_l] $corner $temp $fits]

    # Bitline capacitances
    set shared [expr {$rows * [dict get $cell access_w] / 2.0}]
    set c_bl [expr {[dict get $wires BL] + $junction * ($shared + 3 * [dict get $precharge width]
        + [dict get $sizes writedriver driver_w] + [dict get $amp isolation_w])}]
    set c_rbl [expr {[dict get $wires BL] + $junction * ($shared + [dict get $precharge width])
        + [gate [expr {[dict get $detector detector_n_w] + [dict get $detector detector_p_w]}] [dict get $detector detector_l]]}]

    # Word line
    foreach key {nand_n_w nand_p_w driver_n_w driver_p_w} {
        set $key [dict get $decoder $key]
    }
    set c_gate [expr {[gate [expr {$driver_n_w + $driver_p_w}] $length] + $junction * ($nand_n_w + 3 * $nand_p_w)}]
    set i_stack [expr {[mim::model::current $fit(nfet_01v8_lvt) $nand_n_w $vdd $vdd] / 3.0}]
    set c_wl [expr {$columns * ([dict get $wires WL0] + 2 * [gate [dict get $cell access_w] [dict get $cell access_l]])
        + $junction * ($driver_n_w + $driver_p_w)}]
    set i_wl [mim::model::current $fit(pfet_01v8_lvt) $driver_p_w $vdd $vdd]
    set t_nand [expr {$c_gate * $half / $i_stack}]
    set t_wl [expr {$t_nand + $c_wl * $half / $i_wl}]
    set t_rise [expr {0.8 * $vdd * $c_wl / $i_wl}]

    # Detector and SAE buffer
    set v_det [switching_point $fit(nfet_01v8_lvt) $fit(pfet_01v8_lvt) $detector $vdd]
    set t_rbl [expr {$c_rbl * ($vdd - $v_det) / ($k * $i_cell)}]
    set control [dict get $sizes control]
    set sae [sae_load $sizes $wires]
    set c_done [expr {[mim::control::own_load $control DONE]
        + $junction * ([dict get $detector detector_n_w] + [dict get $detector detector_p_w])}]
    set p_det [mim::model::fit pfet_01v8_lvt [dict get $detector detector_l] $corner $temp $fits]
    set t_det [expr {$c_done * $half / [mim::model::current $p_det [dict get $detector detector_p_w] $vdd $vdd]}]
    set stack [llength [dict get [mim::control::gate_of $control saen] inputs]]
    set c_buffer [expr {[mim::control::own_load $control sae_b]
        + $junction * ([dict get $control saen_n] + $stack * [dict get $control saen_p])}]
    set t_buffer [expr {$c_buffer * $half / ([mim::model::current $fit(nfet_01v8_lvt) [dict get $control saen_n] $vdd $vdd] / $stack)
        + $sae * $half / [mim::model::current $fit(pfet_01v8_lvt) [dict get $control sae_p] $vdd $vdd]}]
    set t_sae [expr {$t_rbl + $t_det + $t_buffer}]

    # Charge taken from BL by the sampling time
    set vth [dict get $access vth]
    set alpha [dict get $access alpha]
    set steps 400
    set charge 0.0
    set dt [expr {$t_sae / $steps}]
    for {set step 0} {$step < $steps} {incr step} {
        set time [expr {($step + 0.5) * $dt}]
        set word [expr {min($vdd, max(0.0, $half + ($time - $t_wl) * 0.8 * $vdd / $t_rise))}]
        if {$word > $vth} {
            set charge [expr {$charge + $i_cell * pow(($word - $vth) / ($vdd - $vth), $alpha) * $dt}]
        }
    }
    return [dict create corner $corner temp $temp k $k i_cell $i_cell c_bl $c_bl c_rbl $c_rbl \
        v_det $v_det t_wl $t_wl t_rise $t_rise t_rbl $t_rbl t_done [expr {$t_rbl + $t_det}] \
        t_sae $t_sae split [expr {1000.0 * $charge / $c_bl}]]
}

# Input level at which the detector's two devices carry the same current.
proc mim::replica::switching_point {nfit pfit detector vdd} {
    set low 0.0
    set high $vdd
    for {set step 0} {$step < 30} {incr step} {
        set level [expr {($low + $high) / 2.0}]
        set pull_down [mim::model::current $nfit [dict get $detector detector_n_w] $level $level]
        set pull_up [mim::model::current $pfit [dict get $detector detector_p_w] [expr {$vdd - $level}] [expr {$vdd - $level}]]
        if {$pull_down > $pull_up} {
            set high $level
        } else {
            set low $level
        }
    }
    expr {($low + $high) / 2.0}
}

# SCHEMATIC DECK
# One column reads a 0 from row 0 through one decoder slice, while the
# replica column, with K active cells, raises DONE and the control block's
# own gates fire SAE and ISO as on a read. The other eleven columns are there
# as load: a bitcell each on the word line and a sense amplifier each on SAE
# and ISO. PCH_B, the word line enable and the replica word line rise
# together at 1 ns in 50 ps, and the extracted wiring is added as capacitors.
proc mim::replica::deck {sizes detector k corner temp vdd wires} {
    variable rows
    variable columns
    variable length
    set replica [dict merge [dict get $sizes replica] $detector]

    set nets [dict create BL bl BLB blb PCH_B pch_b WEN 0 D 0 CLK 0 WGND 0 ISO iso SAE sae \
        SAO sao SAOB saob Q q VPWR vpwr VGND 0 Q0 q0 QB0 qb0]
    for {set row 0} {$row < $rows} {incr row} {
        dict set nets WL$row [expr {$row == 0 ? "wl" : 0}]
    }
    set column "XC"
    foreach port [mim::tile::column_ports $rows] {
        if {![dict exists $nets $port]} {
            fail DECK "colslice has a port $port that the deck does not drive"
        }
        append column " [dict get $nets $port]"
    }
    append column " colslice"

    set lines [list "* replica split at $corner, $temp C with k = $k" \
        [mim::spice::header $corner $temp] \
        [mim::tile::column_schematic $rows [dict create bitcell [dict get $sizes bitcell]]]]
    foreach leaf {decoder replica replicaoff replicabot} leaf_sizes [list $replica {} {} $replica] {
        mim::leaf::load_script $leaf
        lappend lines [::leaf::${leaf}::schematic $leaf_sizes]
    }
    lappend lines \
        [sae_gates [dict get $sizes control]] \
        "" \
        "* CONTROL EDGES" \
        "VDD vpwr 0 $vdd" \
        "VPCH pch_b 0 pwl(0 0 1n 0 1.05n $vdd)" \
        "VEN en 0 pwl(0 0 1n 0 1.05n $vdd)" \
        "VRWL rwl 0 pwl(0 0 1n 0 1.05n $vdd)" \
        "" \
        "* DECODER AND COLUMN" \
        "XD vpwr vpwr en wl vpwr 0 decoder" \
        $column \
        [format "CWL wl 0 %.4gf" [expr {1e15 * $columns * [dict get $wires WL0]}]] \
        [format "CBL bl 0 %.4gf" [expr {1e15 * [dict get $wires BL]}]] \
        [format "CBLB blb 0 %.4gf" [expr {1e15 * [dict get $wires BLB]}]] \
        [format "CSAE sae 0 %.4gf" [expr {1e15 * ($columns - 1) * [dict get $wires SAE]}]] \
        [format "CISO iso 0 %.4gf" [expr {1e15 * ($columns - 1) * [dict get $wires ISO]}]]
    for {set column 1} {$column < $columns} {incr column} {
        lappend lines "XW$column vpwr vpwr wl wq$column wqb$column vpwr 0 bitcell" \
            "XS$column vpwr vpwr iso sae ws$column wsb$column vpwr 0 senseamp"
    }
    lappend lines "" "* REPLICA"
    for {set row 0} {$row < $rows} {incr row} {
        if {$row < $k} {
            lappend lines "XR$row rbl vpwr rwl vpwr 0 replica"
        } else {
            lappend lines "XR$row rbl vpwr vpwr 0 replicaoff"
        }
    }
    lappend lines \
        [format "CRBL rbl 0 %.4gf" [expr {1e15 * [dict get $wires BL]}]] \
        "XB rbl pch_b done vpwr 0 replicabot" \
        "XA done sae iso vpwr 0 saegates" \
        "" \
        ".ic v(q0)=0 v(qb0)=$vdd" \
        ".tran 5p 2.6n" \
        ".control" \
        "set num_threads=1" \
        "run" \
        [Measure t_en "v(en)" [expr {$vdd / 2}]] \
        [Measure t_wl "v(wl)" [expr {$vdd / 2}]] \
        [Measure t_wl_low "v(wl)" [expr {0.1 * $vdd}]] \
        [Measure t_wl_high "v(wl)" [expr {0.9 * $vdd}]] \
        [Measure t_done "v(done)" [expr {$vdd / 2}]] \
        [Measure t_sae "v(sae)" [expr {$vdd / 2}]] \
        "meas tran sao_at find v(sao) when v(sae)=[expr {$vdd / 2}] rise=1" \
        "meas tran saob_at find v(saob) when v(sae)=[expr {$vdd / 2}] rise=1" \
        "let split_mv = 1000 * (saob_at - sao_at)" \
        "echo split_mv = \$&split_mv" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

proc mim::replica::Measure {name vector level} {
    return "meas tran $name when $vector=$level rise=1\necho $name = \$&$name"
}

# WORD LINE RISE
# One decoder slice into twelve cells' access gates and the extracted metal3.
proc mim::replica::rise_deck {sizes driver_p_w corner temp vdd wires} {
    variable columns
    set decoder [dict replace [dict get $sizes replica] driver_p_w $driver_p_w]
    mim::leaf::load_script bitcell
    mim::leaf::load_script decoder
    set lines [list "* word line rise at $corner, $temp C with a $driver_p_w um driver pmos" \
        [mim::spice::header $corner $temp] \
        [::leaf::bitcell::schematic [dict get $sizes bitcell]] \
        [::leaf::decoder::schematic $decoder] \
        "VDD vpwr 0 $vdd" \
        "VEN en 0 pwl(0 0 0.2n 0 0.25n $vdd)" \
        "XD vpwr vpwr en wl vpwr 0 decoder" \
        [format "CWL wl 0 %.4gf" [expr {1e15 * $columns * [dict get $wires WL0]}]]]
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "XW$column vpwr vpwr wl q$column qb$column vpwr 0 bitcell"
    }
    lappend lines ".tran 2p 2n" ".control" "set num_threads=1" "run" \
        [Measure t_en "v(en)" [expr {$vdd / 2}]] \
        [Measure t_wl "v(wl)" [expr {$vdd / 2}]] \
        [Measure t_wl_low "v(wl)" [expr {0.1 * $vdd}]] \
        [Measure t_wl_high "v(wl)" [expr {0.9 * $vdd}]] \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Word line rise in ns at each point for one driver width, the slowest first.
# Each width and point runs once.
proc mim::replica::rises {sizes driver_p_w points options wires} {
    variable rise_rows
    variable runs
    set jobs {}
    foreach point $points {
        lassign $point corner temp
        if {[info exists rise_rows([list $driver_p_w {*}$point])]} {
            continue
        }
        lappend jobs [dict create name ${corner}_$temp \
            folder [file join [dict get $options work] rise_$driver_p_w ${corner}_$temp] \
            deck [rise_deck $sizes $driver_p_w $corner $temp [dict get $options vdd] $wires]]
    }
    if {[llength $jobs]} {
        set results [mim::spice::run_all $jobs [dict get $options jobs]]
        incr runs [llength $jobs]
        dict for {name result} $results {
            lassign [split $name _] corner temp
            set values [mim::spice::values [dict get $result log]]
            foreach key {t_en t_wl t_wl_low t_wl_high} {
                if {![dict exists $values $key]} {
                    fail RUN "the word line never reached its levels in [dict get $result folder]"
                }
            }
            set rise_rows([list $driver_p_w $corner $temp]) [dict create corner $corner temp $temp \
                rise [expr {1e9 * ([dict get $values t_wl_high] - [dict get $values t_wl_low])}] \
                delay [expr {1e9 * ([dict get $values t_wl] - [dict get $values t_en])}]]
        }
    }
    set rows [lmap point $points {set rise_rows([list $driver_p_w {*}$point])}]
    return [lsort -real -decreasing -command {apply {{a b} {
        expr {[dict get $a rise] < [dict get $b rise] ? -1 : [dict get $a rise] > [dict get $b rise]}
    }}} $rows]
}

# Hand width for the rise, from the slowest corner's pmos current.
proc mim::replica::hand_driver {fits sizes points options wires} {
    variable columns
    variable junction
    variable narrowest
    variable length
    set vdd [dict get $options vdd]
    set mim::model::vdd $vdd
    set target [expr {1e-9 * [dict get $options wl_rise]}]
    set cell [dict get $sizes bitcell]
    set decoder [dict get $sizes replica]
    set load [expr {$columns * ([dict get $wires WL0] + 2 * [gate [dict get $cell access_w] [dict get $cell access_l]])
        + $junction * [dict get $decoder driver_n_w]}]
    set widest 0.0
    foreach point $points {
        lassign $point corner temp
        set fit [mim::model::fit pfet_01v8_lvt $length $corner $temp $fits]
        set per_width [mim::model::current $fit 1.0 $vdd $vdd]
        set width [expr {0.8 * $vdd * $load / ($per_width * $target - 0.8 * $vdd * $junction)}]
        if {$width > $widest} {
            set widest $width
        }
    }
    return [format %.2f [expr {max($narrowest, $widest)}]]
}

# SPLIT RUNS
# Rows of corner, temp, split and the edge times in ns for one candidate at
# each point, each run once. A run in which SAE never fires has the split "".
proc mim::replica::splits {sizes candidate points options wires} {
    variable measured
    variable runs
    lassign $candidate k detector_n_w detector_p_w
    set key [list $k $detector_n_w $detector_p_w [dict get $sizes replica driver_p_w]]
    set detector [dict create detector_n_w $detector_n_w detector_p_w $detector_p_w \
        detector_l [dict get $sizes replica detector_l]]
    set tag k${k}_n${detector_n_w}_p$detector_p_w
    set candidate_sizes [dict set sizes replica [dict merge [dict get $sizes replica] $detector [dict create k $k]]]
    set jobs {}
    foreach point $points {
        lassign $point corner temp
        if {![info exists measured([list {*}$key {*}$point])]} {
            if {[dict exists $wires control]} {
                set deck [mim::control::read_deck $candidate_sizes [dict get $wires control] $corner $temp [dict get $options vdd]]
            } else {
                set deck [deck $sizes $detector $k $corner $temp [dict get $options vdd] $wires]
            }
            lappend jobs [dict create name ${corner}_$temp \
                folder [file join [dict get $options work] $tag ${corner}_$temp] deck $deck]
        }
    }
    if {[llength $jobs]} {
        set results [mim::spice::run_all $jobs [dict get $options jobs]]
        incr runs [llength $jobs]
        dict for {name result} $results {
            lassign [split $name _] corner temp
            set values [mim::spice::values [dict get $result log]]
            set row [dict create corner $corner temp $temp split ""]
            if {[dict exists $values split_mv] && [dict exists $values t_sae]} {
                dict set row split [format %.1f [dict get $values split_mv]]
            }
            foreach time {t_wl t_done t_sae} {
                dict set row $time [expr {[dict exists $values $time] && [dict exists $values t_en]
                    ? 1e9 * ([dict get $values $time] - [dict get $values t_en]) : ""}]
            }
            set measured([list {*}$key $corner $temp]) $row
        }
    }
    return [lmap point $points {set measured([list {*}$key {*}$point])}]
}

# The points where the hand puts the least and the greatest split, first.
proc mim::replica::extremes {hand_rows} {
    lassign [spread $hand_rows] least greatest
    return [lsort -unique [list [list [dict get $least corner] [dict get $least temp]] \
        [list [dict get $greatest corner] [dict get $greatest temp]]]]
}

# Margin of a set of rows inside the window: the smaller of the least split's
# lead over the floor and the greatest split's room under the ceiling.
proc mim::replica::margin {rows window} {
    lassign $window low high
    lassign [spread $rows] least greatest
    if {[dict get $least split] eq "" || $greatest eq ""} {
        return -1e9
    }
    expr {min([dict get $least split] - $low, $high - [dict get $greatest split])}
}

# CANDIDATES
# A candidate is {k detector_n_w detector_p_w}. The detectors are ordered
# from the lowest switching point to the highest, and the committed one is
# tried first.
proc mim::replica::hand_rows {fits sizes candidate points options wires} {
    lassign $candidate k detector_n_w detector_p_w
    set detector [dict create detector_n_w $detector_n_w detector_p_w $detector_p_w \
        detector_l [dict get $sizes replica detector_l]]
    return [lmap point $points {hand $fits $sizes $detector $k {*}$point [dict get $options vdd] $wires}]
}

proc mim::replica::mean {rows} {
    set values [lmap row $rows {expr {[dict get $row split] eq "" ? [continue] : [dict get $row split]}}]
    if {![llength $values]} {
        return ""
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# The k whose hand mean split lies nearest the middle of the window.
proc mim::replica::hand_k {fits sizes detector points options wires} {
    variable rows
    set middle [expr {([lindex [dict get $options split] 0] + [lindex [dict get $options split] 1]) / 2.0}]
    set best ""
    foreach k [Range 1 $rows] {
        set gap [expr {abs([mean [hand_rows $fits $sizes [list $k {*}$detector] $points $options $wires]] - $middle)}]
        if {$best eq "" || $gap < $distance} {
            set best $k
            set distance $gap
        }
    }
    return $best
}

proc mim::replica::Range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Direction a candidate's rows ask for: "" when they fit, "up" for a larger
# split and "down" for a smaller one. When both ends miss, the mean decides.
proc mim::replica::direction {rows window} {
    set move [verdict $rows $window]
    if {$move eq "narrow"} {
        set middle [expr {([lindex $window 0] + [lindex $window 1]) / 2.0}]
        set average [mean $rows]
        set move [expr {$average eq "" || $average < $middle ? "fewer" : "more"}]
    }
    return [dict get {"" "" fewer up more down} $move]
}

# First k with the committed detector, fewer cells for a larger split, until
# a k fits or the walk turns back. Then the detector's switching point at the
# k that came closest, lower for a larger split. EVALUATE maps a candidate to
# its rows, and at most STEPS candidates are run.
proc mim::replica::walk {evaluate start_k ks detectors start_detector window steps} {
    set walked [dict create tried {} order {} count 0 found ""]

    # K
    set k $start_k
    set last ""
    while {[dict get $walked count] < $steps} {
        set move [Try walked $evaluate [list $k {*}[lindex $detectors $start_detector]] $window]
        set next [expr {$move eq "up" ? $k - 1 : $k + 1}]
        if {$move eq "" || $next ni $ks || ($last ne "" && $last ne $move)} {
            break
        }
        set last $move
        set k $next
    }

    # DETECTOR
    if {[dict get $walked found] eq ""} {
        set closest [Best [dict get $walked tried] $window]
        set k [lindex $closest 0]
        set index $start_detector
        set move [direction [dict get $walked tried $closest] $window]
        while {[dict get $walked count] < $steps} {
            set index [expr {$move eq "up" ? $index - 1 : $index + 1}]
            if {$index < 0 || $index >= [llength $detectors]
                    || [Try walked $evaluate [list $k {*}[lindex $detectors $index]] $window] ne $move} {
                break
            }
        }
    }
    # CENTRE
    # A fit is moved along the detectors while that widens its smaller
    # margin, so that extraction can shift the splits without leaving the
    # window.
    set found [dict get $walked found]
    if {$found ne ""} {
        set k [lindex $found 0]
        set index [lsearch -exact $detectors [lrange $found 1 2]]
        set rows [dict get $walked tried $found]
        lassign [spread $rows] least greatest
        set step [expr {[dict get $least split] - [lindex $window 0] < [lindex $window 1] - [dict get $greatest split] ? -1 : 1}]
        while {[dict get $walked count] < $steps} {
            set index [expr {$index + $step}]
            if {$index < 0 || $index >= [llength $detectors]} {
                break
            }
            set candidate [list $k {*}[lindex $detectors $index]]
            set before [dict get $walked found]
            Try walked $evaluate $candidate $window
            if {[margin [dict get $walked tried $candidate] $window] <= [margin [dict get $walked tried $before] $window]} {
                dict set walked found $before
                break
            }
            dict set walked found $candidate
        }
    }
    set found [dict get $walked found]
    dict set walked chosen [expr {$found ne "" ? $found : [Best [dict get $walked tried] $window]}]
    return $walked
}

# One candidate of the walk, recorded in the walk's dict. Returns the
# direction that its rows ask for.
proc mim::replica::Try {name evaluate candidate window} {
    upvar 1 $name walked
    set rows [{*}$evaluate $candidate]
    dict set walked tried $candidate $rows
    dict lappend walked order $candidate
    dict incr walked count
    set move [direction $rows $window]
    if {$move eq ""} {
        dict set walked found $candidate
    }
    return $move
}

proc mim::replica::Best {tried window} {
    set best ""
    dict for {candidate rows} $tried {
        set score [margin $rows $window]
        if {$best eq "" || $score > $best_score} {
            set best $candidate
            set best_score $score
        }
    }
    return $best
}

# REPORT
proc mim::replica::table {hand_rows rows rise_rows} {
    set layout "%-8s %8s %8s %8s %8s %8s %8s"
    set lines [list [format $layout point "hand" split "wl 50%" "wl rise" done sae] \
        [format $layout "" mV mV ns ns ns ns]]
    foreach hand_row $hand_rows row $rows {
        set point "[dict get $row corner] [dict get $row temp]"
        set rise ""
        foreach rise_row $rise_rows {
            if {[dict get $rise_row corner] eq [dict get $row corner] && [dict get $rise_row temp] == [dict get $row temp]} {
                set rise [format %.3f [dict get $rise_row rise]]
            }
        }
        lappend lines [format $layout $point [format %.1f [dict get $hand_row split]] \
            [expr {[dict get $row split] eq "" ? "none" : [dict get $row split]}] \
            [Time [dict get $row t_wl]] $rise [Time [dict get $row t_done]] [Time [dict get $row t_sae]]]
    }
    return [join $lines \n]
}

proc mim::replica::Time {value} {
    expr {$value eq "" ? "none" : [format %.3f $value]}
}

proc mim::replica::command_line {options arguments} {
    variable defaults
    variable shown
    return [mim::options::command_line "mimsize replica" $defaults $options $shown $arguments]
}

# SIZING
proc mim::replica::size {args} {
    variable keys
    variable fixed
    variable measured
    variable runs
    variable narrowest
    variable widest
    variable reach
    variable width_steps
    set options [options $args]
    mim::options::refuse_partial [namespace current] $options $args [dict get $options out]
    array unset measured
    set runs 0
    set wires [wiring [dict get $options extracted]]

    # The split runs on the slice deck of the control block, rowslice and one
    # column, with the extracted macro's wiring, so that PCH_B, WLEN and RWL
    # come from the control block's own gates as in the macro.
    if {[dict get $options macro_extracted] ne ""} {
        try {
            dict set wires control [mim::control::wiring [mim::control::options [list \
                -extracted [dict get $options extracted] -rows_extracted [dict get $options rows_extracted] \
                -macro_extracted [dict get $options macro_extracted]]]]
        } trap {MIM CONTROL} {message} {
            fail EXTRACTED [regsub {^mimsize control: } $message {}]
        }
    }
    set sizes [leaf_sizes]
    dict set sizes replica [dict merge [dict get $sizes replica] $fixed]
    try {
        set fits [mim::model::load_fits [dict get $options models]]
    } trap {MIM MODEL} {message} {
        fail MODEL $message
    }
    set points [mim::spice::points [dict get $options corners] [dict get $options temp]]
    set window [dict get $options split]
    set target [dict get $options wl_rise]

    # Word line driver
    # The search runs at the slowest point of the hand width, and the answer
    # is checked at every point. A slower point found there takes over once.
    array unset mim::replica::rise_rows
    set hand_width [hand_driver $fits $sizes $points $options $wires]
    mim::progress "replica: hand word line driver pmos $hand_width um for a [format %g $target] ns rise"
    set start [expr {min($widest, max($narrowest, $hand_width))}]
    set slowest [lindex [rises $sizes $start $points $options $wires] 0]
    for {set round 0} {$round < 2} {incr round} {
        set point [list [dict get $slowest corner] [dict get $slowest temp]]
        set evaluate [list apply {{sizes point options wires target width} {
            set rise [dict get [lindex [mim::replica::rises $sizes $width [list $point] $options $wires] 0] rise]
            mim::progress [format "replica: driver pmos %s um, rise %.3f ns at %s %s C" $width $rise {*}$point]
            list [format %.3f $rise] [expr {$rise <= $target}]
        }} $sizes $point $options $wires $target]
        try {
            set found [mim::search::least_passing_near $evaluate $start $narrowest $widest 0.01 $reach \
                $width_steps "driver width"]
        } trap {MIM SEARCH UNREACHABLE} {message} {
            fail UNREACHABLE "the word line cannot rise in $target ns: $message"
        }
        set driver_p_w [mim::writedriver::Width [dict get $found value]]
        set rise_rows [rises $sizes $driver_p_w $points $options $wires]
        set slowest [lindex $rise_rows 0]
        if {[dict get $slowest rise] <= $target} {
            break
        }
        set start $driver_p_w
    }
    dict set sizes replica driver_p_w $driver_p_w

    # k and detector
    variable detectors
    set committed [list [dict get $sizes replica detector_n_w] [dict get $sizes replica detector_p_w]]
    set start_detector [lsearch -exact $detectors $committed]
    if {$start_detector < 0} {
        set start_detector [lsearch -exact $detectors {0.42 0.84}]
    }
    set detector [lindex $detectors $start_detector]
    if {[dict get $options k] eq "auto"} {
        set start_k [hand_k $fits $sizes $detector $points $options $wires]
        set ks [Range 1 $mim::replica::rows]
    } else {
        set start_k [dict get $options k]
        set ks [list $start_k]
    }
    mim::progress "replica: hand k $start_k with the [join $detector /] um detector"
    # A candidate runs first at the points where the hand puts its extremes,
    # and at the others only when those fit the window.
    set evaluate [list apply {{fits sizes points options wires candidate} {
        set hand_rows [mim::replica::hand_rows $fits $sizes $candidate $points $options $wires]
        set rows [mim::replica::splits $sizes $candidate [mim::replica::extremes $hand_rows] $options $wires]
        if {[mim::replica::verdict $rows [dict get $options split]] eq ""} {
            set rows [mim::replica::splits $sizes $candidate $points $options $wires]
        }
        lassign [mim::replica::spread $rows] least greatest
        lassign $candidate k detector_n_w detector_p_w
        mim::progress [format "replica: k %s, detector %s/%s um, split %s to %s mV at %d points" \
            $k $detector_n_w $detector_p_w \
            [expr {[dict get $least split] eq "" ? "none" : [dict get $least split]}] \
            [expr {$greatest eq "" ? "none" : [dict get $greatest split]}] [llength $rows]]
        return $rows
    }} $fits $sizes $points $options $wires]
    set walked [walk $evaluate $start_k $ks $detectors $start_detector $window [dict get $options steps]]
    set candidate [dict get $walked chosen]
    lassign $candidate k detector_n_w detector_p_w
    set rows [splits $sizes $candidate $points $options $wires]
    set hand_rows [hand_rows $fits $sizes $candidate $points $options $wires]
    lassign [spread $rows] least greatest

    # Report and sizes
    set sized [dict merge [dict get $sizes replica] [dict create k $k detector_n_w $detector_n_w \
        detector_p_w $detector_p_w driver_p_w $driver_p_w]]
    set notes [list [format "word line driver pmos %s um: slowest rise %.3f ns at %s %s C, target %s ns (hand %s um)" \
        $driver_p_w [dict get [lindex $rise_rows 0] rise] [dict get [lindex $rise_rows 0] corner] \
        [dict get [lindex $rise_rows 0] temp] $target $hand_width]]
    lappend notes [format "k %s, detector %s/%s um: least split %s mV at %s %s C, greatest %s mV at %s %s C, window %s to %s mV" \
        $k $detector_n_w $detector_p_w [dict get $least split] [dict get $least corner] [dict get $least temp] \
        [dict get $greatest split] [dict get $greatest corner] [dict get $greatest temp] {*}$window]
    if {[dict get $walked found] eq ""} {
        lappend notes "no candidate met the window within [dict get $options steps] steps, so the closest is written"
    }
    lappend notes "[dict size [dict get $walked tried]] candidates in ngspice, $runs ngspice runs in all"
    lappend notes "SAE and ISO from the control block's saen, sae and iso gates of sizes/control.tcl, with [format %.1f [expr {1e15 * [sae_load $sizes $wires]}]] fF on SAE"
    set changes [mim::leaf::write_sizes [dict get $options out] $keys $sized [command_line $options $args]]
    return "[table $hand_rows $rows $rise_rows]\n[join $notes \n]\n$changes"
}
