# ============================================================
# candidates_missing_corner.tcl  Test input: a candidate without ff_hot
# ============================================================

set source {test case}

set candidates {
    w200l035n3b080 {
        w 2.0 l 0.35 nf 3 bias 0.8 sigma 0.09 samples 2000 q_on_mean 41.0
        corners {
            tt_cold { c_on_ff 12 c_off_ff 5 q_on 50 q_off 400 ileak_low_na 0.01 ileak_high_na 0.01 ileak_row_na 0.01 }
        }
    }
}
