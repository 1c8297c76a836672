package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim
set mim::progress ""
cd $root

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-bitcell-[pid]]
file mkdir $scratch
testConstraint spice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]
set models [file join $root tests cases models]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# WORST PICK
test bitcell-1.1 {the least value is picked when it comes first} -body {
    dict get [mim::search::worst {{name a trip 210.0} {name b trip 320.5} {name c trip 250.0}} trip] name
} -result a

test bitcell-1.2 {the least value is picked when it comes last} -body {
    dict get [mim::search::worst {{name c trip 250.0} {name b trip 320.5} {name a trip 210.0}} trip] name
} -result a

test bitcell-1.3 {a cell that does not flip is the worst write} -body {
    dict get [mim::bitcell::worst_write {{folder x write 180.0} {folder y write ""} {folder z write 90.0}}] folder
} -result y

test bitcell-1.4 {an empty list has no worst} -body {
    mim::search::worst {} trip
} -returnCodes error -match glob -result {no rows*}

# BISECTION
proc ramp {target value} {
    set figure [expr {1000.0 * $value - 400.0}]
    list $figure [expr {$figure >= $target}]
}

test bitcell-2.1 {the least passing width is found on the grid} -body {
    set found [mim::search::least_passing {ramp 230.0} 0.42 0.84 0.01 8]
    list [dict get $found value] [dict get $found figure] [dict get $found settled]
} -result {0.63 230.0 1}

test bitcell-2.2 {a target just out of reach fails with the best figure} -body {
    mim::search::least_passing {ramp 440.1} 0.42 0.84 0.01 8 "access width"
} -returnCodes error -result {target cannot be met: the best access width, 0.84, gives 440.0}

test bitcell-2.3 {a target met at the narrow end returns the narrow end} -body {
    dict get [mim::search::least_passing {ramp 10.0} 0.42 0.84 0.01 8] value
} -result 0.42

test bitcell-2.4 {a fixed count of steps leaves the search unsettled} -body {
    set found [mim::search::least_passing {ramp 230.0} 0.42 0.84 0.01 2]
    list [dict get $found settled] [dict get $found evaluations]
} -result {0 4}

# WRITE TRIP EXTRACTION
test bitcell-3.1 {the crossing is interpolated between points} -body {
    set path [write_file [file join $scratch trip.dat] \
        " v-sweep v(q_w) v(qb_w)\n0.0 1.2 0.0\n0.8 0.9 0.1\n0.9 0.6 0.3\n1.0 0.2 0.5\n"]
    format %.1f [mim::bitcell::write_trip_from $path 1.2]
} -result 250.0

test bitcell-3.2 {a cell that never flips is reported as such, not as zero} -body {
    set path [write_file [file join $scratch noflip.dat] \
        " v-sweep v(q_w) v(qb_w)\n0.0 1.2 0.0\n0.6 1.0 0.1\n1.2 0.8 0.2\n"]
    mim::bitcell::write_trip_from $path 1.2
} -returnCodes error -match glob -result {*do not cross*}

test bitcell-3.3 {a cell that starts in the wrong state fails} -body {
    set path [write_file [file join $scratch wrong.dat] \
        " v-sweep v(q_w) v(qb_w)\n0.0 0.0 1.2\n0.6 0.0 1.2\n"]
    mim::bitcell::write_trip_from $path 1.2
} -returnCodes error -match glob -result {*did not hold the 1*}

test bitcell-3.4 {a garbled trip table fails} -body {
    set path [write_file [file join $scratch garbled.dat] \
        " v-sweep v(q_w) v(qb_w)\n0.0 1.2 0.0\n0.6 abc 0.1\n"]
    mim::bitcell::write_trip_from $path 1.2
} -returnCodes error -match glob -result {*line 3*abc*}

# BAD INPUT
proc size_fails {args} {
    global scratch
    set out [file join $scratch sizes bitcell.tcl]
    file delete -force $out
    set code [catch {mim::bitcell::size -out $out -work [file join $scratch work] {*}$args} message]
    list $code [file exists $out] $message
}

test bitcell-4.1 {an unknown corner fails and writes nothing} -body {
    size_fails -corners {tt xx}
} -match glob -result {1 0 {*unknown corner 'xx'*}}

test bitcell-4.2 {the made-up kit nokit fails} -body {
    size_fails -kit nokit
} -match glob -result {1 0 {*unknown kit 'nokit'*}}

test bitcell-4.3 {a negative supply fails} -body {
    size_fails -vdd -1.2
} -match glob -result {1 0 {*-vdd '-1.2'*}}

test bitcell-4.4 {a supply that is not a number fails} -body {
    size_fails -vdd high
} -match glob -result {1 0 {*-vdd 'high'*}}

test bitcell-4.5 {a missing model folder fails} -body {
    size_fails -models [file join $scratch nomodels]
} -match glob -result {1 0 {*nomodels*}}

test bitcell-4.6 {a garbled model table fails and names the line} -setup {
    set folder [file join $scratch garbled_models]
    file delete -force $folder
    file copy $models $folder
    set path [file join $folder alpha.tsv]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 5 [regsub {\t[0-9.e+-]+\t} [lindex $lines 5] "\tabc\t"]
    write_file $path [join $lines \n]
} -body {
    size_fails -models $folder
} -match glob -result {1 0 {*alpha.tsv*line 6*}}

test bitcell-4.7 {a target that cannot be met fails with the best figure} -constraints spice -body {
    size_fails -corners fs -temp 85 -write_min 900 -steps 2 -rounds 1
} -match regexp -result {1 0 {.*write trip target 960.0 mV at fs 85 C.*gives [0-9.]+.*}}

test bitcell-4.8 {an unknown option fails} -body {
    size_fails -cell_ratio 2
} -match glob -result {1 0 {*unknown option -cell_ratio*}}

# COMMANDS
test bitcell-4.9 {mimsize in tclsh names its commands when called bare} -body {
    mimsize
} -returnCodes error -match glob -result {usage: mimsize COMMAND*model*bitcell*senseamp*writedriver*}

test bitcell-4.10 {mimsize in tclsh refuses an unknown command} -body {
    mimsize latch
} -returnCodes error -match glob -result {mimsize: unknown command 'latch'*}

test bitcell-4.11 {the wrapper exits non-zero with the message} -body {
    list [catch {exec [file join $root bin mimsize] bitcell -corners {tt xx} -out [file join $scratch wrapper.tcl] 2>@1} message] \
        [string match {*unknown corner 'xx'*} $message] [file exists [file join $scratch wrapper.tcl]]
} -result {1 1 0}

# HAND AGAINST NGSPICE
test bitcell-5.1 {hand SNM and write trip land within 25% of ngspice at tt} -constraints spice -body {
    set fits [mim::model::load_fits $models]
    set sizes [mim::bitcell::size_dict 0.63 0.3]
    set hand [mim::bitcell::hand $fits $sizes 1.2 tt 27]
    set options [mim::bitcell::options [list -work [file join $scratch work]]]
    set spice [lindex [mim::bitcell::check $sizes {{tt 27}} $options] 0]
    set snm_ratio [expr {[dict get $hand snm] / [dict get $spice snm]}]
    set trip_ratio [expr {[dict get $hand write] / [dict get $spice write]}]
    list [expr {abs($snm_ratio - 1) < 0.25}] [expr {abs($trip_ratio - 1) < 0.25}]
} -result {1 1}

cleanupTests
file delete -force $scratch
