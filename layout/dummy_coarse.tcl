# ============================================================
# dummy_coarse.tcl  Layout script for the coarse unit's dummy
# ============================================================
#
# The coarse unit generator with dummy = 1, through the dummy
# dispatcher. Reads unit_logic from build/mag, so that cell is
# made first.

source [file join [pwd] layout common.tcl]
boavar_make dummy_coarse dummy {unit coarse_unit}
quit -noprompt
