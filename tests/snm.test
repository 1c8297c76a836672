package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root tcl]]
package require mim

set cases [file join $root tests cases snm]
set post_script [file join $root bench butterfly_post.tcl]
set vdd 1.2

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] snm-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# CURVE SHAPES

# Ideal inverter with a linear transition of WIDTH centred on THRESHOLD, sampled
# every 1 mV plus both transition ends.
proc step_curve {threshold width} {
    global vdd
    set low [expr {$threshold - $width / 2.0}]
    set high [expr {$threshold + $width / 2.0}]
    set inputs [list $low $high]
    for {set step 0} {$step <= 1200} {incr step} {
        lappend inputs [expr {$step * $vdd / 1200.0}]
    }
    set curve {}
    foreach input [lsort -real -unique $inputs] {
        if {$input < 0.0 || $input > $vdd} {
            continue
        }
        if {$input <= $low} {
            set output $vdd
        } elseif {$input >= $high} {
            set output 0.0
        } else {
            set output [expr {$vdd * ($high - $input) / $width}]
        }
        lappend curve [list $input $output]
    }
    return $curve
}

# A shape is {gain centre} for VDD/2 * (1 - tanh(gain * (input - centre))).
proc inverter {shape input} {
    global vdd
    lassign $shape gain centre
    expr {$vdd / 2.0 * (1.0 - tanh($gain * ($input - $centre)))}
}

proc tanh_curve {shape} {
    global vdd
    set curve {}
    for {set step 0} {$step <= 1200} {incr step} {
        set input [expr {$step * $vdd / 1200.0}]
        lappend curve [list $input [inverter $shape $input]]
    }
    return $curve
}

proc mv {volts} {
    expr {1000.0 * $volts}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# BRUTE-FORCE SQUARE SEARCH

# Largest s with output + s <= OUTER(input + s), by bisection. OUTER is monotonic
# decreasing, so the test is true below the answer and false above it.
proc largest_square {outer input output} {
    global vdd
    if {$output > [inverter $outer $input]} {
        return 0.0
    }
    set low 0.0
    set high $vdd
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set side [expr {($low + $high) / 2.0}]
        if {$output + $side <= [inverter $outer [expr {$input + $side}]]} {
            set low $side
        } else {
            set high $side
        }
    }
    return $low
}

# Lower-left corner on the inner curve of each lobe, upper-right corner below or
# left of the outer one. B is inner in the upper lobe, A in the lower.
proc brute_lobes {shape_a shape_b} {
    global vdd
    set upper 0.0
    set lower 0.0
    for {set step 0} {$step <= 2400} {incr step} {
        set level [expr {$step * $vdd / 2400.0}]
        set upper [expr {max($upper,
            [largest_square $shape_a [inverter $shape_b $level] $level])}]
        set lower [expr {max($lower,
            [largest_square $shape_b [inverter $shape_a $level] $level])}]
    }
    return [list upper $upper lower $lower]
}

# FAILURES

proc fault {script pattern} {
    set code [catch {uplevel 1 $script} message options]
    set errorcode [expr {$code ? [dict get $options -errorcode] : {}}]
    list $code [lrange $errorcode 0 2] [string match $pattern $message]
}

# Runs the post script from the project root with SIGNOFF_DIR set to FOLDER, or
# unset when FOLDER is empty. Returns {status stdout stderr}.
proc run_post {folder} {
    global env root scratch post_script
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set env(SIGNOFF_DIR) $folder
    }
    set output [file join $scratch post.out]
    set errors [file join $scratch post.err]
    set here [pwd]
    cd $root
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $post_script > $output 2> $errors} message options]} {
            set errorcode [dict get $options -errorcode]
            set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
        }
    } finally {
        cd $here
        unset -nocomplain env(SIGNOFF_DIR)
        array set env $saved
    }
    set texts {}
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    return [list $status {*}$texts]
}

proc run_folder {name file_a file_b} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force $file_a [file join $folder butterfly_a.dat]
    file copy -force $file_b [file join $folder butterfly_b.dat]
    return $folder
}

