# ============================================================
# core.tcl  Active core: pairs, tail mirror, resistors, decouplers
# ============================================================
#
# The cross-coupled NMOS pair over a deep n-well and the PMOS pair,
# both bodies on the divider node VB, the tail mirror from IREF,
# its gate filter IREF to MG, the VB divider, and the two MIM
# decouplers mim_mirror (TOP on MG) and mim_tail (TOP on TAIL),
# both with their bottom plates on VDD (architecture 1.6, 5.2).
#
# Floorplan, left to right and bottom to top:
#   VSS (met2) and VDD (met4) straps along the bottom edge, VDD
#   (met4) along the top edge, and a VSS (met3) and VDD (met4)
#   spine up the left edge
#   the mirror row at the bottom left, mim_mirror over it, turned
#   so that its MG bus faces the mirror
#   the resistor array right of the mirror's lanes
#   the NMOS pair at the bottom right, the PMOS pair above it, and
#   mim_tail over both, turned so that its TAIL bus faces the PMOS
#   pair's sources
# The pairs' LP and LN lanes line up on the right edge, where the
# top cell reaches both from one side; every other lane of the
# pairs lies at their left.
#
# Labels: ports VDD VSS LP LN IREF, and the inner nets TAIL, MG and
# VB, which the core bench probes. Local origin: lower-left corner.

proc boavar::core_defaults {} {
    return [dict create \
        gap      2.0 \
        pair_gap 5.0 \
        strap_h  3.0 \
        spine_w  1.5 \
        link_w   0.5 \
        tail_w   3.0 \
        link_s   0.7 \
    ]
}

# Common-centroid blocks of the core from the size file, without
# their nets: the NMOS pair over a deep n-well, the PMOS pair and
# the tail mirror. The sample cells centroid_pair and
# centroid_mirror draw the same blocks with plain nets.
# The pairs' wiring is drawn for the least capacitance at LP and
# LN: source and drain straps over the rows, 1.1 um apart about
# the row's centre, on contacts left on li, the two rows on one
# gate band, narrow straps close together.
proc boavar::core_blocks {} {
    set fp [expr {[size core_pair_w] / double([size core_pair_nf])}]
    set fm [expr {[size core_mirror_w] / double([size core_mirror_nf])}]
    set pair [dict create kind pair l [size core_pair_l] nf [size core_pair_nf] \
        slot_nf 2 rows 2 shield 1 sd_over 1 sd_pitch 1.1 flip 1 sd_metal 0 \
        strap_w 0.26 strap_s 0.4 lane_s 1.0 fw [dict create A $fp B $fp]]
    return [dict create \
        npair  [dict merge $pair {dev nfet_01v8_lvt dnw 1}] \
        ppair  [dict merge $pair {dev pfet_01v8_lvt}] \
        mirror [dict create dev pfet_01v8_lvt kind mirror l [size core_mirror_l] \
            nf [size core_mirror_nf] n [size core_mirror_n] slot_nf [size core_mirror_nf] \
            rows 1 fw [dict create R $fm O $fm]] \
    ]
}

# ------------------------------------------------------------
# Children
# ------------------------------------------------------------

# ------------------------------------------------------------
# Generator
# ------------------------------------------------------------

