namespace eval mim::spice {
    variable corners {tt ss ff sf fs}
    variable kits {sky130}
    variable seed 7
    variable error_patterns {
        {^\s*Error\b}
        {^\s*ERROR\b}
        {\merror:}
        {could not find a valid modelname}
        {Too many parameters}
        {unknown subckt}
        {simulation\(s\) aborted}
        {doAnalyses: .*}
        {measure .* failed}
        {no such vector}
    }
    variable running
    variable results
    variable done 0
    variable sections
}

proc mim::spice::fail {code message} {
    return -code error -errorcode [list MIM SPICE $code] $message
}

# KIT AND CORNERS
proc mim::spice::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        fail KIT "unknown kit '$kit' (known: [join $kits {, }])"
    }
}

proc mim::spice::check_corners {wanted} {
    variable corners
    if {![llength $wanted]} {
        fail CORNER "no corner given (known: [join $corners {, }])"
    }
    foreach corner $wanted {
        if {$corner ni $corners} {
            fail CORNER "unknown corner '$corner' (known: [join $corners {, }])"
        }
    }
}

proc mim::spice::check_temps {temps} {
    if {![llength $temps]} {
        fail TEMP "no temperature given"
    }
    foreach temp $temps {
        if {![string is double -strict $temp] || $temp < -55 || $temp > 150} {
            fail TEMP "temperature '$temp' is not a number of degrees from -55 to 150"
        }
    }
}

proc mim::spice::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail KIT "PDK_ROOT is not set, so the sky130 models cannot be found"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $path]} {
        fail KIT "no combined sky130 models at $path"
    }
    return $path
}

