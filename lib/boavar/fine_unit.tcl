# ============================================================
# fine_unit.tcl  Fine nfet pair and unit logic generator
# ============================================================
#
# Two nfet_01v8_lvt in one diffusion: the left device's gate is
# the bank node N, contacted below, the right device's gate P,
# contacted above. Source and drain of both form the control node
# CTRL, driven by the unit_logic subcell above the pair. Everything
# sits in a deep n-well whose isolated p-well is tapped by the
# logic's NMOS ring on VSS.
#
# The boundary runs through the centre lines of the n-well ring
# over the deep n-well's edge, so that abutting units share the
# ring and their deep n-wells join. The pitch along the bank
# straps is the logic's PMOS ring, whose side columns lie on the
# boundary and whose well joins the ring, which ties the deep
# n-well to VDD. Local origin: lower-left corner of the boundary.
#
# The bank nodes see the tank behind a small series capacitor, so
# their straps are only as long as the cell is wide, away from the
# row lines, and half a pitch apart: met4 straps 0.7 um apart
# coupled 0.4 fF, which counts in full in the differential load.
#
# dummy = 1 draws the same poly, diffusion and metal with every
# device terminal tied off: nfet gates and source and drain on
# VSS, the logic's AN on VDD and BN, CN on VSS, so that its output
# sits at VSS. The straps, rails and lines still run to the
# boundary and touch no device.
#
# Layers: met1 rails, met2 control node and column line CN, met3
# row lines AN and BN, met4 bank nodes.

proc boavar::fine_unit_defaults {} {
    return [dict create \
        w          [size fine_w] \
        l          [size fine_l] \
        dummy      0    \
        rail_w     0.30 \
        bank_w     0.30 \
        line_w     0.40 \
        cn_w       0.30 \
        spine_w    0.30 \
        label_l    1.0  \
    ]
}

