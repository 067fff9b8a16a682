# ============================================================
# units_garbled.tcl  Test input: unit data that is not Tcl
# ============================================================

set source {a run
set corners { tt_room { c_on_ff 15
