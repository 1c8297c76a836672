namespace eval mim::leaf {
    # Keys of every sizes file. Each is a positive number in um but those in
    # words, and a leaf without an entry reads no sizes file.
    variable keys {
        bitcell     {pull_down_w pull_down_l access_w access_l pull_up_w pull_up_l}
        precharge   {width length}
        writedriver {driver_w driver_l inverter_w inverter_l}
        senseamp    {style pair_n_w pair_n_l pair_p_w pair_p_l isolation_w isolation_l tail_w tail_l}
        outlatch    {nand_n_w nand_p_w driver_n_w driver_p_w length}
        datalatch   {nmos_w pmos_w length}
        replica     {k detector_n_w detector_p_w detector_l nand_n_w nand_p_w driver_n_w driver_p_w length}
        control     {ck1_n ck1_p lclk_n lclk_p predecode_n predecode_p pulse_n pulse_p wlen_n wlen_p
                     rwl_n rwl_p pch_n pch_p restore_n restore_p pi_n pi_p wenn_n wenn_p wen_n wen_p
                     read_n read_p rdp_n rdp_p saen_n saen_p sae_n sae_p iso_n iso_p finish_n finish_p
                     latch_n latch_p end_n end_p pclkn_n pclkn_p pclk_n pclk_p address_n address_p restore_l
                     write_delay_stages write_delay_l length}
    }
    variable words {style}
    variable counts {write_delay_stages}   ;# whole numbers that may be 0
    variable sources {replicabot replica decoder replica}   ;# leaves that read another leaf's sizes file
    variable folder ""              ;# sizes folder, "" for the project's sizes/
    variable directions {input output inout}
    variable layers {li m1 m2 m3 m4}
    variable uses {signal power ground}
}

proc mim::leaf::fail {code message} {
    return -code error -errorcode [list MIM SIZES $code] $message
}

proc mim::leaf::sizes_path {name} {
    variable folder
    set base [expr {$folder eq "" ? [file join $mim::root sizes] : $folder}]
    return [file join $base $name.tcl]
}

# The sizes of leaf NAME, checked key by key.
proc mim::leaf::sizes {name} {
    variable keys
    variable words
    variable counts
    variable sources
    if {[dict exists $sources $name]} {
        set name [dict get $sources $name]
    }
    if {![dict exists $keys $name]} {
        return {}
    }
    set path [sizes_path $name]
    if {![file isfile $path]} {
        fail MISSING "sizes file $path is missing"
    }
    if {[catch {Read $path} sizes]} {
        fail PARSE "sizes file $path does not parse: $sizes"
    }
    if {[catch {dict size $sizes}]} {
        fail PARSE "sizes file $path does not parse: it returns no list of key and value pairs"
    }
    foreach key [dict get $keys $name] {
        if {![dict exists $sizes $key]} {
            fail KEY "sizes file $path lacks the key $key"
        }
        set value [dict get $sizes $key]
        if {$key in $counts} {
            if {![string is integer -strict $value] || $value < 0} {
                fail NUMBER "sizes file $path: $key is '$value', not a count of 0 or more"
            }
        } elseif {$key ni $words && (![string is double -strict $value] || $value <= 0)} {
            fail NUMBER "sizes file $path: $key is '$value', not a positive number"
        }
    }
    return $sizes
}

# A sizes file runs in an interpreter of its own, so a broken one cannot
# touch the tool.
proc mim::leaf::Read {path} {
    set reader [interp create -safe]
    try {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return [$reader eval $text]
    } finally {
        interp delete $reader
    }
}

# Every sizes file, so that a command fails on a broken one before it writes.
proc mim::leaf::check_sizes {} {
    variable keys
    foreach name [dict keys $keys] {
        sizes $name
    }
}

# A sizes file as mimsize writes it: the command on the first line, NOTES as
# comment lines, then the KEYS of SIZES in order. Returns the changes against
# the file it replaces.
proc mim::leaf::write_sizes {path keys sizes command {notes {}}} {
    set old {}
    if {[file exists $path] && [catch {Read $path} old]} {
        set old {}
    }
    set lines [list "# written by $command"]
    foreach note $notes {
        lappend lines "# [string map {\n { }} $note]"
    }
    lappend lines "return \{"
    foreach key $keys {
        lappend lines [format "    %-11s %s" $key [dict get $sizes $key]]
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [changes $path $keys $old $sizes]
}

proc mim::leaf::changes {path keys old new} {
    if {[catch {dict size $old}] || ![dict size $old]} {
        return "wrote $path"
    }
    set changed {}
    foreach key $keys {
        set before [expr {[dict exists $old $key] ? [dict get $old $key] : "none"}]
        set after [dict get $new $key]
        if {$before ne $after && !([string is double -strict $before] && [string is double -strict $after]
                && $before == $after)} {
            lappend changed [format "  %-11s %s -> %s" $key $before $after]
        }
    }
    if {![llength $changed]} {
        return "replaced $path, no size changed"
    }
    return [join [concat [list "replaced $path:"] $changed] \n]
}

proc mim::leaf::load_script {name {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $mim::root leaf]
    }
    set path [file join $folder $name.tcl]
    if {![file exists $path]} {
        return -code error -errorcode {MIM LEAF MISSING} "leaf $name: no script $path"
    }
    namespace eval ::leaf {}
    uplevel #0 [list source [file join $folder rules.tcl]]
    uplevel #0 [list source $path]
}

