# written by mimsize control -vdd 1.2 -corner ss -temp 85 -effort 4 -effort_end 2.5 -effort_write 5 -effort_restore 12 -effort_setup 16 -margin 100
# drive ratio nmos/pmos at ss 85 C: lvt 1.94, std 2.50; wiring of the extracted colslice and rowslice
# wlen_n/wlen_p 3.96/4.8: lvt inv wlen driving WLEN, 96.3 fF counted (16 decoder EN 66.6, rowslice wire 29.7), rising effort 4 (read path), falling effort 2.5 (ends the pulse, so the word line falls before CLK)
# rwl_n/rwl_p 0.42/0.42: lvt inv rwl driving RWL, 6.2 fF counted (2 replica RWL 3.8, rowslice wire 2.4), rising effort 4 (read path), falling effort 2.5 (ends the pulse, so the word line falls before CLK)
# pch_n/pch_p 2.36/6.92: lvt nand2 pch driving PCH_B, 138.6 fF counted (12 precharge PCH_B 119.0, 1 replicabot PCH_B 3.3, 12 colslice wires 15.3, rowslice wire 1.0), rising effort 4 (read path), falling effort 12 (restores after the word line has fallen, with the rest of the cycle to do it)
# restore_n/restore_p 0.48/1.2: std inv pd2 driving pd_b, 30.7 fF counted (control gates 30.7), effort 4 (sets the restore delay at L restore_l, which a narrower stage stretches into the next cycle)
# wen_n/wen_p 5.92/14.72: std inv wen driving WEN, 169.5 fF counted (12 writedriver WEN 152.9, 12 colslice wires 16.6), effort 5 (WEN has from the pulse start until the word line rises)
# sae_n/sae_p 1.26/4.59: lvt inv sae driving SAE, 91.8 fF counted (12 senseamp SAE 79.3, 12 colslice wires 12.5), rising effort 4 (read path), falling effort 12 (restores after the word line has fallen, with the rest of the cycle to do it)
# iso_n/iso_p 1.65/4.83: lvt nand2 iso driving ISO, 96.8 fF counted (12 senseamp ISO 79.3, 12 colslice wires 17.4), rising effort 4 (read path), falling effort 12 (restores after the word line has fallen, with the rest of the cycle to do it)
# predecode_n/predecode_p 0.42/1.93: std nor2 pa0 driving PA0, 35.5 fF counted (4 decoder A 16.7, rowslice wire 18.8), effort 16 (settles while CLK is low, in the setup time)
# wenn_n/wenn_p 2.37/2.94: std nand2 wenn driving wen_b, 34.0 fF counted (control gates 34.0), effort 5 (WEN has from the pulse start until the word line rises)
# pi_n/pi_p 0.86/2.14: std inv pi driving p, 24.7 fF counted (control gates 24.7), effort 5 (WEN has from the pulse start until the word line rises)
# saen_n/saen_p 3.16/1.68: lvt nand3 saen driving sae_b, 40.8 fF counted (control gates 40.8), rising not timed, narrowest, falling effort 4 (read path)
# pulse_n/pulse_p 5.46/5.7: lvt nand3 pg driving p_b, 71.2 fF counted (control gates 71.2), rising effort 2.5 (ends the pulse, so the word line falls before CLK), falling effort 4 (read path)
# end_n/end_p 3.52/1.68: lvt nand2 el2 driving end_b, 42.8 fF counted (control gates 42.8), rising not timed, narrowest, falling effort 2.5 (ends the pulse, so the word line falls before CLK)
# latch_n/latch_p 0.42/1.37: lvt nand2 el1 driving end, 17.2 fF counted (control gates 17.2), rising effort 2.5 (ends the pulse, so the word line falls before CLK), falling not timed, narrowest
# finish_n/finish_p 0.49/0.42: lvt aoi22 fin driving fin_b, 5.9 fF counted (control gates 5.9), rising not timed, narrowest, falling effort 2.5 (ends the pulse, so the word line falls before CLK)
# read_n/read_p 0.44/1.1: std inv rd driving rd_l, 40.4 fF counted (control gates 40.4), effort 16 (settles while CLK is low, in the setup time)
# lclk_n/lclk_p 3.32/6.44: lvt inv ck2 driving LCLK, 128.9 fF counted (18 datalatch CLK 49.7, control gates 54.1, 12 colslice wires 25.1), effort 4 (read path)
# ck1_n/ck1_p 0.83/1.61: lvt inv ck1 driving clk_b, 32.3 fF counted (control gates 32.3), effort 4 (read path)
# write_delay_stages/write_delay_l 2/0.15: least delay whose write at ss 85 C regenerates 1083.0 ps before the word line falls, target 100 ps (word line up 1.787 ns, cell 2.698 ns, word line down 3.781 ns after CLK)
# restore_l and length: hand values, kept
return {
    ck1_n       0.83
    ck1_p       1.61
    lclk_n      3.32
    lclk_p      6.44
    predecode_n 0.42
    predecode_p 1.93
    pulse_n     5.46
    pulse_p     5.7
    wlen_n      3.96
    wlen_p      4.8
    rwl_n       0.42
    rwl_p       0.42
    pch_n       2.36
    pch_p       6.92
    restore_n   0.48
    restore_p   1.2
    pi_n        0.86
    pi_p        2.14
    wenn_n      2.37
    wenn_p      2.94
    wen_n       5.92
    wen_p       14.72
    read_n      0.44
    read_p      1.1
    saen_n      3.16
    saen_p      1.68
    sae_n       1.26
    sae_p       4.59
    iso_n       1.65
    iso_p       4.83
    finish_n    0.49
    finish_p    0.42
    latch_n     0.42
    latch_p     1.37
    end_n       3.52
    end_p       1.68
    restore_l   0.5
    write_delay_stages 2
    write_delay_l 0.15
    length      0.35
}
