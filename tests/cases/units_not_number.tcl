# ============================================================
# units_not_number.tcl  Test input: a figure that is not a number
# ============================================================

set source {test case}
set corners {
    tt_room { c_on_ff 15.6 c_off_ff abc q_on 59.7 q_off 539 ileak_low_na 0.004 ileak_high_na 0.003 ileak_row_na 0.01 }
}
