# ============================================================
# unit_logic.tcl  Layout script for the unit logic gate
# ============================================================

source [file join [pwd] layout common.tcl]
boavar_make unit_logic

quit -noprompt
