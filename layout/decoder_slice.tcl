# ============================================================
# decoder_slice.tcl  Layout script for one decoder output slice
# ============================================================
#
# Drawn at the coarse unit's pitch along its straps, so that the
# column decoder's outputs meet the bank's column lines. Reads
# unit_logic from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]
lassign [boavar::unit_pitch coarse_unit] pitch_x pitch_y
boavar_make decoder_slice decoder_slice [dict create pitch $pitch_x]
quit -noprompt
