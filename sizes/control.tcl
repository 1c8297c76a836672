# written by mimsize control -vdd 1.2 -corner ss -temp 85 -effort 4 -margin 100
# drive ratio nmos/pmos at ss 85 C: lvt 1.94, std 2.50; wiring of the extracted colslice and rowslice
# wlen_n/wlen_p 2.49/4.83: lvt inv wlen driving WLEN, 96.4 fF counted (16 decoder EN 66.6, rowslice wire 29.8), effort 4
# rwl_n/rwl_p 0.42/0.42: lvt inv rwl driving RWL, 6.3 fF counted (2 replica RWL 3.8, rowslice wire 2.4), effort 4
# pch_n/pch_p 7.12/6.96: lvt nand2 pch driving PCH_B, 138.6 fF counted (12 precharge PCH_B 119.0, 1 replicabot PCH_B 3.3, 12 colslice wires 15.3, rowslice wire 1.0), effort 4
# restore_n/restore_p 0.73/1.83: std inv pd2 driving pd_b, 46.5 fF counted (control gates 46.5), effort 4
# wen_n/wen_p 7.4/18.4: std inv wen driving WEN, 169.3 fF counted (12 writedriver WEN 152.9, 12 colslice wires 16.4), effort 4
# sae_n/sae_p 2.37/4.59: lvt inv sae driving SAE, 91.8 fF counted (12 senseamp SAE 79.3, 12 colslice wires 12.5), effort 4
# iso_n/iso_p 4.95/4.85: lvt nand2 iso driving ISO, 96.8 fF counted (12 senseamp ISO 79.3, 12 colslice wires 17.4), effort 4
# predecode_n/predecode_p 1.68/7.72: std nor2 pa0 driving PA0, 35.6 fF counted (4 decoder A 16.7, rowslice wire 19.0), effort 4
# wenn_n/wenn_p 3.68/4.6: std nand2 wenn driving wen_b, 42.4 fF counted (control gates 42.4), effort 4
# pi_n/pi_p 0.59/1.48: std inv pi driving p, 13.6 fF counted (control gates 13.6), effort 4
# saen_n/saen_p 2.85/1.26: lvt nand2 saen driving sae_b, 55.4 fF counted (control gates 55.4), effort 4, timed on its falling output only, so its pmos fingers are the narrowest
# pulse_n/pulse_p 6.23/4.06: lvt nand3 pg driving p_b, 80.7 fF counted (control gates 80.7), effort 4
# end_n/end_p 1.96/1.92: lvt nand2 el2 driving end_b, 38.3 fF counted (control gates 38.3), effort 4
# latch_n/latch_p 0.66/0.64: lvt nand2 el1 driving end, 12.8 fF counted (control gates 12.8), effort 4
# finish_n/finish_p 0.42/0.43: lvt aoi22 fin driving fin_b, 4.3 fF counted (control gates 4.3), effort 4
# read_n/read_p 2.13/5.28: std inv rd driving rd_l, 48.8 fF counted (control gates 48.8), effort 4
# lclk_n/lclk_p 3.12/6.08: lvt inv ck2 driving LCLK, 122.1 fF counted (18 datalatch CLK 49.7, control gates 46.8, 12 colslice wires 25.5), effort 4
# ck1_n/ck1_p 0.78/1.52: lvt inv ck1 driving clk_b, 30.4 fF counted (control gates 30.4), effort 4
# write_delay_stages/write_delay_l 2/0.15: least delay whose write at ss 85 C regenerates 1706.8 ps before the word line falls, target 100 ps (word line up 1.776 ns, cell 2.624 ns, word line down 4.331 ns after CLK)
# restore_l and length: hand values, kept
return {
    ck1_n       0.78
    ck1_p       1.52
    lclk_n      3.12
    lclk_p      6.08
    predecode_n 1.68
    predecode_p 7.72
    pulse_n     6.23
    pulse_p     4.06
    wlen_n      2.49
    wlen_p      4.83
    rwl_n       0.42
    rwl_p       0.42
    pch_n       7.12
    pch_p       6.96
    restore_n   0.73
    restore_p   1.83
    pi_n        0.59
    pi_p        1.48
    wenn_n      3.68
    wenn_p      4.6
    wen_n       7.4
    wen_p       18.4
    read_n      2.13
    read_p      5.28
    saen_n      2.85
    saen_p      1.26
    sae_n       2.37
    sae_p       4.59
    iso_n       4.95
    iso_p       4.85
    finish_n    0.42
    finish_p    0.43
    latch_n     0.66
    latch_p     0.64
    end_n       1.96
    end_p       1.92
    restore_l   0.5
    write_delay_stages 2
    write_delay_l 0.15
    length      0.35
}
