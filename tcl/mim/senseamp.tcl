namespace eval mim::senseamp {
    variable defaults {
        style latch vdd 1.2 swing_min 6sigma mc 40 seed 7 split 120 guard 2
        models tests/cases/models out sizes/senseamp.tcl work build/mimsize/senseamp
        jobs 0 corner tt temp 27 kit sky130 steps 6 force 0
    }
    variable help {
        style       {word   "latch style, latch or strongarm"}
        vdd         {V      "supply"}
        swing_min   {sigma  "least split as a count of offset sigmas, such as 6sigma"}
        mc          {count  "mismatch samples at each width"}
        seed        {count  "seed of the first sample, counting up"}
        split       {mV     "least bitline split at SAE"}
        guard       {mV     "taken off the offset sigma target"}
        models      {folder "model tables of mimsize model"}
        out         {file   "sizes written"}
        work        {folder "one run folder for each ngspice run"}
        jobs        {count  "ngspice runs at once, 0 for one a core"}
        corner      {corner "process corner of the samples"}
        temp        {C      "temperature of the samples"}
        kit         {kit    "process kit"}
        steps       {count  "Monte Carlo bisection steps after the hand width"}
        force       {flag   "replace the committed sizes after a partial run"}
    }
    variable coverage {corner temp mc}   ;# a run over less may not replace the committed sizes
    variable shown {style vdd swing_min mc seed}   ;# always on the sizes file's first line
    # Starting sizes. sizes/senseamp.tcl holds the last result, so the search
    # starts from these instead to give the same answer on every run.
    variable hand {
        style       latch
        pair_n_w    2.0
        pair_n_l    0.35
        pair_p_w    1.0
        pair_p_l    0.35
        isolation_w 1.0
        isolation_l 0.35
        tail_w      2.0
        tail_l      0.35
    }
    variable keys {style pair_n_w pair_n_l pair_p_w pair_p_l isolation_w isolation_l tail_w tail_l}
    variable narrowest 0.42         ;# least nfet_01v8_lvt width the kit models
    variable widest 4.0             ;# um, widest NMOS pair searched
    variable width_grid 0.01
    variable hand_steps 16          ;# enough to settle the hand bisection over the whole range
    variable bracket 0.02           ;# um either side of the hand width, first Monte Carlo bracket
    variable share_runs 3           ;# latch runs to settle the PMOS share of the hand width
    variable share_input 0.001      ;# V of BL over BLB in the share run
    # Eleven in-run steps take plus and minus VDD/2 at 1.2 V down to a 0.59 mV
    # bracket, which is enough against a 17 mV sigma.
    variable bisection_steps 11

    # Cox is 3.9 eps0 over the toxe of the kit's lvt models (4.148 nm nfet,
    # 4.23 nm pfet), which gives 8.3 and 8.2 fF/um2.
    variable cox 8.3e-15            ;# F/um2
    variable wiring 2e-15           ;# F, wiring and the output latch input

    variable cache
    variable shares
    variable runs {done 0 most 0}
}

proc mim::senseamp::fail {code message} {
    return -code error -errorcode [list MIM SENSEAMP $code] "mimsize senseamp: $message"
}

