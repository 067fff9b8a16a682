# ============================================================
# core_tank_garbled.tcl  Bench tank with a garbled value, a test input
# ============================================================
#
# sizing/bench_tank.tcl cut to two corners; tt_room's c0_f is not
# a number and ss_hot has no leak_a.

set bench_tank_fixed {
    l_h      12e-9
    rp_ohm   4750.0
    pad_f    0.12e-12
}

set bench_tank {
    ss_hot   {c0_f 3.41750e-12 r0_ohm 2092.1 c255_f 1.74096e-12 r255_ohm 33031.0}
    tt_room  {c0_f 3.66O75e-12 r0_ohm 3165.7 c255_f 1.81418e-12 r255_ohm 41371.7 leak_a 5.7951e-09}
}
