* ============================================================
* run.sp  Test input: seed and bias of sample 3
* ============================================================
.option seed=3
.param vbias = 0.9
