# ============================================================
# guard_ring.tcl  P-tap substrate ring of any inner size
# ============================================================
#
# A closed ring of p-tap with one row of licon, local interconnect,
# one row of mcon and met1, all as wide as the ring, around a clear
# inner rectangle. Its one port is VSS on met1. Local origin: lower-left
# outer corner, so the inner rectangle starts at (ring_w, ring_w).
#
# Parameters (um): inner_w and inner_h, the clear inside, and
# ring_w, the width of every layer of the ring. Sizes must lie on
# the grid and at or above the rule minima below.
#
# Contacts run along each side's centre line and stop cont_end
# short of the corners' centres, so that the cuts of two sides keep
# their spacing where they meet.

proc boavar::guard_ring_defaults {} {
    return [dict create \
        inner_w    10.0  \
        inner_h    10.0  \
        ring_w     0.30  \
        cont_end   0.30  \
        label_l    1.0   \
    ]
}

# Least ring width: met1 around the mcon row (ct.4)
proc boavar::guard_ring_min_width {} {
    variable ruleset
    return [snap [expr {[dict get $ruleset mcon] + 2 * [dict get $ruleset m1_enc_mcon]}]]
}

# Least inner size: tap spacing across the opening (difftap.3), and
# room on every side for one contact between the corner gaps
proc boavar::guard_ring_min_inner {ring_w {cont_end ""}} {
    variable ruleset
    if {$cont_end eq ""} { set cont_end [dict get [guard_ring_defaults] cont_end] }
    return [snap [expr {max([dict get $ruleset tap_s], \
        2 * $cont_end + [dict get $ruleset mcon] - $ring_w)}]]
}

# Gap between an abutted array's boundary and the ring's inner edge.
# Units carry their own ring tap and li tap_hw past the boundary and
# VSS met1 rail_ext past it, and VDD met1 up to it, so the ring keeps
# a tap space, an li space and a met1 space from those.
proc boavar::guard_ring_array_gap {{rail_ext 0.15}} {
    variable ruleset
    dict with ruleset {}
    return [snap [expr {max($tap_hw + $tap_s, $tap_hw + $li_s, $rail_ext + $m1_s)}]]
}

# The same gap for units over a shared deep n-well, whose n-well
# ring overhangs the boundary by half its width: a p-tap space
# from that n-well (diff/tap.11)
proc boavar::guard_ring_dnw_gap {} {
    variable ruleset
    dict with ruleset {}
    return [snap [expr {max([guard_ring_array_gap], ($dnw_in + $dnw_out) / 2.0 + $tap_nwell_s)}]]
}

# Inner size that holds n by n abutted units of one pitch, at the
# given gap (default: guard_ring_array_gap)
proc boavar::guard_ring_array_inner {pitch_x pitch_y n {gap ""}} {
    foreach v [list $pitch_x $pitch_y] {
        if {![string is double -strict $v] || $v <= 0} {
            error "boavar: array ring needs a pitch in um, not '$v'"
        }
    }
    if {![string is integer -strict $n] || $n < 1} {
        error "boavar: array ring needs 1 or more units a side, not '$n'"
    }
    if {$gap eq ""} { set gap [guard_ring_array_gap] }
    return [list [snap [expr {$n * $pitch_x + 2 * $gap}]] \
                 [snap [expr {$n * $pitch_y + 2 * $gap}]]]
}

# Result of a unit generator drawn once in a scratch cell
proc boavar::unit_plan {generator {params {}}} {
    variable edit
    set keep $edit
    boavar::edit boavar_plan_$generator
    set result [${generator}_draw $params]
    if {$keep ne ""} { load $keep }
    set edit $keep
    return $result
}

# Pitch of a unit generator, drawn once in a scratch cell
proc boavar::unit_pitch {generator {params {}}} {
    set result [unit_plan $generator $params]
    return [list [dict get $result width] [dict get $result height]]
}

proc boavar::guard_ring_draw {{params {}}} {
    variable ruleset
    set p [dict merge $ruleset [guard_ring_defaults] $params]
    dict with p {}

    # Sizes: numbers on the grid, at or above the rule minima
    foreach key {inner_w inner_h ring_w cont_end} {
        set v [dict get $p $key]
        if {![string is double -strict $v]} {
            error "boavar: guard_ring $key must be a size in um, not '$v'"
        }
        if {abs($v / $grid - round($v / $grid)) > 1e-6} {
            error "boavar: guard_ring $key $v um is off the $grid um grid"
        }
    }
    set wmin [guard_ring_min_width]
    set imin [guard_ring_min_inner $ring_w $cont_end]
    if {$ring_w < $wmin - 1e-9} {
        error "boavar: guard_ring ring_w $ring_w um is below the $wmin um that met1 around mcon needs"
    }
    foreach key {inner_w inner_h} {
        if {[dict get $p $key] < $imin - 1e-9} {
            error "boavar: guard_ring $key [dict get $p $key] um is below the $imin um minimum at ring_w $ring_w um"
        }
    }

    set w  [snap [expr {$inner_w + 2 * $ring_w}]]
    set h  [snap [expr {$inner_h + 2 * $ring_w}]]
    set c  [expr {$ring_w / 2.0}]
    set hc [expr {$mcon / 2.0}]

    # Sides: bottom, top, left, right
    set sides [list \
        [list 0 0 $w $ring_w] \
        [list 0 [expr {$h - $ring_w}] $w $h] \
        [list 0 0 $ring_w $h] \
        [list [expr {$w - $ring_w}] 0 $w $h]]
    foreach s $sides {
        rect locali {*}$s
    }

    # Contact rows on the centre lines, clear of the corners
    set x1 [expr {$c + $cont_end}]
    set x2 [expr {$w - $c - $cont_end}]
    set y1 [expr {$c + $cont_end}]
    set y2 [expr {$h - $c - $cont_end}]
    set rows [list \
        [list $x1 [expr {$c - $hc}] $x2 [expr {$c + $hc}]] \
        [list $x1 [expr {$h - $c - $hc}] $x2 [expr {$h - $c + $hc}]] \
        [list [expr {$c - $hc}] $y1 [expr {$c + $hc}] $y2] \
        [list [expr {$w - $c - $hc}] $y1 [expr {$w - $c + $hc}] $y2]]
    foreach r $rows {
        rect psc {*}$r
    }
    foreach s $sides {
        rect psd {*}$s
        rect metal1 {*}$s
    }
    foreach r $rows {
        rect mcon {*}$r
    }

    # Port on the bottom side's met1
    pin VSS metal1 $ring_w 0 [expr {$ring_w + min($label_l, $inner_w)}] $ring_w 1

    return [dict create \
        width   $w \
        height  $h \
        inner   [list [snap $ring_w] [snap $ring_w]] \
        inner_w [snap $inner_w] \
        inner_h [snap $inner_h] \
        ring_w  [snap $ring_w] \
        pins    [dict create VSS [list 0 0 $w [snap $ring_w]]] \
    ]
}
