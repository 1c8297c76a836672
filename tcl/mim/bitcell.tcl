namespace eval mim::bitcell {
    variable defaults {
        vdd 1.2 corners {tt ss ff sf fs} temp {0 27 85} kit sky130
        models tests/cases/models out sizes/bitcell.tcl work build/mimsize/bitcell jobs 0
        read_tt 120 read_worst 80 write_min 240 driver_drop 40 guard 20 steps 6 rounds 3 force 0
    }
    variable help {
        vdd         {V      "supply"}
        corners     {corners "process corners checked"}
        temp        {C      "temperatures checked at every corner"}
        kit         {kit    "process kit"}
        models      {folder "model tables of mimsize model"}
        out         {file   "sizes written"}
        work        {folder "one run folder for each ngspice run"}
        jobs        {count  "ngspice runs at once, 0 for one a core"}
        read_tt     {mV     "least read SNM at tt"}
        read_worst  {mV     "least read SNM at every corner"}
        write_min   {mV     "least write trip margin with the driver"}
        driver_drop {mV     "drop left to the write driver"}
        guard       {mV     "guard band on every target"}
        steps       {count  "bisection steps in each round"}
        rounds      {count  "refinement rounds"}
        force       {flag   "replace the committed sizes after a partial run"}
    }
    variable coverage {corners temp}   ;# a run over less may not replace the committed sizes
    variable shown {vdd corners temp}   ;# always on the sizes file's first line
    variable pull_down_w 0.84
    variable pull_up_w 0.42
    variable device_l 0.15
    variable pull_up_lengths {0.15 0.3}     ;# lengths with model tables
    variable width_grid 0.01
    variable narrowest 0.42                 ;# least nfet_01v8 width the kit models
    variable reach 0.02                     ;# um, first bracket around the hand width
    variable halvings 24                    ;# hand bisections, 0.07 uV at 1.2 V
}

proc mim::bitcell::fail {code message} {
    return -code error -errorcode [list MIM BITCELL $code] "mimsize bitcell: $message"
}

# OPTIONS
proc mim::bitcell::options {arguments} {
    variable defaults
    try {
        set options [mim::options::parse $defaults $arguments]
        mim::options::vdd $options
        mim::options::millivolts $options {read_tt read_worst write_min driver_drop guard}
        mim::options::counts $options {steps rounds jobs}
        mim::options::kit [dict get $options kit] [dict get $options corners] [dict get $options temp]
    } trap {MIM OPTION} {message details} {
        fail [lindex [dict get $details -errorcode] 2] $message
    }
    return $options
}

proc mim::bitcell::targets {options} {
    dict with options {}
    return [dict create \
        read_tt [expr {$read_tt + $guard}] \
        read_worst [expr {$read_worst + $guard}] \
        write [expr {$write_min + $driver_drop + $guard}]]
}

# HAND EQUATIONS
# Alpha-power currents of the three devices of one half cell.
proc mim::bitcell::devices {fits sizes corner temp} {
    variable device_l
    dict with sizes {}
    return [dict create \
        pull_down [list [mim::model::fit nfet_01v8 $device_l $corner $temp $fits] $pull_down_w] \
        access [list [mim::model::fit nfet_01v8 $device_l $corner $temp $fits] $access_w] \
        pull_up [list [mim::model::fit pfet_01v8 $pull_up_l $corner $temp $fits] $pull_up_w]]
}

proc mim::bitcell::current {devices which vgs vds} {
    lassign [dict get $devices $which] fit width
    return [mim::model::current $fit $width $vgs $vds]
}

