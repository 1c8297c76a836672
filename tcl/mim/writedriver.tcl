namespace eval mim::writedriver {
    variable defaults {
        vdd 1.2 corners {tt ss ff sf fs} temp {0 27 85} kit sky130
        margin_min 240 guard 10 out sizes/writedriver.tcl work build/mimsize/writedriver
        jobs 0 steps 7 rounds 3 widest 4.0 force 0
    }
    variable help {
        vdd         {V      "supply"}
        corners     {corners "process corners checked"}
        temp        {C      "temperatures checked at every corner"}
        kit         {kit    "process kit"}
        margin_min  {mV     "least write trip margin"}
        guard       {mV     "guard band over the least margin"}
        out         {file   "sizes written"}
        work        {folder "one run folder for each ngspice run"}
        jobs        {count  "ngspice runs at once, 0 for one a core"}
        steps       {count  "bisection steps in each round"}
        rounds      {count  "refinement rounds"}
        widest      {um     "widest driver searched"}
        force       {flag   "replace the committed sizes after a partial run"}
    }
    variable coverage {corners temp}   ;# a run over less may not replace the committed sizes
    variable shown {vdd corners temp}   ;# always on the sizes file's first line
    variable fixed {driver_l 0.5 inverter_w 0.42 inverter_l 0.15}
    variable width_grid 0.01
    variable narrowest 0.42                 ;# least nfet_01v8_lvt width the kit models
    variable measured {}
}

proc mim::writedriver::fail {code message} {
    return -code error -errorcode [list MIM WRITEDRIVER $code] "mimsize writedriver: $message"
}

# OPTIONS
proc mim::writedriver::options {arguments} {
    variable defaults
    variable narrowest
    try {
        set options [mim::options::parse $defaults $arguments]
        mim::options::vdd $options
        mim::options::millivolts $options {margin_min guard}
        mim::options::counts $options {steps jobs}
        mim::options::kit [dict get $options kit] [dict get $options corners] [dict get $options temp]
    } trap {MIM OPTION} {message details} {
        fail [lindex [dict get $details -errorcode] 2] $message
    }
    set widest [dict get $options widest]
    if {![string is double -strict $widest] || $widest < $narrowest || $widest > 100} {
        fail USAGE "-widest '$widest' must be a width in um from $narrowest to 100"
    }
    set rounds [dict get $options rounds]
    if {![string is integer -strict $rounds] || $rounds < 1} {
        fail USAGE "-rounds '$rounds' must be a whole number, 1 or more"
    }
    return $options
}


proc mim::writedriver::target {options} {
    expr {[dict get $options margin_min] + [dict get $options guard]}
}

proc mim::writedriver::size_dict {driver_w} {
    variable fixed
    return [dict merge [dict create driver_w [Width $driver_w]] $fixed]
}

# Grid width as written, 1.0 or 1.15
proc mim::writedriver::Width {value} {
    set width [regsub {(\.\d*?)0+$} [format %.2f $value] {\1}]
    if {[string index $width end] eq "."} {
        append width 0
    }
    return $width
}

# Half the width, rounded up to the grid and kept at the kit's least width.
proc mim::writedriver::halved {driver_w} {
    variable width_grid
    variable narrowest
    set steps [expr {int(ceil($driver_w / 2.0 / $width_grid - 1e-6))}]
    Width [expr {max($narrowest, $steps * $width_grid)}]
}

# NGSPICE CHECK
# Copy A of the writetrip bench, with its slow ramp, on the schematic of the
# whole column, so that the leakage of the other rows, the precharge and the
# isolation devices loads BL as it does in signoff. Copy B, the cell's own trip
# point, is left to the bench.
proc mim::writedriver::deck {bitcell driver corner temp vdd} {
    set idle [lrepeat 15 0]
    return [join [list \
        "* write driver margin at $corner, $temp C" \
        [mim::spice::header $corner $temp] \
        [mim::tile::column_text 16 [dict create bitcell $bitcell writedriver $driver]] \
        "VDD vpwr 0 $vdd" \
        "VWGND wgnd 0 pwl(0 $vdd 5n $vdd 2005n 0)" \
        "XA bl_a vpwr vpwr [join $idle] q_a qb_a vpwr vpwr 0 wgnd vpwr 0 sao_a saob_a out_a vpwr 0 colslice" \
        ".ic v(q_a)=$vdd v(qb_a)=0" \
        ".tran 0.1n 2005n 0 1n" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "let level = v(wgnd)" \
        "let q = v(q_a)" \
        "let qb = v(qb_a)" \
        "setscale level" \
        "wrdata writetrip_a.dat q qb" \
        ".endc" \
        ".end"] \n]
}

