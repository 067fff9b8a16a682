# ============================================================
# centroid_pair.tcl  Layout script for the centroid pair sample
# ============================================================
#
# The core's NMOS pair with plain nets: A and B apart, the body
# ring on B and the deep n-well's ring on VDD.

source [file join [pwd] layout common.tcl]
boavar_make centroid_pair centroid [dict merge [dict get [boavar::core_blocks] npair] \
    {body B dnw_net VDD ports {DA DB GA GB S B VDD}}]
quit -noprompt
