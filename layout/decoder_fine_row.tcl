# ============================================================
# decoder_fine_row.tcl  Row decoder of the fine bank
# ============================================================
#
# The 4-to-16 thermometer decoder at the fine unit's height, from
# decoder_slice_fine_row. Reads decoder_slice_fine_row from
# build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]
lassign [boavar::unit_pitch fine_unit] pitch_x pitch_y
boavar_make decoder_fine_row decoder [dict create pitch $pitch_y slice decoder_slice_fine_row]
quit -noprompt