proc mim::writedriver::bitcell_sizes {} {
    try {
        return [mim::leaf::sizes bitcell]
    } trap {MIM SIZES} {message} {
        fail SIZES "$message (run mimsize bitcell first)"
    }
}

# Margin rows (corner, temp, margin in mV, folder) at each point. A cell that
# does not flip with WGND at 0 V has the margin "". Points already measured
# at the same width are taken from the last runs.
proc mim::writedriver::check {driver_w points options tag} {
    variable measured
    set driver [size_dict $driver_w]
    set width [dict get $driver driver_w]
    set bitcell [bitcell_sizes]
    set vdd [dict get $options vdd]

    set jobs {}
    set missing {}
    foreach point $points {
        lassign $point corner temp
        if {![dict exists $measured [list $vdd $width $corner $temp]]} {
            lappend missing $point
            lappend jobs [dict create name ${corner}_$temp \
                folder [file join [dict get $options work] $tag ${corner}_$temp] \
                deck [deck $bitcell $driver $corner $temp $vdd] \
                outputs writetrip_a.dat]
        }
    }
    if {[llength $jobs]} {
        set results [mim::spice::run_all $jobs [dict get $options jobs]]
        foreach point $missing {
            lassign $point corner temp
            set folder [dict get $results ${corner}_$temp folder]
            if {[catch {mim::margin::write_level [file join $folder writetrip_a.dat]} level details]} {
                if {[dict get $details -errorcode] ne {MIM MARGIN NOFLIP}} {
                    return -options $details "run in $folder: $level"
                }
                set margin ""
            } else {
                set margin [expr {1000.0 * $level}]
            }
            dict set measured [list $vdd $width $corner $temp] \
                [dict create corner $corner temp $temp margin $margin folder $folder]
        }
    }
    return [lmap point $points {dict get $measured [list $vdd $width {*}$point]}]
}

# Search range from the widths measured so far. A width that failed at any
# point is too narrow, and the least width that passed at every point is
# enough, so a search that stopped early resumes where it was.
proc mim::writedriver::bounds {points target options} {
    variable measured
    variable narrowest
    set low $narrowest
    set high [dict get $options widest]
    set results {}
    dict for {key row} $measured {
        lassign $key vdd width
        if {$vdd != [dict get $options vdd]} {
            continue
        }
        set pass [expr {[dict get $row margin] ne "" && [dict get $row margin] >= $target}]
        if {!$pass && $width > $low} {
            set low $width
        }
        dict lappend results $width $pass
    }
    dict for {width passes} $results {
        if {[llength $passes] == [llength $points] && 0 ni $passes && $width < $high} {
            set high $width
        }
    }
    if {$low >= $high} {
        set low $narrowest
    }
    return [list $low $high]
}

proc mim::writedriver::points {options} {
    return [mim::spice::points [dict get $options corners] [dict get $options temp]]
}

# Least margin of a set of rows, with a cell that did not flip lowest.
proc mim::writedriver::worst {rows} {
    return [mim::search::worst_level $rows margin]
}

proc mim::writedriver::shortfalls {rows floor} {
    set misses {}
    foreach row $rows {
        set margin [dict get $row margin]
        if {$margin eq "" || $margin < $floor} {
            lappend misses [format "%s mV at %s %s C" [Millivolts $margin] \
                [dict get $row corner] [dict get $row temp]]
        }
    }
    return $misses
}

# REPORT
proc mim::writedriver::table {rows} {
    set worst [worst $rows]
    set lines [list [format "%-6s %5s  %11s" corner temp "margin (mV)"]]
    foreach row $rows {
        set mark ""
        if {[dict get $row folder] eq [dict get $worst folder]} {
            set mark "  <- worst"
        }
        lappend lines [format "%-6s %5s  %11s%s" [dict get $row corner] [dict get $row temp] \
            [Millivolts [dict get $row margin]] $mark]
    }
    return [join $lines \n]
}

