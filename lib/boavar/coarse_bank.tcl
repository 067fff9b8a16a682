# ============================================================
# coarse_bank.tcl  Coarse bank: tiled units, bias and supplies
# ============================================================
#
# The tiler's 16 x 16 coarse units with both decoders and the two
# series capacitors mim_cs, then what makes it a block: the top
# plates joined on met5, the bank nodes' bias and the supplies
# (architecture 1.3, 1.5, 3.5).
#
# Series capacitors. Each TOP bus carries a via4 line up to one
# met5 sheet, LP over the left capacitor and LN over the right
# one, so that the tank current spreads on met5 before it reaches
# the column straps.
#
# Bias. A poly divider from VDD sets VG at bank_div_bot /
# (bank_div_top + bank_div_bot) of VDD, the unit study's gate bias,
# and a chain of bank_feed units runs from VG to each bank node.
# Each chain sits below its capacitor and meets its bottom-plate
# bus on a met4 stub, so that the bank-node side of the chain is
# short. VG runs on met3 between the three resistor arrays.
#
# Supplies. A VSS band on met3 and a VDD band on met4 run along the
# bottom edge; every ring, rail and strap drops to them. The code
# inputs C[7:0] run on met2 down to the bottom edge, under the
# bands. Labels: ports VDD VSS LP LN C7 .. C0, inner nets P, N and
# VG, and every unit's control net (lib/boavar/tiler.tcl).
# Local origin: the tiler's, the array frame's lower-left corner.

proc boavar::coarse_bank_defaults {} {
    return [dict create \
        sheet_gap  1.6  \
        band_h     3.0  \
        band_gap   1.0  \
        res_gap    3.0  \
        pin_l      1.0  \
        wire_w     0.30 \
        drop_p     1.0  \
    ]
}

# Resistor array of n units in a device cell, placed with its
# origin at (x, y); returns the unit ends as {top bottom} per unit
proc boavar::bank_res {cell n x y} {
    set rp [dict create l [size bank_res_l] nx $n guard 1 viagb 100 viagt 100]
    set rg [res_plan [kit_params res_xhigh_po_0p35 $rp]]
    device $cell res_xhigh_po_0p35 $x $y $rp
    set ends {}
    foreach xu [dict get $rg xs] {
        lappend ends [list [expr {$x + $xu}] [expr {$y + [dict get $rg end_y]}] [expr {$y - [dict get $rg end_y]}]]
    }
    lassign [dict get $rg outer] ox1 oy1 ox2 oy2
    lassign [dict get $rg ring] gx1 gy1 gx2 gy2
    return [dict create ends $ends h_end [expr {[dict get $rg end_hi] - [dict get $rg end_lo]}] \
        outer [list [expr {$x + $ox1}] [expr {$y + $oy1}] [expr {$x + $ox2}] [expr {$y + $oy2}]] \
        ring_y [expr {$y + $gy1}] ring_x [list [expr {$x + $gx1}] [expr {$x + $gx2}]]]
}

# Join unit i's and unit j's ends on one side (top or bot) on met1
proc boavar::bank_res_join {r i j side} {
    set ends [dict get $r ends]
    set k    [expr {$side eq "top" ? 1 : 2}]
    set yc   [lindex $ends $i $k]
    set h    [expr {[dict get $r h_end] / 2.0}]
    rect metal1 [expr {[lindex $ends $i 0] - 0.125}] [expr {$yc - $h}] \
                [expr {[lindex $ends $j 0] + 0.125}] [expr {$yc + $h}]
}

# Centre of unit i's end on one side
proc boavar::bank_res_end {r i side} {
    set e [lindex [dict get $r ends] $i]
    return [list [lindex $e 0] [lindex $e [expr {$side eq "top" ? 1 : 2}]]]
}

# Chain of n units joined end to end, the first unit's free end on
# side first; returns {free end of unit 0, free end of unit n-1}
proc boavar::bank_res_chain {r first i0 n} {
    set side [expr {$first eq "top" ? "bot" : "top"}]
    for {set i $i0} {$i < $i0 + $n - 1} {incr i} {
        bank_res_join $r $i [expr {$i + 1}] $side
        set side [expr {$side eq "top" ? "bot" : "top"}]
    }
    return [list [list $i0 $first] [list [expr {$i0 + $n - 1}] $side]]
}

# Met2 drop from a met1 point down to a supply band: via1 at the
# point, via2 onto the VSS band (met3) or via2 and via3 onto the
# VDD band (met4); band holds each band's centre line
proc boavar::bank_drop {x y band net w} {
    via1 $x $y
    set yb [dict get $band $net]
    rect metal2 [expr {$x - $w / 2.0}] $yb [expr {$x + $w / 2.0}] $y
    via2 $x $yb
    if {$net eq "VDD"} { via3 $x $yb }
}

