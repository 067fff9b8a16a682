# ============================================================
# coarse_unit.tcl  Coarse varactor pair and unit logic generator
# ============================================================
#
# Two rows of cap_var_lvt fingers with the unit logic in the band
# between them. The bottom row's gates are the bank node N, the
# top row's gates P. All well contacts form the control node CTRL,
# driven by the unit_logic subcell. Every position follows from
# the finger geometry, the logic's plan and the rule set, for any
# w, l and nf.
#
# The boundary runs through the centre lines of the cell's guard
# ring, so that units abut in the array with shared rings, straps,
# rails and lines. Every n-well keeps half the well spacing to the
# boundary, and the width is the wider of the varactor row and the
# logic's well plus one well spacing. Local origin: lower-left
# corner of the boundary.
#
# The bank nodes see the tank, so their wiring is kept short and
# away from other nets: gate contacts on the outer side of each
# row only, no metal shield over the gates, the met4 straps only
# as long as the cell is wide, and the rails and row lines in the
# band between the rows.
#
# Layers: met1 gate straps and rails, met2 well contacts (CTRL)
# and column line CN, met3 row lines AN and BN, met4 bank nodes.
#
# With dummy = 1 the same poly, diffusion and metal are drawn with
# every device tied off, for the array's dummy ring: gates to VSS
# through the cell's guard ring, wells to VDD, and the logic's
# inputs to VSS so that its output sits at VDD. No n-well junction
# is forward biased and no varactor has both terminals on one net.
# The straps, rails and lines still run to the boundary with their
# port labels, but reach no device: the gate stacks stop below
# via3, the row lines have no via2 and the column line no jog.

proc boavar::coarse_unit_defaults {} {
    return [dict create \
        w          [size var_w] \
        l          [size var_l] \
        nf         [size var_nf] \
        rail_w     0.30 \
        bank_w     0.60 \
        line_w     0.40 \
        cn_w       0.30 \
        spine_w    0.30 \
        gate_w     0.23 \
        gate_hx    0.155 \
        label_l    1.0  \
        dummy      0    \
    ]
}

