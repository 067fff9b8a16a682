# ============================================================
# bank_geometry_missing.tcl  Bank geometry without its strip width
# ============================================================

set source {test case: strip_w left out}
set rows     16
set strap_w  2.51
set offset   8.85
set load     141.6
set ext_p    31.7
set ext_n    6.205
set strips_p {2 2 2 2 2 2 2 2}
set strips_n {1 2 2 2 2 2 2 2 1}
set joins       2
set gate_w      0.23
set gate_l      1.475
set mcon_finger 1
set fingers     3
set units       255
set mim_cols 8
set top_w    29.6
set top_l    93.8
set edge_l   263.28
set sheet_d  93.6
