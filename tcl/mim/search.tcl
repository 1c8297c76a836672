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

# Least value on a grid in [LOW, HIGH] that passes EVALUATE, searched near
# START for evaluations that cost many runs. The first bracket reaches REACH
# beyond START and doubles only while the runs put the answer outside it.
# STEPS caps the evaluations after the one at START. The result holds the
# value, its figure, the nearest failing value ("" if none was seen), the
# count of evaluations and whether the search settled or widened.
proc mim::search::least_passing_near {evaluate start low high grid reach steps {what value}} {
    set to_index [list apply {{grid value} {expr {int(round($value / $grid))}}} $grid]
    set narrow [{*}$to_index $low]
    set wide [{*}$to_index $high]
    if {$narrow > $wide} {
        return -code error -errorcode {MIM SEARCH RANGE} "search range from $low to $high is empty"
    }
    set reach [expr {max(1, [{*}$to_index $reach])}]
    set at [expr {min($wide, max($narrow, [{*}$to_index $start]))}]
    set value [list apply {{grid index} {format %.4g [expr {$index * $grid}]}} $grid]
    set figures {}
    set try [list apply {{evaluate value figures_name index} {
        upvar 1 $figures_name figures
        lassign [{*}$evaluate [{*}$value $index]] figure pass
        dict set figures $index $figure
        return $pass
    }} $evaluate $value figures]

    # Bracket, widened while both ends fall on one side
    set failing ""
    set passing ""
    if {[{*}$try $at]} {
        set passing $at
    } else {
        set failing $at
    }
    set count 0
    set widened 0
    while {$failing eq "" || $passing eq ""} {
        if {$passing ne "" && $passing <= $narrow} {
            break
        }
        if {$passing eq "" && $failing >= $wide} {
            return -code error -errorcode {MIM SEARCH UNREACHABLE} \
                "target cannot be met: the best $what, [{*}$value $failing], gives [dict get $figures $failing]"
        }
        if {$count >= $steps} {
            break
        }
        if {$count} {
            set widened 1
            set reach [expr {2 * $reach}]
        }
        if {$passing eq ""} {
            set probe [expr {min($wide, $failing + $reach)}]
        } else {
            set probe [expr {max($narrow, $passing - $reach)}]
        }
        if {[{*}$try $probe]} {
            set passing $probe
        } else {
            set failing $probe
        }
        incr count
    }
    if {$passing eq ""} {
        return -code error -errorcode {MIM SEARCH UNSETTLED} \
            "the runs miss the target up to $what [{*}$value $failing], which gives [dict get $figures $failing]"
    }

    # Bisection inside the bracket
    while {$failing ne "" && $passing - $failing > 1 && $count < $steps} {
        set middle [expr {($failing + $passing) / 2}]
        if {[{*}$try $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
        incr count
    }
    set settled [expr {$failing eq "" ? $passing <= $narrow : $passing - $failing <= 1}]
    return [dict create value [{*}$value $passing] figure [dict get $figures $passing] \
        failing [expr {$failing eq "" ? "" : [{*}$value $failing]}] evaluations [dict size $figures] \
        settled $settled widened $widened]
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
