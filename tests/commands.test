package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim
cd $root
set mim::progress ""

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-commands-[pid]]
file delete -force $scratch
file mkdir $scratch
testConstraint spice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

proc write_file {path text} {
    file mkdir [file dirname $path]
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

proc make_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    return $folder
}

# Files below FOLDER, so that a test can show that nothing was written.
proc files_below {folder} {
    if {![file exists $folder]} {
        return {}
    }
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_below $path]
        } else {
            lappend found $path
        }
    }
    return $found
}

# A stand-in project root: copies of the sizes and model tables, so that a
# refusal that went wrong could only touch the copies.
proc stand_in {name} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder tests cases]
    file copy [file join $root sizes] [file join $folder sizes]
    file copy [file join $root leaf] [file join $folder leaf]
    file copy [file join $root tests cases models] [file join $folder tests cases models]
    return $folder
}

proc in_root {folder script} {
    set saved $mim::root
    set mim::root $folder
    try {
        uplevel 1 $script
    } finally {
        set mim::root $saved
    }
}

# USAGE
foreach {number tool name} {
    1 mimsize model
    2 mimsize bitcell
    3 mimsize senseamp
    4 mimsize writedriver
    5 mimtile leaf
    6 mimtile column
} {
    test commands-1.$number "$tool $name -help lists every option with its default and unit" -body {
        lassign [dict get $mim::commands::table $tool $name] - space
        set text [$tool $name -help]
        set missing {}
        foreach option [dict keys [set ${space}::defaults]] {
            set unit [lindex [dict get [set ${space}::help] $option] 0]
            if {![regexp -line "^  -$option +\\S.* +$unit +\\S" $text]} {
                lappend missing $option
            }
        }
        list [string match "usage: $tool $name*" $text] $missing
    } -result {1 {}}
}

test commands-1.7 {every option of every built command has a help line} -body {
    set missing {}
    dict for {tool commands} $mim::commands::table {
        dict for {name entry} $commands {
            lassign $entry procedure space
            if {$procedure eq ""} {
                continue
            }
            foreach option [dict keys [set ${space}::defaults]] {
                if {![dict exists [set ${space}::help] $option]} {
                    lappend missing "$tool $name -$option"
                }
            }
        }
    }
    set missing
} -result {}

test commands-1.8 {mimsize with no command fails with the list of commands} -body {
    mimsize
} -returnCodes error -match glob -result {usage: mimsize COMMAND*bitcell*writedriver*comparator*(not built yet)*}

test commands-1.9 {mimtile leaf with no name fails with its usage} -body {
    mimtile leaf
} -returnCodes error -match glob -result {mimtile leaf needs NAME*usage: mimtile leaf NAME*-out*}

test commands-1.10 {mimsize -help lists the commands without failing} -body {
    mimsize -help
} -match glob -result {usage: mimsize COMMAND*}

foreach {number script name} {
    1 {mimsize comparator -style strongarm} {mimsize comparator}
    5 {mimviews build/colbuf16x12 -lef} {mimviews}
} {
    test commands-2.$number "$name says by name that it is not built yet" -body {
        list [catch $script message options] [lrange [dict get $options -errorcode] 0 2] \
            [string match "$name is not built yet*" $message]
    } -result {1 {MIM USAGE NOTBUILT} 1}
}

# WRAPPERS
test commands-3.1 {bin/mimsize passes the whole usage through with exit 0} -body {
    set text [exec [file join $root bin mimsize] writedriver -help]
    set lines [llength [split $text \n]]
    list [string match "usage: mimsize writedriver*" $text] \
        [expr {$lines == [dict size $mim::writedriver::defaults] + 3}]
} -result {1 1}

test commands-3.2 {bin/mimsize fails on a command that is not built} -body {
    list [catch {exec [file join $root bin mimsize] comparator 2>@1} message] \
        [string match "*mimsize comparator is not built yet*" $message]
} -result {1 1}

test commands-3.3 {bin/mimviews fails and says why} -body {
    list [catch {exec [file join $root bin mimviews] -lef 2>@1} message] \
        [string match "mimviews is not built yet*" $message]
} -result {1 1}

test commands-3.4 {bin/mimtile passes a usage of several lines through} -constraints magic -body {
    set code [catch {exec [file join $root bin mimtile] leaf 2>@1} message]
    list $code [string match "*needs NAME*usage: mimtile leaf NAME*-out*build/leaf*" $message]
} -result {1 1}

# FROM ANOTHER FOLDER
test commands-4.1 {default paths resolve from the project's root} -setup {
    set here [pwd]
    cd [make_folder elsewhere]
} -body {
    set options [mim::bitcell::options {}]
    list [dict get $options models] [dict get $options out] [dict get $options work]
} -cleanup {
    cd $here
} -result [list [file join $root tests cases models] [file join $root sizes bitcell.tcl] \
    [file join $root build mimsize bitcell]]

test commands-4.2 {a given path resolves from the current folder} -setup {
    set here [pwd]
    set elsewhere [make_folder elsewhere]
    cd $elsewhere
} -body {
    expr {[dict get [mim::writedriver::options {-out mine.tcl}] out] eq [file join $elsewhere mine.tcl]}
} -cleanup {
    cd $here
} -result 1

