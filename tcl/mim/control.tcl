namespace eval mim::control {
    variable defaults {
        vdd 1.2 corner ss temp 85 kit sky130 effort 4 effort_end 2.5 effort_write 5
        effort_restore 6 effort_setup 16 margin 100
        models tests/cases/models extracted build/extracted/colslice.spice
        rows_extracted build/extracted/rowslice.spice macro_extracted build/extracted/colbuf16x12.spice
        out sizes/control.tcl work build/mimsize/control jobs 0 steps 8 hold 1
    }
    variable help {
        vdd         {V      "supply"}
        corner      {corner "corner of the effort ratios and the write delay runs"}
        temp        {C      "temperature of the same"}
        kit         {kit    "process kit"}
        effort      {ratio  "stage effort of every edge on the read path"}
        effort_end  {ratio  "stage effort of the edges that end the pulse, DONE to WLEN falling"}
        effort_write {ratio "stage effort of the WEN path, both edges, and of rdp's rise"}
        effort_restore {ratio "stage effort of the edges that restore precharge and reset SAE and ISO"}
        effort_setup {ratio "stage effort of the predecoders and rd, which settle while CLK is low"}
        margin      {ps     "least time from the written cell's regeneration to the word line's fall"}
        models      {folder "model tables of mimsize model"}
        extracted   {file   "extracted colslice netlist (signoff extract)"}
        rows_extracted {file "extracted rowslice netlist (signoff extract)"}
        macro_extracted {file "extracted macro netlist (signoff extract), whose wiring replaces the slices', or \"\" for the slices"}
        hold        {count  "grid steps within which a committed width is kept"}
        out         {file   "sizes written"}
        work        {folder "one run folder for each ngspice run"}
        jobs        {count  "ngspice runs at once, 0 for one a core"}
        steps       {count  "most bisection steps of the write delay length"}
    }
    variable paths {rows_extracted extracted macro_extracted}
    variable shown {vdd corner temp effort effort_end effort_write effort_restore effort_setup margin}
    variable keys {ck1_n ck1_p lclk_n lclk_p predecode_n predecode_p pulse_n pulse_p wlen_n wlen_p
        rwl_n rwl_p pch_n pch_p restore_n restore_p pi_n pi_p wenn_n wenn_p wen_n wen_p
        read_n read_p rdp_n rdp_p saen_n saen_p sae_n sae_p iso_n iso_p finish_n finish_p latch_n latch_p
        end_n end_p pclkn_n pclkn_p pclk_n pclk_p address_n address_p restore_l write_delay_stages
        write_delay_l length}
    variable rows 16
    variable columns 12
    variable input_latches 6
    variable narrowest 0.42
    variable grid 0.01
    # Zero-bias junction capacitance of the kit's models at tt, as {area
    # F/um2, sidewall F/um, gate edge F/um}, and its mean share over a full
    # swing.
    variable junctions {
        lvt {n {1.21e-15 3.23e-17 1.80e-16} p {7.71e-16 9.16e-17 2.39e-16}}
        std {n {1.35e-15 3.67e-17 2.38e-16} p {7.41e-16 9.89e-17 2.39e-16}}
    }
    variable swing 0.7

    # Line drivers, each with its keys, the net it drives, the leaf ports on
    # that net as {leaf port count}, the nets of the extracted colslice (once
    # per column) and rowslice that carry its wiring, and the effort class of
    # its rising and falling output. An edge of class none is not timed, so
    # its devices are the narrowest.
    variable lines {
        wlen  {keys {wlen_n wlen_p} net WLEN ports {{decoder EN rows}} column {} row WLEN rise read fall end}
        rwl   {keys {rwl_n rwl_p} net RWL ports {{replica RWL k}} column {} row RWL rise read fall end}
        pch   {keys {pch_n pch_p} net PCH_B ports {{precharge PCH_B columns} {replicabot PCH_B 1}}
               column PCH_B row PCH_B rise read fall restore}
        pd2   {keys {restore_n restore_p} net pd_b ports {} column {} row {} rise delay fall delay}
        wen   {keys {wen_n wen_p} net WEN ports {{writedriver WEN columns}} column WEN row {} rise write fall write}
        sae   {keys {sae_n sae_p} net SAE ports {{senseamp SAE columns}} column SAE row {} rise read fall restore}
        iso   {keys {iso_n iso_p} net ISO ports {{senseamp ISO columns}} column ISO row {} rise read fall restore}
        pa0   {keys {predecode_n predecode_p} net PA0 ports {{decoder A 4}} column {} row PA0 rise setup fall setup}
        pa1   {keys {predecode_n predecode_p} net PA1 ports {{decoder A 4}} column {} row PA1 rise setup fall setup}
        pa2   {keys {predecode_n predecode_p} net PA2 ports {{decoder A 4}} column {} row PA2 rise setup fall setup}
        pa3   {keys {predecode_n predecode_p} net PA3 ports {{decoder A 4}} column {} row PA3 rise setup fall setup}
        pb0   {keys {predecode_n predecode_p} net PB0 ports {{decoder B 4}} column {} row PB0 rise setup fall setup}
        pb1   {keys {predecode_n predecode_p} net PB1 ports {{decoder B 4}} column {} row PB1 rise setup fall setup}
        pb2   {keys {predecode_n predecode_p} net PB2 ports {{decoder B 4}} column {} row PB2 rise setup fall setup}
        pb3   {keys {predecode_n predecode_p} net PB3 ports {{decoder B 4}} column {} row PB3 rise setup fall setup}
        wenn  {keys {wenn_n wenn_p} net wen_b ports {} column {} row {} rise write fall write}
        pi    {keys {pi_n pi_p} net p ports {} column {} row {} rise write fall write}
        saen  {keys {saen_n saen_p} net sae_b ports {} column {} row {} rise none fall read}
        rp    {keys {rdp_n rdp_p} net rdp ports {} column {} row {} rise enable fall restore}
        pg    {keys {pulse_n pulse_p} net p_b ports {} column {} row {} rise end fall read}
        pcb   {keys {pclk_n pclk_p} net pclk ports {} column {} row {} rise read fall none}
        pcn   {keys {pclkn_n pclkn_p} net pclk_b ports {} column {} row {} rise none fall read}
        el2   {keys {end_n end_p} net end_b ports {} column {} row {} rise none fall end}
        el1   {keys {latch_n latch_p} net end ports {} column {} row {} rise end fall none}
        fin   {keys {finish_n finish_p} net fin_b ports {} column {} row {} rise none fall read}
        rd    {keys {read_n read_p} net rd_l ports {} column {} row {} rise setup fall setup}
        ia0   {keys {address_n address_p} net al0_b ports {} column {} row {} rise address fall address}
        ia1   {keys {address_n address_p} net al1_b ports {} column {} row {} rise address fall address}
        ia2   {keys {address_n address_p} net al2_b ports {} column {} row {} rise address fall address}
        ia3   {keys {address_n address_p} net al3_b ports {} column {} row {} rise address fall address}
        ck2   {keys {lclk_n lclk_p} net LCLK ports {{datalatch CLK latches}} column CLK row {} rise read fall read}
        ck1   {keys {ck1_n ck1_p} net clk_b ports {} column {} row {} rise read fall read}
    }
    # Why each class may take its effort, for the notes
    variable reasons {
        read    "read path"
        end     "ends the pulse, so the word line falls before CLK"
        write   "WEN has from the pulse start until the word line rises"
        enable  "rdp has from the pulse start until DONE rises"
        restore "restores after the word line has fallen, with the rest of the cycle to do it"
        delay   "sets the restore delay at L restore_l, which a narrower stage stretches into the next cycle, where DONE must have fallen"
        setup   "settles while CLK is low, in the setup time"
        address "the latched address's complement, which at effort 16 left the word line late at ss and sf, 0 C"
        none    "not timed"
    }
    # Balanced widths per input in units of the nmos of an inverter: each
    # series device is made that much wider, the pmos by the drive ratio.
    variable units {
        inv   {1 1}
        nand2 {2 1}
        nand3 {3 1}
        nor2  {1 2}
        aoi22 {2 2}
    }
    variable beta_lengths {lvt 0.35 std 0.15}
    variable measured                  ;# write delay rows by candidate
    variable tried                     ;# write delay margins by candidate
    variable runs 0
}

proc mim::control::fail {code message} {
    return -code error -errorcode [list MIM CONTROL $code] "mimsize control: $message"
}

# OPTIONS
proc mim::control::options {arguments} {
    variable paths
    try {
        set options [mim::options::parse $mim::control::defaults $arguments]
        mim::options::vdd $options
        mim::options::counts $options {steps jobs hold}
        mim::options::kit [dict get $options kit] [list [dict get $options corner]] [list [dict get $options temp]]
    } trap {MIM OPTION} {message details} {
        fail [lindex [dict get $details -errorcode] 2] $message
    }
    set given [mim::options::given $mim::control::defaults $arguments]
    foreach name $paths {
        set path [dict get $options $name]
        if {$path eq ""} {
            continue
        }
        dict set options $name [expr {[dict exists $given $name] ? [file normalize $path]
            : [file normalize [file join $mim::root $path]]}]
    }
    set margin [dict get $options margin]
    if {![string is double -strict $margin] || $margin < 0} {
        fail USAGE "-margin '$margin' must be a time in ps, 0 or more"
    }
    foreach name {effort effort_end effort_write effort_restore effort_setup} {
        set effort [dict get $options $name]
        if {![string is double -strict $effort] || $effort < 1.5 || $effort > 30} {
            fail USAGE "-$name '$effort' must be a stage effort from 1.5 to 30"
        }
    }
    if {[dict get $options steps] < 1} {
        fail USAGE "-steps must be 1 or more"
    }
    return $options
}

