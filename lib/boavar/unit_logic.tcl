# ============================================================
# unit_logic.tcl  Six-transistor AOI21 unit gate generator
# ============================================================
#
# Y = !(AN | (BN & CN)) = A & (B | C), with the row lines A, B
# and the column line C delivered active low by the decoders.
# Y is the unit's control node: low holds the varactors in their
# high-capacitance state (architecture 1.3 and 1.5).
#
# Local origin: centre of the NMOS device. Diffusion order, left
# to right, with gates BN, CN, AN in both devices:
#   NMOS  Y | BN | x | CN | VSS | AN | Y
#   PMOS  y | BN | Y | CN | y   | AN | VDD

proc boavar::unit_logic_defaults {} {
    return [dict create \
        wn      [size logic_wn] \
        ln      [size logic_ln] \
        wp      [size logic_wp] \
        lp      [size logic_lp] \
        np_gap  0.40 \
        jog_gap 0.305 \
    ]
}

# Device geometry and pin positions, without drawing
proc boavar::unit_logic_plan {{params {}}} {
    variable ruleset
    set p [dict merge $ruleset [unit_logic_defaults] $params]
    dict with p {}

    set npar [dict create w $wn l $ln nf 3 guard 1 topc 1 botc 0]
    set ppar [dict create w $wp l $lp nf 3 guard 1 topc 0 botc 1]
    set n  [device_geometry nfet_01v8_lvt 0 0 \
        [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] $npar]]
    set pg [device_geometry pfet_01v8_lvt 0 0 \
        [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] $ppar]]

    # PMOS well np_gap above the NMOS ring's implant
    set n_out [expr {[dict get $n ring_hy] + 0.085 + 0.125}]
    set p_out [expr {[dict get $pg ring_hy] + 0.085 + 0.18}]
    set yp    [snap [expr {$n_out + $np_gap + $p_out}]]
    set pm [device_geometry pfet_01v8_lvt 0 $yp \
        [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] $ppar]]

    set tn  [dict get $n gate_top]
    set bp  [dict get $pm gate_bot]
    set yj2 [snap [expr {$bp - 0.115 - $jog_gap}]]
    set lo  [expr {$tn + 0.115}]
    set phx [dict get $pm ring_hx]
    set phy [dict get $pm ring_hy]
    set nhx [dict get $n ring_hx]
    set nhy [dict get $n ring_hy]
    set xo  [snap [expr {[lindex [dict get $n sd] 0] - 0.79}]]
    set yy1 [snap [expr {[dict get $pm y] + $wp / 2.0 + 0.14}]]

    return [dict create \
        p $p n $n pm $pm npar $npar ppar $ppar yp $yp \
        ydn [dict get $n y] ydp [dict get $pm y] \
        tn $tn bp $bp yj1 [snap [expr {$yj2 - 0.23}]] yj2 $yj2 \
        an_x [lindex [dict get $n gates] 2] an_px [lindex [dict get $pm gates] 2] \
        bn_x [lindex [dict get $n gates] 0] bn_px [lindex [dict get $pm gates] 0] \
        cn_x 0.0 \
        cn_via_y [snap [expr {$lo + 0.255}]] \
        bn_via_y [snap [expr {$lo + 0.905}]] \
        an_via_y [snap [expr {$lo + 1.605}]] \
        y_x1 $xo y_x2 [snap [expr {$xo + 0.30}]] \
        yy1 $yy1 yy2 [snap [expr {$yy1 + 0.23}]] \
        vdd_x [snap [expr {-$phx}]] vdd_y1 [snap [expr {$yp - $phy + 0.06}]] \
        vdd_y2 [snap [expr {$yp + $phy - 0.06}]] \
        vss_x [snap [expr {-$nhx}]] vss_y1 [snap [expr {-$nhy + 0.06}]] \
        vss_y2 [snap [expr {$nhy - 0.06}]] \
        nwell_x1 [snap [expr {-$phx - 0.085 - 0.18}]] \
        nwell_x2 [snap [expr {$phx + 0.085 + 0.18}]] \
        nwell_y2 [snap [expr {$yp + $phy + 0.085 + 0.18}]] \
        bottom [snap [expr {-$n_out}]] \
    ]
}

