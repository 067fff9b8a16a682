# ============================================================
# fine_bank.tcl  Fine bank: tiled units, bias and supplies
# ============================================================
#
# The tiler's 16 x 16 fine units over one deep n-well with their
# dummy ring and guard ring, both decoders and the two series
# capacitors mim_fine, then the bank's bias and supplies
# (architecture 1.4, 1.5).
#
# Array. The fine unit's straps lie inside its row, so each live
# row's straps run out to the buses on met4 (tiler straps = rows).
# A fine unit is narrower than a decoder slice, so the column
# decoder sits below a fan channel (tiler col_fan = 1), right of
# the VDD bus and the code-input drops. The ring keeps a p-tap
# space from the units' n-well ring (guard_ring_dnw_gap).
#
# Series capacitors and bias. The top plates reach one met5 sheet
# a side as in the coarse bank. A chain of fine_feed poly units
# runs from VDD to each bank node, so the gates sit at VDD
# (layout/sizes.tcl fine_bias).
#
# Supplies. A VSS band on met3 and a VDD band on met4 run along the
# bottom edge. Each capacitor's ring joins the guard ring on a met1
# bridge, and the guard ring's lower side runs out to the column
# decoder's strap, which drops to the VSS band. Labels: ports VDD VSS LP LN F7 .. F0, inner nets
# P and N, and every unit's control net (lib/boavar/tiler.tcl).
# Local origin: the tiler's, the array frame's lower-left corner.

# The coarse bank's sheet, band, resistor and pin sizes, with the
# fan channel's gap and the capacitor bridges' height above each
# capacitor's lower end
proc boavar::fine_bank_defaults {} {
    return [dict merge [coarse_bank_defaults] [dict create \
        dec_gap    2.0  \
        bridge_dy  1.0  \
    ]]
}

proc boavar::fine_bank_draw {{params {}}} {
    variable ruleset
    variable edit
    set p [dict merge $ruleset [fine_bank_defaults] $params]
    dict with p {}
    if {abs([size fine_bias] - 1.0) > 1e-9} {
        error "boavar: fine_bank feeds its nodes from VDD, not the fine gate bias [size fine_bias] V"
    }
    set cell $edit
    set feed [size fine_feed]

    # Tiled array, decoders and capacitors
    set t [tiler_draw [dict create generator fine_unit unit fine_unit dummy dummy_fine \
        ring guard_ring_fine row_dec decoder_fine_row col_dec decoder mim_p mim_fine mim_n mim_fine \
        straps rows col_fan 1 dec_gap $dec_gap ring_gap [guard_ring_dnw_gap]]]
    lassign [dict get $t ring] gx1 gy1 gx2 gy2
    lassign [dict get $t mim_p] xp yp
    lassign [dict get $t mim_n] xn yn
    lassign [dict get $t col_dec] xc yc
    set mp [dict get $t mp]
    set mn [dict get $t mn]
    set cd [dict get $t cd]
    set hw [expr {$wire_w / 2.0}]
    set ring_w [dict get [tiler_defaults] ring_w]

    set sheet [bank_sheets $t $sheet_gap]

    # Feed chains below everything else
    set cdb  [dict get $cd bbox]
    set y_hi [expr {min($yc + [lindex $cdb 1], $yp + [lindex [dict get $mp bbox] 0], \
                        $yn + [lindex [dict get $mn bbox] 0])}]
    lassign [bank_feeds $t $cell $feed $y_hi $res_gap] rp rn far(P) far(N) y_r
    set y_lo [tcl::mathfunc::min {*}[lmap r [list $rp $rn] { lindex [dict get $r outer] 1 }]]

    # Supply bands across the capacitors and the column decoder, and
    # VDD: the array's bus, the column decoder's strap, both feeds
    set x_left  [expr {min($xp - [lindex [dict get $mp bbox] 3], $xc + [lindex $cdb 0])}]
    set x_right [expr {max($xn + [lindex [dict get $mn bbox] 3], $xc + [lindex $cdb 2])}]
    set bd [bank_bands $t $x_left $x_right $y_lo $band_gap $band_h $wire_w]
    dict with bd {}
    foreach net {P N} { bank_drop {*}$far($net) $band VDD $wire_w }

    # VSS: the guard ring's lower side out to the column decoder's
    # strap, which lies right of the ring, each capacitor's ring
    # bridged to the guard ring near its lower end, and every
    # resistor ring
    lassign [dict get $cd VSS] a1 b1 a2 b2
    if {$xc + $a1 < $gx2} {
        error "boavar: fine_bank column decoder's VSS strap lies under the ring, not right of it"
    }
    rect metal1 [expr {$xc + $a1}] [expr {$yc + $b2}] [expr {$xc + $a2}] [expr {$gy1 + $ring_w}]
    rect metal1 [expr {$gx2 - $ring_w}] $gy1 [expr {$xc + $a2}] [expr {$gy1 + $ring_w}]
    bank_drop [expr {$xc + ($a1 + $a2) / 2.0}] [expr {$yc + $b1 + $v1_hl}] $band VSS $wire_w
    foreach {X Y g sgn} [list $xp $yp $mp -1 $xn $yn $mn 1] {
        lassign [dict get $g VSS] a1 b1 a2 b2
        set y_m [expr {$Y + $a1 + $bridge_dy}]
        if {$sgn < 0} {
            rect metal1 [expr {$X - $b2}] [expr {$y_m - $hw}] [expr {$gx1 + $ring_w}] [expr {$y_m + $hw}]
        } else {
            rect metal1 [expr {$gx2 - $ring_w}] [expr {$y_m - $hw}] [expr {$X + $b2}] [expr {$y_m + $hw}]
        }
    }
    foreach r [list $rp $rn] {
        lassign [dict get $r ring_x] rx1 rx2
        bank_drop [expr {$rx2 - 1.0}] [dict get $r ring_y] $band VSS $wire_w
    }

    bank_pins $t F $y_bot $pin_l $drop_p [list $x_left $y_v1 $x_right $y_v2] \
        [list $x_left $y_s1 $x_right $y_s2] $sheet

    return [dict merge [dict remove $t rd cd mp mn] [dict create \
        bands [list $y_v1 $y_v2 $y_s1 $y_s2] bottom $y_bot \
        left $x_left right $x_right lp [dict get $sheet LP] ln [dict get $sheet LN]]]
}
