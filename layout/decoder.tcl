# ============================================================
# decoder.tcl  Layout script for the 4-to-16 thermometer decoder
# ============================================================
#
# At the coarse unit's pitch along its straps, the coarse bank's
# column decoder. Reads decoder_slice from build/mag, so that cell
# is made first.

source [file join [pwd] layout common.tcl]
lassign [boavar::unit_pitch coarse_unit] pitch_x pitch_y
boavar_make decoder decoder [dict create pitch $pitch_x]
quit -noprompt
