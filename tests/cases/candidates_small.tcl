# ============================================================
# candidates_small.tcl  Test input: one candidate at all corners
# ============================================================
#
# Three fingers of 2.0 x 0.35 um a side at 0.8 V bias, 12 fF on and
# 5 fF off at every corner.

set source {test case}

set candidates {
    w200l035n3b080 {
        w 2.0 l 0.35 nf 3 bias 0.8 sigma 0.09 samples 2000 q_on_mean 41.0
        corners {
            tt_cold { c_on_ff 12 c_off_ff 5 q_on 50 q_off 400 ileak_low_na 0.01 ileak_high_na 0.01 ileak_row_na 0.01 }
            tt_room { c_on_ff 12 c_off_ff 5 q_on 45 q_off 400 ileak_low_na 0.01 ileak_high_na 0.01 ileak_row_na 0.01 }
            tt_hot  { c_on_ff 12 c_off_ff 5 q_on 40 q_off 400 ileak_low_na 0.3 ileak_high_na 0.02 ileak_row_na 0.3 }
            ss_cold { c_on_ff 12 c_off_ff 5 q_on 40 q_off 400 ileak_low_na 0.01 ileak_high_na 0.01 ileak_row_na 0.01 }
            ss_room { c_on_ff 12 c_off_ff 5 q_on 35 q_off 400 ileak_low_na 0.01 ileak_high_na 0.01 ileak_row_na 0.01 }
            ss_hot  { c_on_ff 12 c_off_ff 5 q_on 30 q_off 400 ileak_low_na 0.02 ileak_high_na 0.01 ileak_row_na 0.02 }
            ff_cold { c_on_ff 12 c_off_ff 5 q_on 80 q_off 400 ileak_low_na 0.01 ileak_high_na 0.01 ileak_row_na 0.01 }
            ff_room { c_on_ff 12 c_off_ff 5 q_on 65 q_off 400 ileak_low_na 0.2 ileak_high_na 0.01 ileak_row_na 0.2 }
            ff_hot  { c_on_ff 12 c_off_ff 5 q_on 55 q_off 400 ileak_low_na 3.4 ileak_high_na 0.04 ileak_row_na 3.4 }
        }
    }
}
