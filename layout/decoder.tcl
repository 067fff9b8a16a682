# ============================================================
# decoder.tcl  Layout script for the 4-to-16 thermometer decoder
# ============================================================
#
# Reads decoder_slice from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]
boavar_make decoder
quit -noprompt
