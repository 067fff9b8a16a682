# ============================================================
# coarse_unit.tcl  Layout script for the coarse varactor unit
# ============================================================
#
# Reads unit_logic from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]
boavar_make coarse_unit
quit -noprompt