# OPTIONS
proc mim::senseamp::options {arguments} {
    variable defaults
    variable hand
    try {
        set options [mim::options::parse $defaults $arguments]
        mim::options::vdd $options
        mim::options::counts $options {seed steps jobs}
        mim::options::kit [dict get $options kit] [dict get $options corner] [dict get $options temp]
    } trap {MIM OPTION} {message details} {
        fail [lindex [dict get $details -errorcode] 2] $message
    }

    set style [dict get $options style]
    if {[catch {mim::latch::schematic senseamp [dict replace $hand style $style]} message]} {
        fail STYLE $message
    }

    set vdd [dict get $options vdd]
    dict set options sigmas [Sigmas [dict get $options swing_min]]

    set mc [dict get $options mc]
    if {![string is integer -strict $mc] || $mc < 2} {
        fail USAGE "-mc '$mc' must be a whole number of Monte Carlo runs, at least 2"
    }
    set split [dict get $options split]
    if {![string is double -strict $split] || $split <= 0 || $split >= 500.0 * $vdd} {
        fail USAGE "-split '$split' must be a number of millivolts above 0 and under VDD/2"
    }
    set guard [dict get $options guard]
    if {![string is double -strict $guard] || $guard < 0} {
        fail USAGE "-guard '$guard' must be a number of millivolts, 0 or more"
    }
    if {[target $options] <= 0} {
        fail USAGE "-guard $guard mV leaves no offset sigma under a split of $split mV at [dict get $options sigmas] sigma"
    }

    set corner [dict get $options corner]
    set temp [dict get $options temp]
    if {[llength $corner] != 1 || [llength $temp] != 1} {
        fail USAGE "-corner and -temp take one value each, got '$corner' and '$temp'"
    }
    return $options
}

proc mim::senseamp::Sigmas {swing} {
    if {[regexp {^\s*-} $swing]} {
        fail SWING "-swing_min '$swing' is negative; give the split as a count of offset sigmas, such as 6sigma"
    }
    if {![regexp {^([0-9]+(?:\.[0-9]*)?)sigma$} $swing -> count] || $count <= 0} {
        fail SWING "-swing_min '$swing' is not a count of offset sigmas, such as 6sigma"
    }
    return $count
}

# Offset sigma target in mV.
proc mim::senseamp::target {options} {
    expr {[dict get $options split] / double([dict get $options sigmas]) - [dict get $options guard]}
}

# SIZES
proc mim::senseamp::with_pair {sizes width} {
    variable narrowest
    set pmos [expr {max($narrowest, $width / 2.0)}]
    dict set sizes pair_n_w [format %.4g $width]
    dict set sizes pair_p_w [format %.4g $pmos]
    return $sizes
}

# HAND EQUATIONS
proc mim::senseamp::mismatch_constants {{path ""}} {
    try {
        return [mim::spice::mismatch_constants {nfet_01v8_lvt pfet_01v8_lvt} $path]
    } trap {MIM SPICE} {message} {
        fail KIT $message
    }
}

# Pelgrom offset sigma in mV. Each device has A_VT/sqrt(WL) and a pair has
# sqrt(2) times that. The pairs count by their shares of the decision, SHARE
# for the PMOS pair and the rest for the NMOS pair.
proc mim::senseamp::hand_sigma {sizes constants share} {
    if {![string is double -strict $share] || $share < 0 || $share > 1} {
        fail SHARE "the PMOS share '$share' must be a number from 0 to 1"
    }
    dict with sizes {}
    set nmos [expr {sqrt(2.0) * [dict get $constants nfet_01v8_lvt] / sqrt($pair_n_w * $pair_n_l)}]
    set pmos [expr {sqrt(2.0) * [dict get $constants pfet_01v8_lvt] / sqrt($pair_p_w * $pair_p_l)}]
    set total [expr {hypot((1.0 - $share) * $nmos, $share * $pmos)}]
    return [dict create nmos [expr {1000.0 * $nmos}] pmos [expr {1000.0 * $pmos}] share $share \
        total [expr {1000.0 * $total}]]
}

