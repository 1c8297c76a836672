package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require mim
set mim::progress ""

tcltest::configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mim-tests-[pid]]
file mkdir [tcltest::temporaryDirectory]
set cases [file join $root tests cases offset]
set record {split_mv 150.0 split_where {sf, 1.2 V, 0 C, temp=0} mean_mv 1.0 sigma_mv 15.0 samples 40}

proc verdict {mean sigma} {
    global record
    lassign [mim::offset::judge $record $mean $sigma] passed text
    list $passed [regexp -inline {caught by [a-z ]+} $text]
}

# BUDGET
# A clean mean of 1 mV and a least split of 150 mV: the budget passes up to a
# sigma of 24.8333 mV at that mean.
test offset-1.1 {a budget just under the least split passes} -body {
    verdict 1.0 24.83
} -result {1 {}}

test offset-1.2 {a budget just over the least split fails, caught by the budget} -body {
    verdict 1.0 24.84
} -result {0 {{caught by the split budget}}}

test offset-1.3 {a negative mean counts by its size} -body {
    list [verdict -1.0 24.83] [verdict -1.0 24.84]
} -result {{1 {}} {0 {{caught by the split budget}}}}

# BALANCE
test offset-2.1 {a mean 9.99 mV above the clean mean passes} -body {
    verdict 10.99 15.0
} -result {1 {}}

test offset-2.2 {a mean 10.01 mV above the clean mean fails, caught by the balance check} -body {
    verdict 11.01 15.0
} -result {0 {{caught by the balance check}}}

test offset-2.3 {a mean 9.99 mV below the clean mean passes} -body {
    verdict -8.99 15.0
} -result {1 {}}

test offset-2.4 {a mean 10.01 mV below the clean mean fails} -body {
    verdict -9.01 15.0
} -result {0 {{caught by the balance check}}}

test offset-2.5 {both parts can catch at once} -body {
    verdict 30.0 22.0
} -result {0 {{caught by the split budget and the balance check}}}

test offset-2.6 {the planted copy of the design review passes the budget and fails the balance} -body {
    # DR-12: a shift of about 27 mV and a sigma of 18.3 mV against a 150 mV split
    verdict 28.0 18.3
} -result {0 {{caught by the balance check}}}

# RECORD
test offset-3.1 {a record reads back as written} -body {
    set path [file join [temporaryDirectory] record.tcl]
    mim::offset::write_record $path $record "for a test"
    set back [mim::offset::read_record $path]
    file delete $path
    lmap key [dict keys $record] {expr {[dict get $back $key] eq [dict get $record $key]}}
} -result {1 1 1 1 1}

test offset-3.2 {a missing record fails and says how to make one} -body {
    mim::offset::read_record [file join $cases none.tcl]
} -returnCodes error -match glob -result {no offset record */none.tcl (make offset-record writes it*}

test offset-3.3 {a record with an odd count of words fails} -body {
    mim::offset::read_record [file join $cases garbled_record.tcl]
} -returnCodes error -match glob -result {*garbled_record.tcl is not a list of keys and values}

test offset-3.4 {a record without a mean fails} -body {
    mim::offset::read_record [file join $cases no_mean.tcl]
} -returnCodes error -match glob -result {*no_mean.tcl has no mean_mv}

test offset-3.5 {a record with a sigma of zero fails} -body {
    mim::offset::read_record [file join $cases zero_sigma.tcl]
} -returnCodes error -match glob -result {*zero_sigma.tcl: a sigma of 0 mV over 40 samples is no offset figure}

# VALUES OF A RUN
test offset-4.1 {the least split is picked from a run in either order} -body {
    list [dict get [mim::offset::from_run [file join $cases run_a.csv]] split_mv] \
        [dict get [mim::offset::from_run [file join $cases run_b.csv]] split_mv] \
        [dict get [mim::offset::from_run [file join $cases run_b.csv]] split_where]
} -result {171.3 171.3 {sf temp=0}}

test offset-4.2 {the mean and sigma come from their rows} -body {
    set run [mim::offset::from_run [file join $cases run_a.csv]]
    list [dict get $run mean_mv] [dict get $run sigma_mv]
} -result {1.0125 15.8093}

test offset-4.3 {a run without a split gives a record that says so} -body {
    set run [mim::offset::from_run [file join $cases no_split.csv]]
    list [dict get $run split_mv] [dict get $run split_where] [dict get $run mean_mv]
} -result {{} {not measured at every corner temperature} 1.0125}

test offset-4.8 {a record without a split leaves the budget undecided, which fails} -body {
    mim::offset::judge [dict replace $record split_mv "" split_where "not measured"] 1.0 15.0
} -returnCodes error -result {the split budget cannot be judged, because the last full run has no least split (not measured)}

test offset-4.4 {a garbled values line fails with its number} -body {
    mim::offset::values [file join $cases garbled_values.csv]
} -returnCodes error -match glob -result {*garbled_values.csv line 3: *is not a row with a number}

test offset-4.5 {a values table with other columns fails} -body {
    mim::offset::values [file join $cases other_columns.csv]
} -returnCodes error -match glob -result {*other_columns.csv does not start with the columns*}

test offset-4.6 {a missing values table fails} -body {
    mim::offset::values [file join $cases none.csv]
} -returnCodes error -match glob -result {no values table */none.csv}

test offset-4.7 {two means in one run fail} -body {
    mim::offset::from_run [file join $cases two_means.csv]
} -returnCodes error -match glob -result {*two_means.csv has 2 values of sa_offset_mean, not one}

test offset-5.1 {an unknown command fails} -body {
    mim::offset::main audit $root
} -returnCodes error -result {offset_budget: unknown command 'audit' (known: check, record, compare)}

cleanupTests
