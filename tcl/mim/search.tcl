namespace eval mim::search {}

# Least value on a grid in [LOW, HIGH] for which EVALUATE passes, when passing
# is monotonic in the value. EVALUATE takes a value and returns {figure pass}.
# HIGH must pass, or the search fails with the best figure reached. At most
# STEPS evaluations follow the two at the ends.
proc mim::search::least_passing {evaluate low high grid steps {what value}} {
    set to_index [list apply {{value grid} {expr {int(round($value / $grid))}}}]
    set low_index [{*}$to_index $low $grid]
    set high_index [{*}$to_index $high $grid]
    if {$low_index > $high_index} {
        return -code error -errorcode {MIM SEARCH RANGE} "search range from $low to $high is empty"
    }
    set seen {}
    set at [list apply {{evaluate grid index} {
        {*}$evaluate [format %.4g [expr {$index * $grid}]]
    }} $evaluate $grid]

    lassign [{*}$at $high_index] high_figure high_pass
    dict set seen $high_index $high_figure
    if {!$high_pass} {
        return -code error -errorcode {MIM SEARCH UNREACHABLE} \
            "target cannot be met: the best $what, [format %.4g [expr {$high_index * $grid}]], gives $high_figure"
    }
    lassign [{*}$at $low_index] low_figure low_pass
    dict set seen $low_index $low_figure
    if {$low_pass} {
        return [dict create value [format %.4g [expr {$low_index * $grid}]] figure $low_figure \
            evaluations [dict size $seen] settled 1]
    }

    set count 0
    while {$high_index - $low_index > 1 && $count < $steps} {
        set middle [expr {($low_index + $high_index) / 2}]
        lassign [{*}$at $middle] figure pass
        dict set seen $middle $figure
        if {$pass} {
            set high_index $middle
            set high_figure $figure
        } else {
            set low_index $middle
        }
        incr count
    }
    return [dict create value [format %.4g [expr {$high_index * $grid}]] figure $high_figure \
        evaluations [dict size $seen] settled [expr {$high_index - $low_index <= 1}]]
}

# The entry of ROWS (a list of dicts) with the least value of KEY.
proc mim::search::worst {rows key} {
    if {![llength $rows]} {
        return -code error -errorcode {MIM SEARCH EMPTY} "no rows to pick the worst $key from"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] < [dict get $worst $key]} {
            set worst $row
        }
    }
    return $worst
}

# As worst, with an empty KEY (a cell that did not flip) below every number.
proc mim::search::worst_level {rows key} {
    set ranked [lmap row $rows {
        dict set row rank [expr {[dict get $row $key] eq "" ? -1e9 : [dict get $row $key]}]
    }]
    return [mim::search::worst $ranked rank]
}
