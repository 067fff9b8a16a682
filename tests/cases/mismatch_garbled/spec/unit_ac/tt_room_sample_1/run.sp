* ============================================================
* run.sp  Test input: seed and bias of sample 1
* ============================================================
.option seed=1
.param vbias = 0.9
