namespace eval mim::leaf {}

proc mim::leaf::sizes {name} {
    set path [file join $mim::root sizes $name.tcl]
    if {![file exists $path]} {
        return {}
    }
    return [source $path]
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

proc mim::leaf::schematic {name outdir} {
    load_script $name
    file mkdir $outdir
    set path [file join $outdir $name.spice]
    set channel [open $path w]
    puts $channel "* $name, written by mim::leaf::schematic from leaf/$name.tcl"
    puts $channel [::leaf::${name}::schematic [sizes $name]]
    close $channel
    return $path
}

# Runs inside Magic.
proc mim::leaf::layout {name outdir} {
    load_script $name
    file mkdir $outdir
    load $name -silent
    cellname delete $name
    load $name -silent
    ::leaf::${name}::layout [sizes $name]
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
