# ============================================================
# mismatch_small.tcl  Test input: a step sigma of 9% on 2000 units
# ============================================================

set source  {test case}
set samples 2000
set voided  0
set figures {
    step_ff  { mean 8.0  sigma 0.72  sigma_pct 9.0  bound_pct 9.23 }
    q_on     { mean 41.0 sigma 3.0   sigma_pct 7.3  bound_pct 7.5 }
}
