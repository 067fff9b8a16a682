# ============================================================
# mim_tail.tcl  Layout script for the tail-node decoupler
# ============================================================

source [file join [pwd] layout common.tcl]
boavar_make mim_tail mim_decap [list target_pf [boavar::size core_tail_pf]]

quit -noprompt
