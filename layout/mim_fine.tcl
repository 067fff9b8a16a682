# ============================================================
# mim_fine.tcl  Layout script for the fine series capacitor
# ============================================================

source [file join [pwd] layout common.tcl]
boavar_make mim_fine mim_decap [list target_pf [boavar::size mim_fine_pf] unit [boavar::size mim_fine_unit] \
    cols [boavar::size mim_fine_cols]]

quit -noprompt
