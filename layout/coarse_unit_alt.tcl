# ============================================================
# coarse_unit_alt.tcl  Layout script for the second coarse unit
# ============================================================
#
# The coarse unit generator at the size file's alt_unit geometry.
# Reads unit_logic from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]
boavar_make coarse_unit_alt coarse_unit [boavar::size alt_unit]
quit -noprompt
