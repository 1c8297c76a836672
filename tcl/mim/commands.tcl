namespace eval mim {}

proc ::mimtile {args} {
    set usage "usage: mimtile leaf NAME ?-out DIR? | mimtile column ?-rows N? ?-tap_every N? ?-leaves DIR? ?-out DIR?"
    if {[llength $args] < 1} {
        return -code error -errorcode {MIM USAGE} $usage
    }
    set arguments [lassign $args command]
    switch -- $command {
        leaf {
            set options [mim::tile::options leaf {out build/leaf} [lassign $arguments name]]
            if {$name eq ""} {
                return -code error -errorcode {MIM USAGE} $usage
            }
            mim::leaf::schematic $name [dict get $options out]
            if {[info commands ::getcell] eq ""} {
                mim::tile::fail "leaf: the layout must be drawn inside Magic (bin/mimtile runs it there)"
            }
            return [mim::leaf::layout $name [dict get $options out]]
        }
        column {
            return [mim::tile::column {*}$arguments]
        }
        default {
            return -code error -errorcode {MIM USAGE} "mimtile: unknown command '$command'\n$usage"
        }
    }
}

proc ::mimsize {args} {
    set usage "usage: mimsize model|bitcell|senseamp|writedriver ?options?"
    if {[llength $args] < 1} {
        return -code error -errorcode {MIM USAGE} $usage
    }
    set arguments [lassign $args command]
    switch -- $command {
        model {
            return [mim::model::run {*}$arguments]
        }
        bitcell {
            return [mim::bitcell::size {*}$arguments]
        }
        senseamp {
            return [mim::senseamp::size {*}$arguments]
        }
        writedriver {
            return [mim::writedriver::size {*}$arguments]
        }
        default {
            return -code error -errorcode {MIM USAGE} "mimsize: unknown command '$command'\n$usage"
        }
    }
}
