# ============================================================
# sweep_small.tcl  Test input: one finger geometry, hand values
# ============================================================
#
# One finger of 2.0 x 0.35 um at 0.8 V bias at the three process
# corners, with round numbers for hand calculations.

set source {test case}

set fingers {
    {corner tt_room w 2.0 l 0.35 bias 0.8 f_mhz 915 c_on_ff 7.0 q_on 40 c_off_ff 2.0 q_off 300}
    {corner ss_hot  w 2.0 l 0.35 bias 0.8 f_mhz 915 c_on_ff 6.2 q_on 26 c_off_ff 1.9 q_off 200}
    {corner ff_cold w 2.0 l 0.35 bias 0.8 f_mhz 915 c_on_ff 7.7 q_on 70 c_off_ff 2.2 q_off 350}
}

set large {
    {corner tt_room w 2.0 l 0.35 bias 0.8 state off f_mhz 915 amp_v 0.01 c_ff 2.00 q 300}
    {corner tt_room w 2.0 l 0.35 bias 0.8 state off f_mhz 915 amp_v 0.40 c_ff 2.40 q 250}
    {corner tt_room w 2.0 l 0.35 bias 0.8 state off f_mhz 915 amp_v 0.20 c_ff 2.10 q 280}
    {corner tt_room w 2.0 l 0.35 bias 0.8 state on  f_mhz 780 amp_v 0.01 c_ff 7.00 q 30}
    {corner tt_room w 2.0 l 0.35 bias 0.8 state on  f_mhz 780 amp_v 0.20 c_ff 6.90 q 27}
    {corner ss_hot  w 2.0 l 0.35 bias 0.8 state off f_mhz 915 amp_v 0.01 c_ff 1.90 q 200}
    {corner ss_hot  w 2.0 l 0.35 bias 0.8 state off f_mhz 915 amp_v 0.45 c_ff 2.09 q 180}
    {corner ss_hot  w 2.0 l 0.35 bias 0.8 state on  f_mhz 780 amp_v 0.01 c_ff 6.20 q 26}
    {corner ss_hot  w 2.0 l 0.35 bias 0.8 state on  f_mhz 780 amp_v 0.20 c_ff 6.10 q 26}
    {corner ff_cold w 2.0 l 0.35 bias 0.8 state off f_mhz 915 amp_v 0.01 c_ff 2.20 q 350}
    {corner ff_cold w 2.0 l 0.35 bias 0.8 state off f_mhz 915 amp_v 0.45 c_ff 2.64 q 300}
    {corner ff_cold w 2.0 l 0.35 bias 0.8 state on  f_mhz 780 amp_v 0.01 c_ff 7.70 q 70}
    {corner ff_cold w 2.0 l 0.35 bias 0.8 state on  f_mhz 780 amp_v 0.20 c_ff 7.70 q 70}
}