test commands-4.3 {a missing model folder names the path tried} -setup {
    set here [pwd]
    set elsewhere [make_folder elsewhere]
    cd $elsewhere
} -body {
    list [catch {exec [file join $root bin mimsize] bitcell -models nowhere -out x.tcl 2>@1} message] \
        [string match "*[file join $elsewhere nowhere]*" $message] [file exists x.tcl]
} -cleanup {
    cd $here
} -result {1 1 0}

test commands-4.4 {bin/mimsize from another folder writes where -out says and runs under the root} -constraints spice -setup {
    set here [pwd]
    set elsewhere [make_folder elsewhere]
    cd $elsewhere
} -body {
    set text [exec [file join $root bin mimsize] model -corners tt -temp 27 -out tables -jobs 1]
    list [file exists [file join $elsewhere tables alpha.tsv]] \
        [file exists [file join $root build mimsize model tt_27 run.sp]] \
        [regexp -line {^  nfet_01v8_lvt +0.35 +[0-9.]+ +[0-9.]+ } $text]
} -cleanup {
    cd $here
} -result {1 1 1}

test commands-4.5 {bin/mimtile from another folder writes where -out says} -constraints magic -setup {
    set here [pwd]
    set elsewhere [make_folder elsewhere]
    cd $elsewhere
} -body {
    exec [file join $root bin mimtile] leaf taprow -out leaves
    lsort [lmap path [glob -directory leaves *] {file tail $path}]
} -cleanup {
    cd $here
} -result {taprow.mag taprow.spice}

# PARTIAL RUNS
foreach {number tool name arguments file} {
    1 mimsize bitcell {-vdd 1.2 -corners {tt ss} -temp {27} -guard 0 -write_min 150} sizes/bitcell.tcl
    2 mimsize writedriver {-corners fs -temp 85} sizes/writedriver.tcl
    3 mimsize senseamp {-mc 4} sizes/senseamp.tcl
    4 mimsize model {-corners {tt ss ff sf fs} -temp {0 85}} tests/cases/models/alpha.tsv
} {
    test commands-5.$number "$tool $name $arguments refuses to replace $file" -body {
        set folder [stand_in partial_$number]
        set before [read_file [file join $folder $file]]
        in_root $folder {
            set code [catch {$tool $name {*}$arguments} message]
        }
        list $code [string match "*less than the full set*will not replace [file join $folder $file]*-out*-force*" $message] \
            [expr {[read_file [file join $folder $file]] eq $before}] [file exists [file join $folder build]]
    } -result {1 1 1 0}
}

