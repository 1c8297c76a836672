namespace eval mim::commands {
    # Each subcommand with its procedure, the namespace that holds its defaults
    # and help, and what it does. An empty procedure is not built yet.
    variable table {
        mimsize {
            model       {mim::model::run        mim::model       "gm/ID tables and alpha-power fits of every device"}
            bitcell     {mim::bitcell::size     mim::bitcell     "access width and pull-up length of the 6T cell"}
            senseamp    {mim::senseamp::size    mim::senseamp    "pair width of the latch sense amplifier from its offset"}
            writedriver {mim::writedriver::size mim::writedriver "write driver width from the write trip margin"}
            comparator  {{} {} "StrongARM comparator of the SAR ADC"}
            replica     {mim::replica::size     mim::replica     "replica k, detector and word line driver for the bitline split"}
            control     {mim::control::size     mim::control     "control block drivers from their loads, and the write delay"}
        }
        mimtile {
            leaf        {mim::tile::leaf        mim::tile::leaf  "one leaf's layout and schematic from leaf/NAME.tcl"}
            column      {mim::tile::column      mim::tile::column "colslice, one column with its periphery"}
            rows        {mim::tile::rows        mim::tile::rows  "rowslice, the row decoder slices and the replica column"}
            macro       {mim::tile::macro       mim::tile::macro "colbuf16x12, the whole macro"}
        }
    }
}

proc mim::commands::fail {code message} {
    return -code error -errorcode [list MIM USAGE $code] $message
}

proc mim::commands::usage {tool} {
    variable table
    set lines [list "usage: $tool COMMAND ?-option value ...?   ($tool COMMAND -help for its options)"]
    dict for {name entry} [dict get $table $tool] {
        lassign $entry procedure - about
        if {$procedure eq ""} {
            append about " (not built yet)"
        }
        lappend lines [format "  %-12s %s" $name $about]
    }
    return [join $lines \n]
}

proc mim::commands::command_usage {tool name} {
    variable table
    lassign [dict get $table $tool $name] - space
    set positional [expr {[info exists ${space}::positional] ? [set ${space}::positional] : {}}]
    return [mim::options::usage "$tool $name" [set ${space}::defaults] [set ${space}::help] $positional]
}

# With no command, or with -help alone, the usage is the answer: an error in
# the first case, the result in the second.
proc mim::commands::dispatch {tool arguments} {
    variable table
    if {![llength $arguments]} {
        fail NONE [usage $tool]
    }
    set arguments [lassign $arguments name]
    if {$name in {-help --help}} {
        return [usage $tool]
    }
    if {![dict exists $table $tool $name]} {
        fail UNKNOWN "$tool: unknown command '$name'\n[usage $tool]"
    }
    lassign [dict get $table $tool $name] procedure space about
    if {$procedure eq ""} {
        fail NOTBUILT "$tool $name is not built yet ($about)"
    }
    if {[mim::options::wants_help $arguments]} {
        return [command_usage $tool $name]
    }
    if {[info exists ${space}::positional] && ![llength $arguments]} {
        fail NONE "$tool $name needs [lindex [set ${space}::positional] 0]\n[command_usage $tool $name]"
    }
    return [$procedure {*}$arguments]
}

proc ::mimsize {args} {
    return [mim::commands::dispatch mimsize $args]
}

proc ::mimtile {args} {
    return [mim::commands::dispatch mimtile $args]
}

proc ::mimviews {args} {
    mim::commands::fail NOTBUILT "mimviews is not built yet (LEF, Liberty, Verilog and datasheet of the macro)"
}
