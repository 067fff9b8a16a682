# ============================================================
# ring_dummy_draw.tcl  Small banks for the ring and dummy check
# ============================================================
#
# Run in Magic from the project root. Writes one GDS per case into
# build/test/ring_dummy and prints "CASE name" for each.
#
# A 4 x 4 matrix of 2.5 x 4.0 um stand-in units, the last place a
# dummy, inside one ring of dummies: a 6 x 6 frame, 15 x 24 um,
# even frame rows mirrored as the tiler places them. Units and
# dummies overhang their places by 0.3 um of met1 and carry tap
# along their bottom and top edges, as the bank's cells carry
# their own ring tap. The guard ring is a 0.5 um p-tap band 0.4 um
# outside the frame, with a contact row along its centre line,
# drawn as four band cells inside a ring cell, so its tap sits two
# levels down. A tap strip 0.1 um past the check's 2.0 um search
# reach from the frame's outline (the met1) lies below the ring in
# every case.
#
# Cases: good; noring; cut, a 0.2 um gap across the right band
# away from the side's middle; nobottom, notop and noleft, the
# four dummies between the corners of that row or column left out;
# corner, the top right corner dummy left out; offgrid, the right
# column's dummy at frame row 2 moved 0.02 um right.

set outdir [file join [pwd] build test ring_dummy]
file mkdir $outdir
units microns

set px 2.5
set py 4.0
set n  4

# Paint a layer over a rectangle in um
proc paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a cell with its origin at (x, y) um
proc put_cell {cell orient x y} {
    box values $x $y $x $y
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Stand-in unit and dummy
foreach {cell extra} {rd_unit poly rd_dummy metal2} {
    load $cell -silent
    paint_rect metal1   -0.3 -0.3 [expr {$px + 0.3}] [expr {$py + 0.3}]
    paint_rect psubdiff  0.0 -0.085 $px 0.085
    paint_rect psubdiff  0.0 [expr {$py - 0.085}] $px [expr {$py + 0.085}]
    paint_rect $extra    0.5 0.5 1.0 1.5
}

# Ring bands: 0.5 um of tap, contacts 0.3 um short of each end
set ring_x1 -0.9
set ring_y1 -0.9
set ring_x2 [expr {($n + 2) * $px + 0.9}]
set ring_y2 [expr {($n + 2) * $py + 0.9}]
set ring_w  [expr {$ring_x2 - $ring_x1}]
set ring_h  [expr {$ring_y2 - $ring_y1}]
load rd_band_h -silent
paint_rect psubdiff     0.0 0.0 $ring_w 0.5
paint_rect psubdiffcont 0.3 0.165 [expr {$ring_w - 0.3}] 0.335
foreach cell {rd_band_v rd_band_v_cut} {
    load $cell -silent
    paint_rect psubdiff     0.0 0.0 0.5 $ring_h
    paint_rect psubdiffcont 0.165 0.3 0.335 [expr {$ring_h - 0.3}]
}

# Cut: 0.2 um across the band, 7.0 um up the right side
load rd_band_v_cut -silent
box values 0.0 7.0 0.5 7.2
erase

foreach {cell right} {rd_ring rd_band_v rd_ring_cut rd_band_v_cut} {
    load $cell -silent
    put_cell rd_band_h 0 0.0 0.0
    put_cell rd_band_h 0 0.0 [expr {$ring_h - 0.5}]
    put_cell rd_band_v 0 0.0 0.0
    put_cell $right    0 [expr {$ring_w - 0.5}] 0.0
}

# Frame places: frame column i, frame row j
proc draw_case {name ring skip shift} {
    global px py n outdir ring_x1 ring_y1
    load $name -silent
    if {$ring ne ""} { put_cell $ring 0 $ring_x1 $ring_y1 }
    paint_rect psubdiff 0.0 -2.6 [expr {($n + 2) * $px}] -2.4
    for {set j 0} {$j < $n + 2} {incr j} {
        for {set i 0} {$i < $n + 2} {incr i} {
            if {[list $i $j] in $skip} { continue }
            set live [expr {$i >= 1 && $j >= 1 && $i <= $n && $j <= $n && !($i == $n && $j == $n)}]
            set cell [expr {$live ? "rd_unit" : "rd_dummy"}]
            set x [expr {$i * $px}]
            if {[lrange $shift 0 1] eq [list $i $j]} { set x [expr {$x + [lindex $shift 2]}] }
            if {$j % 2 == 0} {
                put_cell $cell v $x [expr {($j + 1) * $py}]
            } else {
                put_cell $cell 0 $x [expr {$j * $py}]
            }
        }
    }
    gds write [file join $outdir $name.gds]
    puts "CASE $name"
}

set inner {}
for {set k 1} {$k <= $n} {incr k} { lappend inner $k }
set last [expr {$n + 1}]

draw_case good     rd_ring     {} {}
draw_case noring   ""          {} {}
draw_case cut      rd_ring_cut {} {}
draw_case nobottom rd_ring     [lmap k $inner {list $k 0}]     {}
draw_case notop    rd_ring     [lmap k $inner {list $k $last}] {}
draw_case noleft   rd_ring     [lmap k $inner {list 0 $k}]     {}
draw_case corner   rd_ring     [list [list $last $last]]       {}
draw_case offgrid  rd_ring     {} [list $last 2 0.02]

quit -noprompt
