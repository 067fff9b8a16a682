# ============================================================
# coarse_unit.tcl  Coarse varactor pair and unit logic generator
# ============================================================
#
# Two rows of cap_var_lvt fingers: the top row's gates are the
# bank node P, the bottom row's gates N. All well contacts form
# the control node CTRL, driven by the unit_logic subcell on the
# right. Local origin: diffusion centre of the N row.
#
# The bank nodes see the tank, so their wiring is kept short and
# away from other nets: gate contacts on the outer side of each
# row only, no metal shield over the gates, and the supply rails
# and row lines in the band between the rows.
#
# Layers: met1 gate straps and rails, met2 well contacts (CTRL)
# and column line CN, met3 row lines AN and BN, met4 bank nodes.

proc boavar::coarse_unit_defaults {} {
    return [dict create \
        w          [size var_w] \
        l          [size var_l] \
        nf         [size var_nf] \
        band       1.16 \
        logic_gap  1.27 \
        logic_y    0.85 \
        vss_y      1.45 \
        vdd_y      2.00 \
        rail_w     0.30 \
        bank_w     0.60 \
        edge       0.09 \
    ]
}

proc boavar::coarse_unit_draw {{params {}}} {
    variable ruleset
    set p [dict merge $ruleset [coarse_unit_defaults] $params]
    dict with p {}

    # Varactor cells: gate contacts on top (P row) or bottom (N row)
    set base [dict create w $w l $l nf $nf guard 1 gshield 0]
    set vpt  [dict merge $base {topc 1 botc 0}]
    set vpb  [dict merge $base {topc 0 botc 1}]
    dict set vpt set_y_to_guard [var_guard cap_var_lvt $vpt]
    dict set vpb set_y_to_guard [var_guard cap_var_lvt $vpb]

    # Diffusion centres: N row at 0, P row one band above
    set gb  [device_geometry cap_var_lvt 0 0 \
        [dict merge [sky130::sky130_fd_pr__cap_var_lvt_defaults] $vpb]]
    set gt  [device_geometry cap_var_lvt 0 0 \
        [dict merge [sky130::sky130_fd_pr__cap_var_lvt_defaults] $vpt]]
    set whn [dict get $gb well_hy]
    set ypr [snap [expr {2 * $whn + max($nwell_s, 2 * 0.215 + $band)}]]
    set oyn [expr {-[dict get $gb y]}]
    set oyp [expr {$ypr - [dict get $gt y]}]
    set vn  [device coarse_unit_varb cap_var_lvt 0 $oyn $vpb]
    set vt  [device coarse_unit_vart cap_var_lvt 0 $oyp $vpt]

    set rhx   [dict get $vn ring_hx]
    set rhy   [dict get $vn ring_hy]
    set fw    [dict get $vn fw]
    set gates [dict get $vn gates]
    set sd    [dict get $vn sd]
    set xg1   [expr {[lindex $gates 0] - 0.155}]
    set xg2   [expr {[lindex $gates end] + 0.155}]
    set xvw   [expr {[lindex $gates end] + $fw / 2.0}]

    # Cell outline from the rings' implant
    set cell_x1 [snap [expr {-$rhx - 0.085 - 0.125 - $edge}]]
    set cell_y1 [snap [expr {$oyn - $rhy - 0.085 - 0.125 - $edge}]]
    set cell_y2 [snap [expr {$oyp + $rhy + 0.085 + 0.125 + $edge}]]

    # Logic to the right, its well 1.27 um from the varactor wells
    set lg  [unit_logic_plan]
    set xl  [snap [expr {$xvw + $logic_gap - [dict get $lg nwell_x1]}]]
    set yl  $logic_y
    box_um $xl $yl $xl $yl
    getcell unit_logic child 0 0 parent ${xl}um ${yl}um
    set xcn     [snap [expr {$xl + [dict get $lg nwell_x2] + 0.25}]]
    set cell_x2 [snap [expr {$xcn + 0.30 + 0.25}]]

    # Gate joins where no well contact lies, for the bank via stacks
    set joins {}
    foreach i [list 0 [expr {($nf - 2) / 2}] [expr {$nf - 2}]] {
        lappend joins [snap [expr {([lindex $gates $i] + [lindex $gates [expr {$i + 1}]]) / 2.0}]]
    }
    set joins [lsort -unique -real $joins]

    foreach {g net} [list $vn N $vt P] {
        set yrow [dict get $g y]
        set yg   [expr {$net eq "P" ? [dict get $g gate_top] : [dict get $g gate_bot]}]

        # Gate strap on the row's outer side, stacked up to met4
        rect metal1 $xg1 [expr {$yg - 0.115}] $xg2 [expr {$yg + 0.115}]
        foreach xj $joins {
            via1 $xj $yg
            via2 $xj $yg
            via3 $xj $yg
        }
        rect metal4 $cell_x1 [expr {$yg - $bank_w / 2.0}] $cell_x2 [expr {$yg + $bank_w / 2.0}]
        set bank($net) [list [expr {$yg - $bank_w / 2.0}] [expr {$yg + $bank_w / 2.0}]]

        # Well contacts: via1 on each, one met2 bar through the row
        foreach xc $sd { via1 $xc $yrow }
        rect metal2 [expr {[lindex $sd 0] - 0.13}] [expr {$yrow - 0.16}] \
                    [expr {$xvw + 0.9}] [expr {$yrow + 0.16}]
    }

    # Join the two rings with li across the band
    set yb1 [expr {$oyn + $rhy - 0.085}]
    set yb2 [expr {$oyp - $rhy + 0.085}]
    rect locali [expr {-$rhx - 0.085}] $yb1 [expr {$rhx + 0.085}] $yb2

    # VSS rail in the band, tied to the li, out to the logic's ring
    set r [expr {$rail_w / 2.0}]
    set xvss [expr {$xl + [dict get $lg vss_x] + 0.115}]
    rect metal1 $cell_x1 [expr {$vss_y - $r}] $xvss [expr {$vss_y + $r}]
    mcon_row [expr {-$rhx + 0.2}] [expr {$vss_y - 0.085}] \
             [expr {$rhx - 0.2}] [expr {$vss_y + 0.085}]

    # VDD rail in the band, up to the logic's well ring
    set xvdd [expr {$xl + [dict get $lg vdd_x]}]
    rect metal1 $cell_x1 [expr {$vdd_y - $r}] [expr {$xvdd + 0.115}] [expr {$vdd_y + $r}]
    rect metal1 [expr {$xvdd - 0.115}] [expr {$vdd_y - $r}] [expr {$xvdd + 0.115}] \
                [expr {$yl + [dict get $lg vdd_y1] + 0.3}]

    # CTRL spine: both rows' well bars down to the logic output
    set xs  [expr {$xvw + 0.75}]
    rect metal2 [expr {$xs - 0.15}] -0.16 [expr {$xs + 0.15}] [expr {$ypr + 0.16}]
    set ydn [expr {$yl + [dict get $lg ydn]}]
    rect metal2 [expr {$xs - 0.15}] [expr {$ydn - 0.16}] \
                [expr {$xl + [dict get $lg y_x2]}] [expr {$ydn + 0.16}]

    # Row lines AN and BN on met3, stacked down to the logic's met1
    set y_an [expr {$yl + [dict get $lg an_via_y]}]
    set y_bn [expr {$yl + [dict get $lg bn_via_y]}]
    set x_an [expr {$xl + [dict get $lg an_px]}]
    set x_bn [expr {$xl + [dict get $lg bn_x]}]
    foreach {x y} [list $x_an $y_an $x_bn $y_bn] {
        via1 $x $y
        via2 $x $y
        rect metal3 $cell_x1 [expr {$y - 0.2}] $cell_x2 [expr {$y + 0.2}]
    }

    # Column line CN on met2, jogged in to the logic's met1
    set y_cn [expr {$yl + [dict get $lg cn_via_y]}]
    set x_cn [expr {$xl + [dict get $lg cn_x]}]
    via1 $x_cn $y_cn
    rect metal2 [expr {$x_cn - 0.13}] [expr {$y_cn - 0.16}] [expr {$xcn + 0.3}] [expr {$y_cn + 0.16}]
    rect metal2 $xcn $cell_y1 [expr {$xcn + 0.3}] $cell_y2

    # Labels: ports in schematic order, then the control node
    pin P   metal4 $cell_x1 [lindex $bank(P) 0] $cell_x2 [lindex $bank(P) 1] 1
    pin N   metal4 $cell_x1 [lindex $bank(N) 0] $cell_x2 [lindex $bank(N) 1] 2
    pin AN  metal3 $cell_x1 [expr {$y_an - 0.2}] $cell_x2 [expr {$y_an + 0.2}] 3
    pin BN  metal3 $cell_x1 [expr {$y_bn - 0.2}] $cell_x2 [expr {$y_bn + 0.2}] 4
    pin CN  metal2 $xcn $cell_y1 [expr {$xcn + 0.3}] $cell_y2 5
    pin VDD metal1 $cell_x1 [expr {$vdd_y - $r}] [expr {$cell_x1 + 1.0}] [expr {$vdd_y + $r}] 6
    pin VSS metal1 $cell_x1 [expr {$vss_y - $r}] [expr {$cell_x1 + 1.0}] [expr {$vss_y + $r}] 7
    netlabel CTRL metal2 [expr {$xs - 0.15}] 0.2 [expr {$xs + 0.15}] [expr {$ypr - 0.2}]

    return [dict create \
        width  [snap [expr {$cell_x2 - $cell_x1}]] \
        height [snap [expr {$cell_y2 - $cell_y1}]] \
        origin [list $cell_x1 $cell_y1] \
        row_pitch $ypr \
        pins   [dict create P $bank(P) N $bank(N) AN $y_an BN $y_bn CN $xcn] \
    ]
}