proc boavar::coarse_unit_draw {{params {}}} {
    variable ruleset
    variable edit
    set p [dict merge $ruleset [coarse_unit_defaults] $params]
    dict with p {}
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0
            || ![string is integer -strict $nf] || $nf < 1} {
        error "boavar: coarse_unit needs w and l in um and nf of 1 or more, not w '$w' l '$l' nf '$nf'"
    }
    if {$dummy ni {0 1}} {
        error "boavar: coarse_unit needs dummy 0 or 1, not '$dummy'"
    }
    set cell   $edit
    set half_s [expr {$nwell_s / 2.0}]

    # Varactor rows: N row gate contacts below, P row above
    set base [dict create w $w l $l nf $nf guard 0 gshield 0 dev_sub_space $nwell_s]
    set vpn  [dict merge $base {topc 0 botc 1}]
    set vpp  [dict merge $base {topc 1 botc 0}]
    set gn   [device_geometry cap_var_lvt 0 0 [kit_params cap_var_lvt $vpn]]
    set gp   [device_geometry cap_var_lvt 0 0 [kit_params cap_var_lvt $vpp]]
    set lg   [unit_logic_plan]

    # Widths about the cell's centre line: row wells, logic well
    set gates  [dict get $gn gates]
    set sd     [dict get $gn sd]
    set row_x1 [expr {[lindex $gates 0] + [dict get $gn well_x1]}]
    set row_x2 [expr {[lindex $gates end] + [dict get $gn well_x2]}]
    set dxl    [expr {-([dict get $lg nwell_x1] + [dict get $lg nwell_x2]) / 2.0}]
    set lgx1   [expr {$dxl + [dict get $lg nwell_x1]}]
    set lgx2   [expr {$dxl + [dict get $lg nwell_x2]}]
    set half_w [expr {max(-$row_x1, $row_x2, -$lgx1, $lgx2) + $half_s}]

    # Column line CN at the right edge, a met2 space clear of the
    # row's well contacts and of the logic's met2 on its right
    set m2_lg [expr {$dxl + max([dict get $lg an_px] + $v2_m2_h, \
        [lindex [dict get $lg n sd] end] + $v1_hw, \
        [lindex [dict get $lg pm sd] 1] + $v1_hw)}]
    set m2_right [expr {max([lindex $sd end] + $v1_hw, $m2_lg)}]
    set cn_room [expr {$m2_s + $cn_w + $m2_s / 2.0}]
    set half_w  [expr {max($half_w, $m2_right + $cn_room)}]
    set half_w  [snap $half_w]

    # Logic shifted along the row so that the CTRL spine down its
    # output runs between two fingers, where the row leaves room
    set ys    [expr {$dxl + ([dict get $lg y_x1] + [dict get $lg y_x2]) / 2.0}]
    set shift 0
    set best  ""
    for {set i 0} {$i < $nf - 1} {incr i} {
        set gap [expr {([lindex $gates $i] + [lindex $gates [expr {$i + 1}]]) / 2.0 - $ys}]
        set ok  [expr {$lgx1 + $gap >= -$half_w + $half_s && $lgx2 + $gap <= $half_w - $half_s \
            && $m2_lg + $gap <= $half_w - $cn_room}]
        if {$ok && ($best eq "" || abs($gap) < $best)} {
            set best  [expr {abs($gap)}]
            set shift $gap
        }
    }
    set pitch_x [expr {2 * $half_w}]
    set xc      $half_w
    set xl      [snap [expr {$xc + $dxl + $shift}]]

    # N row: wells half a well space above the boundary, strap clear of it
    set ydn [expr {max($half_s - [dict get $gn well_lo], \
        $m4_s / 2.0 + $bank_w / 2.0 + [dict get $gn y] - [dict get $gn gate_bot])}]
    set ydn [snap $ydn]

    # Logic: its NMOS ring's tap a tap space above the N wells, or
    # as far as the kit's ring fills its substrate type past the tap
    # (sub_surround), which Magic's cell hierarchy must not overlap
    # with the varactor wells
    set nhy [dict get $lg n ring_hy]
    set nhx [dict get $lg n ring_hx]
    set phy [dict get $lg pm ring_hy]
    set phx [dict get $lg pm ring_hx]
    set yp  [dict get $lg yp]
    set tap_gap [expr {max($tap_nwell_s, [kit_rule sub_surround])}]
    set yl  [snap [expr {$ydn + [dict get $gn well_hi] + $tap_gap + $tap_hw + $nhy}]]

    # P row: wells a well space above the logic's well
    set ydp [snap [expr {$yl + [dict get $lg nwell_y2] + $nwell_s - [dict get $gp well_lo]}]]
    set pitch_y [expr {max($ydp + [dict get $gp well_hi] + $half_s, \
        $ydp - [dict get $gp y] + [dict get $gp gate_top] + $bank_w / 2.0 + $m4_s / 2.0)}]
    set pitch_y [expr {2 * [snap [expr {$pitch_y / 2.0}]]}]

    # Guard ring on the boundary, rows and logic
    guard_ring ${cell}_ring $xc [expr {$pitch_y / 2.0}] $pitch_x $pitch_y
    set vn [device ${cell}_varn cap_var_lvt $xc [expr {$ydn - [dict get $gn y]}] $vpn]
    set vp [device ${cell}_varp cap_var_lvt $xc [expr {$ydp - [dict get $gp y]}] $vpp]
    box_um $xl $yl $xl $yl
    getcell unit_logic child 0 0 parent ${xl}um ${yl}um

    # Gate straps on the rows' outer sides, stacked up to the met4
    # straps between fingers, or on the gate of a single finger
    set gates [dict get $vn gates]
    set sd    [dict get $vn sd]
    if {$nf == 1} {
        set joins $gates
    } else {
        set joins {}
        foreach i [list 0 [expr {($nf - 2) / 2}] [expr {$nf - 2}]] {
            lappend joins [snap [expr {([lindex $gates $i] + [lindex $gates [expr {$i + 1}]]) / 2.0}]]
        }
        set joins [lsort -unique -real $joins]
    }
    set xg1 [expr {[lindex $gates 0] - $gate_hx}]
    set xg2 [expr {[lindex $gates end] + $gate_hx}]
    foreach {g net yg} [list $vn N [dict get $vn gate_bot] $vp P [dict get $vp gate_top]] {
        rect metal1 $xg1 [expr {$yg - $gate_w / 2.0}] $xg2 [expr {$yg + $gate_w / 2.0}]
        if {$dummy} {
            dummy_gate_tie $p $yg $pitch_x $joins
        } else {
            foreach xj $joins { stack14 $xj $yg }
        }
        set bank($net) [list [expr {$yg - $bank_w / 2.0}] [expr {$yg + $bank_w / 2.0}]]
        rect metal4 0 [lindex $bank($net) 0] $pitch_x [lindex $bank($net) 1]
    }

    # CTRL: a met2 bar through each row's well contacts, joined by
    # a spine that runs down the logic's output
    set xs [expr {$xl + ([dict get $lg y_x1] + [dict get $lg y_x2]) / 2.0}]
    set hs [expr {$spine_w / 2.0}]
    foreach g [list $vn $vp] {
        set yrow [dict get $g y]
        foreach x $sd { via1 $x $yrow }
        rect metal2 [expr {min([lindex $sd 0] - $v1_hw, $xs - $hs)}] [expr {$yrow - $v1_hl}] \
                    [expr {max([lindex $sd end] + $v1_hw, $xs + $hs)}] [expr {$yrow + $v1_hl}]
    }
    rect metal2 [expr {$xs - $hs}] [expr {$ydn - $v1_hl}] [expr {$xs + $hs}] [expr {$ydp + $v1_hl}]
    set spine_x $xs

    # VSS rail on the logic's NMOS ring, contacted there and on the
    # guard ring at both ends; mcons clear of the ring's own column
    set r    [expr {$rail_w / 2.0}]
    set c    [expr {$mcon / 2.0}]
    set yvss [expr {$yl - $nhy}]
    set ext  [expr {$tap_hw + ($rail_w - $mcon) / 2.0}]
    rect metal1 [expr {-$ext}] [expr {$yvss - $r}] [expr {$pitch_x + $ext}] [expr {$yvss + $r}]
    mcon_row [expr {$xl - $nhx + $c + $mcon_pitch - $mcon}] [expr {$yvss - $c}] \
             [expr {$xl + $nhx + $c}] [expr {$yvss + $c}]
    foreach xe [list 0 $pitch_x] {
        mcon_row [expr {$xe - $c}] [expr {$yvss - $c}] [expr {$xe + $c}] [expr {$yvss + $c}]
    }

    # VDD rail a met1 space above the logic's inner met1, fed by
    # the logic's VDD column on its well ring
    set yvdd [expr {$yl + [dict get $lg yy2] + $m1_s + $r}]
    set xvdd [expr {$xl + [dict get $lg vdd_x]}]
    rect metal1 0 [expr {$yvdd - $r}] $pitch_x [expr {$yvdd + $r}]
    rect metal1 [expr {$xvdd - $r}] [expr {$yl + [dict get $lg vdd_y1]}] \
                [expr {$xvdd + $r}] $yvdd

    # Row lines AN and BN on met3, stacked down to the logic's met1
    set rl   [unit_row_lines $lg $xl $yl $pitch_x $line_w $dummy]
    set y_an [dict get $rl y_an]
    set y_bn [dict get $rl y_bn]
    set hl   [expr {$line_w / 2.0}]

    # Column line CN on met2 at the right edge, jogged in to the logic
    set x_cn2 [expr {$pitch_x - $m2_s / 2.0}]
    set x_cn1 [expr {$x_cn2 - $cn_w}]
    set y_cn  [expr {$yl + [dict get $lg cn_via_y]}]
    set x_cn  [expr {$xl + [dict get $lg cn_x]}]
    via1 $x_cn $y_cn
    if {$dummy} {
        dummy_logic_tie $p $lg $xl $yl $yvss $yvdd $spine_x $x_cn1
    } else {
        rect metal2 [expr {$x_cn - $v1_hw}] [expr {$y_cn - $v1_hl}] $x_cn2 [expr {$y_cn + $v1_hl}]
    }
    rect metal2 $x_cn1 0 $x_cn2 $pitch_y

    # Labels: ports in schematic order, then the control node
    pin P   metal4 0 [lindex $bank(P) 0] $pitch_x [lindex $bank(P) 1] 1
    pin N   metal4 0 [lindex $bank(N) 0] $pitch_x [lindex $bank(N) 1] 2
    pin AN  metal3 0 [expr {$y_an - $hl}] $pitch_x [expr {$y_an + $hl}] 3
    pin BN  metal3 0 [expr {$y_bn - $hl}] $pitch_x [expr {$y_bn + $hl}] 4
    pin CN  metal2 $x_cn1 0 $x_cn2 $pitch_y 5
    pin VDD metal1 0 [expr {$yvdd - $r}] $label_l [expr {$yvdd + $r}] 6
    pin VSS metal1 0 [expr {$yvss - $r}] $label_l [expr {$yvss + $r}] 7
    set ctrl [lmap v [list [expr {$xs - $hs}] [expr {$ydn + $v1_hl}] [expr {$xs + $hs}] [expr {$yl - $nhy}]] {snap $v}]
    if {!$dummy} {
        netlabel CTRL metal2 {*}$ctrl
    }

    return [dict create \
        width  [snap $pitch_x] \
        height [snap $pitch_y] \
        w $w l $l nf $nf dummy $dummy \
        row_width [snap [expr {$row_x2 - $row_x1}]] \
        logic  [list [snap $xl] [snap $yl]] \
        rows   [list [snap $ydn] [snap $ydp]] \
        rails  [dict create VSS [snap $yvss] VDD [snap $yvdd]] \
        ctrl   $ctrl \
        pins   [dict create \
            P  [list [snap [lindex $bank(P) 0]] [snap [lindex $bank(P) 1]]] \
            N  [list [snap [lindex $bank(N) 0]] [snap [lindex $bank(N) 1]]] \
            AN [snap $y_an] BN [snap $y_bn] CN [list [snap $x_cn1] [snap $x_cn2]]] \
    ]
}

