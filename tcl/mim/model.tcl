package require Tcl 8.6

namespace eval mim::model {
    namespace export run load_fits fit current fit_alpha load_gmid

    # device and drawn length (um), every one at W = 1 um
    variable devices {
        {nfet_01v8 0.15}
        {pfet_01v8 0.15}
        {pfet_01v8 0.3}
        {nfet_01v8_lvt 0.35}
        {nfet_01v8_lvt 0.5}
        {pfet_01v8_lvt 0.35}
        {pfet_01v8_lvt 0.5}
    }
    variable vdd 1.2

    # Sweep in 5 mV, not 10 mV, so the 25 mV table points fall on the grid.
    variable gate_step 0.005        ;# V
    variable table_step 0.025       ;# V, gm/ID table step
    variable drain_levels {0.1 0.6 1.2}
    variable window 0.1             ;# fraction of the current at VGS = VDD
    variable scan_span 1.0          ;# V below the window
    variable scan_steps {5e-3 1e-4 5e-6}

    variable fit_columns {device l corner temp vth alpha drive vdsat_factor dibl swing}
    variable gmid_columns {corner temp vds vgs id_per_w gm_over_id gds_per_w}

    variable defaults {
        corners {tt ss ff sf fs} temp {0 27 85} out tests/cases/models jobs 0 kit sky130
        work build/mimsize/model force 0
    }
    variable help {
        corners     {corners "process corners swept"}
        temp        {C      "temperatures swept at every corner"}
        out         {folder "where the tables are written"}
        jobs        {count  "ngspice runs at once, 0 for one a core"}
        kit         {kit    "process kit"}
        work        {folder "one run folder for each ngspice run"}
        force       {flag   "replace the committed tables after a partial run"}
    }
    variable coverage {corners temp}    ;# a run over less may not replace the committed tables
}

# SWEEP

proc mim::model::run {args} {
    variable devices
    variable fit_columns
    variable gmid_columns
    variable defaults

    try {
        set options [mim::options::parse $defaults $args]
    } trap {MIM OPTION} {message} {
        throw {MIM MODEL USAGE} "mimsize model: $message"
    }
    set corners [dict get $options corners]
    set temps [dict get $options temp]
    set jobs [dict get $options jobs]

    mim::spice::check_kit [dict get $options kit]
    mim::spice::check_corners $corners
    mim::spice::check_temps $temps
    if {![string is integer -strict $jobs] || $jobs < 0} {
        throw {MIM MODEL USAGE} "mimsize model: -jobs '$jobs' is not a count of parallel runs (0 uses every core)"
    }
    set work [dict get $options work]
    set out [dict get $options out]
    mim::options::refuse_partial [namespace current] $options $args [file join $out alpha.tsv]
    set title "# written by mimsize model -corners {[join $corners]} -temp {[join $temps]}"

    set job_list {}
    foreach corner $corners {
        foreach temp $temps {
            lappend job_list [dict create name [Run_name $corner $temp] \
                folder [file join $work [Run_name $corner $temp]] \
                deck [Deck $corner $temp] outputs {sweep.txt}]
        }
    }
    set results [mim::spice::run_all $job_list $jobs]

    # COLLECT
    set gmid {}
    set fits {}
    foreach corner $corners {
        foreach temp $temps {
            set folder [dict get $results [Run_name $corner $temp] folder]
            set sweep [Read_sweep [file join $folder sweep.txt]]
            foreach device $devices {
                set curves [dict get $sweep $device]
                dict lappend gmid $device {*}[Gmid_rows $corner $temp $curves]
                lappend fits [list {*}$device $corner $temp [Fit_curves $curves]]
            }
        }
    }

    # WRITE
    file mkdir $out
    set written {}
    foreach device $devices {
        lassign $device name length
        set file gmid_${name}_l$length.tsv
        Write [file join $out $file] $title $gmid_columns [dict get $gmid $device]
        lappend written $file
    }
    set rows {}
    foreach row $fits {
        lassign $row name length corner temp values
        lappend rows [list $name $length $corner $temp {*}[lmap key {vth alpha drive vdsat_factor dibl swing} {
            format %.6g [dict get $values $key]
        }]]
    }
    Write [file join $out alpha.tsv] $title $fit_columns $rows
    lappend written alpha.tsv

    return [Summary $fits $corners $temps [llength $job_list] $out $written]
}