# Share of the PMOS pair in the decision, from rows of {time vd gm_n gm_p}.
# The input sits on the latch nodes, so the offset is the difference of the two
# inverters' switching points, and a threshold error moves a switching point by
# its device's share of gm_n + gm_p. The gm change through the regeneration, so
# each is weighted by 1/vd: mismatch current counts for more the less the
# differential has grown when it flows.
proc mim::senseamp::pmos_share {rows} {
    if {[llength $rows] < 2} {
        fail TRACE "[llength $rows] trace rows give no share"
    }
    set nmos 0.0
    set pmos 0.0
    set previous {}
    foreach row $rows {
        if {[llength $row] != 4} {
            fail TRACE "trace row '$row' is not {time vd gm_n gm_p}"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail TRACE "trace row '$row' holds '$value', not a number"
            }
        }
        lassign $row time vd gm_n gm_p
        if {$vd <= 0} {
            fail TRACE "V(SAO) - V(SAOB) is $vd V at $time s, so the latch did not follow its input"
        }
        if {$gm_n < 0 || $gm_p < 0} {
            fail TRACE "trace row '$row' has a negative gm"
        }
        if {[llength $previous]} {
            lassign $previous last_time last_vd last_n last_p
            set interval [expr {$time - $last_time}]
            if {$interval < 0} {
                fail TRACE "time runs back from $last_time to $time s"
            }
            set nmos [expr {$nmos + $interval * ($last_n / $last_vd + $gm_n / $vd) / 2.0}]
            set pmos [expr {$pmos + $interval * ($last_p / $last_vd + $gm_p / $vd) / 2.0}]
        }
        set previous $row
    }
    if {$nmos + $pmos <= 0} {
        fail TRACE "the pairs carry no gm in the trace"
    }
    return [expr {$pmos / ($nmos + $pmos)}]
}

# The kit's devices are subcircuits around one MOSFET, which holds the gm.
proc mim::senseamp::gm_vectors {} {
    set vectors {}
    foreach {instance device} {xn1 nfet_01v8_lvt xn2 nfet_01v8_lvt xp1 pfet_01v8_lvt xp2 pfet_01v8_lvt} {
        lappend vectors "@m.xsa.$instance.msky130_fd_pr__$device\[gm\]"
    }
    return $vectors
}

# wrdata puts a time column before each vector: V(SAO), V(SAOB), then the gm
# of XN1, XN2, XP1 and XP2. Each pair's gm is the mean of its two devices.
proc mim::senseamp::decision_rows {path} {
    try {
        set table [mim::spice::read_table $path 12]
    } trap {MIM SPICE} {message} {
        fail TRACE $message
    }
    lmap row $table {
        lassign $row time sao - saob - n1 - n2 - p1 - p2
        list $time [expr {$sao - $saob}] [expr {($n1 + $n2) / 2.0}] [expr {($p1 + $p2) / 2.0}]
    }
}

proc mim::senseamp::gmid_path {folder device length} {
    return [file join $folder gmid_${device}_l[format %g $length].tsv]
}

# gm per um of width at one bias, interpolated between table points.
proc mim::senseamp::gm_per_width {rows corner temp vgs vds} {
    set points {}
    foreach row $rows {
        if {[dict get $row corner] ne $corner || [dict get $row temp] != $temp} {
            continue
        }
        set gm [expr {[dict get $row gm_over_id] * [dict get $row id_per_w]}]
        dict set points [format %.4f [dict get $row vds]] [format %.4f [dict get $row vgs]] $gm
    }
    if {![dict size $points]} {
        fail MODEL "no gm/ID rows for $corner at $temp C; run mimsize model"
    }
    lassign [Bracket [dict keys $points] $vds] drain_low drain_high
    set values {}
    foreach drain [list $drain_low $drain_high] {
        set curve [dict get $points $drain]
        lassign [Bracket [dict keys $curve] $vgs] gate_low gate_high
        lappend values [Between $gate_low $gate_high $vgs [dict get $curve $gate_low] [dict get $curve $gate_high]]
    }
    return [Between $drain_low $drain_high $vds {*}$values]
}

proc mim::senseamp::Bracket {levels value} {
    set sorted [lsort -real $levels]
    if {$value < [lindex $sorted 0] - 1e-9 || $value > [lindex $sorted end] + 1e-9} {
        fail MODEL "bias $value V is outside the gm/ID table ([lindex $sorted 0] to [lindex $sorted end] V)"
    }
    set below [lindex $sorted 0]
    foreach level $sorted {
        if {$level <= $value + 1e-9} {
            set below $level
        }
    }
    set above [lindex $sorted end]
    foreach level [lreverse $sorted] {
        if {$level >= $value - 1e-9} {
            set above $level
        }
    }
    return [list $below $above]
}

