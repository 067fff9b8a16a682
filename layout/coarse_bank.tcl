# ============================================================
# coarse_bank.tcl  Layout script for the coarse varactor bank
# ============================================================
#
# Reads coarse_unit, dummy_coarse, guard_ring_array, decoder,
# decoder_row and mim_cs from build/mag, so those cells are made
# first.

source [file join [pwd] layout common.tcl]
boavar_make coarse_bank
quit -noprompt