# SIZES
proc mim::control::leaf_sizes {} {
    set sizes {}
    foreach leaf {bitcell precharge writedriver senseamp replica datalatch control} {
        try {
            dict set sizes $leaf [mim::leaf::sizes $leaf]
        } trap {MIM SIZES} {message} {
            fail SIZES $message
        }
    }
    return $sizes
}

proc mim::control::gates {control} {
    mim::leaf::load_script control
    return [::leaf::control::gates $control]
}

proc mim::control::gate_of {control name} {
    foreach gate [gates $control] {
        if {[dict get $gate name] eq $name} {
            return $gate
        }
    }
    fail GATE "the control block has no gate $name"
}

# Schematic text of a leaf with the sizes of the deck, not the files.
proc mim::control::leaf_text {sizes leaf} {
    mim::leaf::load_script $leaf
    set source [expr {[dict exists $mim::leaf::sources $leaf] ? [dict get $mim::leaf::sources $leaf] : $leaf}]
    set leaf_sizes [expr {[dict exists $sizes $source] ? [dict get $sizes $source] : [mim::leaf::sizes $leaf]}]
    return [::leaf::${leaf}::schematic $leaf_sizes]
}

# COUNTED LOADS
# Gate capacitance of every device of a leaf whose gate is PORT, with the
# replica's gate model.
proc mim::control::port_load {text port} {
    set total 0.0
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside || ![regexp -nocase {^X} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![string equal -nocase [lindex $fields 2] $port]} {
            continue
        }
        if {![regexp -nocase {\mw=([0-9.eE+-]+)} $line -> width] || ![regexp -nocase {\ml=([0-9.eE+-]+)} $line -> length]} {
            fail LOAD "a device line without its w and l: $line"
        }
        set total [expr {$total + [mim::replica::gate $width $length]}]
    }
    return $total
}

# Gate capacitance on NET from the control block's own gates: one nmos and
# one pmos for each input of every type.
proc mim::control::own_load {control net} {
    set total 0.0
    foreach gate [gates $control] {
        foreach input [dict get $gate inputs] {
            if {$input eq $net} {
                set total [expr {$total + [mim::replica::gate [expr {[dict get $gate n_w] + [dict get $gate p_w]}] [dict get $gate length]]}]
            }
        }
    }
    return $total
}

# Junction capacitance of a drain or source of AREA um2 and PERIMETER um,
# gate edge included, on a device WIDTH um wide.
proc mim::control::junction {flavour kind area perimeter width} {
    variable junctions
    variable swing
    lassign [dict get $junctions $flavour $kind] bottom side edge
    expr {$swing * ($area * $bottom + ($perimeter - $width) * $side + $width * $edge)}
}

# Junctions on NET of the control block's own gates, every copy as drawn.
proc mim::control::drain_load {control net} {
    set total 0.0
    foreach gate [gates $control] {
        lassign [mim::gates::fingers $gate] count n_w p_w
        set nets [dict create Y [dict get $gate output] VGND VGND VPWR VPWR]
        foreach port [dict get $mim::gates::inputs [dict get $gate type]] input [dict get $gate inputs] {
            dict set nets $port $input
        }
        set areas [mim::gates::diffusion [dict get $gate type] [dict get $gate length] $n_w $p_w]
        foreach device [mim::gates::topology [dict get $gate type]] area $areas {
            lassign $device kind drain - source
            lassign $area ad pd as ps
            set width [expr {$kind eq "n" ? $n_w : $p_w}]
            foreach terminal [list $drain $source] a [list $ad $as] p [list $pd $ps] {
                if {[dict exists $nets $terminal] && [dict get $nets $terminal] eq $net} {
                    set total [expr {$total + $count * [junction [dict get $gate flavour] $kind $a $p $width]}]
                }
            }
        }
    }
    return $total
}

# Load of NET in an extracted netlist as a dict of wiring, gates, drains
# and total in F, with the gates and junctions counted as line_load counts
# them, so that the two can be held against each other.
proc mim::control::extracted_load {path net} {
    if {![file isfile $path]} {
        fail EXTRACTED "no extracted netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set wiring 0.0
    set gates 0.0
    set drains 0.0
    set devices 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^C} $line]} {
            lassign $fields - first second value
            set farads [mim::replica::Farads $value]
            if {[llength $fields] != 4 || $farads eq ""} {
                fail EXTRACTED "$path line $number: a capacitor line that does not parse: $line"
            }
            if {$net in [list $first $second]} {
                set wiring [expr {$wiring + $farads}]
            }
            continue
        }
        if {![regexp -nocase {^X} $line] || [llength $fields] < 6} {
            continue
        }
        lassign $fields - drain gate source - model
        if {![regexp {sky130_fd_pr__([np])fet_01v8(_lvt)?$} $model -> kind lvt]} {
            continue
        }
        set values {}
        foreach key {w l ad pd as ps} {
            if {![regexp "\\m$key=(\\S+)" $line -> value] || ![string is double -strict $value]} {
                fail EXTRACTED "$path line $number: a device without its $key: $line"
            }
            dict set values $key $value
        }
        set flavour [expr {$lvt ne "" ? "lvt" : "std"}]
        if {$gate eq $net} {
            set gates [expr {$gates + [mim::replica::gate [dict get $values w] [dict get $values l]]}]
            incr devices
        }
        foreach terminal [list $drain $source] area {ad as} perimeter {pd ps} {
            if {$terminal eq $net} {
                set drains [expr {$drains + [junction $flavour $kind [dict get $values $area] \
                    [dict get $values $perimeter] [dict get $values w]]}]
                incr devices
            }
        }
    }
    if {!$devices && $wiring <= 0} {
        fail EXTRACTED "$path has no net $net"
    }
    return [dict create wiring $wiring gates $gates drains $drains total [expr {$wiring + $gates + $drains}]]
}

# Name of a control net in the flat extracted macro
proc mim::control::macro_net {net} {
    mim::leaf::load_script control
    if {[lsearch -index 0 $::leaf::control::ports $net] >= 0} {
        return [string tolower $net]
    }
    return xcontrol_$net
}

proc mim::control::count {word sizes} {
    variable rows
    variable columns
    variable input_latches
    switch -- $word {
        rows {return $rows}
        columns {return $columns}
        latches {return [expr {$input_latches + $columns}]}
        k {return [dict get $sizes replica k]}
    }
    if {![string is integer -strict $word]} {
        fail LOAD "unknown count '$word'"
    }
    return $word
}

# Load of one line as a dict: gates (leaf ports and own gates), wiring and
# total in F, with the parts as {what farads} for the notes.
proc mim::control::line_load {sizes wires name} {
    variable lines
    variable columns
    set line [dict get $lines $name]
    set net [dict get $line net]
    set parts {}
    set gates 0.0
    foreach entry [dict get $line ports] {
        lassign $entry leaf port word
        set each [port_load [leaf_text $sizes $leaf] $port]
        if {$each <= 0} {
            fail LOAD "leaf $leaf has no gate on $port"
        }
        set number [count $word $sizes]
        set load [expr {$number * $each}]
        lappend parts [list "$number $leaf $port" $load]
        set gates [expr {$gates + $load}]
    }
    set own [own_load [dict get $sizes control] $net]
    if {$own > 0} {
        lappend parts [list "control gates" $own]
        set gates [expr {$gates + $own}]
    }
    set drains [drain_load [dict get $sizes control] $net]
    lappend parts [list "drains" $drains]
    set gates [expr {$gates + $drains}]
    if {[dict exists $wires macro]} {
        set wire [dict get $wires macro [macro_net $net]]
        lappend parts [list "macro wiring" $wire]
        return [dict create net $net gates $gates wiring $wire total [expr {$gates + $wire}] parts $parts]
    }
    set wiring 0.0
    if {[dict get $line column] ne ""} {
        set wire [expr {$columns * [dict get $wires column [dict get $line column]]}]
        lappend parts [list "$columns colslice wires" $wire]
        set wiring [expr {$wiring + $wire}]
    }
    if {[dict get $line row] ne ""} {
        set wire [dict get $wires row [dict get $line row]]
        lappend parts [list "rowslice wire" $wire]
        set wiring [expr {$wiring + $wire}]
    }
    return [dict create net $net gates $gates wiring $wiring total [expr {$gates + $wiring}] parts $parts]
}

