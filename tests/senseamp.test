package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require mim
cd $root

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-senseamp-[pid]]
file delete -force $scratch
file mkdir $scratch
testConstraint spice [expr {[auto_execok ngspice] ne ""
    && [info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""}]
set models [file join $root tests cases models]
set hand $mim::senseamp::hand
set kit_constants {nfet_01v8_lvt 5.456e-03 pfet_01v8_lvt 1.089e-02}
set mim::progress ""

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc size_fails {args} {
    global scratch
    set out [file join $scratch sizes senseamp.tcl]
    file delete -force $out
    set code [catch {mim::senseamp::size -out $out -work [file join $scratch work] {*}$args} message]
    list $code [file exists $out] $message
}

# The body returns "hand X mV, mc Y mV, ratio Z", so a failure shows the numbers.
proc ratio_within {expected actual} {
    lassign $expected least most
    if {![regexp {ratio ([0-9.]+)$} $actual -> ratio]} {
        return 0
    }
    expr {$ratio >= $least && $ratio <= $most}
}
customMatch ratio ratio_within

# MISMATCH CONSTANTS
test senseamp-1.1 {both constants are read from a global models file} -body {
    set path [write_file [file join $scratch global.spice] [join {
        ".param"
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT"
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT"
    } \n]]
    mim::senseamp::mismatch_constants $path
} -result {nfet_01v8_lvt 5.456e-03 pfet_01v8_lvt 1.089e-02}

test senseamp-1.2 {a models file without the pfet constant fails and names it} -body {
    set path [write_file [file join $scratch nopfet.spice] \
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n"]
    mim::senseamp::mismatch_constants $path
} -returnCodes error -match glob -result {*nopfet.spice sets no sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}

test senseamp-1.3 {a constant that is not a number fails} -body {
    set path [write_file [file join $scratch garbled.spice] [join {
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = {avt_n}"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02"
    } \n]]
    mim::senseamp::mismatch_constants $path
} -returnCodes error -match glob -result {*nfet_01v8_lvt is '{avt_n}', not a positive number}

test senseamp-1.4 {a missing models file fails} -body {
    mim::senseamp::mismatch_constants [file join $scratch absent.spice]
} -returnCodes error -match glob -result {*absent.spice does not exist}

test senseamp-1.5 {the kit's own constants are found} -constraints spice -body {
    mim::senseamp::mismatch_constants
} -result $kit_constants

# HAND EQUATIONS
# By hand: sqrt(2) 5.456 mV um / sqrt(2.0 * 0.35 um2) = 9.22 mV for the NMOS
# pair, sqrt(2) 10.89 mV um / sqrt(1.0 * 0.35 um2) = 26.03 mV for the PMOS
# pair. With a PMOS share of 0.08, sqrt((0.92 * 9.22)^2 + (0.08 * 26.03)^2)
# = 8.74 mV together.
test senseamp-2.1 {the hand sigma counts sqrt(2) for a pair and weights each pair by its share} -body {
    set sigma [mim::senseamp::hand_sigma $hand $kit_constants 0.08]
    lmap key {nmos pmos share total} {format %.2f [dict get $sigma $key]}
} -result {9.22 26.03 0.08 8.74}

test senseamp-2.1b {a share of 0 or 1 leaves one pair alone} -body {
    lmap share {0 1} {format %.2f [dict get [mim::senseamp::hand_sigma $hand $kit_constants $share] total]}
} -result {9.22 26.03}

test senseamp-2.1c {a share just under 0 fails} -body {
    mim::senseamp::hand_sigma $hand $kit_constants -0.001
} -returnCodes error -match glob -result {*PMOS share '-0.001' must be a number from 0 to 1}

test senseamp-2.1d {a share just over 1 fails} -body {
    mim::senseamp::hand_sigma $hand $kit_constants 1.001
} -returnCodes error -match glob -result {*PMOS share '1.001' must be a number from 0 to 1}

test senseamp-2.1e {a missing share fails} -body {
    mim::senseamp::hand_sigma $hand $kit_constants ""
} -returnCodes error -match glob -result {*PMOS share '' must be a number*}

# By hand: gm_n/vd is 0.04, 0.02 and 0.02 S/V at 0, 1 and 2 ns, gm_p/vd is 0,
# 0.01 and 0.01 S/V. The trapezoids give 0.05 and 0.015 nS s/V, so the PMOS
# share is 0.015 / 0.065 = 0.2308.
test senseamp-2.8 {the PMOS share weights each gm by 1/vd over the trace} -body {
    format %.4f [mim::senseamp::pmos_share {
        {0 1e-3 4e-5 0} {1e-9 2e-3 4e-5 2e-5} {2e-9 4e-3 8e-5 4e-5}}]
} -result 0.2308

test senseamp-2.9 {a trace in which the differential reaches zero fails} -body {
    mim::senseamp::pmos_share {{0 1e-3 4e-5 0} {1e-9 0 4e-5 2e-5}}
} -returnCodes error -match glob -result {*V(SAO) - V(SAOB) is 0 V at 1e-9 s*did not follow its input}

test senseamp-2.10 {a negative gm fails} -body {
    mim::senseamp::pmos_share {{0 1e-3 4e-5 0} {1e-9 2e-3 4e-5 -1e-9}}
} -returnCodes error -match glob -result {*negative gm}

test senseamp-2.11 {a trace of one row fails} -body {
    mim::senseamp::pmos_share {{0 1e-3 4e-5 0}}
} -returnCodes error -match glob -result {*1 trace rows give no share}

test senseamp-2.12 {a garbled trace row fails} -body {
    mim::senseamp::pmos_share {{0 1e-3 4e-5 0} {1e-9 2e-3 nan 2e-5}}
} -returnCodes error -match glob -result {*holds 'nan', not a number}

test senseamp-2.13 {time running back fails} -body {
    mim::senseamp::pmos_share {{1e-9 1e-3 4e-5 0} {0 2e-3 4e-5 2e-5}}
} -returnCodes error -match glob -result {*time runs back*}

test senseamp-2.14 {a trace without gm fails} -body {
    mim::senseamp::pmos_share {{0 1e-3 0 0} {1e-9 2e-3 0 0}}
} -returnCodes error -match glob -result {*carry no gm*}

test senseamp-2.15 {wrdata columns become the differential and the mean gm of each pair} -body {
    set path [write_file [file join $scratch decision.txt] [join {
        "0 1.2 0 1.199 0 1e-4 0 3e-4 0 1e-5 0 3e-5"
        "1e-9 0.7 1e-9 0.6 1e-9 2e-4 1e-9 4e-4 1e-9 2e-5 1e-9 4e-5"
    } \n]]
    lmap row [mim::senseamp::decision_rows $path] {
        lmap value $row {format %.4g $value}
    }
} -result {{0 0.001 0.0002 2e-05} {1e-09 0.1 0.0003 3e-05}}

test senseamp-2.16 {a trace with a column missing fails} -body {
    set path [write_file [file join $scratch short.txt] "0 1.2 0 1.199 0 1e-4 0 3e-4 0 1e-5 0\n"]
    mim::senseamp::decision_rows $path
} -returnCodes error -match glob -result {*11 numbers where 12 are expected}

test senseamp-2.17 {a missing trace fails} -body {
    mim::senseamp::decision_rows [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no table*absent.txt}

# By hand from the tt 27 C rows at VGS = VDS = 0.6 V: gm is
# 2 * 4.119e-5 + 1 * 3.839e-5 = 120.8 uS, C is 8.3 * (0.7 + 0.35) + 2 = 10.715 fF.
test senseamp-2.2 {tau and the regeneration time follow C/gm of the tables} -body {
    set options [mim::senseamp::options [list -models $models]]
    set timing [mim::senseamp::regeneration $hand $options]
    list [format %.1f [expr {1e6 * [dict get $timing gm]}]] \
        [format %.3f [expr {1e15 * [dict get $timing capacitance]}]] \
        [format %.1f [dict get $timing tau_ps]] [format %.1f [dict get $timing regeneration_ps]]
} -result {120.8 10.715 88.7 142.8}

test senseamp-2.3 {gm between table points is interpolated} -body {
    set rows [mim::model::load_gmid [file join $models gmid_nfet_01v8_lvt_l0.35.tsv]]
    set low [mim::senseamp::gm_per_width $rows tt 27 0.6 0.1]
    set high [mim::senseamp::gm_per_width $rows tt 27 0.6 0.6]
    set middle [mim::senseamp::gm_per_width $rows tt 27 0.6 0.35]
    expr {abs($middle - ($low + $high) / 2.0) < 1e-9 * $high}
} -result 1

test senseamp-2.4 {a bias outside the table fails} -body {
    set rows [mim::model::load_gmid [file join $models gmid_nfet_01v8_lvt_l0.35.tsv]]
    mim::senseamp::gm_per_width $rows tt 27 0.6 1.5
} -returnCodes error -match glob -result {*outside the gm/ID table*}

test senseamp-2.5 {a temperature without table rows fails} -body {
    set rows [mim::model::load_gmid [file join $models gmid_nfet_01v8_lvt_l0.35.tsv]]
    mim::senseamp::gm_per_width $rows tt 50 0.6 0.6
} -returnCodes error -match glob -result {*no gm/ID rows for tt at 50 C*}

test senseamp-2.6 {the PMOS pair is half the NMOS pair and never under 0.42 um} -body {
    list [dict get [mim::senseamp::with_pair $hand 1.24] pair_p_w] \
        [dict get [mim::senseamp::with_pair $hand 0.6] pair_p_w]
} -result {0.62 0.42}

test senseamp-2.7 {sigma and mean of a set of offsets} -body {
    set statistics [mim::senseamp::statistics {-2.0 0.0 2.0 4.0}]
    list [format %.4f [dict get $statistics mean]] [format %.4f [dict get $statistics sigma]]
} -result {1.0000 2.5820}

# SEARCH
proc falling {target width} {
    set sigma [expr {20.0 / sqrt($width)}]
    list [format %.2f $sigma] [expr {$sigma <= $target}]
}

proc pelgrom {scale target width} {
    set sigma [expr {$scale / sqrt($width)}]
    list [format %.2f $sigma] [expr {$sigma <= $target}]
}

proc searched {found} {
    lmap key {value failing evaluations settled widened} {dict get $found $key}
}

# 12.3 mV um^0.5 over sqrt(W) meets 18 mV from W = 0.467 um, so 0.47 um.
test senseamp-3.1 {a passing hand width is checked one bracket below} -body {
    searched [mim::senseamp::search {pelgrom 12.3 18.0} 0.47 18.0 6]
} -result {0.47 0.46 3 1 0}

test senseamp-3.2 {a failing hand width is checked one bracket above} -body {
    searched [mim::senseamp::search {pelgrom 12.3 18.0} 0.45 18.0 6]
} -result {0.47 0.46 3 1 0}

test senseamp-3.3 {a target just out of reach fails with the best sigma} -body {
    mim::senseamp::search {falling 9.99} 2.0 9.99 8
} -returnCodes error -result {mimsize senseamp: offset sigma target 9.99 mV: target cannot be met: the best NMOS pair width (um), 4, gives 10.00 mV}

test senseamp-3.4 {the target is the split over the sigma count less the guard} -body {
    mim::senseamp::target [mim::senseamp::options {-split 120 -swing_min 6sigma -guard 2}]
} -result 18.0

test senseamp-3.5 {samples that pass beyond the bracket widen it downwards} -body {
    searched [mim::senseamp::search {pelgrom 12.3 18.0} 0.55 18.0 6]
} -result {0.47 0.46 7 1 1}

# 16 mV um^0.5 over sqrt(W) meets 18 mV from W = 0.790 um, so 0.80 um.
test senseamp-3.6 {samples that fail beyond the bracket widen it upwards} -body {
    searched [mim::senseamp::search {pelgrom 16.0 18.0} 0.70 18.0 6]
} -result {0.8 0.79 7 1 1}

test senseamp-3.7 {steps that run out inside the bracket leave it unsettled} -body {
    searched [mim::senseamp::search {pelgrom 12.3 18.0} 0.55 18.0 4]
} -result {0.49 0.45 5 0 1}

test senseamp-3.8 {steps that run out before a width passes fail} -body {
    mim::senseamp::search {pelgrom 16.0 18.0} 0.70 18.0 2
} -returnCodes error -result {mimsize senseamp: offset sigma target 18.00 mV: the runs miss the target up to NMOS pair width (um) 0.76, which gives 18.35 mV, and the search stopped after 2 steps}

test senseamp-3.9 {a passing narrowest width ends the search} -body {
    searched [mim::senseamp::search {pelgrom 5.0 18.0} 0.47 18.0 6]
} -result {0.42 {} 3 1 1}

# With the kit's constants and a PMOS share of 0.075, the PMOS pair at 0.42 um
# adds 0.075 * 40.17 = 3.01 mV. At 0.47 um the NMOS pair has 19.02 mV, and
# sqrt((0.925 * 19.02)^2 + 3.01^2) = 17.86 mV meets 18 mV. At 0.46 um it has
# 19.23 mV, which gives 18.04 mV. With no PMOS share, 18 mV needs
# (7.716 / 18)^2 / 0.35 = 0.525 um.
test senseamp-3.10 {the hand bisection finds the least width for its share} -body {
    lmap share {0.075 0} {dict get [mim::senseamp::hand_width $hand $kit_constants $share 18.0] width}
} -result {0.47 0.53}

test senseamp-3.11 {a hand sigma out of reach gives the widest pair} -body {
    mim::senseamp::hand_width $hand $kit_constants 0.075 6.0
} -result {width 4 reached 0}

# PROGRESS
proc counted {scale target width} {
    mim::senseamp::ran 40
    pelgrom $scale $target $width
}

test senseamp-3.12 {every Monte Carlo step prints its width, sigma, verdict and runs} -setup {
    set path [file join $scratch progress.txt]
    set channel [open $path w]
    set mim::progress $channel
    set mim::senseamp::runs {done 3 most 283}
} -body {
    mim::senseamp::search {counted 12.3 18.0} 0.47 18.0 6
    close $channel
    read_file $path
} -cleanup {
    set mim::progress ""
} -result {mc     0.47 um  sigma  17.94 mV  pass  runs 43 of at most 283
mc     0.45 um  sigma  18.34 mV  fail  runs 83 of at most 283
mc     0.46 um  sigma  18.14 mV  fail  runs 123 of at most 283
}

test senseamp-3.13 {every hand step prints a line} -setup {
    set path [file join $scratch hand_progress.txt]
    set channel [open $path w]
    set mim::progress $channel
    set mim::senseamp::runs {done 1 most 285}
} -body {
    mim::senseamp::hand_width $hand $kit_constants 0.075 18.0
    close $channel
    set lines [split [string trim [read_file $path]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -cleanup {
    set mim::progress ""
} -result {11 {hand   4.00 um  sigma   6.19 mV  pass  runs 1 of at most 285} {hand   0.46 um  sigma  18.04 mV  fail  runs 1 of at most 285}}

test senseamp-3.14 {an empty progress channel prints nothing} -body {
    set mim::progress ""
    mim::senseamp::search {pelgrom 12.3 18.0} 0.47 18.0 6
} -output {} -match glob -result {value 0.47 *}

# BAD ARGUMENTS
test senseamp-4.1 {an unknown style fails and writes nothing} -body {
    size_fails -style bogus
} -match glob -result {1 0 {*unknown latch style 'bogus'*}}

test senseamp-4.2 {the strongarm style is not drawn yet} -body {
    size_fails -style strongarm
} -match glob -result {1 0 {*strongarm style is not drawn yet*}}

test senseamp-4.3 {no Monte Carlo runs fails} -body {
    size_fails -mc 0
} -match glob -result {1 0 {*-mc '0'*at least 2*}}

test senseamp-4.4 {a single Monte Carlo run fails} -body {
    size_fails -mc 1
} -match glob -result {1 0 {*-mc '1'*}}

test senseamp-4.5 {a fractional run count fails} -body {
    size_fails -mc 2.5
} -match glob -result {1 0 {*-mc '2.5'*}}

test senseamp-4.6 {a negative swing fails} -body {
    size_fails -swing_min -6sigma
} -match glob -result {1 0 {*-swing_min '-6sigma' is negative*}}

test senseamp-4.7 {a garbled swing fails} -body {
    size_fails -swing_min six
} -match glob -result {1 0 {*-swing_min 'six' is not a count of offset sigmas*}}

test senseamp-4.8 {a negative supply fails} -body {
    size_fails -vdd -1.2
} -match glob -result {1 0 {*-vdd '-1.2'*}}

test senseamp-4.9 {a supply that is not a number fails} -body {
    size_fails -vdd high
} -match glob -result {1 0 {*-vdd 'high'*}}

test senseamp-4.10 {the made-up kit nokit fails} -body {
    size_fails -kit nokit
} -match glob -result {1 0 {*unknown kit 'nokit'*}}

test senseamp-4.11 {an unknown corner fails} -body {
    size_fails -corner xx
} -match glob -result {1 0 {*unknown corner 'xx'*}}

test senseamp-4.12 {an unknown option fails} -body {
    size_fails -pair_n_w 2
} -match glob -result {1 0 {*unknown option -pair_n_w*}}

test senseamp-4.13 {a guard that eats the whole target fails} -body {
    size_fails -guard 20
} -match glob -result {1 0 {*-guard 20 mV leaves no offset sigma*}}

test senseamp-4.14 {mimsize dispatches to the sense amplifier} -body {
    mimsize senseamp -style bogus -out [file join $scratch dispatch.tcl]
} -returnCodes error -match glob -result {mimsize senseamp: unknown latch style 'bogus'*}

# BENCH
test senseamp-5.1 {the signoff bench is the one the generator writes} -body {
    expr {[read_file [file join $root bench saoffset.sp]] eq [mim::senseamp::bench]}
} -result 1

test senseamp-5.2 {the bench and the sizing deck share their control block} -body {
    set options [mim::senseamp::options {}]
    set control [mim::senseamp::control]
    list [string first $control [read_file [file join $root bench saoffset.sp]]] \
        [expr {[string first $control [mim::senseamp::deck $hand $options 7]] > 0}]
} -match glob -result {[1-9]* 1}

# The bench runs on a colslice that holds the sense amplifier alone. The same
# seed must give the same offset as the sizing deck.
test senseamp-5.3 {the bench on a stand-in colslice agrees with the sizing deck} -constraints spice -body {
    set ports {BL BLB}
    for {set row 0} {$row < 16} {incr row} {
        lappend ports WL$row
    }
    lappend ports Q0 QB0 PCH_B WEN D CLK WGND ISO SAE SAO SAOB Q VPWR VGND
    set lines [split [read_file [file join $root bench saoffset.sp]] \n]
    set folder [file join $scratch bench]
    file mkdir $folder
    write_file [file join $folder run.sp] [join [list [lindex $lines 0] \
        [mim::spice::header tt 27 1 7] ".param vdd=1.2" \
        [mim::latch::schematic senseamp $hand] \
        ".subckt colslice [join $ports]" \
        "XSA BL BLB ISO SAE SAO SAOB VPWR VGND senseamp" \
        ".ends colslice" {*}[lrange $lines 1 end]] \n]
    set log [exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"]
    set bench [mim::spice::values $log]
    set options [mim::senseamp::options [list -mc 2 -work [file join $scratch deck]]]
    set deck [lindex [mim::senseamp::offsets $hand $options deck] 0]
    expr {[dict get $bench offset_mv] == $deck}
} -result 1

# MONTE CARLO
proc hand_samples {} {
    global scratch hand samples
    if {![info exists samples]} {
        set options [mim::senseamp::options [list -work [file join $scratch hand]]]
        set samples [mim::senseamp::statistics [mim::senseamp::offsets $hand $options hand]]
    }
    return $samples
}

proc hand_share {} {
    global scratch hand
    array unset mim::senseamp::shares
    set options [mim::senseamp::options [list -work [file join $scratch share]]]
    mim::senseamp::share $options $hand
}

test senseamp-6.1 {hand sigma of the hand sizes is within 0.8 to 1.25 of 40 samples} -constraints spice -body {
    set hand_sigma [dict get [mim::senseamp::hand_sigma $hand [mim::senseamp::mismatch_constants] [hand_share]] total]
    set sigma [dict get [hand_samples] sigma]
    format "hand %.2f mV, mc %.2f mV, ratio %.3f" $hand_sigma $sigma [expr {$hand_sigma / $sigma}]
} -match ratio -result {0.8 1.25}

# The NMOS pair carries about nine tenths of the decision, so it alone comes
# close to the samples.
test senseamp-6.1b {the NMOS pair alone is within 0.8 to 1.25 of 40 samples} -constraints spice -body {
    set hand_sigma [dict get [mim::senseamp::hand_sigma $hand [mim::senseamp::mismatch_constants] 0] nmos]
    set sigma [dict get [hand_samples] sigma]
    format "hand %.2f mV, mc %.2f mV, ratio %.3f" $hand_sigma $sigma [expr {$hand_sigma / $sigma}]
} -match ratio -result {0.8 1.25}

# The share belongs to the latch, not to the input, as long as the input is
# small against the offset.
test senseamp-6.1c {the PMOS share moves by less than 5% between 1 mV and 0.2 mV of input} -constraints spice -setup {
    set input $mim::senseamp::share_input
} -body {
    set one [hand_share]
    set mim::senseamp::share_input 0.0002
    set fifth [hand_share]
    list [expr {$one > 0.01 && $one < 0.5}] [expr {abs($fifth - $one) < 0.05 * $one}]
} -cleanup {
    set mim::senseamp::share_input $input
    array unset mim::senseamp::shares
} -result {1 1}

test senseamp-6.1d {a share run whose devices carry no gm vector fails} -constraints spice -setup {
    set original [info body mim::senseamp::gm_vectors]
    proc mim::senseamp::gm_vectors {} {
        return {@m.xsa.xn1.mnothing[gm] @m.xsa.xn2.mnothing[gm] @m.xsa.xp1.mnothing[gm] @m.xsa.xp2.mnothing[gm]}
    }
} -body {
    array unset mim::senseamp::shares
    set options [mim::senseamp::options [list -work [file join $scratch noshare]]]
    set code [catch {mim::senseamp::share $options $hand} message]
    list $code [string match {*mimsize senseamp:*share_2_1*} $message]
} -cleanup {
    proc mim::senseamp::gm_vectors {} $original
    array unset mim::senseamp::shares
} -result {1 1}

# Tying SAOB inside the latch makes SAO win at both ends of the range.
test senseamp-6.2 {a sample without a flip fails and names its folder} -constraints spice -body {
    set options [mim::senseamp::options [list -mc 2 -work [file join $scratch void]]]
    set circuit [string map [list ".ends senseamp" "VTIE SAOB VGND 0\n.ends senseamp"] \
        [mim::latch::schematic senseamp $hand]]
    set code [catch {mim::senseamp::offsets $hand $options tied $circuit} message options_]
    list $code [lrange [dict get $options_ -errorcode] 0 2] \
        [string match "*[file join $scratch void tied seed_7]*no flip*" $message]
} -result {1 {MIM SENSEAMP VOID} 1}

test senseamp-6.3 {a target out of reach fails with the best sigma and writes nothing} -constraints spice -body {
    size_fails -mc 4 -steps 2 -split 12 -guard 0
} -match regexp -result {1 0 {.*offset sigma target 2.00 mV: .*NMOS pair width \(um\), 4, gives [0-9.]+ mV}}

test senseamp-6.4 {a short sizing writes every key under the command line} -constraints spice -body {
    set out [file join $scratch short.tcl]
    mim::senseamp::size -mc 4 -steps 2 -out $out -work [file join $scratch short]
    set lines [split [read_file $out] \n]
    list [lindex $lines 0] [dict keys [source $out]]
} -result [list "# written by mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 4 -seed 7 -steps 2" \
    $mim::senseamp::keys]

cleanupTests
file delete -force $scratch
