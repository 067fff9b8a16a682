# ============================================================
# mim_cs.tcl  Layout script for the bank series capacitor
# ============================================================

source [file join [pwd] layout common.tcl]
boavar_make mim_cs mim_decap [list target_pf [boavar::size mim_cs_pf] cols [boavar::size mim_cs_cols]]

quit -noprompt