proc boavar::coarse_bank_draw {{params {}}} {
    variable ruleset
    variable edit
    set p [dict merge $ruleset [coarse_bank_defaults] $params]
    dict with p {}
    set cell $edit
    set top  [size bank_div_top]
    set bot  [size bank_div_bot]
    set feed [size bank_feed]
    if {abs(double($bot) / ($top + $bot) - [size var_bias]) > 1e-6} {
        error "boavar: coarse_bank divider $top : $bot does not give the gate bias [size var_bias] V at 1 V"
    }

    # Tiled array, decoders and capacitors
    set t [tiler_draw [dict create generator coarse_unit unit coarse_unit dummy dummy_coarse \
        ring guard_ring_array row_dec decoder_row col_dec decoder mim_p mim_cs mim_n mim_cs]]
    set W [dict get $t width]
    lassign [dict get $t ring] gx1 gy1 gx2 gy2
    lassign [dict get $t mim_p] xp yp
    lassign [dict get $t mim_n] xn yn
    lassign [dict get $t col_dec] xc yc
    set mp [dict get $t mp]
    set mn [dict get $t mn]
    set hw [expr {$wire_w / 2.0}]

    set sheet [bank_sheets $t $sheet_gap]

    # Resistor arrays below everything else: a feed chain under each
    # capacitor's bottom bus, the divider under the column decoder
    set cdb  [dict get [dict get $t cd] bbox]
    set y_hi [expr {min($yc + [lindex $cdb 1], $yp + [lindex [dict get $mp bbox] 0])}]
    lassign [bank_feeds $t $cell $feed $y_hi $res_gap] rp rn vg(P) vg(N) y_r
    set x_rd [snap [expr {$xc + 70.0}]]
    set rd [bank_res ${cell}_rd [expr {$top + $bot}] $x_rd $y_r]

    # Divider: VDD on unit 0's bottom, VG where the halves meet on
    # top, VSS on the last unit's bottom, tied to the array's ring
    bank_res_join $rd 0 1 top
    lassign [bank_res_chain $rd top 1 $bot] vg_d vss_end
    set vg(D)  [bank_res_end $rd 0 top]
    set vdd_d  [bank_res_end $rd 0 bot]
    lassign [bank_res_end $rd {*}$vss_end] x_vss_d y
    rect metal1 [expr {$x_vss_d - 0.125}] [dict get $rd ring_y] [expr {$x_vss_d + 0.125}] $y

    # VG on met3 below the arrays
    set y_lo [expr {[lindex [dict get $rd outer] 1]}]
    set y_vg [snap [expr {$y_lo - $band_gap - $hw}]]
    set xs_vg {}
    foreach key {P D N} {
        lassign $vg($key) x y
        via1 $x $y
        via2 $x $y
        rect metal3 [expr {$x - $v2_m3_hx}] [expr {min($y, $y_vg) - $hw}] [expr {$x + $v2_m3_hx}] [expr {max($y, $y_vg) + $hw}]
        lappend xs_vg $x
    }
    rect metal3 [tcl::mathfunc::min {*}$xs_vg] [expr {$y_vg - $hw}] [tcl::mathfunc::max {*}$xs_vg] [expr {$y_vg + $hw}]
    netlabel VG metal3 [lindex $xs_vg 1] [expr {$y_vg - $hw}] [expr {[lindex $xs_vg 1] + 1.0}] [expr {$y_vg + $hw}]

    # Supply bands and VDD: the array's bus, the column decoder's
    # strap, the divider
    set x_left  [expr {$xp - [lindex [dict get $mp bbox] 3]}]
    set x_right [expr {$xn + [lindex [dict get $mn bbox] 3]}]
    set bd [bank_bands $t $x_left $x_right [expr {$y_vg - $hw}] $band_gap $band_h $wire_w]
    dict with bd {}
    bank_drop {*}$vdd_d $band VDD $wire_w

    # VSS: the array's ring over the column decoder's strap, the
    # right capacitor's ring to the same strap, the left one's ring,
    # and every resistor ring
    lassign [dict get [dict get $t cd] VSS] a1 b1 a2 b2
    set x_cs [expr {$xc + ($a1 + $a2) / 2.0}]
    rect metal1 [expr {$xc + $a1}] [expr {$yc + $b2}] [expr {$xc + $a2}] [expr {$gy1 + [dict get [tiler_defaults] ring_w]}]
    bank_drop $x_cs [expr {$yc + $b1 + $v1_hl}] $band VSS $wire_w
    foreach {X Y g} [list $xn $yn $mn $xp $yp $mp] {
        lassign [dict get $g VSS] a1 b1 a2 b2
        set y_m [expr {$Y + $a1 + $hw}]
        if {$X > $W} {
            rect metal1 [expr {$x_cs - $hw}] [expr {$y_m - $hw}] [expr {$X + $b2}] [expr {$y_m + $hw}]
        } else {
            set x_m [expr {$gx1 - 20.0}]
            rect metal1 [expr {$X - $b2}] [expr {$y_m - $hw}] $x_m [expr {$y_m + $hw}]
            bank_drop $x_m $y_m $band VSS $wire_w
        }
    }
    foreach r [list $rp $rn] {
        lassign [dict get $r ring_x] rx1 rx2
        bank_drop [expr {$rx2 - 1.0}] [dict get $r ring_y] $band VSS $wire_w
    }
    bank_drop $x_vss_d [dict get $rd ring_y] $band VSS $wire_w

    bank_pins $t C $y_bot $pin_l $drop_p [list $x_left $y_v1 $x_right $y_v2] \
        [list $x_left $y_s1 $x_right $y_s2] $sheet

    return [dict merge [dict remove $t rd cd mp mn] [dict create \
        bands [list $y_v1 $y_v2 $y_s1 $y_s2] bottom $y_bot \
        left $x_left right $x_right lp [dict get $sheet LP] ln [dict get $sheet LN]]]
}

