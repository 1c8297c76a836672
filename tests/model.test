package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join $here .. tcl]]
package require mim

set models [file join $here cases models]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file delete -force $scratch
file mkdir $scratch

testConstraint spice [expr {[auto_execok ngspice] ne ""
    && [info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""}]

set known {vth 0.45 alpha 1.3 drive 2e-4 vdsat_factor 0.8}

# COMMON PROCEDURES

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc fault {script pattern} {
    set code [catch {uplevel 1 $script} message options]
    set errorcode [expr {$code ? [dict get $options -errorcode] : {}}]
    list $code [lrange $errorcode 0 2] [string match $pattern $message]
}

# Lines of tab-separated fields, each line given as a list.
proc tsv {args} {
    set text ""
    foreach fields $args {
        append text [join $fields \t] \n
    }
    return $text
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Sakurai-Newton current per um, written out here apart from mim::model::current.
proc alpha_power {parameters vgs vds} {
    dict with parameters {}
    if {$vgs <= $vth} {
        return 0.0
    }
    set sat [expr {$drive * ($vgs - $vth) ** $alpha}]
    set vd0 [expr {$vdsat_factor * ($vgs - $vth) ** ($alpha / 2.0)}]
    if {$vds >= $vd0} {
        return $sat
    }
    expr {$sat * (2.0 - $vds / $vd0) * $vds / $vd0}
}

# Drain current of one device at one bias from its own ngspice operating point.
proc spice_current {device length corner temp vgs vds} {
    global scratch
    set sign [expr {[string match pfet* $device] ? -1 : 1}]
    set deck [join [list \
        "* operating point of $device" \
        [mim::spice::header $corner $temp] \
        "vgate g 0 [expr {$sign * $vgs}]" \
        "vdrain d 0 [expr {$sign * $vds}]" \
        "xm1 d g 0 0 sky130_fd_pr__$device w=1 l=$length" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let drain_current = abs(i(vdrain))" \
        "print drain_current" \
        ".endc" \
        ".end"] \n]
    set name op_${device}_$corner
    set job [dict create name $name folder [file join $scratch $name] deck $deck]
    set result [mim::spice::run_all [list $job] 1]
    dict get $result $name values drain_current
}

set committed_fits {}
proc committed_fits {} {
    global committed_fits models
    if {![llength $committed_fits]} {
        set committed_fits [mim::model::load_fits $models]
    }
    return $committed_fits
}

# ALPHA-POWER FIT

proc synthetic_fit {step} {
    global known
    set gates {}
    set saturated {}
    set linear {}
    for {set index 0} {$index * $step <= 1.2 + 1e-9} {incr index} {
        set gate [expr {$index * $step}]
        lappend gates $gate
        lappend saturated [alpha_power $known $gate 1.2]
        lappend linear [alpha_power $known $gate 0.1]
    }
    mim::model::fit_alpha $gates $saturated $linear 0.1
}

foreach {number key} {1 vth 2 alpha 3 drive 4 vdsat_factor} {
    test model-1.$number "fit_alpha recovers $key from alpha-power data within 1%" -body {
        within [dict get [synthetic_fit 0.005] $key] [dict get $known $key] 0.01
    } -result 1
}

test model-1.5 {a 10 mV sweep gives the same parameters} -body {
    set fitted [synthetic_fit 0.01]
    lmap key {vth alpha drive vdsat_factor} {
        within [dict get $fitted $key] [dict get $known $key] 0.01
    }
} -result {1 1 1 1}

test model-1.6 {lists of unequal length are refused} -body {
    fault {mim::model::fit_alpha {0.5 0.6 0.7} {1e-6 2e-6} {1e-7 2e-7 3e-7} 0.1} "*one saturation*"
} -result {1 {MIM MODEL FIT} 1}

# SUBTHRESHOLD AND DRAIN TERMS
proc soft_power {parameters vgs} {
    dict with parameters {}
    set knee [expr {$alpha * $swing}]
    expr {$drive * ($knee * log(1.0 + exp(($vgs - $vth) / $knee))) ** $alpha}
}

test model-1.7 {the subthreshold swing is recovered from a soft-threshold curve} -body {
    set parameters {vth 0.6 alpha 1.5 drive 4e-4 swing 0.04}
    set gates {}
    set saturated {}
    set linear {}
    for {set index 0} {$index <= 240} {incr index} {
        set gate [expr {$index * 0.005}]
        lappend gates $gate
        lappend saturated [soft_power $parameters $gate]
        lappend linear [expr {0.2 * [soft_power $parameters $gate]}]
    }
    within [dict get [mim::model::fit_alpha $gates $saturated $linear 0.1] swing] 0.04 0.05
} -result 1

test model-1.8 {the drain lowering of the threshold is recovered from gds} -body {
    set gates {}
    set saturated {}
    set linear {}
    set output {}
    for {set index 0} {$index <= 240} {incr index} {
        set gate [expr {$index * 0.005}]
        set current [alpha_power $known $gate 1.2]
        lappend gates $gate
        lappend saturated $current
        lappend linear [alpha_power $known $gate 0.1]
        lappend output [expr {$gate > 0.45 ? $current * 1.3 * 0.07 / ($gate - 0.45) : 0.0}]
    }
    within [dict get [mim::model::fit_alpha $gates $saturated $linear 0.1 $output] dibl] 0.07 0.02
} -result 1

test model-1.9 {with a swing the current below threshold falls by e per swing} -body {
    set fit {vth 0.6 alpha 1.5 drive 4e-4 vdsat_factor 0.9 dibl 0.0 swing 0.04}
    set ratio [expr {[mim::model::current $fit 1.0 0.40 1.2] / [mim::model::current $fit 1.0 0.36 1.2]}]
    within $ratio [expr {exp(1.0)}] 0.02
} -result 1

test model-1.10 {the threshold rises by dibl times the drop below VDD} -body {
    set fit {vth 0.5 alpha 1.5 drive 4e-4 vdsat_factor 0.1 dibl 0.05 swing 0.0}
    set low [mim::model::current $fit 1.0 0.8 0.6]
    set expected [expr {4e-4 * (0.8 - 0.5 - 0.05 * 0.6) ** 1.5}]
    within $low $expected 1e-6
} -result 1

# CURRENT

test model-2.1 {no current at or below VTH} -body {
    lmap gate {0.0 0.3 0.449 0.45} {mim::model::current $known 1.0 $gate 1.2}
} -result {0.0 0.0 0.0 0.0}

test model-2.2 {the current is continuous at VD0} -body {
    set gate 0.9
    set vd0 [expr {0.8 * ($gate - 0.45) ** 0.65}]
    set below [mim::model::current $known 1.0 $gate [expr {$vd0 * (1.0 - 1e-6)}]]
    set above [mim::model::current $known 1.0 $gate [expr {$vd0 * (1.0 + 1e-6)}]]
    list [within $below $above 1e-3] [expr {$above > 0.0}]
} -result {1 1}

test model-2.3 {the current never falls as VDS rises} -body {
    set falls 0
    foreach gate {0.5 0.8 1.2} {
        set previous 0.0
        for {set step 0} {$step <= 1200} {incr step} {
            set value [mim::model::current $known 1.0 $gate [expr {$step / 1000.0}]]
            if {$value < $previous} {
                incr falls
            }
            set previous $value
        }
    }
    set falls
} -result 0

test model-2.4 {saturation current matches the law and scales with W} -body {
    set one [mim::model::current $known 1.0 1.0 1.2]
    set three [mim::model::current $known 3.0 1.0 1.2]
    list [within $one [alpha_power $known 1.0 1.2] 1e-9] [within $three [expr {3.0 * $one}] 1e-9]
} -result {1 1}

test model-2.5 {the linear region matches the law} -body {
    within [mim::model::current $known 1.0 1.0 0.2] [alpha_power $known 1.0 0.2] 1e-9
} -result 1

# COMMITTED TABLES

test model-3.1 {the committed fits cover every device, corner and temperature} -body {
    dict size [committed_fits]
} -result 105

test model-3.2 {nfet_01v8 at tt 27 C has a plausible VTH and alpha} -body {
    set values [mim::model::fit nfet_01v8 0.15 tt 27 [committed_fits]]
    set vth [dict get $values vth]
    set alpha [dict get $values alpha]
    list [expr {$vth > 0.5 && $vth < 0.75}] [expr {$alpha > 1.0 && $alpha < 2.0}]
} -result {1 1}

test model-3.3 {the lvt nfets have a lower VTH than nfet_01v8 at tt 27 C} -body {
    set regular [dict get [mim::model::fit nfet_01v8 0.15 tt 27 [committed_fits]] vth]
    lmap length {0.35 0.5} {
        expr {[dict get [mim::model::fit nfet_01v8_lvt $length tt 27 [committed_fits]] vth] < $regular}
    }
} -result {1 1}

test model-3.4 {a length written as 0.30 finds the 0.3 fit} -body {
    expr {[mim::model::fit pfet_01v8 0.30 ss 27.0 [committed_fits]]
        eq [mim::model::fit pfet_01v8 0.3 ss 27 [committed_fits]]}
} -result 1

test model-3.5 {a missing fit names the key and the command} -body {
    fault {mim::model::fit pfet_01v8 0.2 tt 27 [committed_fits]} \
        "no fit for pfet_01v8 L=0.2 at tt 27 C; run mimsize model"
} -result {1 {MIM MODEL NOFIT} 1}

test model-3.6 {every committed gm/ID table has 2205 positive rows on a 25 mV grid} -body {
    set problems {}
    foreach path [lsort [glob [file join $models gmid_*.tsv]]] {
        set rows [mim::model::load_gmid $path]
        if {[llength $rows] != 2205} {
            lappend problems "[file tail $path] has [llength $rows] rows"
        }
        foreach row $rows {
            foreach key {vds vgs id_per_w gm_over_id gds_per_w} {
                if {$key ne "vgs" && !([dict get $row $key] > 0.0)} {
                    lappend problems "[file tail $path] $key [dict get $row $key]"
                }
            }
            if {round(1000.0 * [dict get $row vgs]) % 25} {
                lappend problems "[file tail $path] vgs [dict get $row vgs]"
            }
        }
    }
    set problems
} -result {}

test model-3.7 {every committed table is below 200 kB and starts with its command} -body {
    lmap path [lsort [glob [file join $models *.tsv]]] {
        set channel [open $path r]
        set title [gets $channel]
        close $channel
        list [expr {[file size $path] < 200000}] \
            [expr {$title eq "# written by mimsize model -corners {tt ss ff sf fs} -temp {0 27 85}"}]
    }
} -result [lrepeat 8 {1 1}]

# FIT FILES

set fit_names {device l corner temp vth alpha drive vdsat_factor dibl swing}
set gmid_names {corner temp vds vgs id_per_w gm_over_id gds_per_w}

test model-4.1 {a good file loads, skipping comments} -body {
    set path [write_file good/alpha.tsv [tsv {{# title}} $fit_names \
        {nfet_01v8 0.15 tt 27 0.68 1.6 0.00047 1.07 0.064 0.039} \
        {pfet_01v8 0.3 ss 85 0.7 2.4 7e-05 1.1 0.017 0.034}]]
    set fits [mim::model::load_fits [file dirname $path]]
    list [dict keys $fits] [dict get $fits {pfet_01v8 0.3 ss 85} alpha]
} -result {{{nfet_01v8 0.15 tt 27} {pfet_01v8 0.3 ss 85}} 2.4}

test model-4.2 {a missing folder is named} -body {
    set folder [file join $scratch absent]
    fault {mim::model::load_fits $folder} "*$folder*"
} -result {1 {MIM MODEL FOLDER} 1}

test model-4.3 {a folder without alpha.tsv names the file} -body {
    set folder [file join $scratch bare]
    file mkdir $folder
    fault {mim::model::load_fits $folder} "*[file join $folder alpha.tsv]*"
} -result {1 {MIM MODEL FILE} 1}

test model-4.4 {a word in a number column names the file and line} -body {
    set path [write_file garbled/alpha.tsv [tsv {{# title}} $fit_names \
        {nfet_01v8 0.15 tt 27 0.68 1.6 0.00047 1.07 0.064 0.039} \
        {nfet_01v8 0.15 tt 85 0.65 steep 0.00041 1.08 0.06 0.04}]]
    fault {mim::model::load_fits [file dirname $path]} "$path line 4:*steep*"
} -result {1 {MIM MODEL FORMAT} 1}

test model-4.5 {a row with a missing column names the file and line} -body {
    set path [write_file short/alpha.tsv [tsv $fit_names \
        {nfet_01v8 0.15 tt 27 0.68 1.6 0.00047 1.07 0.064}]]
    fault {mim::model::load_fits [file dirname $path]} "$path line 2: 9 columns where 10*"
} -result {1 {MIM MODEL COLUMNS} 1}

test model-4.6 {an empty file is refused} -body {
    set path [write_file empty/alpha.tsv ""]
    fault {mim::model::load_fits [file dirname $path]} "$path has no column names*"
} -result {1 {MIM MODEL HEADER} 1}

test model-4.7 {rows without column names are refused} -body {
    set path [write_file headless/alpha.tsv [tsv {nfet_01v8 0.15 tt 27 0.68 1.6 0.00047 1.07 0.064 0.039}]]
    fault {mim::model::load_fits [file dirname $path]} "$path line 1: expected the column names*"
} -result {1 {MIM MODEL HEADER} 1}

test model-4.8 {column names without rows are refused} -body {
    set path [write_file norows/alpha.tsv [tsv {{# title}} $fit_names]]
    fault {mim::model::load_fits [file dirname $path]} "$path holds no rows"
} -result {1 {MIM MODEL EMPTY} 1}

test model-4.9 {a NaN is refused} -body {
    set path [write_file nan/alpha.tsv [tsv $fit_names \
        {nfet_01v8 0.15 tt 27 nan 1.6 0.00047 1.07 0.064 0.039}]]
    fault {mim::model::load_fits [file dirname $path]} "$path line 2:*nan*"
} -result {1 {MIM MODEL FORMAT} 1}

test model-4.10 {a garbled gm/ID row names the file and line} -body {
    set path [write_file gmid_bad.tsv [tsv $gmid_names \
        {tt 27 0.1 0 2.1e-14 25.8 1.4e-13} \
        {tt 27 0.1 0.025 2.1e-14 x25.8 1.4e-13}]]
    fault {mim::model::load_gmid $path} "$path line 3:*x25.8*"
} -result {1 {MIM MODEL FORMAT} 1}

test model-4.11 {a good gm/ID file reads as rows of named columns} -body {
    set path [write_file gmid_good.tsv [tsv $gmid_names \
        {tt 27 0.1 0 2.1e-14 25.8 1.4e-13} \
        {tt 27 0.1 0.025 3.9e-14 25.7 2.6e-13}]]
    set rows [mim::model::load_gmid $path]
    list [llength $rows] [dict get [lindex $rows end] gm_over_id] [dict keys [lindex $rows 0]]
} -result [list 2 25.7 $gmid_names]

# RUN OPTIONS

foreach {number option value code} {
    1 -corners {tt xx} CORNER
    2 -kit nokit KIT
    3 -temp {27 hot} TEMP
} {
    test model-5.$number "run refuses $option $value before any ngspice run" -body {
        set work [file join $scratch work_$number]
        set out [file join $scratch out_$number]
        set bad [lindex $value end]
        list {*}[fault {mim::model::run $option $value -work $work -out $out} "*'$bad'*"] \
            [file exists $work] [file exists $out]
    } -result [list 1 [list MIM SPICE $code] 1 0 0]
}

test model-5.4 {run refuses an unknown option} -body {
    fault {mim::model::run -corner tt} "*unknown option -corner *"
} -result {1 {MIM MODEL USAGE} 1}

# AGAINST NGSPICE

# 0.8625 V sits between the 25 mV table points and off the sweep grid.
foreach {number device length corner temp} {
    1 nfet_01v8 0.15 tt 27
    2 pfet_01v8_lvt 0.35 ss 85
} {
    test model-6.$number "$device L=$length at $corner $temp C is within 10% of ngspice" -constraints spice -body {
        set predicted [mim::model::current \
            [mim::model::fit $device $length $corner $temp [committed_fits]] 1.0 0.8625 1.2]
        set measured [spice_current $device $length $corner $temp 0.8625 1.2]
        list [within $predicted $measured 0.1] [expr {$measured > 1e-6}]
    } -result {1 1}
}

file delete -force $scratch
cleanupTests