test commands-5.5 {a partial run with -force replaces the sizes and prints each change} -constraints spice -body {
    set folder [stand_in forced]
    in_root $folder {
        set text [mimsize bitcell -corners tt -temp 27 -guard 0 -write_min 150 -force]
    }
    set first [lindex [split [read_file [file join $folder sizes bitcell.tcl]] \n] 0]
    list [regexp -line {^  access_w +0\.58 -> [0-9.]+$} $text] $first
} -result {1 {# written by mimsize bitcell -vdd 1.2 -corners {tt} -temp {27} -write_min 150 -guard 0}}

test commands-5.6 {a full set of corners and temperatures needs no -force} -body {
    set folder [stand_in full]
    in_root $folder {
        set options [mim::bitcell::options {-temp {85 27 0}}]
        mim::options::refuse_partial mim::bitcell $options {-temp {85 27 0}} [dict get $options out]
    }
} -result {}

test commands-5.7 {one sample fewer than the default is partial} -body {
    set folder [stand_in fewer]
    in_root $folder {
        set options [mim::senseamp::options {-mc 39}]
        catch {mim::options::refuse_partial mim::senseamp $options {-mc 39} [dict get $options out]} message
    }
    string match "*-mc 39 covers less*" $message
} -result 1

test commands-5.8 {more samples than the default are not partial} -body {
    set folder [stand_in more]
    in_root $folder {
        set options [mim::senseamp::options {-mc 41}]
        mim::options::refuse_partial mim::senseamp $options {-mc 41} [dict get $options out]
    }
} -result {}

# RECORDED COMMAND LINE
test commands-6.1 {the first line records every option given but the run folders} -body {
    set arguments {-guard 0 -write_min 150 -jobs 2 -out x.tcl -work w}
    set options [mim::bitcell::options $arguments]
    mim::bitcell::command_line $options $arguments
} -result {mimsize bitcell -vdd 1.2 -corners {tt ss ff sf fs} -temp {0 27 85} -write_min 150 -guard 0}

test commands-6.2 {the default run records only the options always shown} -body {
    mim::senseamp::command_line [mim::senseamp::options {}] {}
} -result {mimsize senseamp -style latch -vdd 1.2 -swing_min 6sigma -mc 40 -seed 7}

test commands-6.3 {an option without a value fails} -body {
    mim::bitcell::options {-guard}
} -returnCodes error -match glob -result {*option -guard needs a value*}

# CHANGED SIZES
test commands-7.1 {each changed size is listed as old and new} -body {
    mim::leaf::changes sizes/x.tcl {a b c} {a 0.58 b 0.15 c 1} {a 0.5 b 0.15 c 1.0}
} -result "replaced sizes/x.tcl:\n  a           0.58 -> 0.5"

test commands-7.2 {an unchanged file says so} -body {
    mim::leaf::changes sizes/x.tcl {a b} {a 0.58 b 0.15} {a 0.58 b 0.15}
} -result {replaced sizes/x.tcl, no size changed}

test commands-7.3 {a new file is only named} -body {
    set path [file join $scratch new sizes.tcl]
    mim::leaf::write_sizes $path {a} {a 1.0} "mimsize test"
} -match glob -result {wrote */new/sizes.tcl}

test commands-7.4 {a replaced file lists its changes and a new key as none before} -body {
    set path [write_file [file join $scratch old.tcl] "return {a 1.0}\n"]
    mim::leaf::write_sizes $path {a b} {a 2.0 b 3.0} "mimsize test"
} -match glob -result "replaced *old.tcl:\n  a           1.0 -> 2.0\n  b           none -> 3.0"

# BROKEN SIZES FILES
set broken {
    missing  {}
    unparsed "return \{\n    width 1.0\n"
    key      "return \{\n    width 1.0\n\}\n"
    number   "return \{\n    width 0.5x8\n    length 0.35\n\}\n"
}
set broken_message {
    missing  {*precharge.tcl is missing*}
    unparsed {*precharge.tcl does not parse*}
    key      {*precharge.tcl lacks the key length*}
    number   {*precharge.tcl: width is '0.5x8', not a positive number*}
}

proc break_sizes {kind} {
    global root scratch broken
    set folder [file join $scratch broken_$kind]
    file delete -force $folder
    file copy [file join $root sizes] $folder
    set path [file join $folder precharge.tcl]
    file delete $path
    if {$kind ne "missing"} {
        write_file $path [dict get $broken $kind]
    }
    return $folder
}

set number 0
foreach kind [dict keys $broken] {
    incr number
    test commands-8.$number "a $kind sizes file fails mimtile leaf with its name and writes nothing" -setup {
        set mim::leaf::folder [break_sizes $kind]
        set out [file join $scratch leaf_$kind]
    } -body {
        set code [catch {mimtile leaf precharge -out $out} message]
        list $code [string match [dict get $broken_message $kind] $message] [files_below $out]
    } -cleanup {
        set mim::leaf::folder ""
    } -result {1 1 {}}

    test commands-8.[expr {$number + 4}] "a $kind sizes file fails mimsize writedriver before any run" -setup {
        set mim::leaf::folder [break_sizes $kind]
        set base [file join $scratch driver_$kind]
    } -body {
        set code [catch {mimsize writedriver -out [file join $base sizes.tcl] -work [file join $base work]} message]
        list $code [string match [dict get $broken_message $kind] $message] [files_below $base]
    } -cleanup {
        set mim::leaf::folder ""
    } -result {1 1 {}}
}

test commands-8.9 {a broken sizes file fails mimtile column before it writes} -setup {
    set mim::leaf::folder [break_sizes number]
    set leaves [file join $scratch column_leaves]
    foreach name {bitcell taprow datalatch outlatch senseamp writedriver precharge} {
        foreach suffix {mag spice} {
            write_file [file join $leaves $name.$suffix] ""
        }
    }
    set out [file join $scratch column_out]
} -body {
    set code [catch {mimtile column -leaves $leaves -out $out} message]
    list $code [string match [dict get $broken_message number] $message] [files_below $out]
} -cleanup {
    set mim::leaf::folder ""
} -result {1 1 {}}

test commands-8.10 {a sizes file that runs a command fails without running it} -setup {
    set folder [break_sizes key]
    write_file [file join $folder precharge.tcl] "exec touch [file join $scratch touched]\nreturn {width 1.0 length 0.35}\n"
    set mim::leaf::folder $folder
} -body {
    list [catch {mim::leaf::sizes precharge} message] [string match "*does not parse*" $message] \
        [file exists [file join $scratch touched]]
} -cleanup {
    set mim::leaf::folder ""
} -result {1 1 0}

test commands-8.11 {the committed sizes files all read} -body {
    mim::leaf::check_sizes
} -result {}

# MODEL SUMMARY
test commands-9.1 {mimsize model prints a table of the fits at the first point} -body {
    set fits {
        {nfet_01v8 0.15 tt 27 {vth 0.4412 alpha 1.31 drive 0.000512}}
        {nfet_01v8 0.15 ss 85 {vth 0.5 alpha 1.4 drive 0.0004}}
    }
    mim::model::Summary $fits {tt ss} {27 85} 2 /out {a.tsv alpha.tsv}
} -result "2 ngspice runs, 2 tables written to /out\nfits at tt, 27 C:\n  device          L um    VTH V  alpha    drive A\n  nfet_01v8       0.15    0.441   1.31   0.000512"

file delete -force $scratch
cleanupTests