proc boavar::fine_unit_draw {{params {}}} {
    variable ruleset
    variable edit
    set p [dict merge $ruleset [fine_unit_defaults] $params]
    dict with p {}
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
        error "boavar: fine_unit needs w and l in um, not w '$w' l '$l'"
    }
    if {$dummy ni {0 1}} {
        error "boavar: fine_unit needs dummy 0 or 1, not '$dummy'"
    }
    set cell $edit
    set r    [expr {$rail_w / 2.0}]
    set c    [expr {$mcon / 2.0}]

    # Ring over the deep n-well edge, centred on the boundary
    set ring_hw [expr {($dnw_in + $dnw_out) / 2.0}]
    set dnw_ext [expr {$ring_hw - $dnw_out}]

    # Logic: PMOS ring columns on the boundary
    set lg  [unit_logic_plan]
    set nhx [dict get $lg n ring_hx]
    set nhy [dict get $lg n ring_hy]
    set phx [dict get $lg pm ring_hx]
    set pitch_x [snap [expr {2 * $phx}]]
    set xl  [snap [expr {$pitch_x / 2.0}]]
    if {$xl - $nhx - $tap_hw < $ring_hw + $tap_nwell_s} {
        error "boavar: fine_unit logic NMOS ring closer than $tap_nwell_s um to the n-well ring"
    }

    # Device pair: N contacted below, P above, sharing the middle
    # source/drain; diffusion an n-well space clear of the ring
    set base [dict create w $w l $l nf 1 guard 0]
    set pn   [dict merge $base {topc 0 botc 1}]
    set pp   [dict merge $base {topc 1 botc 0}]
    set gn   [device_geometry nfet_01v8_lvt 0 0 [kit_params nfet_01v8_lvt $pn]]
    set gp   [device_geometry nfet_01v8_lvt 0 0 [kit_params nfet_01v8_lvt $pp]]
    set fw   [dict get $gn fw]
    set sdp  [dict get $gn pitch]
    set pc_h [expr {[kit_rule contact_size] / 2.0 + [kit_rule poly_surround]}]
    set g2g  [expr {[dict get $gn y] - [dict get $gn gate_bot]}]
    set xn   [snap [expr {$ring_hw + $ndiff_nwell_s + $fw / 2.0}]]
    set xp   [snap [expr {$xn + $sdp}]]
    set yd   [snap [expr {$ring_hw + max($ndiff_nwell_s + $w / 2.0, $pc_h + $g2g)}]]
    set ygn  [snap [expr {$yd - $g2g}]]
    set ygp  [snap [expr {$yd + $g2g}]]
    set sd   [list [snap [expr {$xn - $sdp / 2.0}]] [snap [expr {$xn + $sdp / 2.0}]] \
                   [snap [expr {$xp + $sdp / 2.0}]]]

    # VSS rail on the logic's NMOS ring, a met1 space above the P
    # gate's via pad; the logic above it
    set yvss [snap [expr {$ygp + $v1_hl + $m1_s + $r}]]
    set yl   [snap [expr {$yvss + $nhy}]]

    # VDD rail a met1 space above the logic's inner met1; the top
    # boundary half a met1 space above it, inside the ring that
    # joins the logic's PMOS well
    set yvdd    [snap [expr {$yl + [dict get $lg yy2] + $m1_s + $r}]]
    set pitch_y [snap [expr {$yvdd + $r + $m1_s / 2.0}]]
    if {$pitch_y - $ring_hw > $yl + [dict get $lg nwell_y2]} {
        error "boavar: fine_unit top ring does not reach the logic's PMOS well"
    }

    # Deep n-well and its ring
    rect dnwell [expr {-$dnw_ext}] [expr {-$dnw_ext}] \
                [expr {$pitch_x + $dnw_ext}] [expr {$pitch_y + $dnw_ext}]
    foreach {x1 y1 x2 y2} [list \
            0 0 $pitch_x 0   0 $pitch_y $pitch_x $pitch_y \
            0 0 0 $pitch_y   $pitch_x 0 $pitch_x $pitch_y] {
        rect nwell [expr {$x1 - $ring_hw}] [expr {$y1 - $ring_hw}] \
                   [expr {$x2 + $ring_hw}] [expr {$y2 + $ring_hw}]
    }

    # Devices and logic
    device ${cell}_nfn nfet_01v8_lvt $xn [expr {$yd - [dict get $gn y]}] $pn
    device ${cell}_nfp nfet_01v8_lvt $xp [expr {$yd - [dict get $gp y]}] $pp
    box_um $xl $yl $xl $yl
    getcell unit_logic child 0 0 parent ${xl}um ${yl}um

    # Bank straps apart, to cut their coupling: N at the bottom
    # boundary, P as near half a pitch above it as the BN line allows
    set y_bn   [expr {$yl + [dict get $lg bn_via_y]}]
    set ysn    [snap [expr {$m4_s / 2.0 + max($bank_w / 2.0, $v3_h)}]]
    set ysp    [snap [expr {min($ysn + $pitch_y / 2.0, $y_bn - $line_w / 2.0 - $m3_s - $v3_h)}]]
    if {$ysp < $ygp} {
        error "boavar: fine_unit has no room for the P strap above its gate"
    }

    # Gates stacked to met3, jogged to the straps as wide as the via
    # pads, and up to met4; a dummy's stop at met3 and join their
    # outer source/drain
    set hj $v3_h
    foreach {net xg yg ys xs} [list N $xn $ygn $ysn [lindex $sd 0] P $xp $ygp $ysp [lindex $sd end]] {
        via1 $xg $yg h
        via2 $xg $yg
        rect metal3 [expr {$xg - $hj}] [expr {min($yg, $ys)}] [expr {$xg + $hj}] [expr {max($yg, $ys)}]
        if {$dummy} {
            pad metal3 $xg $ys $v3_h
            rect metal1 [expr {min($xs - $v1_hw, $xg)}] [expr {$yg - $v1_hw}] \
                        [expr {max($xs + $v1_hw, $xg)}] [expr {$yg + $v1_hw}]
            rect metal1 [expr {$xs - $v1_hw}] [expr {min($yg, $yd)}] \
                        [expr {$xs + $v1_hw}] [expr {max($yg, $yd)}]
        } else {
            via3 $xg $ys
        }
        set bank($net) [list [expr {$ys - $bank_w / 2.0}] [expr {$ys + $bank_w / 2.0}]]
        rect metal4 0 [lindex $bank($net) 0] $pitch_x [lindex $bank($net) 1]
    }

    # CTRL: a met2 bar through the source/drain contacts, and a
    # spine up the logic's output; a dummy's spine ends on VSS
    set xs [expr {$xl + ([dict get $lg y_x1] + [dict get $lg y_x2]) / 2.0}]
    set hs [expr {$spine_w / 2.0}]
    foreach x $sd { via1 $x $yd }
    rect metal2 [expr {min([lindex $sd 0] - $v1_hw, $xs - $hs)}] [expr {$yd - $v1_hl}] \
                [expr {[lindex $sd end] + $v1_hw}] [expr {$yd + $v1_hl}]
    if {$dummy} {
        rect metal2 [expr {$xs - $hs}] [expr {$yd - $v1_hl}] [expr {$xs + $hs}] $yvss
        via1 $xs $yvss
    } else {
        rect metal2 [expr {$xs - $hs}] [expr {$yd - $v1_hl}] [expr {$xs + $hs}] \
                    [expr {$yl + [dict get $lg ydn]}]
    }

    # VSS rail on the logic's NMOS ring, mcons clear of its own column
    rect metal1 0 [expr {$yvss - $r}] $pitch_x [expr {$yvss + $r}]
    mcon_row [expr {$xl - $nhx + $c + $mcon_pitch - $mcon}] [expr {$yvss - $c}] \
             [expr {$xl + $nhx + $c}] [expr {$yvss + $c}]

    # VDD rail, fed by the logic's VDD column on the boundary
    set xvdd [expr {$xl + [dict get $lg vdd_x]}]
    rect metal1 0 [expr {$yvdd - $r}] $pitch_x [expr {$yvdd + $r}]
    rect metal1 [expr {$xvdd - $r}] [expr {$yl + [dict get $lg vdd_y1]}] \
                [expr {$xvdd + $r}] $yvdd

    # Row lines AN and BN on met3, stacked down to the logic's met1;
    # a dummy's stop at met2
    set rl   [unit_row_lines $lg $xl $yl $pitch_x $line_w $dummy]
    set y_an [dict get $rl y_an]
    set x_an [dict get $rl x_an]
    set x_bn [dict get $rl x_bn]
    set hl   [expr {$line_w / 2.0}]

    # Column line CN on met2 at the right edge, jogged in to the
    # logic; a dummy's jog ends on a riser to VSS that BN joins
    set x_cn2 [expr {$pitch_x - $m2_s / 2.0}]
    set x_cn1 [expr {$x_cn2 - $cn_w}]
    set y_cn  [expr {$yl + [dict get $lg cn_via_y]}]
    set x_cn  [expr {$xl + [dict get $lg cn_x]}]
    via1 $x_cn $y_cn
    rect metal2 $x_cn1 0 $x_cn2 $pitch_y
    if {$dummy} {
        set s3  [lindex [dict get $lg n sd] end]
        set x_t [snap [expr {$xl + $s3 + $v1_hw + $m2_s + $hs}]]
        if {$x_t + $hs + $m2_s > $x_cn1} {
            error "boavar: fine_unit dummy tie runs into the column line"
        }
        rect metal2 [expr {$x_cn - $v1_hw}] [expr {$y_cn - $v1_hl}] [expr {$x_t + $hs}] [expr {$y_cn + $v1_hl}]
        rect metal2 [expr {$x_bn - $v1_hw}] [expr {$y_bn - $v1_hl}] [expr {$x_t + $hs}] [expr {$y_bn + $v1_hl}]
        rect metal2 [expr {$x_t - $hs}] $yvss [expr {$x_t + $hs}] [expr {$y_bn + $v1_hl}]
        via1 $x_t $yvss

        # AN up to the VDD rail on the logic's AN gate column
        set ha [expr {$rail_w / 2.0}]
        rect metal1 [expr {$x_an - $ha}] [expr {$yl + [dict get $lg bp]}] [expr {$x_an + $ha}] $yvdd
    } else {
        rect metal2 [expr {$x_cn - $v1_hw}] [expr {$y_cn - $v1_hl}] $x_cn2 [expr {$y_cn + $v1_hl}]
    }

    # Labels: ports in schematic order, then the control node
    pin P   metal4 0 [lindex $bank(P) 0] $pitch_x [lindex $bank(P) 1] 1
    pin N   metal4 0 [lindex $bank(N) 0] $pitch_x [lindex $bank(N) 1] 2
    pin AN  metal3 0 [expr {$y_an - $hl}] $pitch_x [expr {$y_an + $hl}] 3
    pin BN  metal3 0 [expr {$y_bn - $hl}] $pitch_x [expr {$y_bn + $hl}] 4
    pin CN  metal2 $x_cn1 0 $x_cn2 $pitch_y 5
    pin VDD metal1 0 [expr {$yvdd - $r}] $label_l [expr {$yvdd + $r}] 6
    pin VSS metal1 0 [expr {$yvss - $r}] $label_l [expr {$yvss + $r}] 7
    set ctrl [lmap v [list [expr {$xs - $hs}] [expr {$yd + $v1_hl}] [expr {$xs + $hs}] [expr {$yvss - $r}]] {snap $v}]
    if {!$dummy} {
        netlabel CTRL metal2 {*}$ctrl
    }

    return [dict create \
        width  $pitch_x \
        height $pitch_y \
        w $w l $l dummy $dummy \
        logic  [list $xl $yl] \
        pair   [list $xn $xp $yd] \
        rails  [dict create VSS $yvss VDD $yvdd] \
        ctrl   $ctrl \
        pins   [dict create \
            P  [list [snap [lindex $bank(P) 0]] [snap [lindex $bank(P) 1]]] \
            N  [list [snap [lindex $bank(N) 0]] [snap [lindex $bank(N) 1]]] \
            AN [snap $y_an] BN [snap $y_bn] CN [list [snap $x_cn1] [snap $x_cn2]]] \
    ]
}