# A line for each device at the first corner and temperature.
proc mim::model::Summary {fits corners temps runs out written} {
    set corner [lindex $corners 0]
    set temp [lindex $temps 0]
    set lines [list "$runs ngspice runs, [llength $written] tables written to $out" \
        "fits at $corner, $temp C:" \
        [format "  %-14s %5s  %7s  %5s  %9s" device "L um" "VTH V" alpha "drive A"]]
    foreach row $fits {
        lassign $row name length row_corner row_temp values
        if {$row_corner eq $corner && $row_temp eq $temp} {
            lappend lines [format "  %-14s %5s  %7.3f  %5.2f  %9.3g" $name $length \
                [dict get $values vth] [dict get $values alpha] [dict get $values drive]]
        }
    }
    return [join $lines \n]
}

proc mim::model::Run_name {corner temp} {
    return ${corner}_$temp
}

proc mim::model::Vector {index device quantity} {
    return "@m.xm$index.msky130_fd_pr__$device\[$quantity\]"
}

proc mim::model::Deck {corner temp} {
    variable devices
    variable vdd
    variable gate_step
    variable drain_levels

    # A DC sweep only takes even steps, so the outer sweep steps an index
    # source over 0, 1, 2 and a quadratic poly source maps it to the levels.
    lassign $drain_levels first middle last
    set bend [expr {($last - 2.0 * $middle + $first) / 2.0}]
    set slope [expr {$middle - $first - $bend}]

    set lines [list "* device sweep at $corner and $temp C" [mim::spice::header $corner $temp] ""]
    lappend lines "* SHARED DRIVE" \
        "vgate g 0 0" \
        "vstep step 0 0" \
        "edrain d 0 poly(1) step 0 $first $slope $bend" \
        "* pmos source and body sit at 0 V, gate and drain are driven negative" \
        ""

    lappend lines "* DEVICES"
    set saves [list v(g) v(d)]
    set index 0
    foreach device $devices {
        incr index
        lassign $device name length
        set sign [expr {[string match pfet* $name] ? -1 : 1}]
        lappend lines "eg$index g$index 0 g 0 $sign" \
            "ed$index d$index 0 d 0 $sign" \
            "xm$index d$index g$index 0 0 sky130_fd_pr__$name w=1 l=$length"
        foreach quantity {id gm gds} {
            lappend saves [Vector $index $name $quantity]
        }
    }

    lappend lines "" ".save [join $saves]" "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vgate 0 $vdd $gate_step vstep 0 [expr {[llength $drain_levels] - 1}] 1" \
        "wrdata sweep.txt [join $saves]" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# The sweep table as a dict from {device length} to rows of
# {vds_mv vgs_mv id gm gds}, with voltages in whole millivolts and every value
# a magnitude.
proc mim::model::Read_sweep {path} {
    variable devices

    set rows [mim::spice::read_table $path]
    set width [expr {3 + 3 * [llength $devices]}]
    set sweep {}
    foreach row $rows {
        if {[llength $row] != $width} {
            throw {MIM MODEL SWEEP} "$path: [llength $row] columns where $width are expected"
        }
        set gate [expr {round(1000.0 * [lindex $row 1])}]
        set drain [expr {round(1000.0 * [lindex $row 2])}]
        set column 3
        foreach device $devices {
            lassign [lrange $row $column [expr {$column + 2}]] current gm gds
            dict lappend sweep $device \
                [list $drain $gate [expr {abs($current)}] [expr {abs($gm)}] [expr {abs($gds)}]]
            incr column 3
        }
    }
    return $sweep
}

# GM/ID TABLES

proc mim::model::Gmid_rows {corner temp curves} {
    variable table_step

    set keep [expr {round(1000.0 * $table_step)}]
    set rows {}
    foreach point [lsort -integer -index 0 [lsort -integer -index 1 $curves]] {
        lassign $point drain gate current gm gds
        if {$gate % $keep} {
            continue
        }
        if {$current <= 0.0} {
            throw {MIM MODEL SWEEP} \
                "zero drain current at VGS = $gate mV, VDS = $drain mV ($corner, $temp C)"
        }
        lappend rows [list $corner $temp \
            [format %.6g [expr {$drain / 1000.0}]] \
            [format %.6g [expr {$gate / 1000.0}]] \
            [format %.6g $current] \
            [format %.6g [expr {$gm / $current}]] \
            [format %.6g $gds]]
    }
    return $rows
}

# ALPHA-POWER FIT

proc mim::model::Fit_curves {curves} {
    variable drain_levels

    set low [expr {round(1000.0 * [lindex $drain_levels 0])}]
    set high [expr {round(1000.0 * [lindex $drain_levels end])}]
    set linear {}
    set saturated {}
    set output {}
    foreach point $curves {
        lassign $point drain gate current gm gds
        if {$drain == $low} {
            dict set linear $gate $current
        } elseif {$drain == $high} {
            dict set saturated $gate $current
            dict set output $gate $gds
        }
    }
    set gates {}
    set sat_list {}
    set lin_list {}
    set gds_list {}
    foreach gate [lsort -integer [dict keys $saturated]] {
        if {[dict exists $linear $gate]} {
            lappend gates [expr {$gate / 1000.0}]
            lappend sat_list [dict get $saturated $gate]
            lappend lin_list [dict get $linear $gate]
            lappend gds_list [dict get $output $gate]
        }
    }
    return [fit_alpha $gates $sat_list $lin_list [lindex $drain_levels 0] $gds_list]
}

# The threshold is fitted at VDS = VDD. With GDS_LIST given, the drain-induced
# lowering of the threshold (dibl, V/V) comes from gds/ID in the fit window, so
# that the threshold rises by dibl * (VDD - VDS) at lower drain voltages.
proc mim::model::fit_alpha {vgs_list id_sat_list id_lin_list vds_lin {gds_list {}}} {
    variable vdd
    variable window
    variable scan_span
    variable scan_steps

    if {[llength $vgs_list] != [llength $id_sat_list] || [llength $vgs_list] != [llength $id_lin_list]} {
        throw {MIM MODEL FIT} "fit_alpha needs one saturation and one linear current for each VGS"
    }
    if {[llength $gds_list] && [llength $gds_list] != [llength $vgs_list]} {
        throw {MIM MODEL FIT} "fit_alpha needs one gds for each VGS"
    }
    if {![llength $gds_list]} {
        set gds_list [lmap gate $vgs_list {expr {0.0}}]
    }
    set points [lsort -real -index 0 [lmap gate $vgs_list sat $id_sat_list lin $id_lin_list gds $gds_list {
        list $gate $sat $lin $gds
    }]]
    set top [lindex $points end 1]
    if {!($top > 0.0)} {
        throw {MIM MODEL FIT} "no saturation current at the highest VGS"
    }

    # fit window
    set inside {}
    foreach point $points {
        if {[lindex $point 1] >= $window * $top} {
            lappend inside $point
        }
    }
    if {[llength $inside] < 3} {
        throw {MIM MODEL FIT} "[llength $inside] points in the fit window, at least 3 are needed"
    }
    set gates [lmap point $inside {lindex $point 0}]
    set logs [lmap point $inside {expr {log([lindex $point 1])}}]
    set edge [lindex $gates 0]

    # VTH scan, coarse to fine
    set from [expr {$edge - $scan_span}]
    set to [expr {$edge - [lindex $scan_steps end]}]
    set best {}
    foreach step $scan_steps {
        set count [expr {int(floor(($to - $from) / $step + 1e-9))}]
        for {set index 0} {$index <= $count} {incr index} {
            set vth [expr {$from + $index * $step}]
            if {$vth >= $edge} {
                break
            }
            set line [Line [lmap gate $gates {expr {log($gate - $vth)}}] $logs]
            if {![llength $best] || [lindex $line 2] < [lindex $best 3]} {
                set best [list $vth {*}$line]
            }
        }
        set from [expr {[lindex $best 0] - $step}]
        set to [expr {min([lindex $best 0] + $step, $edge - [lindex $scan_steps end])}]
    }
    lassign $best vth alpha intercept
    set drive [expr {exp($intercept)}]

    # threshold lowering by the drain
    set lowering [Median [lmap point $inside {
        lassign $point gate sat lin gds
        expr {$gds / $sat * ($gate - $vth) / $alpha}
    }]]

    # saturation voltage from the linear curve
    set factors {}
    set shifted [expr {$vth + $lowering * ($vdd - $vds_lin)}]
    foreach point $inside {
        lassign $point gate sat lin
        set overdrive [expr {$gate - $shifted}]
        if {$overdrive <= 0.0} {
            continue
        }
        set ratio [expr {$lin / ($drive * pow($overdrive, $alpha))}]
        if {$ratio <= 0.0 || $ratio >= 1.0} {
            continue
        }
        set vd0 [expr {$vds_lin / (1.0 - sqrt(1.0 - $ratio))}]
        lappend factors [expr {$vd0 / pow($overdrive, $alpha / 2.0)}]
    }
    if {![llength $factors]} {
        throw {MIM MODEL FIT} "the linear curve at VDS = $vds_lin V is saturated across the fit window"
    }

    return [dict create vth $vth alpha $alpha drive $drive vdsat_factor [Median $factors] \
        dibl $lowering swing [Swing $points [expr {$window * $top}]]]
}

# Subthreshold swing voltage (n kT/q) at the steepest part of the saturation
# curve below the fit window, over 25 mV spans. 0 when the curve has no such
# part, which leaves the model with a hard threshold.
proc mim::model::Swing {points ceiling} {
    set below {}
    foreach point $points {
        lassign $point gate sat
        if {$sat > 1e-12 && $sat < $ceiling} {
            lappend below [list $gate $sat]
        }
    }
    set steepest 0.0
    foreach first $below {
        foreach second $below {
            set span [expr {[lindex $second 0] - [lindex $first 0]}]
            if {abs($span - 0.025) < 1e-6} {
                set slope [expr {log([lindex $second 1] / [lindex $first 1]) / $span}]
                set steepest [expr {max($steepest, $slope)}]
            }
        }
    }
    if {$steepest <= 0.0} {
        return 0.0
    }
    return [expr {1.0 / $steepest}]
}

# Least-squares line through the points. Returns {slope intercept residual}.
proc mim::model::Line {xs ys} {
    set count [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mean_x}]
        set dy [expr {$y - $mean_y}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * $dy}]
        set syy [expr {$syy + $dy * $dy}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}] [expr {max($syy - $slope * $sxy, 0.0)}]]
}

