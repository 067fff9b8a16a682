# ============================================================
# mim_mirror.tcl  Layout script for the mirror decoupler
# ============================================================

source [file join [pwd] layout common.tcl]
boavar_make mim_mirror mim_decap [list target_pf [boavar::size mim_mirror_pf]]

quit -noprompt
