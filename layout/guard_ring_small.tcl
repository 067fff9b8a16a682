# ============================================================
# guard_ring_small.tcl  Layout script for a small guard ring
# ============================================================
#
# A small ring at the least ring width, for small blocks such as
# the core's devices.

source [file join [pwd] layout common.tcl]
boavar_make guard_ring_small guard_ring [dict create inner_w 12.0 inner_h 8.0 \
    ring_w [boavar::guard_ring_min_width]]
quit -noprompt