# Wiring of both extracted slices, as {column {net F ...} row {net F ...}}.
proc mim::control::wiring {options} {
    variable rows
    set column_nets {BL BLB PCH_B WEN SAE ISO CLK}
    set row_nets {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN RWL PCH_B DONE}
    for {set row 0} {$row < $rows} {incr row} {
        lappend column_nets WL$row
        lappend row_nets WL$row
    }
    try {
        set column [mim::replica::wiring [dict get $options extracted] $column_nets colslice]
        set row [mim::replica::wiring [dict get $options rows_extracted] $row_nets rowslice]
        set wires [dict create column $column row $row]
        if {[dict get $options macro_extracted] ne ""} {
            variable lines
            set macro_nets [lmap {name line} $lines {macro_net [dict get $line net]}]
            lappend macro_nets done
            foreach gate [gates [dict get [leaf_sizes] control]] {
                lappend macro_nets [macro_net [dict get $gate output]]
            }
            for {set row 0} {$row < $rows} {incr row} {
                lappend macro_nets wl$row
            }
            dict set wires macro [mim::replica::wiring [dict get $options macro_extracted] [lsort -unique $macro_nets] colbuf16x12]
        }
    } trap {MIM REPLICA} {message} {
        fail EXTRACTED [regsub {^mimsize replica: } $message {}]
    }
    return $wires
}

# EFFORT SIZING
# Ratio of nmos to pmos current per um at the sizing corner, for each flavour.
proc mim::control::betas {fits corner temp vdd} {
    variable beta_lengths
    set mim::model::vdd $vdd
    set betas {}
    foreach {flavour length} $beta_lengths {
        set suffix [expr {$flavour eq "lvt" ? "_lvt" : ""}]
        try {
            set n [mim::model::current [mim::model::fit nfet_01v8$suffix $length $corner $temp $fits] 1.0 $vdd $vdd]
            set p [mim::model::current [mim::model::fit pfet_01v8$suffix $length $corner $temp $fits] 1.0 $vdd $vdd]
        } trap {MIM MODEL} {message} {
            fail MODEL $message
        }
        if {$n <= 0 || $p <= 0} {
            fail MODEL "no drive current for $flavour devices at $corner $temp C"
        }
        dict set betas $flavour [expr {$n / $p}]
    }
    return $betas
}

# Widths of a gate that drives LOAD, with the pmos BETA times the nmos of an
# inverter per unit of drive. EFFORT is one stage effort for both edges, or
# {fall rise}: the nmos are sized from the falling edge's effort and the
# pmos from the rising edge's, and an edge of effort "-" is left at the
# narrowest devices. Every width is on the grid and none under the narrowest.
proc mim::control::effort_widths {type length load effort beta} {
    variable units
    variable narrowest
    variable grid
    if {![dict exists $units $type]} {
        fail GATE "no effort for a gate of type '$type'"
    }
    if {[llength $effort] == 1} {
        set effort [list $effort $effort]
    }
    if {[llength $effort] != 2} {
        fail GATE "effort '$effort' is not one effort or {fall rise}"
    }
    foreach value $effort {
        if {$value ne "-" && (![string is double -strict $value] || $value <= 0)} {
            fail GATE "effort '$value' is not a positive number or -"
        }
    }
    lassign [dict get $units $type] n_units p_units
    set unit [expr {$load / ((1.0 + $beta) * [mim::replica::gate 1.0 $length])}]
    lassign $effort fall rise
    set n [expr {$fall eq "-" ? 0.0 : $n_units * $unit / $fall}]
    set p [expr {$rise eq "-" ? 0.0 : $p_units * $beta * $unit / $rise}]

    # Whole copies of the gate, as the layout folds it, each finger on the
    # grid and none under the narrowest device
    set copies [expr {max(1, int(ceil($n / $mim::gates::most_n - 1e-9)), int(ceil($p / $mim::gates::most_p - 1e-9)))}]
    set widths {}
    foreach value [list $n $p] {
        set finger [expr {max($narrowest, round($value / $copies / $grid) * $grid)}]
        lappend widths [Width [expr {$finger * $copies}]]
    }
    return $widths
}

# Copies of a gate of N_W and P_W um as the layout folds it
proc mim::control::Copies {n_w p_w} {
    expr {max(1, int(ceil($n_w / $mim::gates::most_n - 1e-9)), int(ceil($p_w / $mim::gates::most_p - 1e-9)))}
}

# The step of each folded width of CONTROL: one grid step on every finger.
proc mim::control::steps {control} {
    variable lines
    variable grid
    set steps {}
    dict for {name line} $lines {
        lassign [dict get $line keys] n p
        if {![dict exists $control $n] || ![dict exists $control $p]} {
            continue
        }
        set step [expr {[Copies [dict get $control $n] [dict get $control $p]] * $grid}]
        dict set steps control.$n $step
        dict set steps control.$p $step
    }
    return $steps
}

proc mim::control::Width {value} {
    set text [format %.2f $value]
    regsub {0+$} $text {} text
    regsub {\.$} $text {.0} text
    return $text
}

# Drivers sized from the outputs back, so each pre-driver sees the sized
# inputs of its loads. EFFORTS maps each class to its stage effort. Returns
# {sizes notes}.
proc mim::control::size_drivers {sizes wires betas efforts {hold 0}} {
    variable lines
    variable reasons
    variable grid
    set efforts [dict merge $efforts {none -}]
    set control [dict get $sizes control]
    set committed $control
    set notes {}
    set done {}
    foreach name [dict keys $lines] {
        set line [dict get $lines $name]
        set keys [dict get $line keys]
        if {[dict exists $done $keys]} {
            continue
        }
        # Lines that share keys take the greatest load among them.
        set worst ""
        dict for {other entry} $lines {
            if {[dict get $entry keys] eq $keys} {
                set load [line_load $sizes $wires $other]
                if {$worst eq "" || [dict get $load total] > [dict get $worst total]} {
                    set worst $load
                    set worst_name $other
                }
            }
        }
        set gate [gate_of $control $worst_name]
        set classes {}
        foreach edge {fall rise} {
            set class [dict get $line $edge]
            if {![dict exists $efforts $class]} {
                fail GATE "line $name has no effort for its $edge class '$class'"
            }
            lappend classes $class
        }
        set effort [lmap class $classes {dict get $efforts $class}]
        set widths [effort_widths [dict get $gate type] [dict get $gate length] [dict get $worst total] \
            $effort [dict get $betas [dict get $gate flavour]]]
        # A width within HOLD grid steps of every finger of the committed one
        # keeps it, so that sizing on the layout drawn from these sizes comes
        # back to them.
        set step [expr {[Copies {*}$widths] * $grid}]
        set widths [lmap key $keys width $widths {
            expr {[dict exists $committed $key] && abs($width - [dict get $committed $key]) <= $hold * $step + 1e-9
                ? [dict get $committed $key] : $width}
        }]
        foreach key $keys width $widths {
            dict set control $key $width
        }
        dict set sizes control $control
        dict set done $keys 1
        set parts [join [lmap part [dict get $worst parts] {format "%s %.1f" [lindex $part 0] [expr {1e15 * [lindex $part 1]}]}] ", "]
        set edges {}
        foreach edge {rising falling} class [lreverse $classes] value [lreverse $effort] {
            lappend edges [expr {$class eq "none" ? "$edge not timed, narrowest"
                : "$edge effort $value ([dict get $reasons $class])"}]
        }
        if {[lindex $classes 0] eq [lindex $classes 1]} {
            set edges [list [expr {[lindex $classes 0] eq "none" ? "not timed" : "effort [lindex $effort 0] ([dict get $reasons [lindex $classes 0]])"}]]
        }
        lappend notes [format "%s %s: %s %s %s driving %s, %.1f fF counted (%s), %s" \
            [join $keys /] [join $widths /] [dict get $gate flavour] [dict get $gate type] $worst_name \
            [dict get $worst net] [expr {1e15 * [dict get $worst total]}] $parts [join $edges {, }]]
    }
    return [list $sizes $notes]
}

# FIXED POINT
# Keys of BEFORE and AFTER whose values differ by more than COUNT steps, as
# {key before after}. A key's step is its entry in STEPS, or one grid step.
# A key missing on either side counts.
proc mim::control::moved {before after {count 1} {steps {}}} {
    variable grid
    set moved {}
    foreach key [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $key] || ![dict exists $after $key]} {
            lappend moved [list $key [expr {[dict exists $before $key] ? [dict get $before $key] : ""}] \
                [expr {[dict exists $after $key] ? [dict get $after $key] : ""}]]
            continue
        }
        set old [dict get $before $key]
        set new [dict get $after $key]
        if {![string is double -strict $old] || ![string is double -strict $new]} {
            fail SIZES "size $key is '$old' before and '$new' after, not both numbers"
        }
        set step [expr {[dict exists $steps $key] ? [dict get $steps $key] : $grid}]
        if {abs($new - $old) > $count * $step + 1e-9} {
            lappend moved [list $key $old $new]
        }
    }
    return $moved
}

# Sizes of the leaves that the fixed point moves, from the files in FOLDER.
proc mim::control::sized {folder} {
    set sizes {}
    foreach name {control replica} {
        set path [file join $folder $name.tcl]
        if {![file isfile $path]} {
            fail SIZES "no sizes file $path"
        }
        if {[catch {mim::leaf::Read $path} values] || [catch {dict size $values}]} {
            fail SIZES "sizes file $path does not parse"
        }
        dict for {key value} $values {
            dict set sizes $name.$key $value
        }
    }
    return $sizes
}

# One pass of the fixed point: the widths that moved by more than one grid
# step from the sizes in BEFORE to those in AFTER, a line each, or "fixed".
proc mim::control::fixpoint_pass {before after} {
    set sizes [sized $after]
    set control [dict create]
    dict for {key value} $sizes {
        if {[string match control.* $key]} {
            dict set control [string range $key 8 end] $value
        }
    }
    set moved [moved [sized $before] $sizes 1 [steps $control]]
    if {![llength $moved]} {
        return fixed
    }
    join [lmap entry $moved {format "%s %s -> %s" {*}$entry}] \n
}

