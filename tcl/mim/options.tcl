namespace eval mim::options {}

# Each check raises {MIM OPTION kind} with a message that the command prefixes.
proc mim::options::fail {kind message} {
    return -code error -errorcode [list MIM OPTION $kind] $message
}

# Option pairs over DEFAULTS, with names given as -name.
proc mim::options::parse {defaults arguments} {
    if {[llength $arguments] % 2} {
        fail USAGE "options come in pairs, got '$arguments'"
    }
    set options $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            fail USAGE "unknown option $key (known: [join [lmap known [dict keys $defaults] {string cat - $known}] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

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