# HAND CALCULATION WITH STEP INVERTERS

test snm-1.1 {equal thresholds at mid-supply give 600 mV} -body {
    near [mv [mim::snm::snm [step_curve 0.6 1e-3] [step_curve 0.6 1e-3]]] 600.0 5.0
} -result 1

test snm-1.2 {a = 0.4, b = 0.6 gives lobes of 400 and 600 mV} -body {
    set sides [mim::snm::lobes [step_curve 0.4 1e-3] [step_curve 0.6 1e-3]]
    list [near [mv [dict get $sides upper]] 400.0 5.0] [near [mv [dict get $sides lower]] 600.0 5.0]
} -result {1 1}

test snm-1.3 {a = 0.4, b = 0.6 gives a read SNM of 400 mV} -body {
    near [mv [mim::snm::snm [step_curve 0.4 1e-3] [step_curve 0.6 1e-3]]] 400.0 5.0
} -result 1

test snm-1.4 {a = 0.8, b = 0.6 puts the small side in the lower lobe} -body {
    set sides [mim::snm::lobes [step_curve 0.8 1e-3] [step_curve 0.6 1e-3]]
    list [near [mv [dict get $sides upper]] 600.0 5.0] [near [mv [dict get $sides lower]] 400.0 5.0]
} -result {1 1}

test snm-1.5 {a = 0.8, b = 0.6 gives a read SNM of 400 mV} -body {
    near [mv [mim::snm::snm [step_curve 0.8 1e-3] [step_curve 0.6 1e-3]]] 400.0 5.0
} -result 1

test snm-1.6 {b = 0.9 shrinks the upper lobe to 300 mV} -body {
    set sides [mim::snm::lobes [step_curve 0.6 1e-3] [step_curve 0.9 1e-3]]
    list [near [mv [dict get $sides upper]] 300.0 5.0] [near [mv [dict get $sides lower]] 600.0 5.0]
} -result {1 1}

# LIMITS OF THE SPECIFICATION

# The transition is 10 uV wide here, so the exact sides sit within 10 uV of the thresholds.
test snm-2.1 {120.5 mV in the upper lobe passes 120 mV} -body {
    set value [mv [mim::snm::snm [step_curve 0.1205 1e-5] [step_curve 0.6 1e-5]]]
    list [expr {$value > 120.0}] [near $value 120.5 0.1]
} -result {1 1}

test snm-2.2 {119.5 mV in the upper lobe fails 120 mV} -body {
    set value [mv [mim::snm::snm [step_curve 0.1195 1e-5] [step_curve 0.6 1e-5]]]
    list [expr {$value < 120.0}] [near $value 119.5 0.1]
} -result {1 1}

test snm-2.3 {80.5 mV in the lower lobe passes 80 mV} -body {
    set value [mv [mim::snm::snm [step_curve 0.6 1e-5] [step_curve 0.0805 1e-5]]]
    list [expr {$value > 80.0}] [near $value 80.5 0.1]
} -result {1 1}

test snm-2.4 {79.5 mV in the lower lobe fails 80 mV} -body {
    set value [mv [mim::snm::snm [step_curve 0.6 1e-5] [step_curve 0.0795 1e-5]]]
    list [expr {$value < 80.0}] [near $value 79.5 0.1]
} -result {1 1}

test snm-2.5 {the 80 mV case has its small side in the lower lobe} -body {
    set sides [mim::snm::lobes [step_curve 0.6 1e-5] [step_curve 0.0795 1e-5]]
    list [near [mv [dict get $sides upper]] 600.0 0.1] [near [mv [dict get $sides lower]] 79.5 0.1]
} -result {1 1}

test snm-2.6 {a square upper lobe of 120.4 mV passes 120 mV} -body {
    set value [mv [mim::snm::snm [step_curve 0.1204 1e-5] [step_curve 1.0796 1e-5]]]
    list [expr {$value > 120.0}] [near $value 120.4 0.1]
} -result {1 1}

