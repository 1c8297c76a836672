namespace eval mim::offset {
    variable sigmas 6                   ;# the budget is |mean| + 6 sigma
    variable shift_mv 10                ;# the greatest move of the mean from the clean copy's
    variable keys {split_mv split_where mean_mv sigma_mv samples}
}

proc mim::offset::fail {code message} {
    return -code error -errorcode [list MIM OFFSET $code] $message
}

# RECORD
# The clean copy's figures from the last full signoff run, as a Tcl dict
# behind a generated-file line.
proc mim::offset::read_record {path} {
    variable keys
    if {![file readable $path]} {
        fail MISSING "no offset record $path (make offset-record writes it after a full signoff run)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set body [string trim [regsub -all -line {^#.*$} $text ""]]
    if {[catch {dict size $body}] || ![llength $body]} {
        fail GARBLED "$path is not a list of keys and values"
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            fail GARBLED "$path has no $key"
        }
    }
    if {[dict get $body split_mv] ne "" && ![string is double -strict [dict get $body split_mv]]} {
        fail GARBLED "$path: split_mv '[dict get $body split_mv]' is not a number"
    }
    foreach key {mean_mv sigma_mv samples} {
        if {![string is double -strict [dict get $body $key]]} {
            fail GARBLED "$path: $key '[dict get $body $key]' is not a number"
        }
    }
    if {[dict get $body sigma_mv] <= 0 || [dict get $body samples] < 2} {
        fail GARBLED "$path: a sigma of [dict get $body sigma_mv] mV over [dict get $body samples] samples is no offset figure"
    }
    return $body
}

proc mim::offset::write_record {path record note} {
    variable keys
    set lines [list "# written by make offset-record $note"]
    foreach key $keys {
        lappend lines [format "%-12s %s" $key [list [dict get $record $key]]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# VALUES
# Rows of a signoff values.csv as {row where value} lists.
proc mim::offset::values {path} {
    if {![file readable $path]} {
        fail MISSING "no values table $path"
    }
    package require csv
    set channel [open $path]
    set header [gets $channel]
    if {[csv::split $header] ne {row where value unit netlist}} {
        close $channel
        fail GARBLED "$path does not start with the columns row, where, value, unit and netlist"
    }
    set rows {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {$line eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            close $channel
            fail GARBLED "$path line $number: '$line' is not a row with a number"
        }
        lappend rows [lrange $fields 0 2]
    }
    close $channel
    return $rows
}

proc mim::offset::Only {rows name path} {
    set found [lsearch -all -inline -index 0 -exact $rows $name]
    if {[llength $found] != 1} {
        fail ROW "$path has [llength $found] values of $name, not one"
    }
    return [lindex $found 0 2]
}

# The record of a full run: the least bitline split, where it was found, and
# the offset's mean and sigma over its samples. signoff gives the bl_split row
# no value at all when any corner temperature measured none, and the record
# then says so in place of a split.
proc mim::offset::from_run {path {samples 40}} {
    set rows [values $path]
    set splits [lsearch -all -inline -index 0 -exact $rows bl_split]
    set record [dict create split_mv "" split_where "not measured at every corner temperature"]
    if {[llength $splits]} {
        set least [lindex $splits 0]
        foreach row [lrange $splits 1 end] {
            if {[lindex $row 2] < [lindex $least 2]} {
                set least $row
            }
        }
        set record [dict create split_mv [lindex $least 2] split_where [lindex $least 1]]
    }
    return [dict merge $record [dict create mean_mv [Only $rows sa_offset_mean $path] \
        sigma_mv [Only $rows sa_offset_sigma $path] samples $samples]]
}

# JUDGEMENT
# The budget |mean| + 6 sigma must stay under the recorded least split, and
# the mean within 10 mV of the clean copy's over the same seeds.
proc mim::offset::judge {record mean sigma} {
    variable sigmas
    variable shift_mv
    set split [dict get $record split_mv]
    if {$split eq ""} {
        fail SPLIT "the split budget cannot be judged, because the last full run has no least split ([dict get $record split_where])"
    }
    set budget [expr {abs($mean) + $sigmas * $sigma}]
    set shift [expr {abs($mean - [dict get $record mean_mv])}]
    set budget_ok [expr {$budget <= $split}]
    set balance_ok [expr {$shift <= $shift_mv}]
    set lines [list \
        [format "offset-budget: |mean| + %d sigma = %.2f mV against the least split %.1f mV (%s): %s" \
            $sigmas $budget $split [dict get $record split_where] [expr {$budget_ok ? "pass" : "FAIL"}]] \
        [format "offset-budget: mean %.2f mV against the clean mean %.2f mV, a shift of %.2f mV against %g mV: %s" \
            $mean [dict get $record mean_mv] $shift $shift_mv [expr {$balance_ok ? "pass" : "FAIL"}]]]
    set caught {}
    if {!$budget_ok} {
        lappend caught "the split budget"
    }
    if {!$balance_ok} {
        lappend caught "the balance check"
    }
    if {[llength $caught]} {
        lappend lines "offset-budget: FAIL, caught by [join $caught { and }]"
    } else {
        lappend lines "offset-budget: pass"
    }
    return [list [expr {![llength $caught]}] [join $lines \n]]
}

# COMMANDS
# check runs the samples on this tree with signoff sim and judges them
# against the record. record writes the record from the last full run.
proc mim::offset::main {command root} {
    set record_path [file join $root bench offset_record.tcl]
    set config [file join $root signoff colbuf16x12.toml]
    switch -- $command {
        check {
            # An undecided budget fails before the samples are run.
            set record [read_record $record_path]
            if {[dict get $record split_mv] eq ""} {
                judge $record 0 1
            }
            set out [file join $root build offset-budget]
            set samples [dict get $record samples]
            set status [catch {exec signoff sim $config saoffset --corner tt --samples $samples --out $out 2>@1} output]
            if {$status} {
                fail SIM "signoff sim of the saoffset samples failed:\n$output"
            }
            set rows [values [file join $out spec values.csv]]
            set path [file join $out spec values.csv]
            return [judge $record [Only $rows sa_offset_mean $path] [Only $rows sa_offset_sigma $path]]
        }
        record {
            set path [file join $root build signoff colbuf16x12 spec values.csv]
            set record [from_run $path]
            set commit [string trim [exec git -C $root rev-parse --short HEAD]]
            write_record $record_path $record "from the signoff run in build/signoff/colbuf16x12, with HEAD at commit $commit"
            return [list 1 "offset-record: wrote $record_path"]
        }
        compare {
            set record [read_record $record_path]
            set path [file join $root build signoff colbuf16x12 spec values.csv]
            set run [from_run $path]
            set stale {}
            foreach key {split_mv mean_mv sigma_mv} {
                set old [dict get $record $key]
                set new [dict get $run $key]
                if {($old eq "") != ($new eq "") || ($old ne "" && abs($new - $old) > 0.05)} {
                    lappend stale "$key '$old' against '$new'"
                }
            }
            if {[llength $stale]} {
                return [list 0 "offset-record: bench/offset_record.tcl differs from the last full run ([join $stale {, }]); run make offset-record"]
            }
            return [list 1 "offset-record: bench/offset_record.tcl matches the last full run"]
        }
        default {
            fail USAGE "offset_budget: unknown command '$command' (known: check, record, compare)"
        }
    }
}