# Output of one half cell under read bias (BL and WL at VDD), by bisection.
proc mim::bitcell::read_output {devices vdd vin} {
    set low 0.0
    set high $vdd
    for {set step 0} {$step < $mim::bitcell::halvings} {incr step} {
        set vout [expr {($low + $high) / 2.0}]
        set balance [expr {[current $devices pull_down $vin $vout]
            - [current $devices pull_up [expr {$vdd - $vin}] [expr {$vdd - $vout}]]
            - [current $devices access [expr {$vdd - $vout}] [expr {$vdd - $vout}]]}]
        if {$balance > 0} {
            set high $vout
        } else {
            set low $vout
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc mim::bitcell::hand_snm {devices vdd} {
    set curve {}
    for {set step 0} {$step <= 120} {incr step} {
        set vin [expr {$vdd * $step / 120.0}]
        lappend curve [list $vin [read_output $devices $vdd $vin]]
    }
    return [expr {1000.0 * [mim::snm::snm $curve $curve]}]
}

# Bitline level at which Q, held high by its pull-up, falls to the switching
# point of the other half. Body effect and the other half's feedback are left
# out. Returns "" when even a grounded bitline does not write.
proc mim::bitcell::hand_write_trip {devices vdd} {
    set low 0.0
    set high $vdd
    for {set step 0} {$step < $mim::bitcell::halvings} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[read_output $devices $vdd $middle] > $middle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set switching [expr {($low + $high) / 2.0}]
    if {[held_high $devices $vdd 0.0] > $switching} {
        return ""
    }
    set low 0.0
    set high $vdd
    for {set step 0} {$step < $mim::bitcell::halvings} {incr step} {
        set bitline [expr {($low + $high) / 2.0}]
        if {[held_high $devices $vdd $bitline] > $switching} {
            set high $bitline
        } else {
            set low $bitline
        }
    }
    return [expr {1000.0 * ($low + $high) / 2.0}]
}

proc mim::bitcell::held_high {devices vdd bitline} {
    set low $bitline
    set high $vdd
    for {set step 0} {$step < $mim::bitcell::halvings} {incr step} {
        set node [expr {($low + $high) / 2.0}]
        set balance [expr {[current $devices pull_up $vdd [expr {$vdd - $node}]]
            - [current $devices access [expr {$vdd - $bitline}] [expr {$node - $bitline}]]}]
        if {$balance > 0} {
            set low $node
        } else {
            set high $node
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc mim::bitcell::hand {fits sizes vdd corner temp} {
    set devices [devices $fits $sizes $corner $temp]
    return [dict create corner $corner temp $temp \
        snm [hand_snm $devices $vdd] write [hand_write_trip $devices $vdd]]
}

# Hand choice: the shortest pull-up with table data, and on it the narrowest
# access that writes at every corner with the target.
proc mim::bitcell::hand_sizes {fits options} {
    variable pull_down_w
    variable pull_up_w
    variable device_l
    variable pull_up_lengths
    variable width_grid
    variable narrowest
    set vdd [dict get $options vdd]
    set target [dict get [targets $options] write]
    set best {}
    foreach length $pull_up_lengths {
        set evaluate [list apply {{fits vdd target corners temps length access} {
            set sizes [mim::bitcell::size_dict $access $length]
            set least ""
            foreach corner $corners {
                foreach temp $temps {
                    set trip [mim::bitcell::hand_write_trip [mim::bitcell::devices $fits $sizes $corner $temp] $vdd]
                    if {$trip eq ""} {
                        set trip 0.0
                    }
                    if {$least eq "" || $trip < $least} {
                        set least $trip
                    }
                }
            }
            list $least [expr {$least >= $target}]
        }} $fits $vdd $target [dict get $options corners] [dict get $options temp] $length]
        if {![catch {mim::search::least_passing $evaluate $narrowest $pull_down_w $width_grid 6 "access width"} found]} {
            return [size_dict [dict get $found value] $length]
        }
        set best [size_dict $pull_down_w $length]
    }
    return $best
}

proc mim::bitcell::size_dict {access_w pull_up_l} {
    variable pull_down_w
    variable pull_up_w
    variable device_l
    return [dict create pull_down_w $pull_down_w pull_down_l $device_l \
        access_w [format %.2f $access_w] access_l $device_l \
        pull_up_w $pull_up_w pull_up_l $pull_up_l]
}

# NGSPICE CHECK
# One sweep serves both figures. Copies A and B break the loop from either side
# for the butterfly, and copy W sees its bitline fall from VDD while BLB stays at
# VDD, starting from Q high. With a SEED the kit's mismatch is switched on, and
# CELL, when given, replaces the cell's subcircuit.
proc mim::bitcell::deck {sizes corner temp vdd {seed ""} {cell ""}} {
    if {$cell eq ""} {
        mim::leaf::load_script bitcell
        set cell [::leaf::bitcell::schematic $sizes]
    }
    if {$seed eq ""} {
        set title "bitcell read and write check at $corner, $temp C"
        set header [mim::spice::header $corner $temp]
    } else {
        set title "bitcell read and write check, sample $seed at $corner, $temp C"
        set header [mim::spice::header $corner $temp 1 $seed]
    }
    return [join [list \
        "* $title" \
        $header \
        $cell \
        "VDD vdd 0 $vdd" \
        "VSWEEP s 0 0" \
        "XA vdd vdd vdd s qb_a vdd 0 bitcell" \
        "XB vdd vdd vdd q_b forced_b vdd 0 bitcell" \
        "EB forced_b 0 s 0 1" \
        "EW bl_w 0 vdd s 1" \
        "XW bl_w vdd vdd q_w qb_w vdd 0 bitcell" \
        ".nodeset v(q_w)=$vdd v(qb_w)=0" \
        ".dc VSWEEP 0 $vdd 0.001" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata butterfly_a.dat v(qb_a)" \
        "wrdata butterfly_b.dat v(q_b)" \
        "wrdata writetrip.dat v(q_w) v(qb_w)" \
        ".endc" \
        ".end"] \n]
}

# Bitline level in mV at which Q and QB of copy W cross. The sweep runs BL
# down from VDD, so BL is VDD less the swept value.
proc mim::bitcell::write_trip_from {path vdd} {
    return [expr {1000.0 * ($vdd - [mim::margin::write_level $path])}]
}

proc mim::bitcell::check {sizes points options {tag check}} {
    set vdd [dict get $options vdd]
    set jobs {}
    foreach point $points {
        lassign $point corner temp
        lappend jobs [dict create name ${corner}_$temp \
            folder [file join [dict get $options work] $tag ${corner}_$temp] \
            deck [deck $sizes $corner $temp $vdd] \
            outputs {butterfly_a.dat butterfly_b.dat writetrip.dat}]
    }
    set results [mim::spice::run_all $jobs [dict get $options jobs]]
    set rows {}
    foreach point $points {
        lassign $point corner temp
        set folder [dict get $results ${corner}_$temp folder]
        set snm [mim::snm::from_files [file join $folder butterfly_a.dat] [file join $folder butterfly_b.dat]]
        if {[catch {write_trip_from [file join $folder writetrip.dat] $vdd} trip options_]} {
            if {[lindex [dict get $options_ -errorcode] 2] ne "NOFLIP"} {
                return -options $options_ "run in $folder: $trip"
            }
            set trip ""
        }
        lappend rows [dict create corner $corner temp $temp snm $snm write $trip folder $folder]
    }
    return $rows
}

proc mim::bitcell::points {options} {
    return [mim::spice::points [dict get $options corners] [dict get $options temp]]
}

# Least write trip of a set of rows, with a cell that did not flip lowest.
proc mim::bitcell::worst_write {rows} {
    return [mim::search::worst_level $rows write]
}

proc mim::bitcell::shortfalls {rows targets} {
    set misses {}
    foreach row $rows {
        set label "[dict get $row corner] [dict get $row temp] C"
        set snm [dict get $row snm]
        set floor [dict get $targets read_worst]
        if {[dict get $row corner] eq "tt"} {
            set floor [expr {max($floor, [dict get $targets read_tt])}]
        }
        if {$snm < $floor} {
            lappend misses [format "read SNM %.1f mV at %s (target %.1f)" $snm $label $floor]
        }
        set write [dict get $row write]
        if {$write eq "" || $write < [dict get $targets write]} {
            lappend misses [format "write trip %s mV at %s (target %.1f)" \
                [expr {$write eq "" ? "none" : [format %.1f $write]}] $label [dict get $targets write]]
        }
    }
    return $misses
}

# REPORT
proc mim::bitcell::table {hand_rows spice_rows} {
    set worst_read [mim::search::worst $spice_rows snm]
    set worst_write [worst_write $spice_rows]
    set lines [list [format "%-6s %5s  %10s %10s  %11s %11s" \
        corner temp "snm hand" "snm spice" "trip hand" "trip spice"]]
    foreach hand $hand_rows spice $spice_rows {
        set mark ""
        if {[dict get $spice folder] eq [dict get $worst_read folder]} {
            append mark "  <- worst read"
        }
        if {[dict get $spice folder] eq [dict get $worst_write folder]} {
            append mark "  <- worst write"
        }
        lappend lines [format "%-6s %5s  %10.1f %10.1f  %11s %11s%s" \
            [dict get $spice corner] [dict get $spice temp] \
            [dict get $hand snm] [dict get $spice snm] \
            [Millivolts [dict get $hand write]] [Millivolts [dict get $spice write]] $mark]
    }
    return [join $lines \n]
}

proc mim::bitcell::Millivolts {value} {
    if {$value eq ""} {
        return none
    }
    return [format %.1f $value]
}

proc mim::bitcell::write_sizes {path sizes command} {
    mim::leaf::write_sizes $path [dict get $mim::leaf::keys bitcell] $sizes $command
}

# SIZING
proc mim::bitcell::command_line {options arguments} {
    variable defaults
    variable shown
    return [mim::options::command_line "mimsize bitcell" $defaults $options $shown $arguments]
}

proc mim::bitcell::size {args} {
    variable pull_down_w
    variable reach
    variable narrowest
    variable width_grid
    variable pull_up_lengths
    set options [options $args]
    mim::options::refuse_partial [namespace current] $options $args [dict get $options out]
    set targets [targets $options]
    try {
        set fits [mim::model::load_fits [dict get $options models]]
    } trap {MIM MODEL} {message} {
        fail MODEL $message
    }
    set vdd [dict get $options vdd]
    set points [points $options]
    set write_target [dict get $targets write]

    # Hand sizes, then every corner
    set sizes [hand_sizes $fits $options]
    set rows [check $sizes $points $options hand]

    # Refine the access width at the worst write corner
    set round 0
    while {$round < [dict get $options rounds]} {
        incr round
        set worst [worst_write $rows]
        set point [list [dict get $worst corner] [dict get $worst temp]]
        set length [dict get $sizes pull_up_l]
        set evaluate [list apply {{options point length access} {
            set sizes [mim::bitcell::size_dict $access $length]
            set row [lindex [mim::bitcell::check $sizes [list $point] $options search_$access] 0]
            set write [dict get $row write]
            set pass [expr {$write ne "" && $write >= [dict get [mim::bitcell::targets $options] write]}]
            set figure [expr {$write eq "" ? "none" : [format %.1f $write]}]
            mim::progress [format "access %5s um  write trip %6s mV at %s %s C  %s" \
                $access $figure {*}$point [expr {$pass ? "pass" : "fail"}]]
            list $figure $pass
        }} $options $point $length]
        if {[catch {mim::search::least_passing_near $evaluate [dict get $sizes access_w] $narrowest $pull_down_w \
                $width_grid $reach [dict get $options steps] "access width"} found]} {
            set index [lsearch -real $pull_up_lengths $length]
            if {$index + 1 < [llength $pull_up_lengths]} {
                set sizes [size_dict $pull_down_w [lindex $pull_up_lengths $index+1]]
                set rows [check $sizes $points $options round$round]
                continue
            }
            fail UNREACHABLE [format "write trip target %.1f mV at %s %s C: %s mV" \
                $write_target {*}$point $found]
        }
        set sizes [size_dict [dict get $found value] $length]
        set rows [check $sizes $points $options round$round]
        if {![llength [shortfalls $rows $targets]]} {
            break
        }
    }

    # Verdict
    set misses [shortfalls $rows $targets]
    if {[llength $misses]} {
        fail UNREACHABLE "targets not met after $round rounds with access [dict get $sizes access_w] um: [join $misses {; }]"
    }
    set hand_rows [lmap point $points {hand $fits $sizes $vdd {*}$point}]
    set text [table $hand_rows $rows]
    set changes [write_sizes [dict get $options out] $sizes [command_line $options $args]]
    return "$text\nsizes: [dict get $sizes access_w] um access, [dict get $sizes pull_up_l] um pull-up length\n$changes"
}
