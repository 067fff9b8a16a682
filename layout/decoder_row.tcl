# ============================================================
# decoder_row.tcl  Row decoder of the coarse bank
# ============================================================
#
# The 4-to-16 thermometer decoder at the coarse unit's height,
# from decoder_slice_row. Reads decoder_slice_row from build/mag,
# so that cell is made first.

source [file join [pwd] layout common.tcl]
lassign [boavar::unit_pitch coarse_unit] pitch_x pitch_y
boavar_make decoder_row decoder [dict create pitch $pitch_y slice decoder_slice_row]
quit -noprompt
