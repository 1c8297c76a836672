namespace eval mim::margin {}

proc mim::margin::fail {code message} {
    return -code error -errorcode [list MIM MARGIN $code] $message
}

# A wrdata table of a sweep and two node voltages, as rows of three numbers.
# The first line may hold the vector names.
proc mim::margin::read_rows {path} {
    if {![file exists $path]} {
        fail MISSING "no table $path"
    }
    try {
        set rows [mim::spice::read_table $path 3]
    } trap {MIM SPICE} {message} {
        fail GARBLED $message
    }
    if {[llength $rows] < 2} {
        fail SHORT "$path holds [llength $rows] row(s), too few to find a crossing"
    }
    return $rows
}

# Sweep value at which the two voltages first cross, interpolated between the
# rows on either side of the sign change. Rows are taken in file order, so the
# sweep may run either way.
proc mim::margin::crossing {path} {
    set rows [read_rows $path]
    set previous ""
    set side 0
    foreach row $rows {
        lassign $row sweep first second
        set difference [expr {$first - $second}]
        if {$side == 0} {
            if {$difference != 0} {
                set side [expr {$difference > 0 ? 1 : -1}]
                set previous [list $sweep $difference]
            }
            continue
        }
        if {$difference == 0} {
            return [expr {double($sweep)}]
        }
        if {($difference > 0 ? 1 : -1) != $side} {
            lassign $previous sweep0 difference0
            set fraction [expr {$difference0 / ($difference0 - $difference)}]
            return [expr {$sweep0 + $fraction * ($sweep - $sweep0)}]
        }
        set previous [list $sweep $difference]
    }
    fail NOFLIP "$path: the two voltages do not cross over the sweep"
}

# Crossing of a write sweep, which must start with the cell holding a 1
# (second column above the third).
proc mim::margin::write_level {path} {
    set first [lindex [read_rows $path] 0]
    if {[lindex $first 1] <= [lindex $first 2]} {
        fail NOSTATE "$path: Q starts at or below QB, so the cell did not hold the 1 to be written"
    }
    return [crossing $path]
}
