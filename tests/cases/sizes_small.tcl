# ============================================================
# sizes_small.tcl  Test input: size file of three 2.0 um fingers
# ============================================================

namespace eval boavar::size {
    variable var_w     2.0
    variable var_l     0.35
    variable var_nf    3
    variable var_bias  0.8
    variable mim_fine_pf 2.0
}
