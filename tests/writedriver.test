package require tcltest
namespace import tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require mim
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    mim-writedriver-[pid]]
file mkdir $scratch
set mim::progress ""
testConstraint spice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""}]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A wrdata table from rows of {sweep first second}
proc table_file {name rows} {
    global scratch
    set lines [list " v-sweep v(q) v(qb)"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    write_file [file join $scratch $name] "[join $lines \n]\n"
}

proc millivolts {path} {
    format %.2f [expr {1000.0 * [mim::margin::crossing $path]}]
}

# CROSSING
test writedriver-1.1 {a crossing at 239.5 mV comes out below 240 mV} -body {
    set path [table_file just_below.dat {{0.242 1.1 0.1} {0.241 1.0 0.2} {0.240 0.7 0.5} {0.239 0.4 0.6} {0.238 0.1 1.1}}]
    set margin [millivolts $path]
    list $margin [expr {$margin < 240}]
} -result {239.50 1}

test writedriver-1.2 {a crossing at 240.5 mV comes out above 240 mV} -body {
    set path [table_file just_above.dat {{0.242 1.1 0.1} {0.241 0.7 0.5} {0.240 0.4 0.6} {0.239 0.1 1.1}}]
    set margin [millivolts $path]
    list $margin [expr {$margin > 240}]
} -result {240.50 1}

test writedriver-1.3 {Q falling through QB is found} -body {
    millivolts [table_file q_falls.dat {{0.300 1.2 0.0} {0.200 0.9 0.3} {0.100 0.3 0.9} {0.000 0.0 1.2}}]
} -result 150.00

test writedriver-1.4 {QB falling through Q is found} -body {
    millivolts [table_file qb_falls.dat {{0.300 0.0 1.2} {0.200 0.3 0.9} {0.100 0.9 0.3} {0.000 1.2 0.0}}]
} -result 150.00

test writedriver-1.5 {a rising sweep is interpolated in file order} -body {
    millivolts [table_file rising.dat {{0.000 1.2 0.0} {0.250 0.8 0.4} {0.500 0.4 0.8} {0.750 0.0 1.2}}]
} -result 375.00

test writedriver-1.6 {a falling sweep is interpolated in file order} -body {
    millivolts [table_file falling.dat {{0.750 1.2 0.0} {0.500 0.8 0.4} {0.250 0.4 0.8} {0.000 0.0 1.2}}]
} -result 375.00

test writedriver-1.7 {only the first crossing counts} -body {
    millivolts [table_file twice.dat {{0.4 1.0 0.2} {0.3 0.2 1.0} {0.2 1.0 0.2} {0.1 0.2 1.0}}]
} -result 350.00

test writedriver-1.8 {a table without names in its first line is read} -body {
    set path [write_file [file join $scratch bare.dat] "0.2 1.0 0.2\n0.1 0.2 1.0\n"]
    millivolts $path
} -result 150.00

test writedriver-1.9 {a garbled line fails and names the file and the line} -body {
    set path [table_file garbled.dat {{0.3 1.2 0.0} {0.2 1.1 abc} {0.1 0.0 1.2}}]
    mim::margin::crossing $path
} -returnCodes error -match glob -result "*garbled.dat line 3*abc*"

test writedriver-1.10 {a line with a missing column fails} -body {
    set path [table_file short_line.dat {{0.3 1.2 0.0} {0.2 1.1} {0.1 0.0 1.2}}]
    mim::margin::crossing $path
} -returnCodes error -match glob -result "*short_line.dat line 3*"

test writedriver-1.11 {a nan in the table fails} -body {
    set path [table_file nan.dat {{0.3 1.2 0.0} {0.2 nan 0.1} {0.1 0.0 1.2}}]
    mim::margin::crossing $path
} -returnCodes error -match glob -result "*nan.dat line 3*"

test writedriver-1.12 {a missing file fails and names it} -body {
    mim::margin::crossing [file join $scratch absent.dat]
} -returnCodes error -match glob -result "*absent.dat*"

test writedriver-1.13 {a table of one row fails} -body {
    mim::margin::crossing [table_file one_row.dat {{0.3 1.2 0.0}}]
} -returnCodes error -match glob -result "*one_row.dat*too few*"

test writedriver-1.14 {a table with no crossing fails as such, not as zero} -body {
    set path [table_file noflip.dat {{0.6 1.2 0.1} {0.3 1.1 0.2} {0.0 0.9 0.3}}]
    list [catch {mim::margin::crossing $path} message] $::errorCode [string match *noflip.dat* $message]
} -result {1 {MIM MARGIN NOFLIP} 1}

test writedriver-1.15 {a write sweep must start from the held 1} -body {
    mim::margin::write_level [table_file wrong_state.dat {{0.6 0.0 1.2} {0.3 0.6 0.5} {0.0 1.2 0.0}}]
} -returnCodes error -match glob -result "*wrong_state.dat*did not hold*"

# POST SCRIPT
proc post {folder} {
    global root
    set script [file join $root bench writetrip_post.tcl]
    if {$folder eq ""} {
        set command [list env -u SIGNOFF_DIR tclsh $script]
    } else {
        set command [list env SIGNOFF_DIR=$folder tclsh $script]
    }
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

proc post_folder {name a_rows b_rows} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {[llength $a_rows]} {
        table_file $name/writetrip_a.dat $a_rows
    }
    if {[llength $b_rows]} {
        table_file $name/writetrip_b.dat $b_rows
    }
    return $folder
}

set good_a {{0.600 1.2 0.1} {0.246 1.1 0.2} {0.245 0.9 0.3} {0.244 0.3 0.9} {0.000 0.0 1.2}}
set good_b {{1.200 1.2 0.1} {0.303 1.1 0.2} {0.302 0.9 0.3} {0.301 0.3 0.9} {0.000 0.0 1.2}}

test writedriver-2.1 {the post script prints both figures from good tables} -body {
    post [post_folder good $good_a $good_b]
} -result [list 0 "margin_mv = 244.50\ncell_trip_mv = 301.50"]

test writedriver-2.2 {a garbled table gives no figure and exit 1} -body {
    lassign [post [post_folder garbled $good_a {{1.2 1.2 0.1} {0.3 x 0.2} {0.0 0.0 1.2}}]] code output
    list $code [regexp {_mv\s*=} $output] [string match *writetrip_b.dat*line* $output]
} -result {1 0 1}

test writedriver-2.3 {a missing table gives no figure and exit 1} -body {
    lassign [post [post_folder half $good_a {}]] code output
    list $code [regexp {_mv\s*=} $output] [string match *writetrip_b.dat* $output]
} -result {1 0 1}

test writedriver-2.4 {a cell that never flips gives no figure} -body {
    lassign [post [post_folder stuck {{0.6 1.2 0.1} {0.0 1.0 0.2}} $good_b]] code output
    list $code [regexp {_mv\s*=} $output]
} -result {1 0}

test writedriver-2.5 {the post script fails without SIGNOFF_DIR} -body {
    lassign [post ""] code output
    list $code [regexp {_mv\s*=} $output] [string match *SIGNOFF_DIR* $output]
} -result {1 0 1}

# HALVED DRIVER
test writedriver-3.1 {the halved width is rounded up to the grid} -body {
    lmap width {1.1 1.17 2.0 0.9 0.6} {mim::writedriver::halved $width}
} -result {0.55 0.59 1.0 0.45 0.42}

# BENCH AGAINST A SECOND SIMULATION
# The bench runs on a colslice made of the row 0 cell and the write driver,
# with the header and the supply that signoff would give it. The bench holds
# CLK low, so D stands in for the output of the open data latch.
proc standin_colslice {} {
    mim::leaf::load_script bitcell
    mim::leaf::load_script writedriver
    set ports {BL BLB}
    for {set row 0} {$row < 16} {incr row} {
        lappend ports WL$row
    }
    lappend ports Q0 QB0 PCH_B WEN D CLK WGND ISO SAE SAO SAOB Q VPWR VGND
    join [list \
        [::leaf::bitcell::schematic [mim::leaf::sizes bitcell]] \
        [::leaf::writedriver::schematic [mim::leaf::sizes writedriver]] \
        ".subckt colslice [join $ports]" \
        "Xrow0 BL BLB WL0 Q0 QB0 VPWR VGND bitcell" \
        "Xdriver BL BLB WEN D WGND VPWR VGND writedriver" \
        ".ends colslice"] \n
}

proc bench_figures {corner temp} {
    global root scratch bench_runs
    if {[info exists bench_runs($corner,$temp)]} {
        return $bench_runs($corner,$temp)
    }
    set channel [open [file join $root bench writetrip.sp]]
    set bench [read $channel]
    close $channel
    set deck [join [list "* writetrip bench on a stand-in colslice" \
        [mim::spice::header $corner $temp] ".param vdd=1.2" [standin_colslice] $bench] \n]
    set results [mim::spice::run_all [list [dict create name bench \
        folder [file join $scratch bench ${corner}_$temp] deck $deck \
        outputs {writetrip_a.dat writetrip_b.dat}]] 1]
    lassign [post [dict get $results bench folder]] code output
    if {$code} {
        error "writetrip_post failed: $output"
    }
    set bench_runs($corner,$temp) [mim::spice::values $output]
}

# The bench ramps BL slowly where mim::bitcell sweeps it in DC, so the bench
# sees the flip up to a few mV later, never earlier.
test writedriver-4.1 {copy B gives the cell's write trip of mim::bitcell::check} -constraints spice -body {
    set figures [bench_figures tt 27]
    set options [mim::bitcell::options [list -work [file join $scratch bitcell]]]
    set row [lindex [mim::bitcell::check [mim::leaf::sizes bitcell] {{tt 27}} $options] 0]
    set difference [expr {[dict get $figures cell_trip_mv] - [dict get $row write]}]
    expr {$difference <= 0.0 && $difference >= -5.0 ? "agrees" : "differs by $difference mV"}
} -result agrees

test writedriver-4.2 {copy A's margin lies below the cell's write trip} -constraints spice -body {
    set figures [bench_figures tt 27]
    set drop [expr {[dict get $figures cell_trip_mv] - [dict get $figures margin_mv]}]
    expr {$drop > 0 ? "below" : "not below, drop $drop mV"}
} -result below

test writedriver-4.3 {the sizing deck gives the margin of copy A} -constraints spice -body {
    set figures [bench_figures tt 27]
    set options [mim::writedriver::options [list -work [file join $scratch sizing]]]
    set mim::writedriver::measured {}
    set width [dict get [mim::leaf::sizes writedriver] driver_w]
    set row [lindex [mim::writedriver::check $width {{tt 27}} $options single] 0]
    set difference [expr {[dict get $figures margin_mv] - [dict get $row margin]}]
    expr {abs($difference) <= 1.0 ? "agrees" : "differs by $difference mV"}
} -result agrees

# BAD INPUT
proc size_fails {args} {
    global scratch
    set out [file join $scratch sizes writedriver.tcl]
    file delete -force $out
    set mim::writedriver::measured {}
    set code [catch {mim::writedriver::size -out $out -work [file join $scratch work] {*}$args} message]
    list $code [file exists $out] $message
}

test writedriver-5.1 {a negative supply fails and writes nothing} -body {
    size_fails -vdd -1.2
} -match glob -result {1 0 {*-vdd '-1.2'*}}

test writedriver-5.2 {a supply that is not a number fails} -body {
    size_fails -vdd high
} -match glob -result {1 0 {*-vdd 'high'*}}

test writedriver-5.3 {the made-up kit nokit fails} -body {
    size_fails -kit nokit
} -match glob -result {1 0 {*unknown kit 'nokit'*}}

test writedriver-5.4 {an unknown corner fails} -body {
    size_fails -corners {tt xx}
} -match glob -result {1 0 {*unknown corner 'xx'*}}

test writedriver-5.5 {a margin that is not a number fails} -body {
    size_fails -margin_min lots
} -match glob -result {1 0 {*-margin_min 'lots'*}}

test writedriver-5.6 {a widest driver under the kit's least width fails} -body {
    size_fails -widest 0.3
} -match glob -result {1 0 {*-widest '0.3'*}}

test writedriver-5.7 {an unknown option fails} -body {
    size_fails -driver_l 0.35
} -match glob -result {1 0 {*unknown option -driver_l*}}

test writedriver-5.8 {the wrapper exits non-zero with the message} -body {
    set out [file join $scratch wrapper.tcl]
    list [catch {exec [file join $root bin mimsize] writedriver -kit nokit -out $out 2>@1} message] \
        [string match {*unknown kit 'nokit'*} $message] [file exists $out]
} -result {1 1 0}

test writedriver-5.9 {a target that cannot be met fails with the best margin} -constraints spice -body {
    size_fails -corners fs -temp 85 -margin_min 900 -steps 2 -rounds 1
} -match regexp -result {1 0 {.*margin target 910.0 mV at fs 85 C.*best driver width, 4, gives [0-9.]+ mV.*}}

test writedriver-5.10 {a single Monte Carlo sample fails and writes nothing} -body {
    size_fails -mc 1
} -match glob -result {1 0 {*-mc '1'*at least 2*}}

test writedriver-5.11 {a fractional sample count fails} -body {
    size_fails -mc 2.5
} -match glob -result {1 0 {*-mc '2.5'*}}

test writedriver-5.12 {a negative seed fails} -body {
    size_fails -seed -1
} -match glob -result {1 0 {*-seed '-1'*}}

test writedriver-5.13 {a seed that is not a number fails} -body {
    size_fails -seed seven
} -match glob -result {1 0 {*-seed 'seven'*}}

# SIZING
test writedriver-6.1 {one corner is sized to the least width and the file names the command} -constraints spice -body {
    set log [file join $scratch progress.txt]
    set mim::progress [open $log w]
    try {
        lassign [size_fails -corners fs -temp 85 -widest 2.0 -mc 8 -work [file join $scratch one_corner]] \
            code written text
    } finally {
        close $mim::progress
        set mim::progress ""
    }
    set channel [open [file join $scratch sizes writedriver.tcl]]
    set first [gets $channel]
    close $channel
    set sizes [source [file join $scratch sizes writedriver.tcl]]
    set width [dict get $sizes driver_w]
    set options [mim::writedriver::options [list -work [file join $scratch narrower]]]
    set narrower [format %.2f [expr {$width - 0.01}]]
    set below [dict get [lindex [mim::writedriver::check $narrower {{fs 85}} $options narrower] 0] margin]
    list $code $written $first [dict keys $sizes] [expr {$below < 250.0}] \
        [regexp {least width on the grid} $text] [regexp {halved driver fails the margin} $text] \
        [regexp {over 8 samples \(seeds 7 to 14\).*sigma [0-9.]+ mV} $text] \
        [regexp {margin less six sigma: [0-9.]+ - 6 x [0-9.]+ = [0-9.]+ mV at fs 85 C} $text]
} -result {0 1 {# written by mimsize writedriver -vdd 1.2 -corners {fs} -temp {85} -widest 2.0 -mc 8} {driver_w driver_l inverter_w inverter_l} 1 1 1 1 1}

# Reads the progress lines that writedriver-6.1 left.
test writedriver-6.2 {every search run of the sizing prints its line with the runs so far} -constraints spice -body {
    set channel [open [file join $scratch progress.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set steps {}
    set counts {}
    set bad {}
    foreach line $lines {
        if {[regexp {^writedriver: ([0-9.]+) um at fs 85 C, margin ([0-9.]+|none) mV, (pass|fail), (\d+) of at most (\d+) runs$} \
                $line -> width margin verdict count total]} {
            lappend steps $width
            lappend counts $count
            if {$count > $total || ($margin ne "none" && ($margin >= 250.0) != ($verdict eq "pass"))} {
                lappend bad $line
            }
        }
    }
    set folders [lmap folder [glob -directory [file join $scratch one_corner] -tails search_*] {
        mim::writedriver::Width [string range $folder 7 end]
    }]
    list [expr {[llength $steps] >= 3}] [expr {[lsort -real $steps] eq [lsort -real $folders]}] \
        [expr {$counts eq [lsort -integer $counts]}] $bad \
        [expr {[lsearch -glob $lines "writedriver: hand width * um at fs 85 C*"] >= 0}]
} -result {1 1 1 {} 1} -cleanup {
    if {[lsort -real $steps] ne [lsort -real $folders]} {
        puts "progress lines for [lsort -real $steps], search runs at [lsort -real $folders]"
    }
}

# A margin target of 100 mV sizes the driver far below the cell's spread.
test writedriver-6.3 {a margin less six sigma below 0 mV fails with both figures and writes nothing} -constraints spice -body {
    size_fails -corners fs -temp 85 -margin_min 100 -guard 0 -mc 8
} -match regexp -result {1 0 {.*margin less six sigma is -[0-9.]+ mV at fs 85 C.*worst margin [0-9.]+ mV, cell write trip sigma [0-9.]+ mV over 8 samples}}

# HAND WIDTH
set fits [mim::model::load_fits [file join $root tests cases models]]
set cell [mim::leaf::sizes bitcell]

test writedriver-7.1 {the stack carries nothing without a drop and less than one device with the whole drop} -body {
    set fit [mim::writedriver::driver_fit $fits fs 85]
    set stack [mim::writedriver::stack_current $fit 1.2 0.3 0.25]
    set single [mim::model::current $fit 1.0 0.95 0.05]
    list [mim::writedriver::stack_current $fit 1.2 0.25 0.25] [expr {$stack > 0.4 * $single && $stack < 0.6 * $single}] \
        [expr {[mim::writedriver::stack_current $fit 1.2 0.31 0.25] > $stack}]
} -result {0.0 1 1}

# By hand: 9.22 uA of pull-up current at the hand trip point of 304.5 mV, over
# 3.88 uA per um of stack at 54.5 mV, is 2.38 um.
test writedriver-7.2 {the hand width at fs 85 C is the write current over the stack current per um} -body {
    set row [mim::writedriver::hand $fits $cell 1.2 250 fs 85]
    list [format %.1f [dict get $row trip]] [format %.2f [expr {1e6 * [dict get $row current]}]] \
        [format %.2f [expr {1e6 * [dict get $row unit]}]] [format %.2f [dict get $row width]]
} -result {304.5 9.22 3.88 2.38}

test writedriver-7.3 {a target above the cell's hand trip point gives no width} -body {
    set row [mim::writedriver::hand $fits $cell 1.2 310 fs 85]
    list [format %.1f [dict get $row trip]] [dict get $row width]
} -result {304.5 {}}

test writedriver-7.4 {a corner without fits fails} -body {
    mim::writedriver::hand $fits $cell 1.2 250 fs 50
} -returnCodes error -match glob -result {mimsize writedriver: no fit for * at fs 50 C*}

proc hand_row {corner width} {
    dict create corner $corner temp 85 width $width
}

test writedriver-7.5 {the widest hand width is the worst, in either order} -body {
    list [dict get [mim::writedriver::hand_worst [list [hand_row fs 1.2] [hand_row ss 0.9]]] corner] \
        [dict get [mim::writedriver::hand_worst [list [hand_row ss 0.9] [hand_row fs 1.2]]] corner]
} -result {fs fs}

test writedriver-7.6 {a corner without a hand width is worse than any width, in either order} -body {
    list [dict get [mim::writedriver::hand_worst [list [hand_row fs 3.9] [hand_row ss ""]]] corner] \
        [dict get [mim::writedriver::hand_worst [list [hand_row ss ""] [hand_row fs 3.9]]] corner]
} -result {ss ss}

test writedriver-7.7 {widths go to the grid and stay within the limits} -body {
    list [mim::writedriver::on_grid 1.384 0.42 4.0] [mim::writedriver::on_grid 1.386 0.42 4.0] \
        [mim::writedriver::on_grid 0.3 0.42 4.0] [mim::writedriver::on_grid 5.1 0.42 4.0]
} -result {1.38 1.39 0.42 4.0}

test writedriver-7.8 {a run at the target margin rescales to its own width} -body {
    set fit [mim::writedriver::driver_fit $fits fs 85]
    format %.4f [mim::writedriver::rescale $fit 1.2 310.0 1.4 250.0 250.0]
} -result 1.4000

test writedriver-7.9 {a run below the target rescales wider and one above rescales narrower} -body {
    set fit [mim::writedriver::driver_fit $fits fs 85]
    list [expr {[mim::writedriver::rescale $fit 1.2 310.0 1.4 249.0 250.0] > 1.4}] \
        [expr {[mim::writedriver::rescale $fit 1.2 310.0 1.4 251.0 250.0] < 1.4}]
} -result {1 1}

test writedriver-7.10 {no flip, or a margin or target at the trip point, gives no rescaled width} -body {
    set fit [mim::writedriver::driver_fit $fits fs 85]
    list [mim::writedriver::rescale $fit 1.2 310.0 1.4 "" 250.0] \
        [mim::writedriver::rescale $fit 1.2 310.0 1.4 310.0 250.0] \
        [mim::writedriver::rescale $fit 1.2 310.0 1.4 260.0 310.0]
} -result {{} {} {}}

# SEARCH
# A margin of 310 - 83.7/W mV crosses 250 mV at 1.395 um, so 1.4 um is the
# least passing width on the grid.
proc synthetic {target width} {
    global tried
    lappend tried $width
    set margin [expr {310.0 - 83.7 / $width}]
    list [format %.1f $margin] [expr {$margin >= $target}]
}

proc search_from {start {low 0.42} {target 250.0}} {
    global tried
    set tried {}
    set found [mim::search::least_passing_near [list synthetic $target] $start $low 4.0 0.01 0.02 14 "driver width"]
    list [dict get $found value] [dict get $found settled] [llength [lsort -unique $tried]] [lsort -real -unique $tried]
}

test writedriver-8.1 {a start at the answer takes three runs} -body {
    search_from 1.4
} -result {1.4 1 3 {1.38 1.39 1.4}}

test writedriver-8.2 {a start one step below the answer takes three runs} -body {
    lrange [search_from 1.39] 0 2
} -result {1.4 1 3}

test writedriver-8.3 {a start far below widens upwards} -body {
    lrange [search_from 0.98] 0 1
} -result {1.4 1}

test writedriver-8.4 {a start far above widens downwards} -body {
    lrange [search_from 2.38] 0 1
} -result {1.4 1}

test writedriver-8.5 {the search never runs under a floor known to fail} -body {
    lassign [search_from 2.38 1.3] value settled count widths
    list $value [expr {[lindex $widths 0] >= 1.3}]
} -result {1.4 1}

test writedriver-8.6 {a passing floor is the answer} -body {
    lindex [search_from 1.0 0.42 10.0] 0
} -result 0.42

test writedriver-8.7 {a target out of reach fails with the best width} -body {
    search_from 1.4 0.42 300.0
} -returnCodes error -result {target cannot be met: the best driver width, 4, gives 289.1}

test writedriver-8.8 {an empty range fails} -body {
    mim::search::least_passing_near {synthetic 250.0} 1.4 2.0 1.0 0.01 0.02 10
} -returnCodes error -match glob -result {search range from 2.0 to 1.0 is empty}

# PROGRESS
test writedriver-9.1 {a progress line gives the width, margin, verdict and runs} -body {
    set mim::writedriver::runs 9
    set mim::writedriver::budget 157
    mim::writedriver::step_line {fs 85} 1.38 248.74 0
} -result {writedriver: 1.38 um at fs 85 C, margin 248.7 mV, fail, 9 of at most 157 runs}

test writedriver-9.2 {a run without a flip reads none} -body {
    set mim::writedriver::runs 3
    set mim::writedriver::budget ""
    mim::writedriver::step_line {ss 0} 0.7 "" 0
} -result {writedriver: 0.7 um at ss 0 C, margin none mV, fail, 3 runs}

# By hand: a round takes at most the nominal cell, the reference width, the
# start, 10 search runs and 15 corners, 28 runs, three rounds 84, and the
# halved driver and 40 samples add 55.
test writedriver-9.3 {the run budget of the Makefile's sizing} -body {
    set options [mim::writedriver::options {}]
    mim::writedriver::run_budget $options [mim::writedriver::points $options]
} -result 139

test writedriver-9.4 {progress lines go to the channel set, and nowhere when it is empty} -body {
    set path [file join $scratch lines.txt]
    set mim::progress [open $path w]
    mim::progress "first"
    close $mim::progress
    set mim::progress ""
    mim::progress "second"
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -result "first\n"

# CELL SPREAD
test writedriver-10.1 {mean and sample sigma of the trip points} -body {
    set statistics [mim::writedriver::spread {-2.0 0.0 2.0 4.0}]
    list [format %.4f [dict get $statistics mean]] [format %.4f [dict get $statistics sigma]] \
        [dict get $statistics count] [dict get $statistics least] [dict get $statistics greatest]
} -result {1.0000 2.5820 4 -2.0 4.0}

test writedriver-10.2 {one trip point gives no sigma} -body {
    mim::writedriver::spread {300.0}
} -returnCodes error -match glob -result {*1 write trip points give no sigma}

test writedriver-10.3 {a trip point that is not a number fails} -body {
    list [catch {mim::writedriver::spread {300.0 abc}} one] [catch {mim::writedriver::spread {300.0 nan}} two] \
        [catch {mim::writedriver::spread {300.0 inf}} three] [string match *'abc'* $one]
} -result {1 1 1 1}

proc worst_row {margin} {
    dict create corner fs temp 85 margin $margin
}

# 250.0 - 6 x 41.65 = 0.1 mV and 250.0 - 6 x 41.683 = -0.098 mV
test writedriver-10.4 {a margin less six sigma just above 0 mV passes} -body {
    format %.2f [mim::writedriver::writable [worst_row 250.0] {count 40 sigma 41.65}]
} -result 0.10

test writedriver-10.5 {a margin less six sigma just below 0 mV fails with both figures} -body {
    mim::writedriver::writable [worst_row 250.0] {count 40 sigma 41.683}
} -returnCodes error -result {mimsize writedriver: margin less six sigma is -0.1 mV at fs 85 C, not above 0 mV: worst margin 250.0 mV, cell write trip sigma 41.7 mV over 40 samples}

test writedriver-10.6 {a margin less six sigma of exactly 0 mV fails} -body {
    mim::writedriver::writable [worst_row 240.0] {count 40 sigma 40.0}
} -returnCodes error -match glob -result {*is 0.0 mV at fs 85 C, not above 0 mV*}

test writedriver-10.7 {a worst corner without a flip fails} -body {
    mim::writedriver::writable [worst_row ""] {count 40 sigma 30.0}
} -returnCodes error -match glob -result {*no margin at fs 85 C*}

# A copy W sweep as wrdata writes it: the swept value, Q and QB. In the good
# table Q - QB goes from 0.9 to -0.7 V between 0.85 and 0.86, so the crossing
# is at 0.855625 and the trip point at 1.2 - 0.855625 = 344.38 mV.
proc sample_folder {name rows} {
    global scratch
    set folder [file join $scratch samples $name]
    file delete -force $folder
    file mkdir $folder
    if {[llength $rows]} {
        table_file samples/$name/writetrip.dat $rows
    }
    return $folder
}

test writedriver-10.8 {a sample's trip point is VDD less the swept level where Q and QB cross} -body {
    set folder [sample_folder good {{0.8 1.2 0.1} {0.85 1.1 0.2} {0.86 0.3 1.0} {1.2 0.0 1.2}}]
    format %.2f [mim::writedriver::sample_trip $folder 1.2 "the sample with seed 7"]
} -result 344.38

test writedriver-10.9 {a sample that does not flip fails and names itself} -body {
    set folder [sample_folder stuck {{0.0 1.2 0.0} {0.6 1.1 0.1} {1.2 0.9 0.2}}]
    list [catch {mim::writedriver::sample_trip $folder 1.2 "the sample with seed 9 at fs 85 C"} message] \
        $::errorCode [string match "*the sample with seed 9 at fs 85 C does not flip*$folder*" $message]
} -result {1 {MIM WRITEDRIVER NOFLIP} 1}

test writedriver-10.10 {a garbled sample table fails} -body {
    set folder [sample_folder garbled {{0.0 1.2 0.0} {0.6 x 0.1} {1.2 0.0 1.2}}]
    list [catch {mim::writedriver::sample_trip $folder 1.2 "the sample with seed 8"} message] $::errorCode \
        [string match "*seed 8*writetrip.dat line 3*" $message]
} -result {1 {MIM WRITEDRIVER RUN} 1}

test writedriver-10.11 {a missing sample table fails} -body {
    set folder [sample_folder missing {}]
    list [catch {mim::writedriver::sample_trip $folder 1.2 "the sample with seed 8"} message] $::errorCode \
        [string match "*no table*writetrip.dat*" $message]
} -result {1 {MIM WRITEDRIVER RUN} 1}

test writedriver-10.12 {forty seeds count up from the first} -body {
    set seeds [mim::writedriver::seeds [mim::writedriver::options {-seed 7}]]
    list [llength $seeds] [lindex $seeds 0] [lindex $seeds end]
} -result {40 7 46}

# KIT MISMATCH
test writedriver-11.1 {both cell constants are read, not the lvt ones} -body {
    set path [write_file [file join $scratch global.spice] [join {
        ".param"
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT"
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT"
    } \n]]
    mim::writedriver::mismatch_constants $path
} -result {nfet_01v8 3.356e-03 pfet_01v8 5.856e-03}

test writedriver-11.2 {a models file with only the lvt constants fails} -body {
    set path [write_file [file join $scratch lvt_only.spice] [join {
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02"
    } \n]]
    mim::writedriver::mismatch_constants $path
} -returnCodes error -match glob -result {*lvt_only.spice sets no sw_mm_vth0_sky130_fd_pr__nfet_01v8}

test writedriver-11.3 {a constant that is not a number fails} -body {
    set path [write_file [file join $scratch garbled.spice] [join {
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {avt}"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03"
    } \n]]
    mim::writedriver::mismatch_constants $path
} -returnCodes error -match glob -result {*nfet_01v8 is '{avt}', not a positive number}

test writedriver-11.4 {a missing models file fails} -body {
    mim::writedriver::mismatch_constants [file join $scratch absent.spice]
} -returnCodes error -match glob -result {*absent.spice does not exist}

# By hand: 5.856 mV um / sqrt(0.42 x 0.3 um2) = 16.50 mV for the pull-up, and
# 3.356 mV um / sqrt(0.58 x 0.15 um2) = 11.38 mV times 1.4187 x 1.3874 x 1.6427
# = 36.79 mV for the access device.
test writedriver-11.5 {the kit's threshold sigma of the pull-up and the access device} -body {
    list [format %.2f [mim::writedriver::device_sigma pfet_01v8 5.856e-3 0.42 0.3]] \
        [format %.2f [mim::writedriver::device_sigma nfet_01v8 3.356e-3 0.58 0.15]]
} -result {16.50 36.79}

test writedriver-11.6 {a threshold shift lowers an nfet gate and raises a pfet gate} -body {
    set access [mim::writedriver::shifted_cell $cell XPG1 0.02]
    set pull_up [mim::writedriver::shifted_cell $cell XPU1 0.02]
    list [regexp -line {^XPG1 BL shifted_gate Q VGND } $access] [regexp -line {^VSHIFT shifted_gate WL -0.02$} $access] \
        [regexp -line {^VSHIFT shifted_gate QB 0.02$} $pull_up] [regexp -all -line {^VSHIFT } $pull_up]
} -result {1 1 1 1}

test writedriver-11.7 {a shift of a device the cell does not have fails} -body {
    mim::writedriver::shifted_cell $cell XPG9 0.02
} -returnCodes error -match glob -result {*no device XPG9}

# Only the access device counts, so the estimate is its own sigma.
test writedriver-11.8 {the estimate adds each device's term in quadrature} -body {
    set slopes {XPG1 1.0 XPU1 0.0 XPD1 0.0 XPG2 0.0 XPU2 0.0 XPD2 0.0}
    set one [mim::writedriver::pelgrom $cell {nfet_01v8 3.356e-3 pfet_01v8 5.856e-3} $slopes]
    dict set slopes XPU1 -1.0
    set two [mim::writedriver::pelgrom $cell {nfet_01v8 3.356e-3 pfet_01v8 5.856e-3} $slopes]
    list [format %.2f [dict get $one sigma]] [format %.2f [dict get $two sigma]]
} -result {36.79 40.32}

test writedriver-11.9 {a device without a slope fails} -body {
    mim::writedriver::pelgrom $cell {nfet_01v8 3.356e-3 pfet_01v8 5.856e-3} {XPG1 1.0}
} -returnCodes error -match glob -result {*no threshold slope for XPU1}

# CELL SPREAD AGAINST A SECOND ESTIMATE
test writedriver-12.1 {the nominal cell run gives the write trip of mim::bitcell::check} -constraints spice -body {
    set options [mim::writedriver::options [list -work [file join $scratch nominal]]]
    set trip [lindex [mim::writedriver::cell_trips $cell {tt 27} {""} $options nominal] 0]
    set bitcell_options [mim::bitcell::options [list -work [file join $scratch nominal_check]]]
    set row [lindex [mim::bitcell::check $cell {{tt 27}} $bitcell_options] 0]
    expr {abs($trip - [dict get $row write]) < 0.001 ? "agrees" : "$trip against [dict get $row write] mV"}
} -result agrees

# The access device's threshold raised by 1 V keeps it off.
test writedriver-12.2 {a sample that cannot be written fails and names its seed} -constraints spice -body {
    set options [mim::writedriver::options [list -work [file join $scratch unwritable]]]
    set deck [mim::bitcell::deck $cell fs 85 1.2 7 [mim::writedriver::shifted_cell $cell XPG1 1.0]]
    list [catch {mim::writedriver::cell_trips $cell {fs 85} {} $options stuck [list seed_7 $deck]} message] \
        $::errorCode [string match "*the sample with seed 7 at fs 85 C does not flip*" $message]
} -result {1 {MIM WRITEDRIVER NOFLIP} 1}

# The body returns "pelgrom X mV, mc Y mV, ratio Z", so a failure shows the numbers.
proc ratio_within {expected actual} {
    lassign $expected least most
    if {![regexp {ratio ([0-9.]+)$} $actual -> ratio]} {
        return 0
    }
    expr {$ratio >= $least && $ratio <= $most}
}
customMatch ratio ratio_within

test writedriver-12.3 {Pelgrom with the threshold slopes is within 0.67 to 1.5 of 40 samples at fs 85 C} -constraints spice -body {
    set options [mim::writedriver::options [list -work [file join $scratch spread]]]
    set samples [mim::writedriver::cell_trips $cell {fs 85} [mim::writedriver::seeds $options] $options monte_carlo]
    set sigma [dict get [mim::writedriver::spread $samples] sigma]
    set slopes [mim::writedriver::sensitivities $cell {fs 85} $options]
    set estimate [dict get [mim::writedriver::pelgrom $cell [mim::writedriver::mismatch_constants] $slopes] sigma]
    format "pelgrom %.2f mV, mc %.2f mV, ratio %.3f" $estimate $sigma [expr {$estimate / $sigma}]
} -match ratio -result {0.67 1.5}

cleanupTests
file delete -force $scratch
