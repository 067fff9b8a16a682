# ============================================================
# fine_unit.tcl  Layout script for the fine nfet unit
# ============================================================
#
# Reads unit_logic from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]
boavar_make fine_unit
quit -noprompt