test snm-2.7 {a square lower lobe of 80.4 mV passes 80 mV} -body {
    set value [mv [mim::snm::snm [step_curve 1.1196 1e-5] [step_curve 0.0804 1e-5]]]
    list [expr {$value > 80.0}] [near $value 80.4 0.1]
} -result {1 1}

# MONOSTABLE PAIRS

test snm-3.1 {identical inverters with gain 0.6 cross once and give 0} -body {
    mim::snm::lobes [tanh_curve {1.0 0.6}] [tanh_curve {1.0 0.6}]
} -result {upper 0.0 lower 0.0}

test snm-3.2 {unequal inverters with gain below 1 give a read SNM of 0} -body {
    mim::snm::snm [tanh_curve {1.0 0.6}] [tanh_curve {1.5 0.5}]
} -result 0.0

# SMOOTH INVERTERS AGAINST A SQUARE SEARCH

foreach {number gain} {1 5.0 2 10.0 3 20.0} {
    test snm-4.$number "identical tanh inverters with gain $gain per volt" -body {
        set shape [list $gain 0.6]
        set search [brute_lobes $shape $shape]
        set expected [expr {min([dict get $search upper], [dict get $search lower])}]
        set value [mim::snm::snm [tanh_curve $shape] [tanh_curve $shape]]
        list [near [mv $value] [mv $expected] 2.0] [expr {$value > 0.1}]
    } -result {1 1}
}

test snm-4.4 {unequal tanh inverters match the search in each lobe} -body {
    set shape_a {10.0 0.55}
    set shape_b {8.0 0.66}
    set search [brute_lobes $shape_a $shape_b]
    set sides [mim::snm::lobes [tanh_curve $shape_a] [tanh_curve $shape_b]]
    list [near [mv [dict get $sides upper]] [mv [dict get $search upper]] 2.0] \
        [near [mv [dict get $sides lower]] [mv [dict get $search lower]] 2.0] \
        [expr {[dict get $search upper] < [dict get $search lower]}]
} -result {1 1 1}

test snm-4.5 {curves that do not overlap across the diagonal raise an error} -body {
    # A holds only the upper-left corner and B only the lower-right one
    set corner {}
    for {set step 0} {$step < 20} {incr step} {
        lappend corner [list [expr {$step * 0.005}] 1.2]
    }
    fault {mim::snm::lobes $corner $corner} "*do not overlap*"
} -result {1 {MIM SNM OVERLAP} 1}

# CURVE FILES

test snm-5.1 {a wrdata file with column names reads as forced, recorded pairs} -body {
    set curve [mim::snm::read_curve [file join $cases good_a.dat]]
    list [llength $curve] [lindex $curve 0] [lindex $curve end 0]
} -result {241 {0.0 1.199989} 1.2}

test snm-5.2 {the good pair matches the square search of its own inverters} -body {
    set search [brute_lobes {10.0 0.58} {8.0 0.63}]
    set expected [expr {min([dict get $search upper], [dict get $search lower])}]
    set value [mim::snm::from_files [file join $cases good_a.dat] [file join $cases good_b.dat]]
    near $value [mv $expected] 2.0
} -result 1

test snm-5.3 {a sweep written in falling order gives the same read SNM} -body {
    set source [open [file join $cases good_b.dat] r]
    set lines [split [string trimright [read $source] \n] \n]
    close $source
    set path [file join $scratch falling_b.dat]
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 1] \n]
    puts $channel [join [lreverse [lrange $lines 2 end]] \n]
    close $channel
    set rising [mim::snm::from_files [file join $cases good_a.dat] [file join $cases good_b.dat]]
    set falling [mim::snm::from_files [file join $cases good_a.dat] $path]
    near $falling $rising 1e-6
} -result 1

test snm-5.4 {a file without column names is accepted} -body {
    set source [open [file join $cases good_a.dat] r]
    set lines [split [string trimright [read $source] \n] \n]
    close $source
    set path [file join $scratch bare_a.dat]
    set channel [open $path w]
    puts $channel [join [lrange $lines 2 end] \n]
    close $channel
    llength [mim::snm::read_curve $path]
} -result 241

