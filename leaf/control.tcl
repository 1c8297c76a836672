namespace eval leaf::control {
    variable ports {
        {CLK    input  m4 signal}
        {CSL    input  m4 signal}
        {WEL    input  m4 signal}
        {AL0    input  m4 signal}
        {AL1    input  m4 signal}
        {AL2    input  m4 signal}
        {AL3    input  m4 signal}
        {DONE   input  m2 signal}
        {LCLK   output m4 signal}
        {PA0    output m2 signal}
        {PA1    output m2 signal}
        {PA2    output m2 signal}
        {PA3    output m2 signal}
        {PB0    output m2 signal}
        {PB1    output m2 signal}
        {PB2    output m2 signal}
        {PB3    output m2 signal}
        {WLEN   output m2 signal}
        {RWL    output m2 signal}
        {PCH_B  output m4 signal}
        {WEN    output m3 signal}
        {SAE    output m3 signal}
        {ISO    output m3 signal}
        {VPWR   inout  m2 power}
        {VGND   inout  m2 ground}
    }
}

# GATES
# The input latches (datalatch leaves) sit below this leaf and hand it CSL,
# WEL and AL0 to AL3. The pulse is the AND of the buffered clock, the latched
# CS and the end latch's complement, so it starts at the rising edge and the
# end latch, set by DONE on a read or by DONE through the write delay on a
# write, ends it. The end latch clears while the clock is low, so a pulse
# that starts at power-up runs through the replica and ends within the cycle.
# Precharge returns after the pulse by the restore delay. Gates on the read
# edge and the drivers that rest with their pmos off are lvt at the least
# width that does the job (DR-14); the rest are standard Vt (DR-9).
proc leaf::control::gates {sizes} {
    dict with sizes {}
    set gates {}
    set std 0.15
    set least 0.42

    # Clock buffer
    lappend gates [gate ck1 inv CLK clk_b lvt $ck1_n $ck1_p $length]
    lappend gates [gate ck2 inv clk_b LCLK lvt $lclk_n $lclk_p $length]

    # Predecoders: PA from A1 A0, PB from A3 A2
    foreach bit {0 1 2 3} {
        lappend gates [gate ia$bit inv AL$bit al${bit}_b std $least $least $std]
    }
    foreach {line low high} {PA 0 1 PB 2 3} {
        foreach code {0 1 2 3} {
            set first [expr {$code & 1 ? "al${low}_b" : "AL$low"}]
            set second [expr {$code & 2 ? "al${high}_b" : "AL$high"}]
            lappend gates [gate [string tolower $line]$code nor2 [list $first $second] $line$code std \
                $predecode_n $predecode_p $std]
        }
    }

    # Pulse and its drivers
    lappend gates [gate pg nand3 {LCLK CSL end_b} p_b lvt $pulse_n $pulse_p $length]
    lappend gates [gate wlen inv p_b WLEN lvt $wlen_n $wlen_p $length]
    lappend gates [gate rwl inv p_b RWL lvt $rwl_n $rwl_p $length]
    lappend gates [gate pd1 inv p_b pd std $least $least $restore_l]
    lappend gates [gate pd2 inv pd pd_b std $restore_n $restore_p $restore_l]
    lappend gates [gate pch nand2 {pd_b p_b} PCH_B lvt $pch_n $pch_p $length]
    lappend gates [gate pi inv p_b p std $pi_n $pi_p $std]
    lappend gates [gate wenn nand2 {p WEL} wen_b std $wenn_n $wenn_p $std]
    lappend gates [gate wen inv wen_b WEN std $wen_n $wen_p $std]

    # Read: SAE, and ISO for the whole of a write
    lappend gates [gate rd inv WEL rd_l std $read_n $read_p $std]
    lappend gates [gate saen nand2 {DONE rd_l} sae_b lvt $saen_n $saen_p $length]
    lappend gates [gate sae inv sae_b SAE lvt $sae_n $sae_p $length]
    lappend gates [gate iso nand2 {sae_b rd_l} ISO lvt $iso_n $iso_p $length]

    # Write delay and end latch
    set net DONE
    for {set stage 1} {$stage <= $write_delay_stages} {incr stage} {
        set next [expr {$stage == $write_delay_stages ? "done_d" : "wd$stage"}]
        lappend gates [gate wd$stage inv $net $next std $least $least $write_delay_l]
        set net $next
    }
    lappend gates [gate fin aoi22 {DONE rd_l done_d WEL} fin_b lvt $finish_n $finish_p $length]
    lappend gates [gate el1 nand2 {fin_b end_b} end lvt $latch_n $latch_p $length]
    lappend gates [gate el2 nand2 {end LCLK} end_b lvt $end_n $end_p $length]
    return $gates
}

proc leaf::control::gate {name type inputs output flavour n_w p_w length} {
    dict create name $name type $type inputs $inputs output $output flavour $flavour \
        n_w $n_w p_w $p_w length $length
}

# SCHEMATIC
proc leaf::control::schematic {sizes} {
    variable ports
    set lines [list ".subckt control [join [lmap port $ports {lindex $port 0}]]"]
    foreach gate [gates $sizes] {
        lappend lines {*}[mim::gates::spice $gate]
    }
    lappend lines ".ends control"
    return [join $lines \n]
}
