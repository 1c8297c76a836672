namespace eval mim::draw {
    variable grid 0.005
    namespace export rect cut pin snap fixed_box
}

# Round up to the manufacturing grid, in um.
proc mim::draw::snap {value} {
    variable grid
    set steps [expr {$value / $grid}]
    set rounded [expr {round($steps)}]
    if {abs($steps - $rounded) > 1e-6} {
        set rounded [expr {int(ceil($steps - 1e-6))}]
    }
    return [format %.3f [expr {$rounded * $grid}]]
}

proc mim::draw::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A square cut of SIZE centred on X Y, with PAD painted around it as LAYERS.
proc mim::draw::cut {cut size x y} {
    set half [expr {$size / 2.0}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mim::draw::pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
    port class $class
    port use $use
}

# Internal units change as finer geometry is painted, so the box does the scaling.
proc mim::draw::fixed_box {width height} {
    box values 0um 0um [snap $width]um [snap $height]um
    property FIXED_BBOX [box values]
    property mim_size "[snap $width] [snap $height]"
}

# Magic writes FIXED_BBOX at twice its size into a file with magscale 1 2,
# and reads it back unscaled, so the saved line is rewritten from mim_size.
proc mim::draw::mend_fixed_box {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {string mim_size ([0-9.]+) ([0-9.]+)} $text -> width height]} {
        return
    }
    set scale [expr {[regexp {magscale 1 2} $text] ? 200 : 100}]
    set box [format "0 0 %d %d" [expr {round($width * $scale)}] [expr {round($height * $scale)}]]
    regsub {string FIXED_BBOX [-0-9 ]+} $text "string FIXED_BBOX $box" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