# ------------------------------------------------------------
# Dummy tie-offs
# ------------------------------------------------------------

# Gate strap of a dummy row: the stack's pads without its via3, so
# the met4 strap passes over, and the strap run out to the guard
# ring (VSS) on both sides, contacted there as the VSS rail is
proc boavar::dummy_gate_tie {p yg pitch_x joins} {
    dict with p {}
    foreach xj $joins {
        via1 $xj $yg
        via2 $xj $yg
        pad metal3 $xj $yg $v3_h
        pad metal4 $xj $yg $v3_h
    }
    set ext [expr {$tap_hw + ($rail_w - $mcon) / 2.0}]
    set c   [expr {$mcon / 2.0}]
    rect metal1 [expr {-$ext}] [expr {$yg - $gate_w / 2.0}] \
                [expr {$pitch_x + $ext}] [expr {$yg + $gate_w / 2.0}]
    foreach xe [list 0 $pitch_x] {
        rect mcon [expr {$xe - $c}] [expr {$yg - $c}] [expr {$xe + $c}] [expr {$yg + $c}]
    }
}

# Logic of a dummy: AN, BN and CN joined on met2 and taken down to
# the VSS rail right of the NMOS device, so that the output Y sits
# at VDD; the CTRL spine, which is Y, contacted to the VDD rail
proc boavar::dummy_logic_tie {p lg xl yl yvss yvdd spine_x x_cn1} {
    dict with p {}
    set x_an [expr {$xl + [dict get $lg an_px]}]
    set x_bn [expr {$xl + [dict get $lg bn_x]}]
    set x_cn [expr {$xl + [dict get $lg cn_x]}]
    set y_an [expr {$yl + [dict get $lg an_via_y]}]
    set y_bn [expr {$yl + [dict get $lg bn_via_y]}]
    set y_cn [expr {$yl + [dict get $lg cn_via_y]}]

    # Tie line a met2 space right of the NMOS output bar
    set s3  [lindex [dict get $lg n sd] end]
    set x_v [expr {max($x_an, $xl + $s3 + 2 * $v1_hw + $m2_s)}]
    if {$x_v + $v1_hw + $m2_s > $x_cn1 + 1e-9} {
        error "boavar: coarse_unit dummy has no room for its logic tie left of CN"
    }
    rect metal2 [expr {$x_v - $v1_hw}] [expr {$yvss - $v1_hw}] \
                [expr {$x_v + $v1_hw}] [expr {$y_an + $v1_hl}]
    foreach {x y} [list $x_an $y_an $x_bn $y_bn $x_cn $y_cn] {
        rect metal2 [expr {$x - $v1_hw}] [expr {$y - $v1_hl}] \
                    [expr {$x_v + $v1_hw}] [expr {$y + $v1_hl}]
    }
    via1 $x_v $yvss h
    via1 $spine_x $yvdd h
}