# Top plates: a via4 line along the TOP bus under one met5 sheet
# a side, clear of the bottom-plate bus. The column straps carry
# no via4: they lie over the plates' mimcc contacts, which via4
# may not overlap across cells. Returns the sheets, LP and LN
proc boavar::bank_sheets {t sheet_gap} {
    set hv 0.6
    set sheet [dict create]
    foreach {net key sgn g} [list LP mim_p -1 [dict get $t mp] LN mim_n 1 [dict get $t mn]] {
        lassign [dict get $t $key] X Y
        lassign [dict get $g TOP] a1 b1 a2 b2
        lassign [dict get $g BOT] c1 d1 c2 d2
        set w1 [expr {$X + $sgn * (($b1 + $b2) / 2.0 - $hv)}]
        set w2 [expr {$X + $sgn * (($b1 + $b2) / 2.0 + $hv)}]
        rect via4 [expr {min($w1, $w2)}] [expr {$Y + $a1 + $hv}] [expr {max($w1, $w2)}] [expr {$Y + $a2 - $hv}]
        set s1 [expr {$X + $sgn * ($d2 + $sheet_gap)}]
        set s2 [expr {$X + $sgn * $b2}]
        set b  [list [expr {min($s1, $s2)}] [expr {$Y + $a1}] [expr {max($s1, $s2)}] [expr {$Y + $a2}]]
        rect metal5 {*}$b
        dict set sheet $net $b
    }
    return $sheet
}

# Supply bands from x1 to x2 below y_top: VSS on met3, VDD on met4
# below it, each band_gap from the next. The array's VDD bus runs
# down to the VDD band on met2, and the column decoder's VDD strap
# drops to it. Returns band (each band's centre line), y_v1 y_v2 y_s1
# y_s2 and y_bot, the bottom edge
proc boavar::bank_bands {t x1 x2 y_top band_gap band_h wire_w} {
    variable ruleset
    set v1_hl [dict get $ruleset v1_hl]
    set y_s2  [snap [expr {$y_top - $band_gap}]]
    set y_s1  [snap [expr {$y_s2 - $band_h}]]
    set y_v2  [snap [expr {$y_s1 - $band_gap}]]
    set y_v1  [snap [expr {$y_v2 - $band_h}]]
    set y_bot [snap [expr {$y_v1 - $band_gap}]]
    rect metal3 $x1 $y_s1 $x2 $y_s2
    rect metal4 $x1 $y_v1 $x2 $y_v2
    set band [dict create VSS [expr {($y_s1 + $y_s2) / 2.0}] VDD [expr {($y_v1 + $y_v2) / 2.0}]]

    lassign [dict get $t vdd_bus] vx1 vy1 vx2 vy2
    set yv [dict get $band VDD]
    set xv [expr {($vx1 + $vx2) / 2.0}]
    rect metal2 $vx1 $yv $vx2 $vy1
    via2 $xv $yv
    via3 $xv $yv
    lassign [dict get $t col_dec] xc yc
    lassign [dict get [dict get $t cd] VDD] a1 b1 a2 b2
    bank_drop [expr {$xc + ($a1 + $a2) / 2.0}] [expr {$yc + $b1 + $v1_hl}] $band VDD $wire_w
    return [dict create band $band y_v1 $y_v1 y_v2 $y_v2 y_s1 $y_s1 y_s2 $y_s2 y_bot $y_bot]
}