# DECK PIECES
# The row side as mimtile rows writes it, from the deck's sizes.
proc mim::control::rows_text {sizes} {
    variable rows
    set k [dict get $sizes replica k]
    set lines {}
    foreach leaf {decoder replica replicaoff replicabot taprow} {
        lappend lines [leaf_text $sizes $leaf] ""
    }
    lappend lines ".subckt rowslice [join [mim::tile::rows_ports $rows]]"
    foreach place [dict get [mim::tile::column_plan $rows 8 1.0 1.0] places] {
        lassign $place leaf instance
        if {$leaf eq "taprow"} {
            lappend lines "X$instance RBL VPWR VPWR VGND taprow"
            continue
        }
        set row [string range $instance 3 end]
        lassign [mim::tile::row_lines $row] a b
        lappend lines "Xdec$row $a $b WLEN WL$row VPWR VGND decoder"
        if {$row < $k} {
            lappend lines "X$instance RBL VPWR RWL VPWR VGND replica"
        } else {
            lappend lines "X$instance RBL VPWR VPWR VGND replicaoff"
        }
    }
    lappend lines "Xbottom RBL PCH_B DONE VPWR VGND replicabot" ".ends rowslice"
    return [join $lines \n]
}

# The control block with the row side, one real column (column 0, its row
# 0 storage nodes on q0 and qb0) and the other eleven columns as the loads of
# their leaves on the shared lines, with the extracted wiring of both slices
# as capacitors. The replica bitline's own wiring is inside rowslice and is
# left out, so DONE comes a little early.
proc mim::control::slice_circuit {sizes wires} {
    variable rows
    variable columns
    variable input_latches
    set cell [dict get $sizes bitcell]
    mim::leaf::load_script control
    set control [::leaf::control::schematic [dict get $sizes control]]
    if {[dict exists $wires macro]} {
        set inner {}
        dict for {net farads} [dict get $wires macro] {
            if {[string match xcontrol_* $net]} {
                lappend inner [format "CW_%s %s VGND %.4gf" $net [string range $net 9 end] [expr {1e15 * $farads}]]
            }
        }
        set control [string map [list "\n.ends control" "\n[join $inner \n]\n.ends control"] $control]
    }
    set lines [list [mim::tile::column_schematic $rows] "" [rows_text $sizes] "" $control ""]
    set word_lines [lmap row [Range 0 [expr {$rows - 1}]] {string cat wl $row}]
    lappend lines "* CONTROL, ROWS AND COLUMN 0" \
        "Xcontrol clk csl wel al0 al1 al2 al3 done lclk pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wlen rwl pch_b wen sae iso vpwr 0 control" \
        "Xrows pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wlen rwl pch_b [join $word_lines] done vpwr 0 rowslice" \
        "Xcol bl blb [join $word_lines] q0 qb0 pch_b wen d lclk 0 iso sae sao saob q vpwr 0 colslice" \
        "CQ q 0 10f" "" "* OTHER COLUMNS AND INPUT LATCHES"
    for {set column 1} {$column < $columns} {incr column} {
        lappend lines "XLW$column vpwr vpwr wl0 lq$column lqb$column vpwr 0 bitcell" \
            "XLP$column vpwr vpwr pch_b vpwr 0 precharge" \
            "XLD$column vpwr vpwr wen 0 0 vpwr 0 writedriver" \
            "XLS$column vpwr vpwr iso sae ls$column lsb$column vpwr 0 senseamp" \
            "XLL$column 0 lclk ll$column vpwr 0 datalatch"
    }
    for {set latch 0} {$latch < $input_latches} {incr latch} {
        lappend lines "XIL$latch 0 lclk il$latch vpwr 0 datalatch"
    }
    lappend lines "" "* WIRING"
    set access [expr {2 * ($columns - 1) * [mim::replica::gate [dict get $cell access_w] [dict get $cell access_l]]}]
    set caps [dict create lclk [expr {$columns * [dict get $wires column CLK]}] \
        pch_b [expr {$columns * [dict get $wires column PCH_B] + [dict get $wires row PCH_B]}] \
        wen [expr {$columns * [dict get $wires column WEN]}] \
        sae [expr {$columns * [dict get $wires column SAE]}] \
        iso [expr {$columns * [dict get $wires column ISO]}] \
        bl [dict get $wires column BL] blb [dict get $wires column BLB]]
    foreach net {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN RWL DONE} {
        dict set caps [string tolower $net] [dict get $wires row $net]
    }
    for {set row 0} {$row < $rows} {incr row} {
        dict set caps wl$row [expr {$columns * [dict get $wires column WL$row] + [dict get $wires row WL$row]
            + ($row ? $access : 0.0)}]
    }

    # The extracted macro's wiring replaces the slices' where it is read
    if {[dict exists $wires macro]} {
        dict for {net farads} [dict get $wires macro] {
            if {[dict exists $caps $net]} {
                set extra [expr {[string match wl* $net] && $net ne "wl0" ? $access : 0.0}]
                dict set caps $net [expr {$farads + $extra}]
            }
        }
    }
    dict for {net farads} $caps {
        lappend lines [format "CW_%s %s 0 %.4gf" $net $net [expr {1e15 * $farads}]]
    }
    return [join $lines \n]
}

proc mim::control::Range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

proc mim::control::Measure {name args} {
    return "meas tran $name [join $args]\necho $name = \$&$name"
}

# Sources of the slice decks: CLK as PWL points, the latched inputs held.
proc mim::control::slice_sources {vdd clock csl wel data} {
    set lines [list "VDD vpwr 0 $vdd" "VCLK clk 0 pwl($clock)" \
        "VCSL csl 0 [expr {$csl * $vdd}]" "VWEL wel 0 [expr {$wel * $vdd}]" \
        "VD d 0 [expr {$data * $vdd}]"]
    foreach bit {0 1 2 3} {
        lappend lines "VA$bit al$bit 0 0"
    }
    return $lines
}

# WRITE DELAY DECK
# A write of 1 into row 0 of column 0, which starts at 0. CLK rises at 0.5 ns
# and stays high, so that only the write delay ends the pulse. The cell has
# regenerated when Q0 is above 90 % and QB0 below 10 % of VDD. The guard makes
# that time the end of the run when it never happens, so a write that fails
# gives a short margin instead of a failed measure, and a pulse that outlasts
# the run ends with it.
proc mim::control::write_deck {sizes wires corner temp vdd} {
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set half [expr {$vdd / 2.0}]
    set stop 7.0
    set title "* write delay at $corner, $temp C with [dict get $sizes control write_delay_stages] stages at L [dict get $sizes control write_delay_l]"
    set lines [list {*}[slice_head $title $sizes $wires $corner $temp $vdd 1 $stop] \
        "save v(clk) v(wl0) v(q0) v(qb0) v(done) v(wlen) v(xcontrol.p_b)" "run" \
        "let regen_a = v(q0) - $high" "let regen_b = $low - v(qb0)" \
        "let regen = (regen_a + regen_b - abs(regen_a - regen_b)) / 2 + 10 * (time gt [expr {$stop - 0.01}]e-9)" \
        "let word_line = v(wl0) - 10 * (time gt [expr {$stop - 0.01}]e-9)" \
        [Measure t_clk when v(clk)=$half rise=1] \
        [Measure t_pb when v(xcontrol.p_b)=$half fall=1] \
        [Measure t_wlen when v(wlen)=$half rise=1] \
        [Measure t_wl when v(wl0)=$half rise=1] \
        [Measure t_done when v(done)=$half rise=1] \
        [Measure t_regen when regen=0 rise=1] \
        [Measure t_wl_fall when word_line=$half fall=1] \
        ".endc" ".end"]
    return [join $lines \n]\n
}

# Opening lines of a slice deck: CLK rising at 0.5 ns and staying high,
# CS latched high, WEL and the data at WRITE, and row 0 of column 0
# holding 0.
proc mim::control::slice_head {title sizes wires corner temp vdd write stop} {
    list $title [mim::spice::header $corner $temp] [slice_circuit $sizes $wires] "" "* SOURCES" \
        {*}[slice_sources $vdd "0 0 0.45n 0 0.55n $vdd" 1 $write $write] \
        ".ic v(q0)=0 v(qb0)=$vdd" ".tran 5p ${stop}n" ".control" "set num_threads=1"
}

# READ SPLIT DECK
# A read of row 0 of column 0, which holds 0, so BL falls and the split
# SAOB - SAO is positive. CLK rises at 0.5 ns and stays high. Times are
# printed from CLK's rise through 50 %.
proc mim::control::read_deck {sizes wires corner temp vdd} {
    set half [expr {$vdd / 2.0}]
    set lines [list {*}[slice_head "* read split at $corner, $temp C with k = [dict get $sizes replica k]" \
        $sizes $wires $corner $temp $vdd 0 4.0] \
        "save v(clk) v(wl0) v(done) v(sae) v(sao) v(saob)" "run" \
        [Measure t_en when v(clk)=$half rise=1] \
        [Measure t_wl when v(wl0)=$half rise=1] \
        [Measure t_done when v(done)=$half rise=1] \
        [Measure t_sae when v(sae)=$half rise=1] \
        "meas tran sao_at find v(sao) when v(sae)=$half rise=1" \
        "meas tran saob_at find v(saob) when v(sae)=$half rise=1" \
        "let split_mv = 1000 * (saob_at - sao_at)" "echo split_mv = \$&split_mv" \
        ".endc" ".end"]
    return [join $lines \n]\n
}

