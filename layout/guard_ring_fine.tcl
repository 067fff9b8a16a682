# ============================================================
# guard_ring_fine.tcl  Layout script for the fine array's ring
# ============================================================
#
# Inner size: 16 x 16 fine units and their dummy ring, 18 pitches
# a side at the fine unit generator's own pitch, plus the deep
# n-well array gap on each side (lib/boavar/guard_ring.tcl). Reads
# unit_logic from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]

set units 18
set gap   [boavar::guard_ring_dnw_gap]
lassign [boavar::unit_pitch fine_unit] pitch_x pitch_y
lassign [boavar::guard_ring_array_inner $pitch_x $pitch_y $units $gap] inner_w inner_h
puts [format "guard_ring_fine: %d x %d pitches of %.3f x %.3f um, gap %.3f um, inner %.3f x %.3f um" \
    $units $units $pitch_x $pitch_y $gap $inner_w $inner_h]

boavar_make guard_ring_fine guard_ring [dict create inner_w $inner_w inner_h $inner_h ring_w 0.50]
quit -noprompt