proc boavar::core_draw {{params {}}} {
    variable ruleset
    variable edit
    set p [dict merge $ruleset [core_defaults] $params]
    dict with p {}
    set cell $edit

    # Common-centroid blocks with the core's nets; the pairs' LN and
    # LP lanes at their right, LP outermost, every other lane at
    # their left, so that an LP strap crosses only the LN lane and
    # an LN strap none
    set blocks [core_blocks]
    set bn [subcell ${cell}_npair centroid [dict merge [dict get $blocks npair] \
        {nets {DA LP GA LN DB LN GB LP S VSS} body VB dnw_net VDD ports {VB VSS VDD LN LP}
         left_lanes {VB VSS VDD}}]]
    set bp [subcell ${cell}_ppair centroid [dict merge [dict get $blocks ppair] \
        {nets {DA LP GA LN DB LN GB LP S TAIL} body VB ports {VB TAIL LN LP}
         left_lanes {VB TAIL}}]]
    set bm [subcell ${cell}_mirror centroid [dict merge [dict get $blocks mirror] \
        {nets {DR IREF GR IREF DO TAIL GO MG S VDD} body VDD ports {IREF TAIL MG VDD}}]]

    # Decouplers, built by their own scripts, and the resistor array:
    # mirror filter units 0 and 1, then the divider's top and bottom
    set cm [child_geometry mim_mirror {TOP BOT VSS}]
    set ct [child_geometry mim_tail {TOP BOT VSS}]
    set n_rf  [size core_rf_units]
    set n_top [size core_vb_top]
    set n_bot [size core_vb_bot]
    set nres  [expr {$n_rf + $n_top + $n_bot}]
    set rp [dict create l [size core_res_l] nx $nres guard 1 \
        viagb 100 viagt 100]
    set rg [res_plan [kit_params res_xhigh_po_0p35 $rp]]
    if {$n_rf != 2 || $n_top % 2 != 1 || $n_bot % 2 != 1} {
        error "boavar: core draws a filter of 2 units and divider halves of odd counts, not $n_rf, $n_top and $n_bot"
    }

    # Columns: spines, then the mirror and mim_mirror, then mim_tail
    set hl  [expr {$link_w / 2.0}]
    set xa  [expr {$spine_w + $gap}]
    lassign [dict get $cm bbox] mx1 my1 mx2 my2
    lassign [dict get $ct bbox] tx1 ty1 tx2 ty2
    set x_mt [expr {$xa + ($mx2 - $mx1) + $gap}]
    set W    [snap [expr {$x_mt + ($tx2 - $tx1)}]]

    # Rows: bottom straps, the mirror, mim_mirror, top strap
    set y_b  $strap_h
    set y_mi [expr {$y_b + $gap}]
    set T    [expr {$y_mi + [dict get $bm height] + $gap + ($my2 - $my1)}]
    set H    [snap [expr {$T + $gap + $strap_h}]]
    set y_mt [expr {$T - ($ty2 - $ty1)}]

    # Pairs at the right edge, LP lanes in one line
    set x_n  [snap [expr {$W - [dict get $bn width]}]]
    set y_n  [expr {$y_b + $gap}]
    set lp_n [lindex [dict get $bn lanes LP] 0]
    set lp_p [lindex [dict get $bp lanes LP] 0]
    set x_p  [snap [expr {$x_n + $lp_n - $lp_p}]]
    set y_p  [snap [expr {$y_n + [dict get $bn height] + $pair_gap}]]
    if {$y_p + [dict get $bp height] + $gap > $y_mt} {
        error "boavar: core PMOS pair runs into mim_tail"
    }

    # Resistor array right of the mirror's lanes, on the bottom row
    lassign [dict get $rg outer] ox1 oy1 ox2 oy2
    set x_r [snap [expr {$xa + [dict get $bm width] + $gap - $ox1}]]
    set y_r [snap [expr {$y_b + $gap - $oy1}]]
    if {$x_r + $ox2 + $gap > min($x_n, $x_p)} {
        error "boavar: core resistor array runs into the pairs"
    }

    # Place the children
    foreach {name x y} [list ${cell}_mirror $xa $y_mi ${cell}_npair $x_n $y_n \
                             ${cell}_ppair $x_p $y_p] {
        box_um $x $y $x $y
        getcell $name child 0 0 parent ${x}um ${y}um
    }
    set mX [snap [expr {$xa - $mx1}]]
    set mY [snap [expr {$T + $my1}]]
    set tX [snap [expr {$x_mt - $tx1}]]
    set tY [snap [expr {$T + $ty1}]]
    foreach {name X Y} [list mim_mirror $mX $mY mim_tail $tX $tY] {
        box_um $X $Y $X $Y
        getcell $name v child 0 0 parent ${X}um ${Y}um
    }
    device ${cell}_res res_xhigh_po_0p35 $x_r $y_r $rp

    # Lane positions in the core: lane {x1 y1 x2 y2} moved by the
    # block's origin
    foreach {key b x y} [list m $bm $xa $y_mi n $bn $x_n $y_n p $bp $x_p $y_p] {
        dict for {net box} [dict get $b lanes] {
            lassign $box a1 b1 a2 b2
            set lane($key,$net) [list [expr {$x + $a1}] [expr {$y + $b1}] [expr {$x + $a2}] [expr {$y + $b2}]]
            set lx($key,$net) [expr {$x + ($a1 + $a2) / 2.0}]
        }
    }
    # Flipped MIM label boxes: child (x, y) lands at (X + x, Y - y)
    foreach {key g X Y} [list mm $cm $mX $mY mt $ct $tX $tY] {
        foreach name {TOP BOT VSS} {
            lassign [dict get $g $name] a1 b1 a2 b2
            set mim($key,$name) [list [expr {$X + $a1}] [expr {$Y - $b2}] [expr {$X + $a2}] [expr {$Y - $b1}]]
        }
    }
    # Resistor ends: unit i's top or bottom contact centre
    set rxs [lmap v [dict get $rg xs] {expr {$x_r + $v}}]
    set rye [dict get $rg end_y]
    set ry_top [expr {$y_r + $rye}]
    set ry_bot [expr {$y_r - $rye}]
    lassign [dict get $rg ring] gx1 gy1 gx2 gy2

    # Supplies: bottom straps, top strap, left spines
    rect metal2 0 0 $W $strap_h
    rect metal4 0 0 $W $strap_h
    rect metal4 0 [expr {$H - $strap_h}] $W $H
    rect metal3 0 0 $spine_w $H
    rect metal4 0 0 $spine_w $H
    set xsp [expr {$spine_w / 2.0}]
    via2 $xsp [expr {$strap_h / 2.0}]

    # MIM bottom plates on VDD: their BOT buses up to the top strap
    foreach key {mm mt} {
        lassign $mim($key,BOT) a1 b1 a2 b2
        rect metal4 $a1 $b1 $a2 $H
    }

    # MIM rings on VSS: both rails joined over the gap between the
    # arrays and fed from the VSS spine
    lassign $mim(mm,VSS) a1 b1 a2 b2
    lassign $mim(mt,VSS) c1 d1 c2 d2
    rect metal1 $a2 $b1 $c1 $b2
    set yv [expr {($b1 + $b2) / 2.0}]
    rect metal1 $xsp [expr {$yv - $v1_hw}] $a1 [expr {$yv + $v1_hw}]
    via1 $xsp $yv h
    via2 $xsp $yv

    # Resistor ring on VSS, down to the bottom strap
    set yrg [expr {$y_r + $gy1}]
    foreach x [list [expr {$x_r + $gx1 + 1.0}] [expr {$x_r + $gx2 - 2.0}]] {
        via1 $x $yrg
        rect metal2 [expr {$x - $v1_hw}] 0 [expr {$x + $v1_hw}] $yrg
    }

    # Mirror's VDD lane and the NMOS pair's VDD and VSS lanes down to
    # the bottom straps
    foreach {key net top} [list m VDD 4 n VDD 4 n VSS 2] {
        lassign $lane($key,$net) a1 b1 a2 b2
        set x [expr {($a1 + $a2) / 2.0}]
        set yb [expr {$strap_h / 2.0}]
        rect metal3 $a1 $yb $a2 $b1
        if {$top == 4} { via3 $x $yb } else { via2 $x $yb }
    }

    # Resistor chain: units joined end to end on met1. Filter: unit
    # 0 bottom to unit 1 bottom, MG on unit 0's top, IREF on unit 1's
    # top. Divider: VDD on unit 2's bottom, VB where the halves meet
    # at the top, VSS on the last unit's bottom, tied to the ring
    set h_end [expr {[dict get $rg end_hi] - [dict get $rg end_lo]}]
    set ends {}
    lappend ends 0 1 bot
    set side top
    for {set i 2} {$i < $nres - 1} {incr i} {
        lappend ends $i [expr {$i + 1}] $side
        set side [expr {$side eq "top" ? "bot" : "top"}]
    }
    foreach {i j side} $ends {
        set yc [expr {$side eq "top" ? $ry_top : $ry_bot}]
        rect metal1 [expr {[lindex $rxs $i] - 0.125}] [expr {$yc - $h_end / 2.0}] \
                    [expr {[lindex $rxs $j] + 0.125}] [expr {$yc + $h_end / 2.0}]
    }
    set i_vb  [expr {$n_rf + $n_top - 1}]
    set x_vss [lindex $rxs end]
    rect metal1 [expr {$x_vss - 0.125}] [expr {$y_r + $gy1}] [expr {$x_vss + 0.125}] $ry_bot

    # Divider top on VDD: met3 down to the bottom VDD strap
    set x_vdd [lindex $rxs $n_rf]
    via1 $x_vdd $ry_bot
    via2 $x_vdd $ry_bot
    rect metal3 [expr {$x_vdd - $v2_m3_hx}] [expr {$strap_h / 2.0}] [expr {$x_vdd + $v2_m3_hx}] $ry_bot
    via3 $x_vdd [expr {$strap_h / 2.0}]

    # Mirror's links. MG: the GO lane up to the MG link and to
    # mim_mirror's TOP bus. IREF: the DR lane up to its link and down
    # to the IREF pin
    set y_mg   [snap [expr {$y_r + $gy2 + $link_s + $hl}]]
    set y_iref [snap [expr {$y_mg + $link_w + $link_s}]]
    lassign $lane(m,MG) a1 b1 a2 b2
    set x_mg [expr {($a1 + $a2) / 2.0}]
    lassign $mim(mm,TOP) c1 d1 c2 d2
    set y_mgb [expr {($d1 + $d2) / 2.0}]
    rect metal3 $a1 $b2 $a2 [expr {max($y_mg, $y_mgb) + $v2_m3_hy}]
    via3 $x_mg $y_mgb
    rect metal4 $c2 $d1 [expr {$x_mg + $v3_h}] $d2
    via2 $x_mg $y_mg
    set x_rmg [lindex $rxs 0]
    rect metal2 [expr {$x_mg - $v2_m2_h}] [expr {$y_mg - $hl}] [expr {$x_rmg + $hl}] [expr {$y_mg + $hl}]
    rect metal2 [expr {$x_rmg - $hl}] $ry_top [expr {$x_rmg + $hl}] [expr {$y_mg + $hl}]
    via1 $x_rmg $ry_top

    lassign $lane(m,IREF) a1 b1 a2 b2
    set x_ir [expr {($a1 + $a2) / 2.0}]
    rect metal3 $a1 0 $a2 [expr {$y_iref + $v2_m3_hy}]
    via2 $x_ir $y_iref
    set x_rir [lindex $rxs 1]
    rect metal2 [expr {$x_ir - $v2_m2_h}] [expr {$y_iref - $hl}] [expr {$x_rir + $hl}] [expr {$y_iref + $hl}]
    rect metal2 [expr {$x_rir - $hl}] $ry_top [expr {$x_rir + $hl}] [expr {$y_iref + $hl}]
    via1 $x_rir $ry_top

    # TAIL: DO lane up to mim_tail's TOP bus; the PMOS pair's TAIL
    # lane up to the same bus on a wide met4 strip
    lassign $lane(m,TAIL) a1 b1 a2 b2
    set x_do [expr {($a1 + $a2) / 2.0}]
    lassign $mim(mt,TOP) c1 d1 c2 d2
    set y_tb [expr {($d1 + $d2) / 2.0}]
    rect metal3 $a1 $b2 $a2 [expr {$y_tb + $v3_h}]
    via3 $x_do $y_tb
    rect metal4 [expr {$x_do - $v3_h}] $d1 [expr {max($c1, $x_do + $v3_h)}] $d2
    lassign $lane(p,TAIL) a1 b1 a2 b2
    set x_pt [expr {($a1 + $a2) / 2.0}]
    set ht   [expr {$tail_w / 2.0}]
    rect metal3 $a1 $b2 $a2 [expr {$y_p + [dict get $bp height] + $v3_h}]
    via3 $x_pt [expr {$y_p + [dict get $bp height]}]
    rect metal4 [expr {$x_pt - $ht}] [expr {$y_p + [dict get $bp height] - $v3_h}] \
                [expr {$x_pt + $ht}] $d2

    # VB: the divider's mid point up to a met2 link in the gap
    # between the pairs, which meets both VB lanes
    set y_vb [snap [expr {$y_n + [dict get $bn height] + $pair_gap / 2.0}]]
    set x_rvb [expr {([lindex $rxs $i_vb] + [lindex $rxs [expr {$i_vb + 1}]]) / 2.0}]
    via1 $x_rvb $ry_top h
    rect metal2 [expr {$x_rvb - $hl}] $ry_top [expr {$x_rvb + $hl}] [expr {$y_vb + $hl}]
    set x_vbn $lx(n,VB)
    set x_vbp $lx(p,VB)
    rect metal2 [expr {$x_rvb - $hl}] [expr {$y_vb - $hl}] [expr {max($x_vbn, $x_vbp) + $v2_m2_h}] [expr {$y_vb + $hl}]
    foreach key {n p} {
        lassign $lane($key,VB) a1 b1 a2 b2
        rect metal3 $a1 [expr {min($b1, $y_vb - $v2_m3_hy)}] $a2 [expr {max($b2, $y_vb + $v2_m3_hy)}]
        via2 $lx($key,VB) $y_vb
    }

    # LP and LN: one lane each, from the NMOS pair's bottom to the
    # PMOS pair's top
    foreach net {LP LN} {
        lassign $lane(n,$net) a1 b1 a2 b2
        lassign $lane(p,$net) c1 d1 c2 d2
        rect metal3 $a1 $b1 $a2 $d2
        set pin_box($net) [list $a1 $b1 $a2 $d2]
    }

    # Ports in schematic order, then the inner nets
    pin  VDD  metal4 0 0 $W $strap_h 1
    pin  VSS  metal2 0 0 $W $strap_h 2
    pin  LP   metal3 {*}$pin_box(LP) 3
    pin  LN   metal3 {*}$pin_box(LN) 4
    pin  IREF metal3 [lindex $lane(m,IREF) 0] 0 [lindex $lane(m,IREF) 2] $strap_h 5
    lassign $lane(m,TAIL) a1 b1 a2 b2
    netlabel TAIL metal3 $a1 $b2 $a2 [expr {$b2 + 1.0}]
    netlabel MG   metal3 [lindex $lane(m,MG) 0] [lindex $lane(m,MG) 3] \
                         [lindex $lane(m,MG) 2] [expr {[lindex $lane(m,MG) 3] + 1.0}]
    netlabel VB   metal2 [expr {$x_rvb - $hl}] [expr {$y_vb - $hl}] [expr {$x_rvb + 1.0}] [expr {$y_vb + $hl}]

    return [dict create \
        width  $W \
        height $H \
        blocks [dict create npair [list $x_n $y_n] ppair [list $x_p $y_p] mirror [list $xa $y_mi] \
                            mim_mirror [list $mX $mY] mim_tail [list $tX $tY] res [list $x_r $y_r]] \
        pins   [dict create LP $pin_box(LP) LN $pin_box(LN)] \
        npair  [dict remove $bn slots fingers] \
        ppair  [dict remove $bp slots fingers] \
        mirror [dict remove $bm slots fingers] \
    ]
}
