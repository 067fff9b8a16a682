# ============================================================
# dummy_fine.tcl  Layout script for the fine unit's dummy
# ============================================================
#
# Reads unit_logic from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]
boavar_make dummy_fine dummy {unit fine_unit}
quit -noprompt
