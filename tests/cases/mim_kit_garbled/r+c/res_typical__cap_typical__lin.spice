* ============================================================
* res_typical__cap_typical__lin.spice  Test input: typical MIM values with a garbled camimc
* ============================================================
.param
+ camimc=  2.O0e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