proc mim::model::Median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# MODEL

proc mim::model::current {fit width vgs vds} {
    variable vdd
    set vth [dict get $fit vth]
    if {[dict exists $fit dibl]} {
        set vth [expr {$vth + [dict get $fit dibl] * ($vdd - $vds)}]
    }
    set alpha [dict get $fit alpha]
    set overdrive [expr {$vgs - $vth}]
    if {$vds <= 0.0} {
        return 0.0
    }

    # A soft threshold joins the subthreshold slope to the alpha-power law.
    set swing [expr {[dict exists $fit swing] ? [dict get $fit swing] : 0.0}]
    if {$swing > 0.0} {
        set knee [expr {$alpha * $swing}]
        set ratio [expr {$overdrive / $knee}]
        set overdrive [expr {$ratio > 40.0 ? $overdrive : $knee * log(1.0 + exp($ratio))}]
    }
    if {$overdrive <= 0.0} {
        return 0.0
    }
    set sat [expr {$width * [dict get $fit drive] * pow($overdrive, $alpha)}]
    set vd0 [expr {[dict get $fit vdsat_factor] * pow($overdrive, $alpha / 2.0)}]
    if {$vds >= $vd0} {
        return $sat
    }
    set ratio [expr {$vds / $vd0}]
    expr {$sat * (2.0 - $ratio) * $ratio}
}

