# ============================================================
# centroid_mirror.tcl  Layout script for the centroid mirror sample
# ============================================================
#
# The core's tail mirror: the reference unit's gate on its drain
# DR, the output units' drain DO and gate GO, sources and n-well
# on VDD.

source [file join [pwd] layout common.tcl]
boavar_make centroid_mirror centroid [dict merge [dict get [boavar::core_blocks] mirror] \
    {nets {GR DR S VDD} body VDD ports {DR DO GO VDD}}]
quit -noprompt
