# SKY130 LOGIC RULES USED BY THE LEAVES (um)
namespace eval leaf {
    variable rules {
        grid               0.005
        licon              0.17
        licon_to_gate      0.055
        licon_spacing      0.17
        series_gate_spacing 0.28
        diff_over_licon    0.06
        diff_over_licon_side 0.04
        diff_overhang      0.25
        diff_spacing       0.27
        tap_over_licon_end 0.12
        poly_width         0.15
        poly_spacing       0.21
        poly_endcap        0.13
        poly_to_diff       0.075
        polycont_to_diff   0.19
        polycont_to_pdiff  0.235
        poly_over_licon    0.05
        poly_over_licon_end 0.08
        li_width           0.17
        li_spacing         0.17
        li_over_licon_end  0.08
        mcon               0.17
        m1_over_mcon       0.03
        m1_over_mcon_end   0.06
        m1_width           0.14
        m1_spacing         0.14
        m1_area            0.083
        via1               0.26
        via1_end           0.03
        m2_width           0.14
        m2_spacing         0.14
        via2               0.28
        via2_end           0.045
        m3_width           0.30
        m3_over_via2       0.03
        m3_spacing         0.30
        m3_area            0.24
        m4_area            0.24
        via3               0.32
        via3_end           0.03
        sdm_over_diff      0.125
        sdm_width          0.38
        nwell_over_pdiff   0.18
        nwell_over_tap     0.18
        ndiff_to_nwell     0.34
        ptap_to_nwell      0.13
        nwell_width        0.84
        nwell_spacing      1.27
    }
}
