# ============================================================
# mismatch_voided.tcl  Test input: a run with one voided sample
# ============================================================

set source  {test case}
set samples 2000
set voided  1
set figures {
    step_ff  { mean 8.0  sigma 0.72  sigma_pct 9.0  bound_pct 9.23 }
    q_on     { mean 41.0 sigma 3.0   sigma_pct 7.3  bound_pct 7.5 }
}