# Margin in ps of one run's values: the word line's fall after the
# regeneration.
proc mim::control::write_margin {values} {
    foreach key {t_clk t_wl t_regen t_wl_fall} {
        if {![dict exists $values $key]} {
            fail RUN "the write run printed no $key"
        }
    }
    set margin [expr {1e12 * ([dict get $values t_wl_fall] - [dict get $values t_regen])}]
    return [dict create margin $margin \
        wl_rise [expr {1e9 * ([dict get $values t_wl] - [dict get $values t_clk])}] \
        regen [expr {1e9 * ([dict get $values t_regen] - [dict get $values t_clk])}] \
        wl_fall [expr {1e9 * ([dict get $values t_wl_fall] - [dict get $values t_clk])}]]
}

# RUNNING
# Our decks run under the kit's HSPICE compatibility mode, as signoff's do.
# Without it ngspice spends about 45 ms expanding each device of the kit, a
# minute and a half for the whole macro.
proc mim::control::run_jobs {jobs count work} {
    global env
    set folder [file join $work init]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set saved [expr {[info exists env(SPICE_USERINIT_DIR)] ? $env(SPICE_USERINIT_DIR) : ""}]
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    try {
        return [mim::spice::run_all $jobs $count]
    } finally {
        if {$saved eq ""} {
            unset env(SPICE_USERINIT_DIR)
        } else {
            set env(SPICE_USERINIT_DIR) $saved
        }
    }
}

# One write run for each candidate {stages length}, once each.
proc mim::control::write_runs {sizes wires candidates options} {
    variable measured
    variable runs
    set jobs {}
    foreach candidate $candidates {
        if {[info exists measured($candidate)]} {
            continue
        }
        lassign $candidate stages length
        set deck_sizes $sizes
        dict set deck_sizes control write_delay_stages $stages
        dict set deck_sizes control write_delay_l $length
        lappend jobs [dict create name s${stages}_l$length \
            folder [file join [dict get $options work] write s${stages}_l$length] \
            deck [write_deck $deck_sizes $wires [dict get $options corner] [dict get $options temp] [dict get $options vdd]]]
    }
    if {[llength $jobs]} {
        set results [run_jobs $jobs [dict get $options jobs] [dict get $options work]]
        incr runs [llength $jobs]
        dict for {name result} $results {
            regexp {^s(\d+)_l(.+)$} $name -> stages length
            set measured([list $stages $length]) [write_margin [dict get $result values]]
        }
    }
    return [lmap candidate $candidates {set measured($candidate)}]
}

# WRITE DELAY SEARCH
# The chain keeps an even number of inverters so done_d follows DONE. Its
# length is bisected on the grid at one stage count. The count grows by two
# while the longest length falls short, and shrinks while the shortest one
# already passes. EVALUATE maps {stages length} to its margin in ps.
proc mim::control::write_delay {evaluate start_stages target {shortest 0.15} {longest 1.0} {grid 0.05} {most 12} {steps 8}} {
    variable tried
    set tried [dict create]
    set stages [expr {max(2, $start_stages + $start_stages % 2)}]     ;# 0 is tried last
    set move ""
    while 1 {
        try {
            set found [mim::search::least_passing [list mim::control::Probe $evaluate $target $stages] \
                $shortest $longest $grid $steps "length"]
        } trap {MIM SEARCH UNREACHABLE} {} {
            if {$move eq "down"} {
                set stages [expr {$stages + 2}]
                set length [Grid $shortest]
                break
            }
            if {$stages + 2 > $most} {
                fail UNREACHABLE "no write delay of up to $most stages at L $longest um leaves $target ps"
            }
            set move up
            incr stages 2
            continue
        }
        set length [Grid [dict get $found value]]
        if {$length <= $shortest && $stages > 2 && $move ne "up"} {
            set move down
            incr stages -2
            continue
        }
        break
    }

    # Two stages at the shortest length still pass, so a write that ends
    # as a read does is tried last.
    if {$stages == 2 && $length <= $shortest && $move ne "up"
            && [lindex [Probe $evaluate $target 0 $shortest] 1]} {
        set stages 0
    }
    return [dict create stages $stages length $length margin [dict get $tried [list $stages $length]] tried $tried]
}

proc mim::control::Probe {evaluate target stages length} {
    variable tried
    set length [Grid $length]
    set margin [{*}$evaluate [list $stages $length]]
    dict set tried [list $stages $length] $margin
    list [format %.1f $margin] [expr {$margin >= $target}]
}

proc mim::control::Grid {length} {
    Width [expr {double($length)}]
}

