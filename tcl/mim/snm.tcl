package require Tcl 8.6

namespace eval mim::snm {
    namespace export read_curve lobes snm from_files

    variable min_points 10
    variable grid_steps 2000
    variable touch 1e-3         ;# V, curves this close at an overlap end meet there
    variable zero 1e-12         ;# V
}

# CURVE FILES

# One ngspice wrdata table, written with wr_vecnames and wr_singlescale.
# Returns {forced recorded} pairs in file order. Lines starting with # are
# skipped. ngspice never writes them, but generated test curves carry one.
proc mim::snm::read_curve {path} {
    variable min_points

    if {[catch {open $path r} channel options]} {
        set reason [lindex [dict get $options -errorcode] end]
        throw {MIM SNM FILE} "cannot read curve file $path: $reason"
    }
    try {
        set text [read $channel]
    } on error {message} {
        throw {MIM SNM FILE} "cannot read curve file $path: $message"
    } finally {
        close $channel
    }

    set curve {}
    set lines {}
    set number 0
    set first 1
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }

        # column names
        set numeric [lmap field $fields {string is double -strict $field}]
        if {$first && 1 ni $numeric} {
            set first 0
            continue
        }
        set first 0

        if {0 in $numeric} {
            set word [lindex $fields [lsearch -exact $numeric 0]]
            throw {MIM SNM FORMAT} "$path line $number: \"$word\" is not a number"
        }
        if {[llength $fields] < 2} {
            throw {MIM SNM COLUMNS} \
                "$path line $number: one column, the forced and recorded voltages need two"
        }

        set point {}
        foreach field [lrange $fields 0 1] {
            if {[catch {expr {double($field)}} value] || abs($value) > 1.7976931348623157e308} {
                throw {MIM SNM NONFINITE} "$path line $number: \"$field\" is not a finite voltage"
            }
            lappend point $value
        }
        lappend curve $point
        lappend lines $number
    }

    if {[llength $curve] < $min_points} {
        throw {MIM SNM POINTS} \
            "$path holds [llength $curve] points, at least $min_points are needed"
    }

    # forced sweep direction
    set direction 0
    for {set index 1} {$index < [llength $curve]} {incr index} {
        set step [expr {[lindex $curve $index 0] - [lindex $curve $index-1 0]}]
        set sign [expr {$step > 0 ? 1 : ($step < 0 ? -1 : 0)}]
        if {$direction == 0} {
            set direction $sign
        }
        if {$sign == 0 || $sign != $direction} {
            throw {MIM SNM MONOTONIC} \
                "$path line [lindex $lines $index]: forced voltage is not strictly monotonic"
        }
    }
    return $curve
}

# LOBES

# Points of one curve in the frame turned by 45 degrees, as {w u} sorted by w.
proc mim::snm::Rotate {curve swap} {
    if {[llength $curve] < 2} {
        throw {MIM SNM POINTS} "a butterfly curve needs at least 2 points, got [llength $curve]"
    }
    set scale [expr {sqrt(0.5)}]
    set rotated {}
    foreach point $curve {
        lassign $point forced recorded
        if {$swap} {
            set x $recorded
            set y $forced
        } else {
            set x $forced
            set y $recorded
        }
        lappend rotated [list [expr {($y - $x) * $scale}] [expr {($x + $y) * $scale}]]
    }
    return [lsort -real -index 0 $rotated]
}

# Linear interpolation of u at each w of an ascending grid inside the curve.
proc mim::snm::Sample {rotated grid} {
    set last [expr {[llength $rotated] - 2}]
    set index 0
    lmap w $grid {
        while {$index < $last && [lindex $rotated $index+1 0] < $w} {
            incr index
        }
        lassign [lindex $rotated $index] w0 u0
        lassign [lindex $rotated $index+1] w1 u1
        if {$w1 > $w0} {
            expr {$u0 + ($u1 - $u0) * ($w - $w0) / ($w1 - $w0)}
        } else {
            set u0
        }
    }
}

proc mim::snm::Sign {value} {
    variable zero
    expr {$value > $zero ? 1 : ($value < -$zero ? -1 : 0)}
}

# Largest square sides of the two butterfly lobes, in V, by Seevinck's method.
# CURVE_A holds {Q QB} with Q forced, CURVE_B holds {QB Q} with QB forced.
proc mim::snm::lobes {curve_a curve_b} {
    variable grid_steps
    variable touch

    set rotated_a [Rotate $curve_a 0]
    set rotated_b [Rotate $curve_b 1]

    # overlap of the w ranges
    set low [expr {max([lindex $rotated_a 0 0], [lindex $rotated_b 0 0])}]
    set high [expr {min([lindex $rotated_a end 0], [lindex $rotated_b end 0])}]
    if {$low >= $high} {
        throw {MIM SNM OVERLAP} [format \
            "butterfly curves do not overlap across the diagonal (w from %.4g V to %.4g V)" \
            $low $high]
    }

    # Every data point inside the overlap joins the uniform grid. A square lobe peaks
    # at a data point, and a uniform grid alone can miss that peak by up to 0.6 mV.
    set grid {}
    for {set step 0} {$step < $grid_steps} {incr step} {
        lappend grid [expr {$low + ($high - $low) * $step / double($grid_steps)}]
    }
    lappend grid $high
    foreach point [concat $rotated_a $rotated_b] {
        set w [lindex $point 0]
        if {$w > $low && $w < $high} {
            lappend grid $w
        }
    }
    set grid [lsort -real -unique $grid]

    set difference [lmap u_a [Sample $rotated_a $grid] u_b [Sample $rotated_b $grid] {
        expr {$u_a - $u_b}
    }]

    # Split d(w) into runs of one sign. A run is a lobe only when it is closed at
    # both ends, by a crossing or by an overlap end where the curves meet. A run left
    # open at an end lies beyond the single crossing of a monostable pair.
    set sides {upper 0.0 lower 0.0}     ;# upper has d > 0, near w > 0, holding Q = 0 and QB = VDD
    set count [llength $difference]
    set start 0
    while {$start < $count} {
        set sign [Sign [lindex $difference $start]]
        set end $start
        while {$end + 1 < $count && [Sign [lindex $difference $end+1]] == $sign} {
            incr end
        }
        set closed [expr {
            ($start > 0 || abs([lindex $difference $start]) <= $touch) &&
            ($end < $count - 1 || abs([lindex $difference $end]) <= $touch)
        }]
        if {$sign != 0 && $closed} {
            set peak 0.0
            foreach value [lrange $difference $start $end] {
                set peak [expr {max($peak, abs($value))}]
            }
            set key [expr {$sign > 0 ? "upper" : "lower"}]
            dict set sides $key [expr {max([dict get $sides $key], $peak * sqrt(0.5))}]
        }
        set start [expr {$end + 1}]
    }
    return $sides
}

# READ SNM

proc mim::snm::snm {curve_a curve_b} {
    set sides [lobes $curve_a $curve_b]
    return [expr {min([dict get $sides upper], [dict get $sides lower])}]
}

# In mV.
proc mim::snm::from_files {file_a file_b} {
    set curve_a [read_curve $file_a]
    set curve_b [read_curve $file_b]
    return [expr {1000.0 * [snm $curve_a $curve_b]}]
}