proc mim::model::fit {device length corner temp fits} {
    set key [list $device $length $corner $temp]
    if {[dict exists $fits $key]} {
        return [dict get $fits $key]
    }

    # same numbers written differently (0.30 and 0.3)
    if {[string is double -strict $length] && [string is double -strict $temp]} {
        dict for {candidate values} $fits {
            lassign $candidate other_device other_length other_corner other_temp
            if {$other_device eq $device && $other_corner eq $corner
                    && $other_length == $length && $other_temp == $temp} {
                return $values
            }
        }
    }
    throw {MIM MODEL NOFIT} "no fit for $device L=$length at $corner $temp C; run mimsize model"
}

# TABLE FILES

proc mim::model::load_fits {folder} {
    variable fit_columns

    if {![file isdirectory $folder]} {
        throw {MIM MODEL FOLDER} "no fit folder $folder; run mimsize model"
    }
    set path [file join $folder alpha.tsv]
    set fits {}
    foreach {number fields} [Read $path $fit_columns {device corner}] {
        set key [lrange $fields 0 3]
        if {[dict exists $fits $key]} {
            throw {MIM MODEL FORMAT} "$path line $number: a second fit for [join $key]"
        }
        set values {}
        foreach name [lrange $fit_columns 4 end] field [lrange $fields 4 end] {
            dict set values $name [expr {double($field)}]
        }
        dict set fits $key $values
    }
    return $fits
}

