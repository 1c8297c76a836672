namespace eval mim::writedriver {
    variable defaults {
        vdd 1.2 corners {tt ss ff sf fs} temp {0 27 85} kit sky130
        margin_min 240 guard 10 out sizes/writedriver.tcl work build/mimsize/writedriver
        jobs 0 steps 10 rounds 3 widest 4.0 mc 40 seed 7 force 0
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
        steps       {count  "search runs after the start in each round"}
        rounds      {count  "refinement rounds"}
        widest      {um     "widest driver searched"}
        mc          {count  "mismatch samples of the cell's write trip point"}
        seed        {count  "seed of the first sample, counting up"}
        force       {flag   "replace the committed sizes after a partial run"}
    }
    variable coverage {corners temp mc}   ;# a run over less may not replace the committed sizes
    variable shown {vdd corners temp}   ;# always on the sizes file's first line
    variable fixed {driver_l 0.5 inverter_w 0.42 inverter_l 0.15}
    variable width_grid 0.01
    variable narrowest 0.42                 ;# least nfet_01v8_lvt width the kit models
    variable reach 0.02                     ;# um, first bracket around the start
    variable models [file join $mim::root tests cases models]
    variable measured {}
    variable runs 0                         ;# ngspice runs of this sizing
    variable budget ""                      ;# most runs it can take
    variable reported {}                    ;# search runs with a progress line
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
        [mim::tile::column_schematic 16 [dict create bitcell $bitcell writedriver $driver]] \
        "VDD vpwr 0 $vdd" \
        "VWGND wgnd 0 pwl(0 $vdd 5n $vdd 2005n 0)" \
        "XA bl_a vpwr vpwr [join $idle] q_a qb_a vpwr vpwr 0 0 wgnd vpwr 0 sao_a saob_a out_a vpwr 0 colslice" \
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

# Margin rows of check, counting the runs that were not measured before.
proc mim::writedriver::measure {driver_w points options tag} {
    variable measured
    variable runs
    set width [dict get [size_dict $driver_w] driver_w]
    set vdd [dict get $options vdd]
    set new 0
    foreach point $points {
        if {![dict exists $measured [list $vdd $width {*}$point]]} {
            incr new
        }
    }
    set rows [check $driver_w $points $options $tag]
    incr runs $new
    return $rows
}

# HAND WIDTH
# Current per um of driver width through the two stacked devices, both gates
# at VDD, from BL at BITLINE down to WGND at LEVEL (volts). The fits have no
# body effect, so the lower device, whose source sits at LEVEL, comes out too
# strong.
proc mim::writedriver::stack_current {fit vdd bitline level} {
    if {$bitline <= $level} {
        return 0.0
    }
    set low $level
    set high $bitline
    for {set step 0} {$step < 40} {incr step} {
        set foot [expr {($low + $high) / 2.0}]
        set upper [mim::model::current $fit 1.0 [expr {$vdd - $foot}] [expr {$bitline - $foot}]]
        set lower [mim::model::current $fit 1.0 [expr {$vdd - $level}] [expr {$foot - $level}]]
        if {$upper > $lower} {
            set low $foot
        } else {
            set high $foot
        }
    }
    set foot [expr {($low + $high) / 2.0}]
    return [mim::model::current $fit 1.0 [expr {$vdd - $level}] [expr {$foot - $level}]]
}

proc mim::writedriver::driver_fit {fits corner temp} {
    variable fixed
    try {
        return [mim::model::fit nfet_01v8_lvt [dict get $fixed driver_l] $corner $temp $fits]
    } trap {MIM MODEL} {message} {
        fail MODEL $message
    }
}

# Driver width whose stack, carrying the cell's write current, drops exactly
# the room between the cell's write trip point and TARGET (mV). The trip point
# and the current come from the hand model of the cell: the bitline level at
# which Q, held by its pull-up, reaches the other half's switching point, and
# the pull-up current there. The width is "" where the trip point does not
# reach the target.
proc mim::writedriver::hand {fits bitcell vdd target corner temp} {
    set row [dict create corner $corner temp $temp trip "" current "" unit "" width ""]
    try {
        set devices [mim::bitcell::devices $fits $bitcell $corner $temp]
    } trap {MIM MODEL} {message} {
        fail MODEL $message
    }
    set trip [mim::bitcell::hand_write_trip $devices $vdd]
    if {$trip eq ""} {
        return $row
    }
    set bitline [expr {$trip / 1000.0}]
    set node [mim::bitcell::held_high $devices $vdd $bitline]
    dict set row trip $trip
    dict set row current [mim::bitcell::current $devices pull_up $vdd [expr {$vdd - $node}]]
    set level [expr {$target / 1000.0}]
    if {$bitline <= $level} {
        return $row
    }
    set unit [stack_current [driver_fit $fits $corner $temp] $vdd $bitline $level]
    dict set row unit $unit
    dict set row width [expr {[dict get $row current] / $unit}]
    return $row
}

# Hand row with the widest driver, a corner without a width first.
proc mim::writedriver::hand_worst {rows} {
    set ranked [lmap row $rows {
        dict set row rank [expr {[dict get $row width] eq "" ? -1e9 : -[dict get $row width]}]
    }]
    return [mim::search::worst $ranked rank]
}

# WIDTH on the grid, within LOW and HIGH.
proc mim::writedriver::on_grid {width low high} {
    variable width_grid
    set width [expr {round($width / $width_grid) * $width_grid}]
    return [Width [expr {min(max($width, $low), $high)}]]
}

# Width whose stack, at the drop that the target leaves below the cell's trip
# point TRIP, carries the current that WIDTH carried when its run gave MARGIN.
# The run's current includes the leakage into BL that the hand width leaves
# out. "" when either drop is not positive.
proc mim::writedriver::rescale {fit vdd trip width margin target} {
    if {$margin eq "" || $trip eq "" || $margin >= $trip || $target >= $trip} {
        return ""
    }
    set bitline [expr {$trip / 1000.0}]
    set current [expr {$width * [stack_current $fit $vdd $bitline [expr {$margin / 1000.0}]]}]
    return [expr {$current / [stack_current $fit $vdd $bitline [expr {$target / 1000.0}]]}]
}

# SEARCH
# One search run at POINT, with its progress line.
proc mim::writedriver::step {options point target width} {
    variable reported
    set key [list [dict get $options vdd] [Width $width] {*}$point]
    set row [lindex [measure $width [list $point] $options search_$width] 0]
    set margin [dict get $row margin]
    set pass [expr {$margin ne "" && $margin >= $target}]
    if {$key ni $reported} {
        lappend reported $key
        mim::progress [step_line $point $width $margin $pass]
    }
    return [list [Millivolts $margin] $pass]
}

proc mim::writedriver::step_line {point width margin pass} {
    format "writedriver: %s um at %s %s C, margin %s mV, %s, %s" [Width $width] {*}$point \
        [Millivolts $margin] [expr {$pass ? "pass" : "fail"}] [run_count]
}

proc mim::writedriver::run_count {} {
    variable runs
    variable budget
    if {$budget eq ""} {
        return "$runs runs"
    }
    return "$runs of at most $budget runs"
}

# Most runs a sizing can take: per round the nominal cell, the reference
# width, the start, the search steps and every corner, then the halved driver
# at every corner and the Monte Carlo.
proc mim::writedriver::run_budget {options points} {
    set round [expr {3 + [dict get $options steps] + [llength $points]}]
    return [expr {[dict get $options rounds] * $round + [llength $points] + [dict get $options mc]}]
}

# CELL SPREAD
proc mim::writedriver::monte_carlo_options {options} {
    set mc [dict get $options mc]
    if {![string is integer -strict $mc] || $mc < 2} {
        fail USAGE "-mc '$mc' must be a whole number of Monte Carlo samples, at least 2"
    }
    set seed [dict get $options seed]
    if {![string is integer -strict $seed] || $seed < 0} {
        fail USAGE "-seed '$seed' must be a whole number, 0 or more"
    }
}

# Write trip point in mV of one cell run. A cell that does not flip even with
# its bitline at 0 V cannot be written, so the sample fails the command instead
# of being left out.
proc mim::writedriver::sample_trip {folder vdd label} {
    try {
        return [mim::bitcell::write_trip_from [file join $folder writetrip.dat] $vdd]
    } trap {MIM MARGIN NOFLIP} {} {
        fail NOFLIP "$label does not flip with its bitline at 0 V, so that cell cannot be written (run in $folder)"
    } trap {MIM MARGIN} {message} {
        fail RUN "$label: $message"
    }
}

# Write trip points in mV of the cell alone at POINT, one run for each entry of
# SEEDS, where "" is the cell without mismatch. DECKS, when given, replaces
# them as {name deck} pairs.
proc mim::writedriver::cell_trips {bitcell point seeds options tag {decks {}}} {
    variable runs
    lassign $point corner temp
    set vdd [dict get $options vdd]
    if {![llength $decks]} {
        foreach seed $seeds {
            lappend decks [expr {$seed eq "" ? "nominal" : "seed_$seed"}] \
                [mim::bitcell::deck $bitcell $corner $temp $vdd $seed]
        }
    }
    set jobs {}
    foreach {name deck} $decks {
        lappend jobs [dict create name $name deck $deck outputs writetrip.dat \
            folder [file join [dict get $options work] $tag ${corner}_$temp $name]]
    }
    try {
        set results [mim::spice::run_all $jobs [dict get $options jobs]]
    } trap {MIM SPICE} {message} {
        fail RUN $message
    }
    incr runs [llength $jobs]
    set trips {}
    foreach {name deck} $decks {
        if {$name eq "nominal"} {
            set label "the nominal cell"
        } elseif {[regexp {^seed_(\d+)$} $name -> seed]} {
            set label "the sample with seed $seed"
        } else {
            set label "the cell with [string map {_ " "} $name]"
        }
        lappend trips [sample_trip [dict get $results $name folder] $vdd "$label at $corner $temp C"]
    }
    return $trips
}

proc mim::writedriver::seeds {options} {
    set first [dict get $options seed]
    set seeds {}
    for {set index 0} {$index < [dict get $options mc]} {incr index} {
        lappend seeds [expr {$first + $index}]
    }
    return $seeds
}

# Mean and sample sigma of a list of trip points in mV.
proc mim::writedriver::spread {values} {
    try {
        return [mim::spice::statistics $values "write trip points"]
    } trap {MIM SPICE} {message} {
        fail STATISTICS $message
    }
}

# The worst margin of the sized driver less six sigma of the cell's own trip
# point, which must stay above 0 mV. WORST is a margin row.
proc mim::writedriver::writable {worst statistics} {
    set margin [dict get $worst margin]
    set sigma [dict get $statistics sigma]
    set where "[dict get $worst corner] [dict get $worst temp] C"
    if {![string is double -strict $margin]} {
        fail WRITABILITY "no margin at $where, so the margin less six sigma cannot be formed"
    }
    set less [expr {$margin - 6.0 * $sigma}]
    if {$less <= 0.0} {
        fail WRITABILITY [format "margin less six sigma is %.1f mV at %s, not above 0 mV:\
            worst margin %.1f mV, cell write trip sigma %.1f mV over %d samples" \
            $less $where $margin $sigma [dict get $statistics count]]
    }
    return $less
}

# KIT MISMATCH
# Threshold mismatch constants (V um) of the cell's devices.
proc mim::writedriver::mismatch_constants {{path ""}} {
    try {
        return [mim::spice::mismatch_constants {nfet_01v8 pfet_01v8} $path]
    } trap {MIM SPICE} {message} {
        fail KIT $message
    }
}

# Threshold sigma in mV of one device as the kit applies it. The nfet_01v8
# subcircuit multiplies its whole threshold shift, mismatch included, by three
# length and width factors in delvto, which come to about 3.2 at the cell's
# access device. pfet_01v8 adds its mismatch after its factors.
proc mim::writedriver::device_sigma {device constant width length} {
    set sigma [expr {$constant / sqrt($width * $length)}]
    if {$device eq "nfet_01v8"} {
        set sigma [expr {$sigma * (0.008 * 8 / $length + 0.992) * (0.035 * 7 / $width + 0.965)
            * (0.001 * 56 / ($width * $length) + 0.999)}]
    }
    return [expr {1000.0 * $sigma}]
}

# The cell's devices as {instance flavour width length}.
proc mim::writedriver::cell_devices {bitcell} {
    dict with bitcell {}
    return [list \
        [list XPG1 nfet_01v8 $access_w $access_l] \
        [list XPU1 pfet_01v8 $pull_up_w $pull_up_l] \
        [list XPD1 nfet_01v8 $pull_down_w $pull_down_l] \
        [list XPG2 nfet_01v8 $access_w $access_l] \
        [list XPU2 pfet_01v8 $pull_up_w $pull_up_l] \
        [list XPD2 nfet_01v8 $pull_down_w $pull_down_l]]
}

# The cell's subcircuit with a source in series with the gate of DEVICE, which
# raises its threshold magnitude by SHIFT volts.
proc mim::writedriver::shifted_cell {bitcell device shift} {
    mim::leaf::load_script bitcell
    set lines {}
    set found 0
    foreach line [split [::leaf::bitcell::schematic $bitcell] \n] {
        if {[regexp "^($device)\\s+(\\S+)\\s+(\\S+)\\s+(.*)$" $line -> name drain gate rest]} {
            set sign [expr {[string match *pfet* $rest] ? 1 : -1}]
            lappend lines "$name $drain shifted_gate $rest" \
                "VSHIFT shifted_gate $gate [format %.6g [expr {$sign * $shift}]]"
            set found 1
        } else {
            lappend lines $line
        }
    }
    if {!$found} {
        fail KIT "the bitcell schematic has no device $device"
    }
    return [join $lines \n]
}

# Change of the write trip point (mV per mV) with the threshold of each device,
# from runs with the threshold SHIFT volts up and down.
proc mim::writedriver::sensitivities {bitcell point options {shift 0.02}} {
    lassign $point corner temp
    set vdd [dict get $options vdd]
    set decks {}
    foreach device [cell_devices $bitcell] {
        set name [lindex $device 0]
        foreach sign {1 -1} label {up down} {
            lappend decks ${name}_$label [mim::bitcell::deck $bitcell $corner $temp $vdd "" \
                [shifted_cell $bitcell $name [expr {$sign * $shift}]]]
        }
    }
    set trips [cell_trips $bitcell $point {} $options sensitivity $decks]
    set slopes {}
    foreach device [cell_devices $bitcell] {
        set trips [lassign $trips up down]
        dict set slopes [lindex $device 0] [expr {($up - $down) / (2000.0 * $shift)}]
    }
    return $slopes
}

# Pelgrom estimate of the trip point's sigma: each device's threshold sigma
# times its slope, added in quadrature. Returns the total and each term in mV.
proc mim::writedriver::pelgrom {bitcell constants slopes} {
    set terms {}
    set total 0.0
    foreach device [cell_devices $bitcell] {
        lassign $device name flavour width length
        if {![dict exists $slopes $name]} {
            fail KIT "no threshold slope for $name"
        }
        set term [expr {[device_sigma $flavour [dict get $constants $flavour] $width $length]
            * [dict get $slopes $name]}]
        dict set terms $name $term
        set total [expr {$total + $term ** 2}]
    }
    return [dict create sigma [expr {sqrt($total)}] terms $terms]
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

proc mim::writedriver::Hand_text {row target} {
    set where "[dict get $row corner] [dict get $row temp] C"
    if {[dict get $row width] eq ""} {
        return [format "no hand width at %s: the cell's hand trip point of %s mV leaves no room under %.1f mV,\
            so the search starts at the widest driver" $where [Millivolts [dict get $row trip]] $target]
    }
    return [format "hand width %.2f um at %s: %.2f uA of write current at the cell's hand trip point of %.1f mV,\
        %.2f uA per um of stack at a drop of %.1f mV" [dict get $row width] $where \
        [expr {1e6 * [dict get $row current]}] [dict get $row trip] [expr {1e6 * [dict get $row unit]}] \
        [expr {[dict get $row trip] - $target}]]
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
    variable reported
    variable narrowest
    variable reach
    variable models
    variable runs
    variable budget
    set options [options $args]
    mim::options::refuse_partial [namespace current] $options $args [dict get $options out]
    monte_carlo_options $options
    try {
        mim::leaf::check_sizes
    } trap {MIM SIZES} {message} {
        fail SIZES $message
    }
    set target [target $options]
    set margin_min [dict get $options margin_min]
    set points [points $options]
    set vdd [dict get $options vdd]
    set widest [dict get $options widest]
    set measured {}
    set reported {}
    set runs 0
    set budget [run_budget $options $points]
    set bitcell [bitcell_sizes]
    try {
        set fits [mim::model::load_fits $models]
    } trap {MIM MODEL} {message} {
        fail MODEL $message
    }

    # Hand width
    set hand_rows [lmap point $points {hand $fits $bitcell $vdd $target {*}$point}]
    set hand_worst [hand_worst $hand_rows]
    set point [list [dict get $hand_worst corner] [dict get $hand_worst temp]]
    if {[dict get $hand_worst width] eq ""} {
        set width $widest
    } else {
        set width [on_grid [dict get $hand_worst width] $narrowest $widest]
    }
    set hand_text [Hand_text $hand_worst $target]
    mim::progress "writedriver: $hand_text"

    # Least width at the worst corner
    # The hand width is only the first run. Its margin gives the current that
    # the column really draws, leakage into BL included, and the bracket starts
    # from the width that carries that current with the target's drop.
    set trips {}
    set rows {}
    set round 0
    set settled 0
    while {$round < [dict get $options rounds]} {
        incr round
        if {$round > 1} {
            set worst [worst $rows]
            set point [list [dict get $worst corner] [dict get $worst temp]]
        }
        if {![dict exists $trips $point]} {
            dict set trips $point [lindex [cell_trips $bitcell $point {""} $options nominal] 0]
        }
        set evaluate [list mim::writedriver::step $options $point $target]
        set pass [lindex [{*}$evaluate $width] 1]
        set margin [dict get $measured [list $vdd [Width $width] {*}$point] margin]
        lassign [bounds $points $target $options] low high
        if {$pass && $width < $high} {
            set high $width
        }
        set start [rescale [driver_fit $fits {*}$point] $vdd [dict get $trips $point] $width $margin $target]
        if {$start eq ""} {
            set start $width
        }
        try {
            set found [mim::search::least_passing_near $evaluate [on_grid $start $low $high] $low $high \
                $width_grid $reach [dict get $options steps] "driver width"]
        } trap {MIM SEARCH UNREACHABLE} {message} {
            fail UNREACHABLE [format "margin target %.1f mV at %s %s C: %s mV" $target {*}$point $message]
        } trap {MIM SEARCH UNSETTLED} {message} {
            fail UNREACHABLE [format "margin target %.1f mV at %s %s C: %s mV after %d runs" $target {*}$point \
                $message [dict get $options steps]]
        }
        set width [dict get $found value]
        set settled [dict get $found settled]
        set rows [measure $width $points $options round$round]
        set worst [worst $rows]
        mim::progress [format "writedriver: %s um at every corner, worst %s mV at %s %s C, %s" $width \
            [Millivolts [dict get $worst margin]] [dict get $worst corner] [dict get $worst temp] [run_count]]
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
    set sized_worst [worst $rows]
    set worst_point [list [dict get $sized_worst corner] [dict get $sized_worst temp]]

    # Cell spread at the worst corner
    mim::progress [format "writedriver: %d Monte Carlo samples of the cell at %s %s C, %s" \
        [dict get $options mc] {*}$worst_point [run_count]]
    set samples [cell_trips $bitcell $worst_point [seeds $options] $options monte_carlo]
    set statistics [spread $samples]
    if {![dict exists $trips $worst_point]} {
        dict set trips $worst_point [lindex [cell_trips $bitcell $worst_point {""} $options nominal] 0]
    }
    set less [writable $sized_worst $statistics]

    # Halved driver, at every corner only when the worst corner passes
    set half_width [halved $width]
    set half_rows [measure $half_width [list $worst_point] $options halved]
    set half_all 0
    if {![llength [shortfalls $half_rows $margin_min]]} {
        set half_rows [measure $half_width $points $options halved]
        set half_all 1
    }
    set half_worst [worst $half_rows]
    if {[llength [shortfalls $half_rows $margin_min]]} {
        set verdict [format "below %s mV, so a halved driver fails the margin" $margin_min]
    } else {
        set verdict [format "still meets %s mV, so a halved driver would pass" $margin_min]
    }

    set seeds [seeds $options]
    set text [list \
        $hand_text \
        [format "driver_w %s um for a margin of %.1f mV (%s):" [dict get $sizes driver_w] $target \
            [expr {$settled ? "least width on the grid" : "the search stopped before it settled"}]] \
        [table $rows] \
        "" \
        [format "cell write trip at %s %s C over %d samples (seeds %s to %s): mean %.1f mV, sigma %.1f mV, nominal %.1f mV" \
            {*}$worst_point [dict get $statistics count] [lindex $seeds 0] [lindex $seeds end] \
            [dict get $statistics mean] [dict get $statistics sigma] [dict get $trips $worst_point]] \
        [format "margin less six sigma: %.1f - 6 x %.1f = %.1f mV at %s %s C" \
            [dict get $sized_worst margin] [dict get $statistics sigma] $less {*}$worst_point] \
        ""]
    if {$half_all} {
        lappend text [format "driver_w halved to %s um:" $half_width] [table $half_rows]
    } else {
        lappend text [format "driver_w halved to %s um, run at the worst corner only:" $half_width]
    }
    lappend text \
        [format "worst %s mV at %s %s C, %s" [Millivolts [dict get $half_worst margin]] \
            [dict get $half_worst corner] [dict get $half_worst temp] $verdict] \
        [Step [dict get $sized_worst margin] [dict get $half_worst margin] [dict get $options guard]]
    lappend text "sizes: driver_w [dict get $sizes driver_w] um, $runs ngspice runs" \
        [write_sizes [dict get $options out] $sizes [command_line $options $args]]
    return [join $text \n]
}
