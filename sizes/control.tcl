# written by mimsize control -vdd 1.2 -corner ss -temp 85 -effort 4 -effort_end 2.5 -effort_write 5 -effort_restore 6 -effort_setup 16 -margin 100 -macro_extracted 
# drive ratio nmos/pmos at ss 85 C: lvt 1.94, std 2.50; wiring of the extracted colslice and rowslice, drawn drains, widths within 1 grid steps of the committed ones kept
# wlen_n/wlen_p 5.04/6.12: lvt inv wlen driving WLEN, 123.8 fF counted (16 decoder EN 88.8, drains 5.0, rowslice wire 30.0), rising effort 4 (read path), falling effort 2.5 (ends the pulse, so the word line falls before CLK)
# rwl_n/rwl_p 0.42/0.42: lvt inv rwl driving RWL, 6.6 fF counted (2 replica RWL 3.8, drains 0.4, rowslice wire 2.4), rising effort 4 (read path), falling effort 2.5 (ends the pulse, so the word line falls before CLK)
# pch_n/pch_p 4.98/7.38: lvt nand2 pch driving PCH_B, 147.3 fF counted (12 precharge PCH_B 119.0, 1 replicabot PCH_B 3.3, drains 8.7, 12 colslice wires 15.3, rowslice wire 1.0), rising effort 4 (read path), falling effort 6 (restores after the word line has fallen, with the rest of the cycle to do it)
# restore_n/restore_p 1.04/2.64: std inv pd2 driving pd_b, 42.6 fF counted (control gates 40.8, drains 1.8), effort 4 (sets the restore delay at L restore_l, which a narrower stage stretches into the next cycle, where DONE must have fallen)
# wen_n/wen_p 6.32/15.76: std inv wen driving WEN, 181.1 fF counted (12 writedriver WEN 152.9, drains 11.7, 12 colslice wires 16.6), effort 5 (WEN has from the pulse start until the word line rises)
# sae_n/sae_p 1.62/4.71: lvt inv sae driving SAE, 94.6 fF counted (12 senseamp SAE 79.3, drains 2.8, 12 colslice wires 12.5), rising effort 4 (read path), falling effort 6 (restores after the word line has fallen, with the rest of the cycle to do it)
# iso_n/iso_p 3.48/5.1: lvt nand2 iso driving ISO, 102.8 fF counted (12 senseamp ISO 79.3, drains 6.1, 12 colslice wires 17.4), rising effort 4 (read path), falling effort 6 (restores after the word line has fallen, with the rest of the cycle to do it)
# predecode_n/predecode_p 0.84/2.34: std nor2 pa0 driving PA0, 43.3 fF counted (4 decoder A 22.2, drains 2.2, rowslice wire 18.9), effort 16 (settles while CLK is low, in the setup time)
# wenn_n/wenn_p 2.91/3.63: std nand2 wenn driving wen_b, 41.8 fF counted (control gates 36.3, drains 5.5), effort 5 (WEN has from the pulse start until the word line rises)
# pi_n/pi_p 0.42/1.0: std inv pi driving p, 11.6 fF counted (control gates 10.8, drains 0.8), effort 5 (WEN has from the pulse start until the word line rises)
# saen_n/saen_p 2.64/1.26: lvt nand2 saen driving sae_b, 51.7 fF counted (control gates 49.3, drains 2.5), rising not timed, narrowest, falling effort 4 (read path)
# rdp_n/rdp_p 0.84/2.62: std nor2 rp driving rdp, 15.2 fF counted (control gates 12.9, drains 2.3), rising effort 5 (rdp has from the pulse start until DONE rises), falling effort 6 (restores after the word line has fallen, with the rest of the cycle to do it)
# pulse_n/pulse_p 7.84/8.24: lvt nand3 pg driving p_b, 102.9 fF counted (control gates 91.0, drains 12.0), rising effort 2.5 (ends the pulse, so the word line falls before CLK), falling effort 4 (read path)
# pclk_n/pclk_p 0.84/2.74: lvt inv pcb driving pclk, 54.7 fF counted (control gates 53.1, drains 1.6), rising effort 4 (read path), falling not timed, narrowest
# pclkn_n/pclkn_p 0.64/0.42: lvt nand2 pcn driving pclk_b, 12.5 fF counted (control gates 11.8, drains 0.7), rising not timed, narrowest, falling effort 4 (read path)
# end_n/end_p 5.58/2.52: lvt nand2 el2 driving end_b, 68.6 fF counted (control gates 63.6, drains 5.1), rising not timed, narrowest, falling effort 2.5 (ends the pulse, so the word line falls before CLK)
# latch_n/latch_p 0.84/2.32: lvt nand2 el1 driving end, 29.2 fF counted (control gates 26.8, drains 2.5), rising effort 2.5 (ends the pulse, so the word line falls before CLK), falling not timed, narrowest
# finish_n/finish_p 1.64/0.84: lvt inv fin driving fin_b, 64.7 fF counted (control gates 63.6, drains 1.2), rising not timed, narrowest, falling effort 4 (read path)
# read_n/read_p 0.42/0.79: std inv rd driving rd_l, 29.1 fF counted (control gates 28.4, drains 0.7), effort 16 (settles while CLK is low, in the setup time)
# address_n/address_p 0.5/1.23: std inv ia0 driving al0_b, 11.4 fF counted (control gates 10.5, drains 0.9), effort 4 (the latched address's complement, which at effort 16 left the word line late at ss and sf, 0 C)
# lclk_n/lclk_p 2.7/5.25: lvt inv ck2 driving LCLK, 105.1 fF counted (18 datalatch CLK 49.7, control gates 26.8, drains 3.5, 12 colslice wires 25.1), effort 4 (read path)
# ck1_n/ck1_p 0.69/1.36: lvt inv ck1 driving clk_b, 27.2 fF counted (control gates 26.3, drains 0.9), effort 4 (read path)
# write_delay_stages/write_delay_l 0/0.15: least delay whose write at ss 85 C regenerates 293.9 ps before the word line falls, target 100 ps (word line up 1.783 ns, cell 2.688 ns, word line down 2.982 ns after CLK)
# restore_l and length: hand values, kept
return {
    ck1_n       0.69
    ck1_p       1.36
    lclk_n      2.7
    lclk_p      5.25
    predecode_n 0.84
    predecode_p 2.34
    pulse_n     7.84
    pulse_p     8.24
    wlen_n      5.04
    wlen_p      6.12
    rwl_n       0.42
    rwl_p       0.42
    pch_n       4.98
    pch_p       7.38
    restore_n   1.04
    restore_p   2.64
    pi_n        0.42
    pi_p        1.0
    wenn_n      2.91
    wenn_p      3.63
    wen_n       6.32
    wen_p       15.76
    read_n      0.42
    read_p      0.79
    rdp_n       0.84
    rdp_p       2.62
    saen_n      2.64
    saen_p      1.26
    sae_n       1.62
    sae_p       4.71
    iso_n       3.48
    iso_p       5.1
    finish_n    1.64
    finish_p    0.84
    latch_n     0.84
    latch_p     2.32
    end_n       5.58
    end_p       2.52
    pclkn_n     0.64
    pclkn_p     0.42
    pclk_n      0.84
    pclk_p      2.74
    address_n   0.5
    address_p   1.23
    restore_l   0.3
    write_delay_stages 0
    write_delay_l 0.15
    length      0.35
}