proc mim::model::load_gmid {path} {
    variable gmid_columns

    set rows {}
    foreach {number fields} [Read $path $gmid_columns {corner}] {
        set row {}
        foreach name $gmid_columns field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# Rows of a table file as a flat list of line number and fields. Lines starting
# with # are skipped, the first other line must hold the column names, and
# every column not named in WORDS must hold a finite number.
proc mim::model::Read {path columns words} {
    if {![file isfile $path]} {
        throw {MIM MODEL FILE} "no table $path; run mimsize model"
    }
    if {[catch {open $path r} channel]} {
        throw {MIM MODEL FILE} "cannot read $path: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set rows {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$fields ne $columns} {
                throw {MIM MODEL HEADER} \
                    "$path line $number: expected the column names \"[join $columns]\""
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            throw {MIM MODEL COLUMNS} \
                "$path line $number: [llength $fields] columns where [llength $columns] are expected"
        }
        foreach name $columns field $fields {
            if {$name ni $words && ![Finite $field]} {
                throw {MIM MODEL FORMAT} "$path line $number: $name \"$field\" is not a number"
            }
        }
        lappend rows $number $fields
    }
    if {!$header} {
        throw {MIM MODEL HEADER} "$path has no column names (\"[join $columns]\")"
    }
    if {![llength $rows]} {
        throw {MIM MODEL EMPTY} "$path holds no rows"
    }
    return $rows
}

proc mim::model::Finite {field} {
    if {![string is double -strict $field] || [catch {expr {double($field)}} value]} {
        return 0
    }
    expr {abs($value) <= 1.7976931348623157e308}
}

proc mim::model::Write {path title columns rows} {
    set channel [open $path w]
    try {
        puts $channel $title
        puts $channel [join $columns \t]
        foreach row $rows {
            puts $channel [join $row \t]
        }
    } finally {
        close $channel
    }
}
