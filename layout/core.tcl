# ============================================================
# core.tcl  Layout script for the active core
# ============================================================
#
# Reads mim_mirror and mim_tail from build/mag, so those cells are
# made first.

source [file join [pwd] layout common.tcl]
boavar_make core
quit -noprompt