# PORT TABLES
# Each leaf declares its ports once, in subckt order, as {name direction
# layer use} in the variable ports of its namespace. Blocks build theirs.
proc mim::leaf::port_fail {code message} {
    return -code error -errorcode [list MIM PORTS $code] $message
}

# The checked port table of leaf NAME, read from its script if need be.
proc mim::leaf::ports {name} {
    set table ::leaf::${name}::ports
    if {![info exists $table] && [file exists [file join $mim::root leaf $name.tcl]]} {
        load_script $name
    }
    if {![info exists $table]} {
        port_fail MISSING "leaf $name has no port table (variable ports in namespace leaf::$name)"
    }
    return [check_ports $name [set $table]]
}

proc mim::leaf::check_ports {name table} {
    variable directions
    variable layers
    variable uses
    if {[catch {llength $table} count] || $count == 0} {
        port_fail EMPTY "the port table of $name is empty or not a list"
    }
    set seen {}
    foreach entry $table {
        if {[catch {llength $entry} fields] || $fields == 0} {
            port_fail FIELDS "the port table of $name has an entry '$entry' that is no list of fields"
        }
        lassign $entry port direction layer use
        if {$port in $seen} {
            port_fail DUPLICATE "the port table of $name lists $port twice"
        }
        if {$direction ni $directions} {
            if {$fields < 4} {
                port_fail DIRECTION "port $port of $name has no direction (input, output or inout)"
            }
            port_fail DIRECTION "port $port of $name has the unknown direction '$direction' (known: [join $directions {, }])"
        }
        if {$fields != 4} {
            port_fail FIELDS "port $port of $name has $fields fields, not the four of name, direction, layer and use"
        }
        if {$layer ni $layers} {
            port_fail LAYER "port $port of $name has the unknown layer '$layer' (known: [join $layers {, }])"
        }
        if {$use ni $uses} {
            port_fail USE "port $port of $name has the unknown use '$use' (known: [join $uses {, }])"
        }
        lappend seen $port
    }
    return [lmap entry $table {list {*}$entry}]
}

proc mim::leaf::port_names {name} {
    lmap entry [ports $name] {lindex $entry 0}
}

proc mim::leaf::subckt {name} {
    return ".subckt $name [join [port_names $name]]"
}

# The X line of INSTANCE (without its X) of leaf NAME, with CONNECTIONS
# (port -> net) placed in the leaf's port order.
proc mim::leaf::instance {instance name connections} {
    set names [port_names $name]
    if {[catch {dict size $connections}]} {
        port_fail CONNECTIONS "instance $instance of $name: the connections are no dict of port and net"
    }
    foreach port [dict keys $connections] {
        if {$port ni $names} {
            port_fail UNKNOWN "instance $instance connects $port, but $name has no such port"
        }
    }
    set nets {}
    foreach port $names {
        if {![dict exists $connections $port]} {
            port_fail UNCONNECTED "instance $instance of $name leaves port $port unconnected"
        }
        lappend nets [dict get $connections $port]
    }
    return "X$instance [join $nets] $name"
}

proc mim::leaf::schematic_text {name} {
    load_script $name
    return "* $name, written by mim::leaf::schematic from leaf/$name.tcl\n[::leaf::${name}::schematic [sizes $name]]\n"
}

proc mim::leaf::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# PLAN
# The width, height, pins and shapes ({name layer x1 y1 x2 y2} and
# {layer x1 y1 x2 y2} in um) of leaf NAME, as its layout would draw them,
# recorded without Magic. FOLDER holds the leaf scripts.
proc mim::leaf::plan {name {folder ""}} {
    load_script $name $folder
    set table [ports $name]
    set sizes [sizes $name]
    set record [mim::draw::record {
        mim::draw::with_ports $name $table [list ::leaf::${name}::layout $sizes]
    }]
    if {[dict get $record width] eq ""} {
        return -code error -errorcode {MIM LEAF PLAN} "leaf $name: the layout sets no fixed box"
    }
    return [dict create width [dict get $record width] height [dict get $record height] \
        pins [dict get $record pins] shapes [dict get $record shapes]]
}

# Runs inside Magic.
proc mim::leaf::layout {name outdir} {
    load_script $name
    set table [ports $name]
    set sizes [sizes $name]
    file mkdir $outdir
    load $name -silent
    cellname delete $name
    load $name -silent
    mim::draw::with_ports $name $table [list ::leaf::${name}::layout $sizes]
    select top cell
    save_in $outdir $name
    return [file join $outdir $name.mag]
}

# Magic renames a cell saved under a path, so save from inside the folder.
proc mim::leaf::save_in {folder name {views {}}} {
    set here [pwd]
    cd $folder
    try {
        save $name
        mim::draw::mend_fixed_box $name.mag
        if {"gds" in $views} {
            gds write $name
        }
        if {"lef" in $views} {
            lef write $name
            set channel [open $name.lef]
            set text [read $channel]
            close $channel
            set channel [open $name.lef w]
            puts -nonewline $channel "# generated by mimtile from $name.mag\n$text"
            close $channel
        }
    } finally {
        cd $here
    }
}

# Returns the DRC errors of the cell in the edit window as {rule boxes} pairs.
proc mim::leaf::drc_errors {} {
    select top cell
    drc check
    drc catchup
    return [drc listall why]
}
