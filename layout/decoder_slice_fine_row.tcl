# ============================================================
# decoder_slice_fine_row.tcl  Decoder slice at the fine row pitch
# ============================================================
#
# The decoder slice drawn at the fine unit's height, so that the
# fine bank's row decoder, turned beside the array, has one slice
# a row. Reads unit_logic from build/mag, so that cell is made
# first.

source [file join [pwd] layout common.tcl]
lassign [boavar::unit_pitch fine_unit] pitch_x pitch_y
boavar_make decoder_slice_fine_row decoder_slice [dict create pitch $pitch_y]
quit -noprompt
