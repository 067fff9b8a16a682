# ============================================================
# decoder_slice.tcl  Layout script for one decoder output slice
# ============================================================
#
# Reads unit_logic from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]
boavar_make decoder_slice
quit -noprompt
