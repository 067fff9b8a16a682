* ============================================================
* res_typical__cap_typical__lin.spice  Test input: round typical MIM values for the arithmetic tests
* ============================================================
.param
+ camimc=  1.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.25e-15 ; Units: farad/micrometer
