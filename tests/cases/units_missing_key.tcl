# ============================================================
# units_missing_key.tcl  Test input: a corner without Q off
# ============================================================

set source {test case}
set corners {
    tt_room { c_on_ff 15.6 c_off_ff 7.6 q_on 59.7 ileak_low_na 0.004 ileak_high_na 0.003 ileak_row_na 0.01 }
}
