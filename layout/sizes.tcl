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
}
