package require tcltest
namespace import tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require mim
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    mim-writedriver-[pid]]
file mkdir $scratch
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
# with the header and the supply that signoff would give it.
proc standin_colslice {} {
    mim::leaf::load_script bitcell
    mim::leaf::load_script writedriver
    set ports {BL BLB}
    for {set row 0} {$row < 16} {incr row} {
        lappend ports WL$row
    }
    lappend ports Q0 QB0 PCH_B WEN D WGND ISO SAE SAO SAOB Q VPWR VGND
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

# SIZING
test writedriver-6.1 {one corner is sized to the least width and the file names the command} -constraints spice -body {
    lassign [size_fails -corners fs -temp 85 -widest 2.0] code written text
    set channel [open [file join $scratch sizes writedriver.tcl]]
    set first [gets $channel]
    close $channel
    set sizes [source [file join $scratch sizes writedriver.tcl]]
    set width [dict get $sizes driver_w]
    set options [mim::writedriver::options [list -work [file join $scratch narrower]]]
    set narrower [format %.2f [expr {$width - 0.01}]]
    set below [dict get [lindex [mim::writedriver::check $narrower {{fs 85}} $options narrower] 0] margin]
    list $code $written $first [dict keys $sizes] [expr {$below < 250.0}] \
        [regexp {least width on the grid} $text] [regexp {halved driver fails the margin} $text]
} -result {0 1 {# written by mimsize writedriver -vdd 1.2 -corners {fs} -temp {85} -widest 2.0} {driver_w driver_l inverter_w inverter_l} 1 1 1}

cleanupTests
file delete -force $scratch
