# ============================================================
# ring_dummy_magic.tcl  Magic side of the ring and dummy check
# ============================================================
#
# Run by benches/ring_dummy.tcl as
#   magic -dnull -noconsole -rcfile sky130A.magicrc ring_dummy_magic.tcl
# with its arguments in the environment:
#   RING_DUMMY_GDS     layout to read
#   RING_DUMMY_TOP     the bank's top cell
#   RING_DUMMY_UNIT    unit cell placed in it
#   RING_DUMMY_DUMMY   dummy cell placed in it
#   RING_DUMMY_SIZE    units a side of the matrix
#
# Frame: the bounding-box centres of the top cell's UNIT instances
# give the matrix grid and pitch. The tiler centres every unit and
# dummy on its place, mirrored or not, so a DUMMY instance holds
# the place its centre lies on, within tol. A dummy row or column
# counts when all SIZE + 2 places along it hold one.
#
# Ring: from the middle of each side of the frame's outline (the
# dummy ring's outer edge plus the cells' overhang) a search
# outward finds the first tap band within reach. The loop through
# the four bands' centre lines is then probed every step. A probe
# is a box 0.01 um square, `select area psubdiff,psubdiffcont` and
# `what -list`; every cell is expanded first, so the selection
# reaches the ring inside its subcell.
#
# Prints "ring_dummy note: ..." lines, then the sections
#   ring_dummy section frame     units, pitch_x, pitch_y
#   ring_dummy section dummies   dummy_rows, dummy_cols
#   ring_dummy section ring      ring_sides, ring_whole,
#                                ring_samples, ring_misses
#   ring_dummy section end
# with one "name = number" line a figure. On a layout it cannot
# judge (no cell TOP, no UNIT instance, a unit off the grid) it
# prints "ring_dummy error: MESSAGE" and no section.

namespace eval ring_dummy {
    variable grid  0.005
    variable tol   0.01
    variable seek  0.01
    variable step  0.05
    variable taps  psubdiff,psubdiffcont

    # Search no farther than reach past the outline: the coarse
    # bank's series capacitor ring lies 2.8 um out and its column
    # decoder's taps 5.8 um, and a missing guard ring must not be
    # taken for either
    variable reach 2.0
}

# Tap under a probe box at (x, y), snapped to the grid
proc ring_dummy::tap {x y} {
    variable grid
    variable taps
    set x [expr {round($x / $grid) * $grid}]
    set y [expr {round($y / $grid) * $grid}]
    select clear
    box values [format %.3f [expr {$x - $grid}]] [format %.3f [expr {$y - $grid}]] \
               [format %.3f [expr {$x + $grid}]] [format %.3f [expr {$y + $grid}]]
    select area $taps
    expr {[llength [lindex [what -list] 0]] > 0}
}

# Bounding boxes of the top cell's instances, by cell
proc ring_dummy::instances {cells} {
    set boxes [dict create]
    foreach cell $cells { dict set boxes $cell {} }
    select top cell
    foreach use [instance list children] {
        set cell [instance list celldef $use]
        if {$cell ni $cells} { continue }
        select clear
        select cell $use
        dict lappend boxes $cell [select bbox]
    }
    select clear
    return $boxes
}

# First place and pitch of centre coordinates on one grid
proc ring_dummy::axis {values what} {
    variable tol
    set distinct {}
    foreach v [lsort -real $values] {
        if {![llength $distinct] || $v - [lindex $distinct end] > $tol} {
            lappend distinct $v
        }
    }
    if {[llength $distinct] < 2} {
        error "units in one $what only, no pitch"
    }
    set gaps {}
    foreach a [lrange $distinct 0 end-1] b [lrange $distinct 1 end] {
        lappend gaps [expr {$b - $a}]
    }
    set first [lindex $distinct 0]
    set span  [expr {[lindex $distinct end] - $first}]
    set pitch [expr {$span / round($span / [tcl::mathfunc::min {*}$gaps])}]
    return [list $first $pitch]
}

# Grid index of a coordinate, or {} when off the grid
proc ring_dummy::index {v first pitch} {
    variable tol
    set k [expr {round(($v - $first) / $pitch)}]
    if {abs($v - $first - $k * $pitch) > $tol} { return {} }
    return $k
}

# 1 when every place of the list holds a dummy
proc ring_dummy::full {at places} {
    foreach p $places {
        if {![dict exists $at $p]} { return 0 }
    }
    return 1
}

# Distance outward from (x, y) along (dx, dy) to the centre of the
# first tap band within reach, or {} when there is none
proc ring_dummy::band {x y dx dy} {
    variable seek
    variable reach
    set inner {}
    set last [expr {int(round($reach / $seek))}]
    for {set k 1} {$k <= $last} {incr k} {
        if {[tap [expr {$x + $dx * $k * $seek}] [expr {$y + $dy * $k * $seek}]]} {
            set inner $k
            break
        }
    }
    if {$inner eq ""} { return {} }
    set outer $inner
    while {[tap [expr {$x + $dx * ($outer + 1) * $seek}] [expr {$y + $dy * ($outer + 1) * $seek}]]} {
        incr outer
    }
    return [expr {($inner + $outer) / 2.0 * $seek}]
}

