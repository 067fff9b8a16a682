* ============================================================
* run.sp  Test input: seed and bias of sample 2
* ============================================================
.option seed=2
.param vbias = 0.9
