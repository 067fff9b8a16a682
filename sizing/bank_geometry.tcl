# ============================================================
# bank_geometry.tcl  Drawn coarse bank geometry for the loop
# ============================================================
#
# Read off the drawn coarse bank for sizing/bank_loop.tcl, in um.
# Each value names where it comes from; tests/loop_hand.test holds
# the strap, strip and frame values to the generators.

set source {coarse bank as drawn by lib/boavar/tiler.tcl and lib/boavar/coarse_bank.tcl}

# Frame: 16 live rows; merged met4 strap (tiler_frame, 13.505 to
# 16.015 um across a boundary) under a met5 strip (tiler strip_w)
set rows     16
set strap_w  2.51
set strip_w  3.0

# Along a strip: one dummy column unloaded, then 16 unit columns of
# 8.85 um; the run out from the array's edge to the centre of the
# bottom-plate bus, P on the left (bus at -32.7 to -30.7 um) and N
# on the right (164.505 to 166.505 um, array edge at 159.3 um)
set offset   8.85
set load     141.6
set ext_p    31.7
set ext_n    6.205

# Rows each strip feeds: P strips at the 8 even boundaries, N strips
# at the 9 odd ones, the outer two beside the dummy rows
set strips_p {2 2 2 2 2 2 2 2}
set strips_n {1 2 2 2 2 2 2 2 1}

# Unit, one side: 2 gate stacks (via1, via2, via3) between the 3
# fingers, each 1.475 um of 0.23 um met1 gate strap from the finger
# beside it, one mcon on each finger's gate contact (39 mcons in a
# finger row, the rest on the well contacts)
set joins       2
set gate_w      0.23
set gate_l      1.475
set mcon_finger 1
set fingers     3
set units       255

# Series capacitor mim_cs: 8 columns of 29.6 um top straps, 93.8 um
# from the first unit to the TOP bus; one met3 bottom-plate sheet
# 263.28 um along the bus edge and 93.6 um deep
set mim_cols 8
set top_w    29.6
set top_l    93.8
set edge_l   263.28
set sheet_d  93.6
