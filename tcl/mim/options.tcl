namespace eval mim::options {
    # Path options. A default resolves from the project's root, a given path
    # from the folder the command runs in.
    variable paths {models out work leaves}
    variable flags {force}
    # Options that do not change a result, so a sizes file does not record them
    variable unrecorded {out work jobs force}
}

# Each check raises {MIM OPTION kind} with a message that the command prefixes.
proc mim::options::fail {kind message} {
    return -code error -errorcode [list MIM OPTION $kind] $message
}

# Option pairs over DEFAULTS, with names given as -name and flags alone.
proc mim::options::parse {defaults arguments} {
    variable paths
    set options $defaults
    set given [given $defaults $arguments]
    dict for {name value} $given {
        dict set options $name $value
    }
    foreach name $paths {
        if {![dict exists $options $name]} {
            continue
        }
        if {[dict exists $given $name]} {
            dict set options $name [file normalize [dict get $options $name]]
        } else {
            dict set options $name [file normalize [file join $mim::root [dict get $options $name]]]
        }
    }
    return $options
}

# The options given, as a dict in the order given.
proc mim::options::given {defaults arguments} {
    variable flags
    set known [lmap name [dict keys $defaults] {string cat - $name}]
    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        set name [string range $key 1 end]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            fail USAGE "unknown option $key (known: [join $known {, }])"
        }
        if {$name in $flags} {
            dict set given $name 1
            continue
        }
        if {![llength $arguments]} {
            fail USAGE "option $key needs a value"
        }
        set arguments [lassign $arguments value]
        dict set given $name $value
    }
    return $given
}

# USAGE
# HELP maps each option to {unit meaning}. Every option of DEFAULTS must have
# an entry, so a new option cannot go out without its line.
proc mim::options::usage {command defaults help {positional {}}} {
    variable flags
    variable paths
    set lines [list "usage: $command[expr {[llength $positional] ? " [lindex $positional 0]" : ""}] ?-option value ...?"]
    if {[llength $positional]} {
        lappend lines [format "  %-12s %s" [lindex $positional 0] [lindex $positional 1]]
    }
    lappend lines [format "  %-12s %-24s %-8s %s" option default unit meaning]
    foreach name [dict keys $defaults] {
        if {![dict exists $help $name]} {
            fail HELP "$command: option -$name has no help line"
        }
        lassign [dict get $help $name] unit meaning
        set value [dict get $defaults $name]
        if {$name in $flags} {
            set value "off"
        } elseif {[llength $value] != 1} {
            set value "{$value}"
        }
        lappend lines [format "  %-12s %-24s %-8s %s" -$name $value $unit $meaning]
    }
    if {[llength [lmap name $paths {expr {[dict exists $defaults $name] ? $name : [continue]}}]]} {
        lappend lines "Default paths are in the project's root, given ones in the current folder."
    }
    return [join $lines \n]
}

proc mim::options::wants_help {arguments} {
    expr {[lsearch -exact $arguments -help] >= 0 || [lsearch -exact $arguments --help] >= 0}
}

# RECORD
# The line a sizes file starts with: SHOWN always, then every other option that
# was given and bears on the result, in the order of DEFAULTS.
proc mim::options::command_line {command defaults options shown arguments} {
    variable unrecorded
    set given [given $defaults $arguments]
    set line $command
    foreach name [dict keys $defaults] {
        if {$name in $shown} {
            set value [dict get $options $name]
        } elseif {[dict exists $given $name] && $name ni $unrecorded} {
            set value [dict get $given $name]
        } else {
            continue
        }
        if {[llength [dict get $defaults $name]] != 1 || [regexp {\s} $value]} {
            set value "{$value}"
        }
        append line " -$name $value"
    }
    return $line
}

# COVERAGE
# A run over less than the full set of the command's coverage options (every
# default member of a list, at least the default count) must not replace the
# COMMITTED result unless -out names a file or -force is given. SPACE is the
# command's namespace, which holds defaults and coverage.
proc mim::options::refuse_partial {space options arguments committed} {
    set defaults [set ${space}::defaults]
    set coverage [set ${space}::coverage]
    set name [namespace tail $space]
    set given [given $defaults $arguments]
    if {[dict exists $given out] || [dict exists $given force] || ![file exists $committed]} {
        return
    }
    set short {}
    foreach option $coverage {
        set full [dict get $defaults $option]
        set value [dict get $options $option]
        if {[string is integer -strict $full] && [string is integer -strict $value]} {
            if {$value < $full} {
                lappend short "-$option $value"
            }
            continue
        }
        foreach member $full {
            if {![Holds $value $member]} {
                lappend short "-$option {$value}"
                break
            }
        }
    }
    if {[llength $short]} {
        set verb [expr {[llength $short] > 1 ? "cover" : "covers"}]
        return -code error -errorcode [list MIM [string toupper $name] PARTIAL] \
            "mimsize $name: [join $short { and }] $verb less than the full set\
            ([join [lmap option $coverage {string cat -$option " {" [dict get $defaults $option] "}"}] {, }]),\
            so it will not replace $committed; give -out to write elsewhere, or -force"
    }
}

proc mim::options::Holds {values member} {
    foreach value $values {
        if {$value eq $member || ([string is double -strict $value] && [string is double -strict $member]
                && $value == $member)} {
            return 1
        }
    }
    return 0
}

# CHECKS
proc mim::options::vdd {options} {
    set vdd [dict get $options vdd]
    if {![string is double -strict $vdd] || $vdd <= 0 || $vdd > 1.98} {
        fail VDD "-vdd '$vdd' must be a number of volts above 0 and at most 1.98"
    }
}

proc mim::options::millivolts {options names} {
    foreach name $names {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value < 0} {
            fail USAGE "-$name '$value' must be a number of millivolts, 0 or more"
        }
    }
}

proc mim::options::counts {options names} {
    foreach name $names {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 0} {
            fail USAGE "-$name '$value' must be a whole number, 0 or more"
        }
    }
}

proc mim::options::kit {kit corners temps} {
    try {
        mim::spice::check_kit $kit
        mim::spice::check_corners $corners
        mim::spice::check_temps $temps
    } trap {MIM SPICE} {message} {
        fail INPUT $message
    }
}