# Feed chains of n units, one under each capacitor's bottom bus,
# their tops res_gap below y_hi: bank-node end on top, up to the
# bus on met4, far end below. Returns {rp rn far_P far_N y_r}
proc boavar::bank_feeds {t cell n y_hi res_gap} {
    variable ruleset
    set v3_h [dict get $ruleset v3_h]
    lassign [dict get $t bus_p] bp1 bq1 bp2 bq2
    lassign [dict get $t bus_n] bn1 bm1 bn2 bm2
    set rpar  [dict create l [size bank_res_l] nx $n guard 1 viagb 100 viagt 100]
    set probe [res_plan [kit_params res_xhigh_po_0p35 $rpar]]
    lassign [dict get $probe outer] ox1 oy1 ox2 oy2
    set y_r  [snap [expr {$y_hi - $res_gap - $oy2}]]
    set xs   [dict get $probe xs]
    set x_rp [snap [expr {($bp1 + $bp2) / 2.0 - [lindex $xs end] - $res_gap - ($ox2 - [lindex $xs end])}]]
    set x_rn [snap [expr {($bn1 + $bn2) / 2.0 - [lindex $xs 0] + $res_gap + ([lindex $xs 0] - $ox1)}]]
    set rp [bank_res ${cell}_rp $n $x_rp $y_r]
    set rn [bank_res ${cell}_rn $n $x_rn $y_r]
    set far {}
    foreach {r b1 b2 bq} [list $rp $bp1 $bp2 $bq1 $rn $bn1 $bn2 $bm1] {
        lassign [bank_res_chain $r bot 0 $n] far_end node_end
        if {[lindex $node_end 1] ne "top"} {
            error "boavar: $cell feed chain of $n units must be odd, to end on top"
        }
        lassign [bank_res_end $r {*}$node_end] x y
        set xb [expr {($b1 + $b2) / 2.0}]
        stack14 $x $y
        set y_j [expr {$y_hi - $res_gap / 2.0}]
        rect metal4 [expr {$x - $v3_h}] $y [expr {$x + $v3_h}] [expr {$y_j + $v3_h}]
        rect metal4 [expr {min($x, $xb) - $v3_h}] [expr {$y_j - $v3_h}] [expr {max($x, $xb) + $v3_h}] [expr {$y_j + $v3_h}]
        rect metal4 [expr {$xb - $v3_h}] [expr {$y_j - $v3_h}] [expr {$xb + $v3_h}] [expr {$bq + 1.0}]
        lappend far [bank_res_end $r {*}$far_end]
    }
    return [list $rp $rn {*}$far $y_r]
}

# Code inputs and ports. Inputs X7 .. X4 on the row decoder, X3 ..
# X0 on the column decoder, each on met2 down to the bottom edge;
# the column inputs drop 7.85 um and more left of the decoder's
# origin. Then the ports in schematic order (VDD, VSS, LP, LN, X7
# .. X0, on the VDD and VSS bands and the sheets) and the inner
# nets P and N
proc boavar::bank_pins {t x y_bot pin_l drop_p vdd vss sheet} {
    lassign [dict get $t row_dec] xd yd
    lassign [dict get $t col_dec] xc yc
    foreach {b d} {7 D3 6 D2 5 D1 4 D0} {
        lassign [dict get [dict get $t rd] $d] a1 b1 a2 b2
        set xp [expr {$xd + ($b1 + $b2) / 2.0}]
        set hb [expr {($b2 - $b1) / 2.0}]
        rect metal2 [expr {$xp - $hb}] $y_bot [expr {$xp + $hb}] [expr {$yd + $a2}]
        set cpin($x$b) [list [expr {$xp - $hb}] $y_bot [expr {$xp + $hb}] [expr {$y_bot + $pin_l}]]
    }
    set x_k [expr {$xc - 7.85}]
    foreach {b d} {3 D3 1 D1 0 D0 2 D2} {
        lassign [dict get [dict get $t cd] $d] a1 b1 a2 b2
        set hb [expr {($b2 - $b1) / 2.0}]
        set y  [expr {$yc + ($b1 + $b2) / 2.0}]
        rect metal2 [expr {$x_k - $hb}] [expr {$y - $hb}] [expr {$xc + $a2}] [expr {$y + $hb}]
        rect metal2 [expr {$x_k - $hb}] $y_bot [expr {$x_k + $hb}] [expr {$y + $hb}]
        set cpin($x$b) [list [expr {$x_k - $hb}] $y_bot [expr {$x_k + $hb}] [expr {$y_bot + $pin_l}]]
        set x_k [expr {$x_k + $drop_p}]
    }

    pin VDD metal4 {*}$vdd 1
    pin VSS metal3 {*}$vss 2
    pin LP  metal5 {*}[dict get $sheet LP] 3
    pin LN  metal5 {*}[dict get $sheet LN] 4
    set i 5
    foreach b {7 6 5 4 3 2 1 0} {
        pin $x$b metal2 {*}$cpin($x$b) $i
        incr i
    }
    netlabel P metal5 {*}[dict get $t bus_p]
    netlabel N metal5 {*}[dict get $t bus_n]
}