proc mim::senseamp::Between {x0 x1 x y0 y1} {
    if {$x1 == $x0} {
        return $y0
    }
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Regeneration time constant at VGS = VDS = VDD/2. Each output node carries the
# gates of one NMOS and one PMOS of the other inverter, whose gm add.
proc mim::senseamp::regeneration {sizes options} {
    variable cox
    variable wiring
    dict with sizes {}
    set vdd [dict get $options vdd]
    set corner [dict get $options corner]
    set temp [dict get $options temp]
    set folder [dict get $options models]
    set half [expr {$vdd / 2.0}]

    set nmos [mim::model::load_gmid [gmid_path $folder nfet_01v8_lvt $pair_n_l]]
    set pmos [mim::model::load_gmid [gmid_path $folder pfet_01v8_lvt $pair_p_l]]
    set gm [expr {[gm_per_width $nmos $corner $temp $half $half] * $pair_n_w
        + [gm_per_width $pmos $corner $temp $half $half] * $pair_p_w}]
    set capacitance [expr {$cox * ($pair_n_w * $pair_n_l + $pair_p_w * $pair_p_l) + $wiring}]
    set tau [expr {$capacitance / $gm}]
    set split [expr {[dict get $options split] / 1000.0}]
    return [dict create gm $gm capacitance $capacitance tau_ps [expr {1e12 * $tau}] \
        regeneration_ps [expr {1e12 * $tau * log($half / $split)}]]
}

# DECKS
# The bitlines sit at VDD and VDD - |d|, ISO and SAE are low for 1 ns so the
# latch nodes follow the bitlines, then both rise in 50 ps.
proc mim::senseamp::stimulus {} {
    return [join {
        "* .csparam hands vdd to the control block, which cannot read {vdd}"
        ".csparam supply={vdd}"
        "VDD vpwr 0 {vdd}"
        "VBL bl 0 {vdd}"
        "VBLB blb 0 {vdd}"
        "VISO iso 0 pwl(0 0 1n 0 1.05n {vdd})"
        "VSAE sae 0 pwl(0 0 1n 0 1.05n {vdd})"
    } \n]
}

# In-run bisection of d = V(BL) - V(BLB). The decision is V(SAO) - V(SAOB) 2 ns
# after SAE rises. The two ends are run first, and when they agree no offset is
# printed, which voids the sample.
proc mim::senseamp::control {} {
    variable bisection_steps
    return [string map [list @STEPS@ $bisection_steps] [string trim {
* BISECTION OF V(BL) - V(BLB)
* A run in which the decision does not flip prints no offset_mv, which voids
* the sample.
.control
set num_threads=1
save v(sao) v(saob)
let span = supply / 2
let low = -span
let high = span
let point = 0
let low_decision = 0
let high_decision = 0
let flips = 1
let step = 0
while step lt @STEPS@ + 2
  if step eq 0
    let point = low
  end
  if step eq 1
    let point = high
  end
  if step gt 1
    let point = (low + high) / 2
  end
  alter vbl dc = supply - (abs(point) - point) / 2
  alter vblb dc = supply - (abs(point) + point) / 2
  tran 5p 3.05n
  let last = length(time) - 1
  let decision = v(sao)[last] - v(saob)[last]
  if step eq 0
    let low_decision = decision
  end
  if step eq 1
    let high_decision = decision
    if low_decision * high_decision ge 0
      let flips = 0
      break
    end
  end
  if step gt 1
    if decision * low_decision gt 0
      let low = point
    else
      let high = point
    end
  end
  let step = step + 1
end
if flips eq 1
  let offset_mv = 1000 * (low + high) / 2
  echo offset_mv = $&offset_mv
else
  echo the decision does not flip between -$&span V and $&span V
end
.endc
}]]
}

proc mim::senseamp::bench {} {
    set ties [lrepeat 16 0]
    return [join [list \
        "* sense amplifier offset of colslice, one mismatch sample" \
        "" \
        "* SUPPLIES AND BITLINES" \
        [stimulus] \
        "" \
        "* WORD LINES LOW, PRECHARGE AND WRITE DRIVER OFF" \
        "XC bl blb [join $ties] q0 qb0 vpwr 0 0 0 0 iso sae sao saob out vpwr 0 colslice" \
        "" \
        [control] \
        "" \
        ".end"] \n]\n
}

proc mim::senseamp::write_bench {{path ""}} {
    if {$path eq ""} {
        set path [file join $mim::root bench saoffset.sp]
    }
    set channel [open $path w]
    puts -nonewline $channel [bench]
    close $channel
    return $path
}

proc mim::senseamp::deck {sizes options seed {circuit ""}} {
    if {$circuit eq ""} {
        set circuit [mim::latch::schematic senseamp $sizes]
    }
    set corner [dict get $options corner]
    set temp [dict get $options temp]
    return [join [list \
        "* sense amplifier offset, sample $seed at $corner, $temp C" \
        [mim::spice::header $corner $temp 1 $seed] \
        ".param vdd=[dict get $options vdd]" \
        "" \
        $circuit \
        "" \
        [stimulus] \
        "XSA bl blb iso sae sao saob vpwr 0 senseamp" \
        "" \
        [control] \
        ".end"] \n]
}

# One run without mismatch, BL a little above BLB, that writes V(SAO), V(SAOB)
# and the gm of both pairs through the regeneration.
proc mim::senseamp::share_deck {sizes options} {
    variable share_input
    set corner [dict get $options corner]
    set temp [dict get $options temp]
    set vectors [join [concat v(sao) v(saob) [gm_vectors]]]
    return [join [list \
        "* sense amplifier decision without mismatch at $corner, $temp C" \
        [mim::spice::header $corner $temp] \
        ".param vdd=[dict get $options vdd]" \
        "" \
        [mim::latch::schematic senseamp $sizes] \
        "" \
        [stimulus] \
        "XSA bl blb iso sae sao saob vpwr 0 senseamp" \
        "" \
        ".control" \
        "set num_threads=1" \
        "alter vblb dc = supply - $share_input" \
        "save $vectors" \
        "tran 5p 3.05n" \
        "wrdata decision.txt $vectors" \
        ".endc" \
        ".end"] \n]
}

# PMOS share of the latch at SIZES, one run for each pair of widths.
proc mim::senseamp::share {options sizes} {
    variable shares
    set key [format %.4g_%.4g [dict get $sizes pair_n_w] [dict get $sizes pair_p_w]]
    if {![info exists shares($key)]} {
        set folder [file join [dict get $options work] share_$key]
        set job [dict create name share_$key folder $folder outputs decision.txt \
            deck [share_deck $sizes $options]]
        try {
            mim::spice::run_all [list $job] 1
        } trap {MIM SPICE} {message} {
            fail RUN $message
        }
        ran 1
        set shares($key) [pmos_share [decision_rows [file join $folder decision.txt]]]
        progress_line share [dict get $sizes pair_n_w] "PMOS share [format %.3f $shares($key)]"
    }
    return $shares($key)
}

# MONTE CARLO
# Offsets in mV of -mc samples, seeds counting up from -seed. A run that prints
# no offset found no flip, and fails instead of passing as a sample.
proc mim::senseamp::offsets {sizes options tag {circuit ""}} {
    set first [dict get $options seed]
    set jobs {}
    for {set index 0} {$index < [dict get $options mc]} {incr index} {
        set seed [expr {$first + $index}]
        lappend jobs [dict create name seed_$seed \
            folder [file join [dict get $options work] $tag seed_$seed] \
            deck [deck $sizes $options $seed $circuit]]
    }
    try {
        set results [mim::spice::run_all $jobs [dict get $options jobs]]
    } trap {MIM SPICE} {message} {
        fail RUN $message
    }
    set offsets {}
    foreach job $jobs {
        set result [dict get $results [dict get $job name]]
        set values [dict get $result values]
        if {![dict exists $values offset_mv]} {
            fail VOID "run [dict get $job name] in [dict get $result folder] printed no offset_mv:\
                no flip between -VDD/2 and +VDD/2, so the sample is void"
        }
        lappend offsets [dict get $values offset_mv]
    }
    return $offsets
}

proc mim::senseamp::statistics {values} {
    try {
        return [mim::spice::statistics $values "offsets"]
    } trap {MIM SPICE} {message} {
        fail STATISTICS $message
    }
}

# Monte Carlo of one pair width, run once for each width in a sizing.
proc mim::senseamp::sample {options sizes width} {
    variable cache
    set key [format %.4g $width]
    if {![info exists cache($key)]} {
        set sized [with_pair $sizes $width]
        set cache($key) [statistics [offsets $sized $options pair_$key]]
        ran [dict get $options mc]
    }
    return $cache($key)
}

# PROGRESS
proc mim::senseamp::ran {count} {
    variable runs
    dict incr runs done $count
}

proc mim::senseamp::progress_line {stage width text} {
    variable runs
    mim::progress [format "%-5s %5.2f um  %-20s  runs %d of at most %d" $stage $width $text \
        [dict get $runs done] [dict get $runs most]]
}

proc mim::senseamp::step_line {stage width figure pass} {
    progress_line $stage $width [format "sigma %6s mV  %s" $figure [expr {$pass ? "pass" : "fail"}]]
}

# SEARCH
# Least NMOS pair width whose hand sigma meets the target, with the PMOS share
# held. Without ngspice every step is cheap, so the bisection always settles.
proc mim::senseamp::hand_width {sizes constants share target} {
    variable narrowest
    variable widest
    variable width_grid
    variable hand_steps
    set evaluate [list apply {{sizes constants share target width} {
        set sigma [dict get [mim::senseamp::hand_sigma [mim::senseamp::with_pair $sizes $width] $constants $share] total]
        set figure [format %.2f $sigma]
        set pass [expr {$sigma <= $target}]
        mim::senseamp::step_line hand $width $figure $pass
        list $figure $pass
    }} $sizes $constants $share $target]
    try {
        set found [mim::search::least_passing $evaluate $narrowest $widest $width_grid $hand_steps]
    } trap {MIM SEARCH UNREACHABLE} {} {
        return [dict create width [format %.4g $widest] reached 0]
    }
    return [dict create width [dict get $found value] reached 1]
}

# Least width on the grid that passes EVALUATE, which takes a width and returns
# {sigma pass}, searched near START because each evaluation is a Monte Carlo.
proc mim::senseamp::search {evaluate start target steps} {
    variable narrowest
    variable widest
    variable width_grid
    variable bracket
    set counted [list apply {{evaluate width} {
        lassign [{*}$evaluate $width] figure pass
        mim::senseamp::step_line mc $width $figure $pass
        list $figure $pass
    }} $evaluate]
    try {
        return [mim::search::least_passing_near $counted $start $narrowest $widest $width_grid $bracket $steps \
            "NMOS pair width (um)"]
    } trap {MIM SEARCH UNREACHABLE} {message} {
        fail UNREACHABLE [format "offset sigma target %.2f mV: %s mV" $target $message]
    } trap {MIM SEARCH UNSETTLED} {message} {
        fail UNSETTLED [format "offset sigma target %.2f mV: %s mV, and the search stopped after %d steps" \
            $target $message $steps]
    }
}

# REPORT
proc mim::senseamp::row {label sizes hand statistics timing} {
    format "%-6s %7s %7s  %10.2f %9.2f %8.2f  %7.1f %7.1f" $label \
        [dict get $sizes pair_n_w] [dict get $sizes pair_p_w] \
        [dict get $hand total] [dict get $statistics sigma] [dict get $statistics mean] \
        [dict get $timing tau_ps] [dict get $timing regeneration_ps]
}

proc mim::senseamp::table {rows} {
    set layout "%-6s %7s %7s  %10s %9s %8s  %7s %7s"
    set lines [list [format $layout sizes "n pair" "p pair" "hand sigma" "mc sigma" "mc mean" tau regen] \
        [format $layout "" um um mV mV mV ps ps]]
    lappend lines {*}$rows
    return [join $lines \n]
}

proc mim::senseamp::command_line {options arguments} {
    variable defaults
    variable shown
    return [mim::options::command_line "mimsize senseamp" $defaults $options $shown $arguments]
}

proc mim::senseamp::write_sizes {path sizes command} {
    variable keys
    mim::leaf::write_sizes $path $keys $sizes $command
}

# SIZING
proc mim::senseamp::size {args} {
    variable hand
    variable cache
    variable shares
    variable runs
    variable share_runs
    variable bracket
    set options [options $args]
    mim::options::refuse_partial [namespace current] $options $args [dict get $options out]
    array unset cache
    array unset shares
    set target [target $options]
    set sizes [dict replace $hand style [dict get $options style]]
    set mc [dict get $options mc]
    set steps [dict get $options steps]
    # The report may need the share of two more widths.
    set runs [dict create done 0 most [expr {$share_runs + 2 + $mc * ($steps + 1)}]]

    # Hand width, with the PMOS share taken from the latch at the width found
    set constants [mismatch_constants]
    set share_sizes $sizes
    for {set run 0} {$run < $share_runs} {incr run} {
        set share [share $options $share_sizes]
        set hand_found [hand_width $sizes $constants $share $target]
        set hand_width [dict get $hand_found width]
        if {$hand_width == [dict get $share_sizes pair_n_w]} {
            break
        }
        set share_sizes [with_pair $sizes $hand_width]
    }
    set hand_sizes [with_pair $sizes $hand_width]
    set hand_share_settled [expr {$hand_width == [dict get $share_sizes pair_n_w]}]

    # Monte Carlo near the hand width
    set evaluate [list apply {{options sizes target width} {
        set sigma [dict get [mim::senseamp::sample $options $sizes $width] sigma]
        list [format %.2f $sigma] [expr {$sigma <= $target}]
    }} $options $sizes $target]
    set found [search $evaluate $hand_width $target $steps]
    set sized [with_pair $sizes [dict get $found value]]

    # Report and sizes
    set lines {}
    set notes {}
    foreach {label at} [list hand $hand_sizes sized $sized] {
        set width [dict get $at pair_n_w]
        set hand_sigma [hand_sigma $at $constants [share $options $at]]
        lappend lines [row $label $at $hand_sigma [sample $options $sizes $width] [regeneration $at $options]]
        lappend notes [format "hand sigma at %s um: %.2f mV NMOS pair, %.2f mV PMOS pair,\
            PMOS share %.3f, %.2f mV together" $width [dict get $hand_sigma nmos] \
            [dict get $hand_sigma pmos] [dict get $hand_sigma share] [dict get $hand_sigma total]]
    }
    set text [table $lines]
    lappend notes [format "target %.2f mV offset sigma (%s mV split over %s sigma, less %s mV guard)" \
        $target [dict get $options split] [dict get $options sigmas] [dict get $options guard]]
    if {![dict get $hand_found reached]} {
        lappend notes "the hand sigma misses the target even at [dict get $hand_found width] um"
    }
    if {!$hand_share_settled} {
        lappend notes "the hand width still moved after $share_runs share runs"
    }
    lappend notes "Monte Carlo at [dict get $found evaluations] widths, [dict get $runs done] ngspice runs in all"
    if {[dict get $found widened]} {
        lappend notes "the samples put the least width beyond [format %g $bracket] um of the hand width, so the bracket was widened"
    }
    if {![dict get $found settled] && [dict get $found failing] eq ""} {
        lappend notes "the search stopped after $steps Monte Carlo steps at [dict get $found value] um,\
            so a narrower pair may also pass"
    } elseif {![dict get $found settled]} {
        lappend notes "the search stopped after $steps Monte Carlo steps between [dict get $found failing]\
            and [dict get $found value] um, so a narrower pair may also pass"
    }
    set note [join $notes \n]
    set changes [write_sizes [dict get $options out] $sized [command_line $options $args]]
    return "$text\n$note\nsizes: [dict get $sized pair_n_w] um NMOS pair, [dict get $sized pair_p_w] um PMOS pair\n$changes"
}
