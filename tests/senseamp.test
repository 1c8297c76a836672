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
# pair, 27.62 mV together.
test senseamp-2.1 {the hand sigma counts sqrt(2) for a pair and adds the PMOS pair} -body {
    set sigma [mim::senseamp::hand_sigma $hand $kit_constants]
    lmap key {nmos pmos total} {format %.2f [dict get $sigma $key]}
} -result {9.22 26.03 27.62}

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

test senseamp-3.1 {a passing hand width bounds the search from above} -body {
    set found [mim::senseamp::search {falling 18.0} 2.0 1 18.0 8]
    list [dict get $found value] [dict get $found settled]
} -result {1.24 1}

test senseamp-3.2 {a failing hand width bounds the search from below} -body {
    set found [mim::senseamp::search {falling 12.0} 2.0 0 12.0 8]
    list [dict get $found value] [dict get $found settled]
} -result {2.78 1}

test senseamp-3.3 {a target just out of reach fails with the best sigma} -body {
    mim::senseamp::search {falling 9.99} 2.0 0 9.99 8
} -returnCodes error -result {mimsize senseamp: offset sigma target 9.99 mV: target cannot be met: the best NMOS pair width (um), 4, gives 10.00 mV}

test senseamp-3.4 {the target is the split over the sigma count less the guard} -body {
    mim::senseamp::target [mim::senseamp::options {-split 120 -swing_min 6sigma -guard 2}]
} -result 18.0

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
    lappend ports Q0 QB0 PCH_B WEN D WGND ISO SAE SAO SAOB Q VPWR VGND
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

test senseamp-6.1 {hand sigma of the hand sizes is within 0.8 to 1.25 of 40 samples} -constraints spice -body {
    set hand_sigma [dict get [mim::senseamp::hand_sigma $hand [mim::senseamp::mismatch_constants]] total]
    set sigma [dict get [hand_samples] sigma]
    format "hand %.2f mV, mc %.2f mV, ratio %.3f" $hand_sigma $sigma [expr {$hand_sigma / $sigma}]
} -match ratio -result {0.8 1.25}

# The PMOS pair is still off when the NMOS pair makes the decision, so the
# NMOS pair alone comes close to the samples.
test senseamp-6.1b {the NMOS pair alone is within 0.8 to 1.25 of 40 samples} -constraints spice -body {
    set hand_sigma [dict get [mim::senseamp::hand_sigma $hand [mim::senseamp::mismatch_constants]] nmos]
    set sigma [dict get [hand_samples] sigma]
    format "hand %.2f mV, mc %.2f mV, ratio %.3f" $hand_sigma $sigma [expr {$hand_sigma / $sigma}]
} -match ratio -result {0.8 1.25}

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
