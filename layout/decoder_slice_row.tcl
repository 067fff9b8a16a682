# ============================================================
# decoder_slice_row.tcl  Decoder slice at the coarse row pitch
# ============================================================
#
# The decoder slice drawn at the coarse unit's height, so that
# the coarse bank's row decoder, turned beside the array, has one
# slice a row. Reads unit_logic from build/mag, so that cell is
# made first.

source [file join [pwd] layout common.tcl]
lassign [boavar::unit_pitch coarse_unit] pitch_x pitch_y
boavar_make decoder_slice_row decoder_slice [dict create pitch $pitch_y]
quit -noprompt