proc mim::writedriver::Millivolts {value} {
    if {$value eq ""} {
        return none
    }
    return [format %.1f $value]
}

proc mim::writedriver::Step {sized halved guard} {
    if {$halved eq ""} {
        return [format "halving takes the worst margin from %.1f mV to no flip at all (guard band %s mV)" \
            $sized $guard]
    }
    return [format "halving takes the worst margin from %.1f to %.1f mV, a step of %.1f mV against a guard band of %s mV" \
        $sized $halved [expr {$sized - $halved}] $guard]
}

proc mim::writedriver::write_sizes {path sizes command} {
    mim::leaf::write_sizes $path [dict get $mim::leaf::keys writedriver] $sizes $command
}

# SIZING
proc mim::writedriver::command_line {options arguments} {
    variable defaults
    variable shown
    return [mim::options::command_line "mimsize writedriver" $defaults $options $shown $arguments]
}

proc mim::writedriver::size {args} {
    variable width_grid
    variable measured
    set options [options $args]
    mim::options::refuse_partial [namespace current] $options $args [dict get $options out]
    try {
        mim::leaf::check_sizes
    } trap {MIM SIZES} {message} {
        fail SIZES $message
    }
    set target [target $options]
    set margin_min [dict get $options margin_min]
    set points [points $options]
    set measured {}

    # Every corner at the widest driver
    set width [dict get $options widest]
    set rows [check $width $points $options widest]

    # Least width at the worst corner
    set round 0
    set settled 0
    while {$round < [dict get $options rounds]} {
        incr round
        set worst [worst $rows]
        set point [list [dict get $worst corner] [dict get $worst temp]]
        lassign [bounds $points $target $options] low high
        set evaluate [list apply {{options point target width} {
            set row [lindex [mim::writedriver::check $width [list $point] $options search_$width] 0]
            set margin [dict get $row margin]
            if {$margin eq ""} {
                return [list none 0]
            }
            list [format %.1f $margin] [expr {$margin >= $target}]
        }} $options $point $target]
        if {[catch {mim::search::least_passing $evaluate $low $high $width_grid \
                [dict get $options steps] "driver width"} found]} {
            fail UNREACHABLE [format "margin target %.1f mV at %s %s C: %s mV" $target {*}$point $found]
        }
        set width [dict get $found value]
        set settled [dict get $found settled]
        set rows [check $width $points $options round$round]
        if {$settled && ![llength [shortfalls $rows $target]]} {
            break
        }
    }

    # Verdict
    set misses [shortfalls $rows $target]
    if {[llength $misses]} {
        fail UNREACHABLE [format "margin target %.1f mV not met after %d rounds with driver %s um: %s" \
            $target $round $width [join $misses {; }]]
    }
    set sizes [size_dict $width]

    # Halved driver
    set half_width [halved $width]
    set half_rows [check $half_width $points $options halved]
    set half_worst [worst $half_rows]
    set sized_worst [worst $rows]
    if {[llength [shortfalls $half_rows $margin_min]]} {
        set verdict [format "below %s mV, so a halved driver fails the margin" $margin_min]
    } else {
        set verdict [format "still meets %s mV, so a halved driver would pass" $margin_min]
    }

    set text [list \
        [format "driver_w %s um for a margin of %.1f mV (%s):" [dict get $sizes driver_w] $target \
            [expr {$settled ? "least width on the grid" : "the search stopped before it settled"}]] \
        [table $rows] \
        "" \
        [format "driver_w halved to %s um:" $half_width] \
        [table $half_rows] \
        [format "worst %s mV at %s %s C, %s" [Millivolts [dict get $half_worst margin]] \
            [dict get $half_worst corner] [dict get $half_worst temp] $verdict] \
        [Step [dict get $sized_worst margin] [dict get $half_worst margin] [dict get $options guard]]]
    lappend text "sizes: driver_w [dict get $sizes driver_w] um" \
        [write_sizes [dict get $options out] $sizes [command_line $options $args]]
    return [join $text \n]
}
