# ============================================================
# fine_bank.tcl  Layout script for the fine varactor bank
# ============================================================
#
# Reads fine_unit, dummy_fine, guard_ring_fine, decoder,
# decoder_fine_row and mim_fine from build/mag, so those cells are
# made first.

source [file join [pwd] layout common.tcl]
boavar_make fine_bank
quit -noprompt