# POWER-UP AND IDLE DECKS
# CS low: one whole cycle with CLK rising at 0.5 ns. Every line that a pulse
# raises is measured at its highest.
proc mim::control::idle_deck {sizes wires corner temp vdd {period 7.692}} {
    variable rows
    set rise [expr {0.5}]
    set fall [expr {$rise + $period / 2.0}]
    set stop [expr {$period + 0.5}]
    set clock "0 0 [expr {$rise - 0.05}]n 0 [expr {$rise + 0.05}]n $vdd [expr {$fall - 0.05}]n $vdd [expr {$fall + 0.05}]n 0"
    set lines [list "* a cycle with CS low at $corner, $temp C" [mim::spice::header $corner $temp] \
        [slice_circuit $sizes $wires] "" "* SOURCES" {*}[slice_sources $vdd $clock 0 0 0] \
        ".tran 10p ${stop}n" ".control" "set num_threads=1" "run"]
    foreach net [concat {wlen rwl wen sae pch_b} [lmap row [Range 0 [expr {$rows - 1}]] {string cat wl $row}]] {
        lappend lines [Measure top_$net max v($net) from=0 to=${stop}n]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Power-up with CLK high and CS latched high and the end latch cleared, so
# the pulse is on from the start. RBL starts precharged, so the replica must
# discharge it to end the pulse. CLK falls half a period in.
proc mim::control::powerup_deck {sizes wires corner temp vdd {period 7.692}} {
    set fall [expr {$period / 2.0}]
    set half [expr {$vdd / 2.0}]
    set stop [expr {$fall + 0.5}]
    set clock "0 $vdd [expr {$fall - 0.05}]n $vdd [expr {$fall + 0.05}]n 0"
    set lines [list "* power-up pulse at $corner, $temp C" [mim::spice::header $corner $temp] \
        [slice_circuit $sizes $wires] "" "* SOURCES" {*}[slice_sources $vdd $clock 1 0 0] \
        ".ic v(xcontrol.end)=0 v(xcontrol.end_b)=$vdd v(xrows.rbl)=$vdd" \
        ".tran 10p ${stop}n" ".control" "set num_threads=1" "run" \
        [Measure start_wlen find v(wlen) at=1p] \
        [Measure t_done when v(done)=$half rise=1] \
        [Measure t_wlen_fall when v(wlen)=$half fall=1] \
        [Measure t_wl_fall when v(wl0)=$half fall=1] \
        [Measure t_clk_fall when v(clk)=$half fall=1] \
        ".endc" ".end"]
    return [join $lines \n]\n
}

# LEAKAGE
# Operating points of the control block alone with CLK low and DONE low:
# copy L with every input low, copy H with the latched inputs high.
proc mim::control::leakage_deck {control corner temp vdd} {
    mim::leaf::load_script control
    set lines [list "* control block standby leakage at $corner, $temp C" [mim::spice::header $corner $temp] \
        [::leaf::control::schematic $control] "VDDL vl 0 $vdd" "VDDH vh 0 $vdd" "VHIGH hi 0 $vdd"]
    foreach copy {L H} supply {vl vh} level {0 hi} {
        lappend lines "X$copy 0 $level $level $level $level $level $level 0 lclk$copy pa0$copy pa1$copy pa2$copy pa3$copy\
            pb0$copy pb1$copy pb2$copy pb3$copy wlen$copy rwl$copy pch_b$copy wen$copy sae$copy iso$copy $supply 0 control"
    }
    lappend lines ".control" "set num_threads=1" "op" \
        "let leak_low_na = -1e9 * i(vddl)" "echo leak_low_na = \$&leak_low_na" \
        "let leak_high_na = -1e9 * i(vddh)" "echo leak_high_na = \$&leak_high_na" ".endc" ".end"
    return [join $lines \n]\n
}

# HAND DELAY OF THE WLEN DRIVER
# A step into the counted load, the driver's own drains included, with the
# pmos current of the alpha-power fit.
proc mim::control::hand_wlen {fits sizes wires corner temp vdd} {
    set control [dict get $sizes control]
    set load [dict get [line_load $sizes $wires wlen] total]
    set mim::model::vdd $vdd
    set fit [mim::model::fit pfet_01v8_lvt [dict get $control length] $corner $temp $fits]
    set current [mim::model::current $fit [dict get $control wlen_p] $vdd $vdd]
    expr {$load * $vdd / 2.0 / $current}
}

# REPORT
proc mim::control::command_line {options arguments} {
    variable defaults
    variable shown
    return [mim::options::command_line "mimsize control" $defaults $options $shown $arguments]
}

proc mim::control::size {args} {
    variable measured
    variable runs
    variable keys
    set options [options $args]
    array unset measured
    set runs 0
    set wires [wiring $options]
    set sizes [leaf_sizes]
    try {
        set fits [mim::model::load_fits [dict get $options models]]
    } trap {MIM MODEL} {message} {
        fail MODEL $message
    }
    set corner [dict get $options corner]
    set temp [dict get $options temp]
    set vdd [dict get $options vdd]
    set betas [betas $fits $corner $temp $vdd]

    # Drivers
    set efforts [dict create read [dict get $options effort] delay [dict get $options effort] \
        address [dict get $options effort] end [dict get $options effort_end] \
        write [dict get $options effort_write] enable [dict get $options effort_write] restore [dict get $options effort_restore] \
        setup [dict get $options effort_setup]]
    lassign [size_drivers $sizes $wires $betas $efforts [dict get $options hold]] sizes notes
    set source [expr {[dict exists $wires macro] ? "the extracted macro" : "the extracted colslice and rowslice"}]
    set notes [linsert $notes 0 [format "drive ratio nmos/pmos at %s %s C: lvt %.2f, std %.2f; wiring of %s, drawn drains, widths within %d grid steps of the committed ones kept" \
        $corner $temp [dict get $betas lvt] [dict get $betas std] $source [dict get $options hold]]]
    mim::progress "control: drivers sized, read path at effort [dict get $options effort]"

    # Write delay
    set control [dict get $sizes control]
    set target [dict get $options margin]
    set evaluate [list apply {{sizes wires options candidate} {
        set row [lindex [mim::control::write_runs $sizes $wires [list $candidate] $options] 0]
        mim::progress [format "control: write delay %s stages at L %s um, margin %.1f ps" {*}$candidate [dict get $row margin]]
        dict get $row margin
    }} $sizes $wires $options]
    set stages [dict get $control write_delay_stages]
    write_runs $sizes $wires [list [list $stages 1.0] [list $stages 0.15]] $options
    set chosen [write_delay $evaluate $stages $target 0.15 1.0 0.05 12 [dict get $options steps]]
    dict set sizes control write_delay_stages [dict get $chosen stages]
    dict set sizes control write_delay_l [dict get $chosen length]
    set row [lindex [write_runs $sizes $wires [list [list [dict get $chosen stages] [dict get $chosen length]]] $options] 0]
    lappend notes [format "write_delay_stages/write_delay_l %s/%s: least delay whose write at %s %s C regenerates %.1f ps before the word line falls, target %s ps (word line up %.3f ns, cell %.3f ns, word line down %.3f ns after CLK)" \
        [dict get $chosen stages] [dict get $chosen length] $corner $temp [dict get $row margin] $target \
        [dict get $row wl_rise] [dict get $row regen] [dict get $row wl_fall]]
    lappend notes "restore_l and length: hand values, kept"

    # Leakage
    set leak [run_jobs [list [dict create name leakage folder [file join [dict get $options work] leakage] \
        deck [leakage_deck [dict get $sizes control] fs 85 $vdd]]] 1 [dict get $options work]]
    set values [dict get $leak leakage values]
    incr runs

    set changes [mim::leaf::write_sizes [dict get $options out] $keys [dict get $sizes control] \
        [command_line $options $args] $notes]
    set report $notes
    lappend report [format "standby leakage of the control block at fs 85 C: %.1f nA with every input low, %.1f nA with the latched inputs high" \
        [dict get $values leak_low_na] [dict get $values leak_high_na]]
    lappend report "[dict size [dict get $chosen tried]] write delay candidates, $runs ngspice runs"
    return "[join $report \n]\n$changes"
}

# FIRST RUN OF THE MACRO
# Operations are idle, {write ADDRESS DATA} and {read ADDRESS}, one a cycle.
# The plan holds, for every cycle, what the macro must do and the word that Q
# must hold at its end. The output latches start with Q at 0 and every written
# cell starts at the opposite of its first data, both by .ic.
proc mim::control::plan {operations {words 16} {bits 12}} {
    set memory [dict create]
    set q 0
    set cycles {}
    set index 0
    foreach operation $operations {
        set kind [lindex $operation 0]
        switch -- $kind {
            idle {
                if {[llength $operation] != 1} {
                    fail OPERATION "cycle $index: idle takes nothing, got '$operation'"
                }
                set cycle [dict create kind idle address "" data ""]
            }
            write - read {
                set count [expr {$kind eq "write" ? 3 : 2}]
                if {[llength $operation] != $count} {
                    fail OPERATION "cycle $index: '$operation' is not [expr {$kind eq "write" ? "write ADDRESS DATA" : "read ADDRESS"}]"
                }
                set address [lindex $operation 1]
                if {![string is integer -strict $address] || $address < 0 || $address >= $words} {
                    fail OPERATION "cycle $index: address '$address' is not a word from 0 to [expr {$words - 1}]"
                }
                set address [expr {$address}]
                if {$kind eq "write"} {
                    set data [lindex $operation 2]
                    if {![string is integer -strict $data] || $data < 0 || $data >= (1 << $bits)} {
                        fail OPERATION "cycle $index: data '$data' is not a $bits-bit word"
                    }
                    set data [expr {$data}]
                    if {![dict exists $memory $address]} {
                        dict set memory $address [dict create first $data]
                    }
                    dict set memory $address word $data
                } else {
                    if {![dict exists $memory $address]} {
                        fail OPERATION "cycle $index: word $address is read before it is written, so its data is not known"
                    }
                    set data [dict get $memory $address word]
                }
                set cycle [dict create kind $kind address $address data $data]
                if {$kind eq "read"} {
                    dict set cycle changes [lmap bit [Range 0 [expr {$bits - 1}]] {
                        expr {(($q ^ $data) >> $bit) & 1 ? $bit : [continue]}
                    }]
                    set q $data
                }
            }
            default {
                fail OPERATION "cycle $index: unknown operation '$kind' (idle, write or read)"
            }
        }
        dict set cycle q $q
        lappend cycles $cycle
        incr index
    }
    if {![llength $cycles]} {
        fail OPERATION "no operations"
    }
    return [dict create cycles $cycles memory $memory words $words bits $bits]
}

# Nets and node paths of the macro's schematic: the top subcircuit's ports,
# each column's instance, each row's storage nodes inside colslice and the
# output latch node that drives Q.
proc mim::control::macro_map {path {columns 12} {rows 16}} {
    if {![file isfile $path]} {
        fail SCHEMATIC "no macro schematic $path (mimtile macro writes it)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set subckts [dict create]
    set name ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set name [string tolower $name]
            dict set subckts $name [dict create ports [regexp -all -inline {\S+} $ports] body {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set name ""
            continue
        }
        if {$name ne "" && [regexp -nocase {^X} $line]} {
            dict with subckts $name {
                lappend body [regexp -all -inline {\S+} $line]
            }
        }
    }
    foreach needed {colbuf16x12 colslice bitcell outlatch} {
        if {![dict exists $subckts $needed]} {
            fail SCHEMATIC "$path holds no $needed subcircuit"
        }
    }
    set column_ports [dict get $subckts colslice ports]
    set bl [Port $column_ports BL colslice]
    set instances [dict create]
    foreach fields [dict get $subckts colbuf16x12 body] {
        if {[string tolower [lindex $fields end]] ne "colslice"} {
            continue
        }
        set nodes [lrange $fields 1 end-1]
        if {[llength $nodes] != [llength $column_ports]} {
            fail SCHEMATIC "[lindex $fields 0] has [llength $nodes] nodes for the [llength $column_ports] ports of colslice"
        }
        if {![regexp -nocase {^bl_(\d+)$} [lindex $nodes $bl] -> column]} {
            fail SCHEMATIC "[lindex $fields 0] has BL on '[lindex $nodes $bl]', not on bl_COLUMN"
        }
        dict set instances [expr {$column}] [dict create name [string tolower [lindex $fields 0]] nodes $nodes]
    }
    foreach column [Range 0 [expr {$columns - 1}]] {
        if {![dict exists $instances $column]} {
            fail SCHEMATIC "$path has no colslice on bl_$column"
        }
    }

    # Storage nodes of each row, as colslice nets
    set cell_ports [dict get $subckts bitcell ports]
    set storage [dict create]
    foreach fields [dict get $subckts colslice body] {
        if {[string tolower [lindex $fields end]] eq "bitcell"} {
            set nodes [lrange $fields 1 end-1]
            if {[regexp -nocase {^WL(\d+)$} [lindex $nodes [Port $cell_ports WL bitcell]] -> row]} {
                dict set storage [expr {$row}] [list [lindex $nodes [Port $cell_ports Q bitcell]] \
                    [lindex $nodes [Port $cell_ports QB bitcell]]]
            }
        }
        if {[string tolower [lindex $fields end]] eq "outlatch"} {
            set latch [string tolower [lindex $fields 0]]
        }
    }
    foreach row [Range 0 [expr {$rows - 1}]] {
        if {![dict exists $storage $row]} {
            fail SCHEMATIC "colslice has no bitcell on WL$row"
        }
    }
    if {![info exists latch]} {
        fail SCHEMATIC "colslice has no outlatch"
    }
    set q_port [lindex [dict get $subckts outlatch ports] [Port [dict get $subckts outlatch ports] Q outlatch]]
    set driver ""
    foreach fields [dict get $subckts outlatch body] {
        if {[string equal -nocase [lindex $fields 1] $q_port]} {
            set driver [string tolower [lindex $fields 2]]
        }
    }
    if {$driver eq ""} {
        fail SCHEMATIC "no device of outlatch drives Q"
    }
    return [dict create ports [dict get $subckts colbuf16x12 ports] columns $instances \
        column_ports $column_ports storage $storage latch $latch driver $driver]
}

proc mim::control::Port {ports name cell} {
    set index [lsearch -exact [string tolower $ports] [string tolower $name]]
    if {$index < 0} {
        fail SCHEMATIC "$cell has no port $name"
    }
    return $index
}

# Node path of a colslice net of COLUMN seen from the deck, through the
# macro instance xm.
proc mim::control::column_node {map column net} {
    set instance [dict get $map columns $column]
    set index [lsearch -exact [string tolower [dict get $map column_ports]] [string tolower $net]]
    if {$index >= 0} {
        return "xm.[string tolower [lindex [dict get $instance nodes] $index]]"
    }
    return "xm.[dict get $instance name].[string tolower $net]"
}

proc mim::control::Pwl {values times vdd} {
    set points "0 [expr {[lindex $values 0] * $vdd}]"
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] time [lrange $times 1 end] {
        if {$value != $previous} {
            append points [format " %.4gn %g %.4gn %g" [expr {$time - 0.05}] [expr {$previous * $vdd}] \
                [expr {$time + 0.05}] [expr {$value * $vdd}]]
        }
        set previous $value
    }
    return "pwl($points)"
}

# The deck: the macro from SCHEMATIC, CLK at PERIOD with 100 ps edges and
# 50 % duty, inputs that change at the falling edge, LOAD fF on every Q, and
# one measure for every figure that first_run_results reads.
proc mim::control::first_run_deck {schematic operations corner temp {vdd 1.2} {period 7.692} {load 10} {wires {}}} {
    variable columns
    variable rows
    set plan [plan $operations $rows $columns]
    set map [macro_map $schematic $columns $rows]
    set cycles [dict get $plan cycles]
    set count [llength $cycles]
    set half [expr {$vdd / 2.0}]
    set edge 0.1
    set stop [expr {$count * $period + $period / 2.0}]
    set starts [lmap index [Range 0 [expr {$count - 1}]] {expr {$index * $period}}]

    # Sources
    set lines [list "* first run of colbuf16x12 at $corner, $temp C: [join [lmap cycle $cycles {dict get $cycle kind}]]" \
        [mim::spice::header $corner $temp] ".include [file normalize $schematic]" ".option klu" "" "* SOURCES" \
        "VDD vpwr 0 $vdd" \
        [format "VCLK clk 0 pulse(0 %g %.4gn %gn %gn %.4gn %.4gn)" $vdd [expr {$period / 2.0 - $edge / 2.0}] \
            $edge $edge [expr {$period / 2.0 - $edge}] $period]]
    set address 0
    set data 0
    set selects {}
    set writes {}
    set addresses {}
    set datas {}
    foreach cycle $cycles {
        lappend selects [expr {[dict get $cycle kind] ne "idle"}]
        lappend writes [expr {[dict get $cycle kind] eq "write"}]
        if {[dict get $cycle address] ne ""} {
            set address [dict get $cycle address]
        }
        if {[dict get $cycle kind] eq "write"} {
            set data [dict get $cycle data]
        }
        lappend addresses $address
        lappend datas $data
    }
    lappend lines "VCS cs 0 [Pwl $selects $starts $vdd]" "VWE we 0 [Pwl $writes $starts $vdd]"
    foreach bit {0 1 2 3} {
        lappend lines "VA$bit a$bit 0 [Pwl [lmap value $addresses {expr {($value >> $bit) & 1}}] $starts $vdd]"
    }
    for {set bit 0} {$bit < $columns} {incr bit} {
        lappend lines "VD$bit d$bit 0 [Pwl [lmap value $datas {expr {($value >> $bit) & 1}}] $starts $vdd]" \
            "CQ$bit q$bit 0 ${load}f"
    }
    set nodes {}
    foreach port [dict get $map ports] {
        set name [string tolower $port]
        if {[regexp {^(clk|cs|we|a[0-3]|d\d+|q\d+)$} $name]} {
            lappend nodes $name
        } elseif {$name eq "vpwr"} {
            lappend nodes vpwr
        } elseif {$name eq "vgnd"} {
            lappend nodes 0
        } else {
            fail SCHEMATIC "colbuf16x12 has a port $port that the deck does not drive"
        }
    }
    lappend lines "Xm [join $nodes] colbuf16x12" ""

    # Extracted wiring of both slices as capacitors on the macro's nets, the
    # replica bitline by its name inside rowslice
    if {[dict size $wires]} {
        lappend lines "* WIRING"
        foreach {name farads} [macro_caps $wires] {
            lappend lines [format "CW_%s xm.%s 0 %.4gf" [string map {. _} $name] $name [expr {1e15 * $farads}]]
        }
        lappend lines ""
    }

    # Start states
    set states {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend states "v([column_node $map $column [dict get $map latch]].[dict get $map driver])=$vdd"
        dict for {address word} [dict get $plan memory] {
            lassign [dict get $map storage $address] q qb
            set bit [expr {([dict get $word first] >> $column) & 1}]
            lappend states "v([column_node $map $column $q])=[expr {$bit ? 0 : $vdd}]" \
                "v([column_node $map $column $qb])=[expr {$bit ? $vdd : 0}]"
        }
    }
    foreach group [Groups $states 6] {
        lappend lines ".ic [join $group]"
    }

    # Measures
    set saved [list v(clk) v(xm.sae)]
    set measures {}
    foreach cycle $cycles start $starts index [Range 0 [expr {$count - 1}]] {
        set end [expr {$start + $period}]
        set sample [format %.4gn [expr {$end + $period / 2.0 - $edge}]]
        set from [format %.4gn $start]
        for {set bit 0} {$bit < $columns} {incr bit} {
            lappend measures [Measure q_${index}_$bit find v(q$bit) at=$sample]
        }
        switch -- [dict get $cycle kind] {
            idle {
                for {set row 0} {$row < $rows} {incr row} {
                    lappend measures [Measure top_${index}_wl$row max v(xm.wl$row) from=$from to=[format %.4gn $end]]
                }
            }
            write - read {
                set line v(xm.wl[dict get $cycle address])
                lappend measures [Measure width_$index trig $line val=$half rise=1 td=$from targ $line val=$half fall=1 td=$from] \
                    [Measure fall_$index when $line=$half fall=1 td=$from]
            }
        }
        if {[dict get $cycle kind] eq "read"} {
            lappend measures [Measure sae_$index when v(xm.sae)=$half rise=1 td=$from]
            for {set column 0} {$column < $columns} {incr column} {
                foreach side {bl blb} {
                    lappend measures [Measure ${side}_${index}_$column find v(xm.${side}_$column) \
                        when v(xm.sae)=$half rise=1 td=$from]
                }
            }
            foreach bit [dict get $cycle changes] {
                lappend measures [Measure cq_${index}_$bit trig v(clk) val=$half rise=1 td=$from \
                    targ v(q$bit) val=$half cross=1 td=$from]
            }
        }
        if {[dict get $cycle kind] eq "write"} {
            lassign [dict get $map storage [dict get $cycle address]] q qb
            for {set column 0} {$column < $columns} {incr column} {
                lappend measures [Measure cell_${index}_$column find v([column_node $map $column $q]) at=$sample] \
                    [Measure cellb_${index}_$column find v([column_node $map $column $qb]) at=$sample]
                lappend saved v([column_node $map $column $q]) v([column_node $map $column $qb])
            }
        }
    }
    for {set bit 0} {$bit < $columns} {incr bit} {
        lappend saved v(q$bit) v(xm.bl_$bit) v(xm.blb_$bit)
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend saved v(xm.wl$row)
    }
    lappend lines [format ".tran 20p %.4gn 0 100p" $stop] ".control" "set num_threads=1"
    foreach group [Groups [lsort -unique $saved] 8] {
        lappend lines "save [join $group]"
    }
    lappend lines "run" {*}$measures ".endc" ".end"
    return [join $lines \n]\n
}

# Wiring per macro net from the slices' extracted totals.
proc mim::control::macro_caps {wires} {
    variable rows
    variable columns
    set caps [dict create lclk [expr {$columns * [dict get $wires column CLK]}] \
        pch_b [expr {$columns * [dict get $wires column PCH_B] + [dict get $wires row PCH_B]}] \
        wen [expr {$columns * [dict get $wires column WEN]}] \
        sae [expr {$columns * [dict get $wires column SAE]}] \
        iso [expr {$columns * [dict get $wires column ISO]}] \
        xrows.rbl [dict get $wires row rbl]]
    foreach net {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN RWL DONE} {
        dict set caps [string tolower $net] [dict get $wires row $net]
    }
    for {set row 0} {$row < $rows} {incr row} {
        dict set caps wl$row [expr {$columns * [dict get $wires column WL$row] + [dict get $wires row WL$row]}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        dict set caps bl_$column [dict get $wires column BL]
        dict set caps blb_$column [dict get $wires column BLB]
    }
    return $caps
}

proc mim::control::Groups {items size} {
    set groups {}
    for {set first 0} {$first < [llength $items]} {incr first $size} {
        lappend groups [lrange $items $first [expr {$first + $size - 1}]]
    }
    return $groups
}

# Names of every figure that the deck of PLAN prints.
proc mim::control::first_run_names {plan} {
    set columns [dict get $plan bits]
    set rows [dict get $plan words]
    set names {}
    set index 0
    foreach cycle [dict get $plan cycles] {
        for {set bit 0} {$bit < $columns} {incr bit} {
            lappend names q_${index}_$bit
        }
        switch -- [dict get $cycle kind] {
            idle {
                for {set row 0} {$row < $rows} {incr row} {
                    lappend names top_${index}_wl$row
                }
            }
            write {
                lappend names width_$index fall_$index
                for {set column 0} {$column < $columns} {incr column} {
                    lappend names cell_${index}_$column cellb_${index}_$column
                }
            }
            read {
                lappend names width_$index fall_$index sae_$index
                for {set column 0} {$column < $columns} {incr column} {
                    lappend names bl_${index}_$column blb_${index}_$column
                }
                foreach bit [dict get $cycle changes] {
                    lappend names cq_${index}_$bit
                }
            }
        }
        incr index
    }
    return $names
}

# The figures of a log as "name = number" lines. A figure that is missing,
# or whose line does not hold one number, fails.
proc mim::control::first_run_values {log names} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z_]\w*) = (.*)$} $line -> name value] && $name in $names} {
            set value [string trim $value]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail MEASURE "the figure $name is garbled: '$line'"
            }
            dict set found $name $value
        }
    }
    set missing [lmap name $names {expr {[dict exists $found $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        fail MEASURE "the run printed no [join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? " and [expr {[llength $missing] - 5}] more" : ""}]"
    }
    return $found
}

# Results of one run: the Q words against the plan, the worst clock-to-Q,
# the word line widths, the least split at SAE, the written cells and the
# idle word lines. Times in ns, splits in mV.
proc mim::control::first_run_results {values plan vdd {period 7.692}} {
    set columns [dict get $plan bits]
    set rows [dict get $plan words]
    set half [expr {$vdd / 2.0}]
    set errors {}
    set worst ""
    set widths {}
    set splits {}
    set cells {}
    set idle_top ""
    set index 0
    foreach cycle [dict get $plan cycles] {
        set edge [expr {$index * $period + $period / 2.0}]
        set word 0
        for {set bit 0} {$bit < $columns} {incr bit} {
            if {[dict get $values q_${index}_$bit] > $half} {
                set word [expr {$word | (1 << $bit)}]
            }
        }
        if {$word != [dict get $cycle q]} {
            lappend errors [dict create cycle $index expected [dict get $cycle q] read $word \
                bits [Ones [expr {$word ^ [dict get $cycle q]}]]]
        }
        switch -- [dict get $cycle kind] {
            idle {
                for {set row 0} {$row < $rows} {incr row} {
                    set top [dict get $values top_${index}_wl$row]
                    if {$idle_top eq "" || $top > [dict get $idle_top volts]} {
                        set idle_top [dict create cycle $index row $row volts $top]
                    }
                }
            }
            write {
                lappend widths [dict create cycle $index kind write address [dict get $cycle address] \
                    width [expr {1e9 * [dict get $values width_$index]}] fall [expr {1e9 * [dict get $values fall_$index] - $edge}]]
                set flipped 1
                set worst_cell ""
                for {set column 0} {$column < $columns} {incr column} {
                    set bit [expr {([dict get $cycle data] >> $column) & 1}]
                    set q [dict get $values cell_${index}_$column]
                    set qb [dict get $values cellb_${index}_$column]
                    set miss [expr {max(abs($q - $bit * $vdd), abs($qb - (1 - $bit) * $vdd))}]
                    if {$miss > 0.1 * $vdd} {
                        set flipped 0
                    }
                    if {$worst_cell eq "" || $miss > $worst_cell} {
                        set worst_cell $miss
                    }
                }
                lappend cells [dict create cycle $index address [dict get $cycle address] flipped $flipped \
                    worst_mv [expr {1000.0 * $worst_cell}]]
            }
            read {
                lappend widths [dict create cycle $index kind read address [dict get $cycle address] \
                    width [expr {1e9 * [dict get $values width_$index]}] fall [expr {1e9 * [dict get $values fall_$index] - $edge}]]
                set least ""
                for {set column 0} {$column < $columns} {incr column} {
                    set split [expr {1000.0 * abs([dict get $values bl_${index}_$column] - [dict get $values blb_${index}_$column])}]
                    if {$least eq "" || $split < [dict get $least split]} {
                        set least [dict create cycle $index column $column split $split \
                            sae [expr {1e9 * [dict get $values sae_$index] - $edge}]]
                    }
                }
                lappend splits $least
                foreach bit [dict get $cycle changes] {
                    set time [expr {1e9 * [dict get $values cq_${index}_$bit]}]
                    if {$worst eq "" || $time > [dict get $worst time]} {
                        set worst [dict create cycle $index bit $bit time $time]
                    }
                }
            }
        }
        incr index
    }
    return [dict create errors $errors clk_to_q $worst widths $widths splits $splits cells $cells \
        idle_top $idle_top idle_clear [expr {$idle_top eq "" || [dict get $idle_top volts] < 0.1 * $vdd}]]
}

proc mim::control::Ones {word} {
    set bits {}
    for {set bit 0} {$word >> $bit} {incr bit} {
        if {($word >> $bit) & 1} {
            lappend bits $bit
        }
    }
    return $bits
}

proc mim::control::first_run_report {label results} {
    set lines [list "$label:"]
    set errors [dict get $results errors]
    if {[llength $errors]} {
        foreach error $errors {
            lappend lines [format "  cycle %d: Q %03X, expected %03X (bits %s wrong)" [dict get $error cycle] \
                [dict get $error read] [dict get $error expected] [join [dict get $error bits] ,]]
        }
    } else {
        lappend lines "  data: every Q word as expected at the end of every cycle"
    }
    set worst [dict get $results clk_to_q]
    if {$worst ne ""} {
        lappend lines [format "  clock to Q: %.3f ns worst (cycle %d, Q%d)" [dict get $worst time] [dict get $worst cycle] [dict get $worst bit]]
    }
    foreach width [dict get $results widths] {
        lappend lines [format "  word line %d above 50 %% for %.3f ns on the %s of cycle %d, falling %.3f ns after CLK rises" \
            [dict get $width address] [dict get $width width] [dict get $width kind] [dict get $width cycle] [dict get $width fall]]
    }
    foreach split [dict get $results splits] {
        lappend lines [format "  split at SAE: %.1f mV least (column %d) on the read of cycle %d, SAE %.3f ns after CLK" \
            [dict get $split split] [dict get $split column] [dict get $split cycle] [dict get $split sae]]
    }
    foreach cell [dict get $results cells] {
        lappend lines [format "  write of cycle %d: cells of word %d %s (worst node %.1f mV from its rail)" [dict get $cell cycle] \
            [dict get $cell address] [expr {[dict get $cell flipped] ? "flipped" : "NOT flipped"}] [dict get $cell worst_mv]]
    }
    set top [dict get $results idle_top]
    if {$top ne ""} {
        lappend lines [format "  idle cycles: highest word line %.1f mV (word line %d, cycle %d), %s" [expr {1000.0 * [dict get $top volts]}] \
            [dict get $top row] [dict get $top cycle] [expr {[dict get $results idle_clear] ? "none rose" : "A WORD LINE ROSE"}]]
    }
    return [join $lines \n]
}

# Runs the deck at each point and returns the reports, one a point.
proc mim::control::first_run {schematic operations args} {
    set options [dict merge {points {{tt 27} {ss 85}} vdd 1.2 work build/first_run jobs 0 wiring {}} $args]
    set plan [plan $operations]
    set wires {}
    if {[llength [dict get $options wiring]]} {
        if {[llength [dict get $options wiring]] != 2} {
            fail USAGE "wiring must be the extracted colslice and rowslice netlists, got '[dict get $options wiring]'"
        }
        lassign [dict get $options wiring] column_path row_path
        set wires [wiring [dict create extracted $column_path rows_extracted $row_path]]
        try {
            dict set wires row rbl [dict get [mim::replica::wiring $row_path rbl rowslice] rbl]
        } trap {MIM REPLICA} {message} {
            fail EXTRACTED [regsub {^mimsize replica: } $message {}]
        }
    }
    set names [first_run_names $plan]
    set jobs {}
    foreach point [dict get $options points] {
        lassign $point corner temp
        lappend jobs [dict create name ${corner}_$temp folder [file join [dict get $options work] ${corner}_$temp] \
            deck [first_run_deck $schematic $operations $corner $temp [dict get $options vdd] 7.692 10 $wires]]
    }
    set results [run_jobs $jobs [dict get $options jobs] [dict get $options work]]
    set reports {}
    foreach point [dict get $options points] {
        lassign $point corner temp
        set values [first_run_values [dict get $results ${corner}_$temp log] $names]
        lappend reports [first_run_report "$corner $temp C" [first_run_results $values $plan [dict get $options vdd]]]
    }
    return [join $reports \n]
}
