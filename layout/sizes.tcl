# ============================================================
# sizes.tcl  Device sizes shared by generators and schematics
# ============================================================
#
# The xschem schematics carry the same values; LVS holds them equal.
# Lengths and widths in um.

namespace eval boavar::size {

    # Coarse unit: cap_var_lvt fingers, chosen by the unit study
    # (doc/unit_study.rst)
    variable var_w        2.5
    variable var_l        0.35
    variable var_nf       3

    # Second signed-off coarse unit, coarse_unit_alt: fewer, wider
    # fingers from the unit study's sweep (design review DR18)
    variable alt_unit     {w 3.0 l 0.35 nf 2}

    # Coarse bank gate bias, set by the bank bias block (V)
    variable var_bias     0.75

    # Fine unit: one nfet_01v8_lvt a side in the shared deep n-well
    # (architecture 1.4)
    variable fine_w       0.42
    variable fine_l       0.35

    # Fine bank gate bias, VDD through the bank's poly resistors (V)
    variable fine_bias    1.0

    # Unit logic: AOI21, NMOS at 0.35 um, PMOS at 1 um or more
    variable logic_wn     0.42
    variable logic_ln     0.35
    variable logic_wp     0.42
    variable logic_lp     1.0

    # Decoder predecoder gates: the unit logic's devices
    # (architecture 1.5); its slices place unit_logic itself
    variable deco_wn      0.42
    variable deco_ln      0.35
    variable deco_wp      0.42
    variable deco_lp      1.0

    # MIM capacitors, cap_mim_m3_1 arrays: unit w and l (um) and the
    # target of each array, one side (pF). Series capacitor and mirror
    # decoupler on the kit's largest unit, the least bottom plate per
    # pF; the fine series capacitor on a smaller unit, so that its
    # count can follow the sizing script in steps of about 10%
    variable mim_unit      {w 30.0 l 30.0}
    variable mim_fine_unit {w 10.0 l 10.0}
    variable mim_cs_pf     40.0
    variable mim_fine_pf   2.2
    variable mim_mirror_pf 20.0

    # Series capacitor columns: one row of units along the coarse
    # bank's height, so that every row of straps meets its bottom
    # plates' bus (lib/boavar/tiler.tcl)
    variable mim_cs_cols   8

    # Fine series capacitor columns: one row of units along the fine
    # bank's height, for the same reason
    variable mim_fine_cols 9

    # Active core (architecture 1.6): cross-coupled pairs at
    # core_pair_w um a device in core_pair_nf fingers, both bodies
    # forward biased from the divider node VB (core study,
    # doc/core_study.rst); the NMOS pair in an isolated p-well
    variable core_pair_w   100.0
    variable core_pair_l   0.35
    variable core_pair_nf  20

    # Tail mirror: PMOS units of core_mirror_w by core_mirror_l in
    # core_mirror_nf fingers; one unit of reference, core_mirror_n
    # units of output
    variable core_mirror_w   16.0
    variable core_mirror_l   2.0
    variable core_mirror_nf  2
    variable core_mirror_n   18

    # Poly resistor units, res_xhigh_po_0p35 of core_res_l um: the
    # mirror-gate filter, and the VB divider from VDD (top) and to
    # VSS (bottom), VB at 3/8 of VDD. Few long units: each kit poly
    # resistor costs the core bench about 2.5 s of transient
    variable core_res_l      35.0
    variable core_rf_units   2
    variable core_vb_top     5
    variable core_vb_bot     3

    # Tail-node MIM decoupler to VDD (pF)
    variable core_tail_pf    5.0

    # Coarse bank bias (architecture 3.5): res_xhigh_po_0p35 units of
    # bank_res_l um, a divider of bank_div_top units from VDD and
    # bank_div_bot to VSS (0.75 V, the unit study's gate bias) and
    # bank_feed units from it to each bank node, about 1 MOhm
    variable bank_res_l      35.0
    variable bank_div_top    1
    variable bank_div_bot    3
    variable bank_feed       5

    # Fine bank bias (architecture 1.4): fine_feed units of bank_res_l
    # um from VDD to each fine bank node, about 1 MOhm
    variable fine_feed       5
}
