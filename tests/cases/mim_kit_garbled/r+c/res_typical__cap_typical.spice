* ============================================================
* res_typical__cap_typical.spice  Test input: typical metal3 width tolerance
* ============================================================
.param
+ tol_m3 = 0.0