test snm-5.5 {a missing file names its path} -body {
    set path [file join $cases absent.dat]
    fault {mim::snm::read_curve $path} "*$path*"
} -result {1 {MIM SNM FILE} 1}

test snm-5.6 {a word among the numbers names the file and line} -body {
    set path [file join $cases garbled.dat]
    fault {mim::snm::read_curve $path} "$path line 8:*abc*"
} -result {1 {MIM SNM FORMAT} 1}

test snm-5.7 {a single column is refused} -body {
    set path [file join $cases one_column.dat]
    fault {mim::snm::read_curve $path} "$path line 3:*"
} -result {1 {MIM SNM COLUMNS} 1}

test snm-5.8 {an empty file is refused} -body {
    set path [file join $cases empty.dat]
    fault {mim::snm::read_curve $path} "$path holds 0 points*"
} -result {1 {MIM SNM POINTS} 1}

test snm-5.9 {a NaN voltage is refused} -body {
    set path [file join $cases nan.dat]
    fault {mim::snm::read_curve $path} "$path line 13:*-nan*"
} -result {1 {MIM SNM NONFINITE} 1}

test snm-5.10 {an infinite voltage is refused} -body {
    set source [open [file join $cases good_a.dat] r]
    set text [read $source]
    close $source
    set path [file join $scratch infinite_a.dat]
    set channel [open $path w]
    puts -nonewline $channel [string map {" 1.19998900e+00 " " inf "} $text]
    close $channel
    fault {mim::snm::read_curve $path} "$path line 3:*inf*"
} -result {1 {MIM SNM NONFINITE} 1}

test snm-5.11 {fewer than 10 points are refused} -body {
    set path [file join $cases short.dat]
    fault {mim::snm::read_curve $path} "$path holds 6 points*"
} -result {1 {MIM SNM POINTS} 1}

test snm-5.12 {a repeated forced voltage is refused} -body {
    set path [file join $cases not_monotonic.dat]
    fault {mim::snm::read_curve $path} "$path line 15:*monotonic*"
} -result {1 {MIM SNM MONOTONIC} 1}

test snm-5.13 {every bad file fails from_files instead of giving a figure} -body {
    set good [file join $cases good_a.dat]
    lmap name {absent garbled one_column empty nan short not_monotonic} {
        set path [file join $cases $name.dat]
        list [catch {mim::snm::from_files $good $path}] [catch {mim::snm::from_files $path $good}]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test snm-5.14 {a comment line ahead of the column names changes nothing} -body {
    set source [open [file join $cases good_a.dat] r]
    set lines [split [string trimright [read $source] \n] \n]
    close $source
    set path [file join $scratch uncommented_a.dat]
    set channel [open $path w]
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    set commented [mim::snm::read_curve [file join $cases good_a.dat]]
    list [string match #* [lindex $lines 0]] [llength $commented] \
        [expr {$commented eq [mim::snm::read_curve $path]}]
} -result {1 241 1}

# POST SCRIPT

test snm-6.1 {the post script prints the read SNM of a good run} -body {
    set folder [run_folder good [file join $cases good_a.dat] [file join $cases good_b.dat]]
    set expected [mim::snm::from_files [file join $cases good_a.dat] [file join $cases good_b.dat]]
    lassign [run_post $folder] status output errors
    list $status [expr {$output eq [format "read_snm_mv = %.1f" $expected]}] $errors
} -result {0 1 {}}

test snm-6.2 {the post script fails on a garbled curve and prints no figure} -body {
    set folder [run_folder garbled [file join $cases good_a.dat] [file join $cases garbled.dat]]
    lassign [run_post $folder] status output errors
    list $status [string match *read_snm_mv* $output] [string match *line\ 8* $errors]
} -result {1 0 1}

test snm-6.3 {the post script fails without SIGNOFF_DIR} -body {
    lassign [run_post ""] status output errors
    list $status [string match *read_snm_mv* $output] [string match *SIGNOFF_DIR* $errors]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