proc boavar::unit_logic_draw {{params {}}} {
    set plan [unit_logic_plan $params]
    dict with plan {}
    dict with p {}

    # Devices: NMOS gate contacts on top, PMOS on the bottom
    device unit_logic_nmos nfet_01v8_lvt 0 0 $npar
    device unit_logic_pmos pfet_01v8_lvt 0 $yp $ppar

    lassign [dict get $n sd]     s0 s1 s2 s3
    lassign [dict get $n gates]  g1 g2 g3
    lassign [dict get $pm sd]    q0 q1 q2 q3
    lassign [dict get $pm gates] h1 h2 h3
    set hwp [expr {$wp / 2.0}]
    set nhx [dict get $n ring_hx]
    set nhy [dict get $n ring_hy]
    set phx [dict get $pm ring_hx]
    set phy [dict get $pm ring_hy]

    # VSS: NMOS middle diffusion to the ring, met1 on the ring's left side
    rect locali [expr {$s2 - 0.085}] [expr {-$nhy}] [expr {$s2 + 0.085}] $ydn
    rect metal1 [expr {$vss_x - 0.115}] $vss_y1 [expr {$vss_x + 0.115}] $vss_y2
    mcon_row    [expr {$vss_x - 0.085}] [expr {$vss_y1 + 0.06}] \
                [expr {$vss_x + 0.085}] [expr {$vss_y2 - 0.06}]

    # VDD: PMOS right diffusion to the ring, met1 on the ring's left side
    rect locali $q3 [expr {$ydp - 0.085}] $phx [expr {$ydp + 0.085}]
    rect metal1 [expr {$vdd_x - 0.115}] $vdd_y1 [expr {$vdd_x + 0.115}] $vdd_y2
    mcon_row    [expr {$vdd_x - 0.085}] [expr {$vdd_y1 + 0.06}] \
                [expr {$vdd_x + 0.085}] [expr {$vdd_y2 - 0.06}]

    # y: PMOS outer-left and middle-right diffusions, joined above
    set ytop [expr {$ydp + $hwp}]
    rect metal1 [expr {$q0 - 0.115}] $ytop [expr {$q0 + 0.115}] $yy2
    rect metal1 [expr {$q2 - 0.115}] $ytop [expr {$q2 + 0.115}] $yy2
    rect metal1 [expr {$q0 - 0.115}] $yy1  [expr {$q2 + 0.115}] $yy2

    # Y: NMOS outer diffusions and PMOS inner-left diffusion, on met2
    via1 $s0 $ydn
    via1 $s3 $ydn
    via1 $q1 $ydp
    rect metal2 $y_x1 [expr {$ydn - 0.16}] [expr {$s3 + 0.13}] [expr {$ydn + 0.16}]
    rect metal2 $y_x1 [expr {$ydn - 0.16}] $y_x2 [expr {$ydp + 0.16}]
    rect metal2 $y_x1 [expr {$ydp - 0.16}] [expr {$q1 + 0.13}] [expr {$ydp + 0.16}]

    # Gates: CN straight, BN and AN jog out to the PMOS pitch
    set nt [expr {$tn - 0.115}]
    set pb [expr {$bp + 0.115}]
    rect metal1 -0.155 $nt 0.155 $pb
    rect metal1 [expr {$g3 - 0.155}] $nt [expr {$g3 + 0.155}] $yj2
    rect metal1 [expr {$g3 - 0.155}] $yj1 [expr {$h3 + 0.15}] $yj2
    rect metal1 [expr {$h3 - 0.15}] $yj1 [expr {$h3 + 0.15}] $pb
    rect metal1 [expr {$g1 - 0.155}] $nt [expr {$g1 + 0.155}] $yj2
    rect metal1 [expr {$h1 - 0.15}] $yj1 [expr {$g1 + 0.155}] $yj2
    rect metal1 [expr {$h1 - 0.15}] $yj1 [expr {$h1 + 0.15}] $pb

    # Ports on metal, in schematic order
    pin AN  metal1 [expr {$g3 - 0.155}] $nt [expr {$g3 + 0.155}] $yj1 1
    pin BN  metal1 [expr {$g1 - 0.155}] $nt [expr {$g1 + 0.155}] $yj1 2
    pin CN  metal1 -0.155 $nt 0.155 $pb 3
    pin Y   metal2 $y_x1 [expr {$ydn + 0.16}] $y_x2 [expr {$ydp - 0.16}] 4
    pin VDD metal1 [expr {$vdd_x - 0.115}] $vdd_y1 [expr {$vdd_x + 0.115}] $vdd_y2 5
    pin VSS metal1 [expr {$vss_x - 0.115}] $vss_y1 [expr {$vss_x + 0.115}] $vss_y2 6

    return $plan
}

# Row lines AN and BN of a unit on met3 across its pitch, stacked
# down to the logic placed at (xl, yl); a dummy's stacks stop at
# met2, so its lines reach no device. Returns the lines' centres
# and the logic's contact columns.
proc boavar::unit_row_lines {lg xl yl pitch_x line_w dummy} {
    set y_an [expr {$yl + [dict get $lg an_via_y]}]
    set y_bn [expr {$yl + [dict get $lg bn_via_y]}]
    set x_an [expr {$xl + [dict get $lg an_px]}]
    set x_bn [expr {$xl + [dict get $lg bn_x]}]
    set hl   [expr {$line_w / 2.0}]
    foreach {x y} [list $x_an $y_an $x_bn $y_bn] {
        via1 $x $y
        if {!$dummy} { via2 $x $y }
        rect metal3 0 [expr {$y - $hl}] $pitch_x [expr {$y + $hl}]
    }
    return [dict create y_an $y_an y_bn $y_bn x_an $x_an x_bn $x_bn]
}
