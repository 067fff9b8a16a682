# ============================================================
# guard_ring_array.tcl  Layout script for the coarse array's ring
# ============================================================
#
# Inner size: 16 x 16 coarse units and their dummy ring, 18 pitches
# a side at the coarse unit generator's own pitch, plus the array
# gap on each side (lib/boavar/guard_ring.tcl). Reads unit_logic
# from build/mag, so that cell is made first.

source [file join [pwd] layout common.tcl]

set units 18
lassign [boavar::unit_pitch coarse_unit] pitch_x pitch_y
lassign [boavar::guard_ring_array_inner $pitch_x $pitch_y $units] inner_w inner_h
puts [format "guard_ring_array: %d x %d pitches of %.3f x %.3f um, gap %.3f um, inner %.3f x %.3f um" \
    $units $units $pitch_x $pitch_y [boavar::guard_ring_array_gap] $inner_w $inner_h]

boavar_make guard_ring_array guard_ring [dict create inner_w $inner_w inner_h $inner_h ring_w 0.50]
quit -noprompt