# Threshold mismatch constants (V um) of DEVICES, from the kit's global
# models file or PATH.
proc mim::spice::mismatch_constants {devices {path ""}} {
    if {$path eq ""} {
        set path [file join [file dirname [models]] continuous models_global.spice]
    }
    if {![file isfile $path]} {
        fail KIT "no mismatch constants: $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set constants {}
    foreach device $devices {
        set name sw_mm_vth0_sky130_fd_pr__$device
        if {![regexp -line "^\\s*\\+?\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            fail KIT "$path sets no $name"
        }
        if {![string is double -strict $value] || $value <= 0} {
            fail KIT "$path: $name is '$value', not a positive number"
        }
        dict set constants $device $value
    }
    return $constants
}

# Mean, sample sigma, count, least and greatest of the figures of a Monte
# Carlo, each of which must be a finite number. WHAT names them in messages.
proc mim::spice::statistics {values what} {
    set count [llength $values]
    if {$count < 2} {
        fail STATISTICS "$count $what give no sigma"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size] || $size > 1e300} {
            fail STATISTICS "'$value' is not a number among the $what"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# Every corner at every temperature, as {corner temp} pairs.
proc mim::spice::points {corners temps} {
    set points {}
    foreach corner $corners {
        foreach temp $temps {
            lappend points [list $corner $temp]
        }
    }
    return $points
}

# Lines that put a deck at one corner and temperature. The corner's section of
# the combined library is written out as its own includes, because ngspice
# takes about 9 s to read a .lib call into the whole file and 0.3 s for these.
# With MISMATCH set, the kit's mismatch terms are switched on, and each SEED
# gives one sample.
proc mim::spice::header {corner temp {mismatch 0} {sample_seed ""}} {
    variable seed
    if {$sample_seed eq ""} {
        set sample_seed $seed
    }
    set lines [corner_lines $corner]
    if {$mismatch} {
        if {![regsub -line {^\.param MC_MM_SWITCH=0$} $lines {.param MC_MM_SWITCH=1} lines]} {
            fail KIT "the $corner section of the combined library sets no MC_MM_SWITCH"
        }
    }
    return [join [list $lines ".temp $temp" ".option seed=$sample_seed"] \n]
}

proc mim::spice::corner_lines {corner} {
    variable sections
    if {[info exists sections($corner)]} {
        return $sections($corner)
    }
    set library [models]
    set folder [file dirname $library]
    set channel [open $library]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.lib\\s+$corner\\s*\$" [string trim $line]]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.endl} [string trim $line]]} {
            set sections($corner) [join $lines \n]
            return $sections($corner)
        }
        if {$inside} {
            if {[regexp -nocase {^\.include\s+(\S+)} [string trim $line] -> path]} {
                set line ".include [file join $folder [string trim $path {"'}]]"
            }
            lappend lines $line
        }
    }
    fail KIT "no section $corner in $library"
}

# RUNNING
# A job is a dict with name, folder and deck. Each runs in its own folder with
# one ngspice thread, and at most JOBS run at once. The result maps each name
# to a dict of folder, log and the values printed as "name = number".
proc mim::spice::run_all {job_list {jobs 0}} {
    variable running
    variable results
    if {$jobs <= 0} {
        set jobs [cores]
    }
    array unset running
    array unset results
    set queue $job_list
    set names {}
    foreach job $job_list {
        set name [dict get $job name]
        if {$name in $names} {
            fail JOB "two runs are named $name"
        }
        lappend names $name
    }

    while {[llength $queue] || [array size running]} {
        while {[llength $queue] && [array size running] < $jobs} {
            set queue [lassign $queue job]
            Start $job
        }
        vwait mim::spice::done
    }

    set failures {}
    set output {}
    foreach name $names {
        set result $results($name)
        if {[dict exists $result error]} {
            lappend failures [dict get $result error]
        }
        dict set output $name $result
    }
    if {[llength $failures]} {
        fail RUN [join $failures \n]
    }
    return $output
}

proc mim::spice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc mim::spice::Start {job} {
    variable running
    set name [dict get $job name]
    set folder [file normalize [dict get $job folder]]
    file delete -force $folder
    file mkdir $folder
    set deck [dict get $job deck]
    if {![regexp -line {^\s*set num_threads=1\s*$} $deck]} {
        fail JOB "run $name in $folder: the deck must set num_threads=1 in its control block"
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel
    set pipe [open [list | sh -c "cd '$folder' && exec ngspice -b run.sp 2>&1"] r]
    fconfigure $pipe -blocking 0
    set running($name) [dict create folder $folder pipe $pipe log "" outputs [expr {[dict exists $job outputs] ? [dict get $job outputs] : {}}]]
    fileevent $pipe readable [list mim::spice::Read $name]
}

proc mim::spice::Read {name} {
    variable running
    variable results
    set pipe [dict get $running($name) pipe]
    dict append running($name) log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 1
        }
    }
    set job $running($name)
    unset running($name)
    set folder [dict get $job folder]
    set log [dict get $job log]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $log
    close $channel
    set results($name) [Judge $name $folder $log $status [dict get $job outputs]]
    set ::mim::spice::done 1
}

proc mim::spice::Judge {name folder log status outputs} {
    variable error_patterns
    set result [dict create folder $folder log $log values [values $log]]
    set reason ""
    foreach line [split $log \n] {
        foreach pattern $error_patterns {
            if {$reason eq "" && [regexp -nocase -- $pattern $line]} {
                set reason [string trim $line]
            }
        }
    }
    if {$status != 0} {
        set reason [string trim "ngspice exited with status $status. $reason"]
    }
    if {$reason eq ""} {
        foreach file $outputs {
            set path [file join $folder $file]
            if {![file exists $path] || [file size $path] == 0} {
                set reason "ngspice wrote no $file"
                break
            }
        }
    }
    if {$reason ne ""} {
        dict set result error "run $name in $folder: $reason"
    }
    return $result
}

# "name = number" lines of a log, in order.
proc mim::spice::values {log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

# A wrdata table as a list of rows of numbers. The first line may hold names.
# With COLUMNS given, every row must hold exactly that many numbers.
proc mim::spice::read_table {path {columns 0}} {
    if {![file exists $path]} {
        fail TABLE "no table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$number == 1 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {$columns && [llength $fields] != $columns} {
            fail TABLE "$path line $number: [llength $fields] numbers where $columns are expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                fail TABLE "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        fail TABLE "$path holds no rows"
    }
    return $rows
}