# Probes along the closed loop through the corners: count, misses
# and the first miss
proc ring_dummy::walk {corners} {
    variable step
    set samples 0
    set misses  0
    set first   {}
    foreach a $corners b [concat [lrange $corners 1 end] [lrange $corners 0 0]] {
        lassign $a xa ya
        lassign $b xb yb
        set n [expr {max(1, int(ceil(hypot($xb - $xa, $yb - $ya) / $step)))}]
        for {set k 0} {$k < $n} {incr k} {
            set x [expr {$xa + ($xb - $xa) * $k / double($n)}]
            set y [expr {$ya + ($yb - $ya) * $k / double($n)}]
            incr samples
            if {![tap $x $y]} {
                incr misses
                if {$first eq ""} { set first [format "%.3f %.3f" $x $y] }
            }
        }
    }
    return [list $samples $misses $first]
}

proc ring_dummy::run {} {
    global env
    variable step
    foreach key {GDS TOP UNIT DUMMY SIZE} {
        if {![info exists env(RING_DUMMY_$key)]} { error "RING_DUMMY_$key is not set" }
        set arg($key) $env(RING_DUMMY_$key)
    }
    set top   $arg(TOP)
    set unit  $arg(UNIT)
    set dummy $arg(DUMMY)
    set n     $arg(SIZE)

    # Layout, every cell expanded
    gds read $arg(GDS)
    if {$top ni [cellname list allcells]} { error "no cell $top in $arg(GDS)" }
    load $top
    units microns
    select top cell
    box values {*}[select bbox]
    expand
    set boxes   [instances [list $unit $dummy]]
    set units   [dict get $boxes $unit]
    set dummies [dict get $boxes $dummy]
    if {![llength $units]} { error "$top places no $unit" }

    # Matrix grid from the unit centres
    set xs {}
    set ys {}
    foreach b $units {
        lassign $b x1 y1 x2 y2
        lappend xs [expr {($x1 + $x2) / 2.0}]
        lappend ys [expr {($y1 + $y2) / 2.0}]
    }
    lassign [axis $xs column] x0 px
    lassign [axis $ys row] y0 py
    foreach x $xs y $ys {
        set i [index $x $x0 $px]
        set j [index $y $y0 $py]
        if {$i eq "" || $j eq "" || $i >= $n || $j >= $n} {
            error [format "%s at centre %.3f %.3f um is off the %d x %d grid of %.3f x %.3f um" \
                $unit $x $y $n $n $px $py]
        }
    }

    # Dummy places, and the cells' overhang past their places
    set at [dict create]
    set ox 0.0
    set oy 0.0
    foreach b [concat $units $dummies] {
        lassign $b x1 y1 x2 y2
        set ox [expr {max($ox, ($x2 - $x1 - $px) / 2.0)}]
        set oy [expr {max($oy, ($y2 - $y1 - $py) / 2.0)}]
    }
    foreach b $dummies {
        lassign $b x1 y1 x2 y2
        set i [index [expr {($x1 + $x2) / 2.0}] $x0 $px]
        set j [index [expr {($y1 + $y2) / 2.0}] $y0 $py]
        if {$i ne "" && $j ne ""} { dict set at [list $i $j] 1 }
    }
    foreach side {bottom top left right} { set places($side) {} }
    for {set k -1} {$k <= $n} {incr k} {
        lappend places(bottom) [list $k -1]
        lappend places(top)    [list $k $n]
        lappend places(left)   [list -1 $k]
        lappend places(right)  [list $n $k]
    }
    set rows [expr {[full $at $places(bottom)] + [full $at $places(top)]}]
    set cols [expr {[full $at $places(left)] + [full $at $places(right)]}]

    # Frame outline: the dummy ring's outer edge plus the overhang
    set fx1 [expr {$x0 - 1.5 * $px - $ox}]
    set fx2 [expr {$x0 + ($n + 0.5) * $px + $ox}]
    set fy1 [expr {$y0 - 1.5 * $py - $oy}]
    set fy2 [expr {$y0 + ($n + 0.5) * $py + $oy}]
    set mx  [expr {($fx1 + $fx2) / 2.0}]
    set my  [expr {($fy1 + $fy2) / 2.0}]

    # Tap band outward of each side's middle
    set sides 0
    foreach {side x y dx dy} [list left $fx1 $my -1 0 right $fx2 $my 1 0 \
                                   bottom $mx $fy1 0 -1 top $mx $fy2 0 1] {
        set d($side) [band $x $y $dx $dy]
        if {$d($side) eq ""} {
            puts "ring_dummy note: no tap band within reach of the $side side"
            continue
        }
        incr sides
        set c($side) [expr {$dx ? $x + $dx * $d($side) : $y + $dy * $d($side)}]
        puts [format "ring_dummy note: %s band centre line at %.3f um" $side $c($side)]
    }

    # Closed loop along the centre lines
    set samples 0
    set misses  0
    if {$sides == 4} {
        lassign [walk [list [list $c(left) $c(bottom)] [list $c(right) $c(bottom)] \
                            [list $c(right) $c(top)] [list $c(left) $c(top)]]] samples misses first
        set note "ring_dummy note: $samples probes every $step um along the band, $misses without tap"
        if {$misses} { append note ", the first at $first um" }
        puts $note
    }
    set whole [expr {$sides == 4 && $misses == 0}]

    foreach line [list \
        "ring_dummy section frame" \
        "units = [llength $units]" \
        [format "pitch_x = %.4f" $px] \
        [format "pitch_y = %.4f" $py] \
        "ring_dummy section dummies" \
        "dummy_rows = $rows" \
        "dummy_cols = $cols" \
        "ring_dummy section ring" \
        "ring_sides = $sides" \
        "ring_whole = $whole" \
        "ring_samples = $samples" \
        "ring_misses = $misses" \
        "ring_dummy section end"] {
        puts $line
    }
}

if {[catch {ring_dummy::run} msg]} {
    puts "ring_dummy error: [lindex [split $msg "\n"] 0]"
}
quit -noprompt
