# ============================================================
# sweep_missing_key.tcl  Test input: a large-signal record without C
# ============================================================

set source {test case}
set fingers {
    {corner tt_room w 2.0 l 0.35 bias 0.8 f_mhz 915 c_on_ff 7.0 q_on 40 c_off_ff 2.0 q_off 300}
}
set large {
    {corner tt_room w 2.0 l 0.35 bias 0.8 state off f_mhz 915 amp_v 0.01 q 300}
}
