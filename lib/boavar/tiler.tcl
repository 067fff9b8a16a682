# ============================================================
# tiler.tcl  Unit matrix with dummy ring, decoders and straps
# ============================================================
#
# Places a rows-by-cols matrix of a unit cell at its pitch inside
# one ring of dummy cells and a guard ring, with the last matrix
# position a dummy. Live row r, column c is unit 16 r + c of the
# thermometer fill: rows fill bottom to top, columns left to right
# in every row, so a row carry changes one unit (architecture 1.5).
#
# Rows of the frame alternate in orientation: odd frame rows as
# drawn, even frame rows mirrored, so that like bank straps face
# each other across every row boundary and no P strap runs beside
# an N strap. With straps = merge, facing straps merge into one
# met4 strap, with a met5 strip over it, across the whole frame.
# With straps = rows, for a unit whose straps lie inside its row
# (the fine unit), each live row's own met4 straps run out to the
# buses and the dummy rows' straps are left floating.
#
# Left of the ring: the VDD bus, the row decoder's routing channel,
# the row decoder (turned so that its slices follow the rows) and
# the P-side series capacitor, whose bottom plates face the array.
# Right of the ring: the VDD bus and the N-side series capacitor.
# Below: the column decoder, whose outputs meet the units' column
# lines. With col_fan = 1, for a unit narrower than a decoder slice,
# the decoder sits below a fan channel: each output rises on met2 to
# a met3 track of its own and crosses to its column line, tracks
# ordered so that no rising output runs beside another column's
# line. P strips run out to the left capacitor's bottom bus, N
# strips to the right one's.
#
# Row lines: AN of row r is QN[r-1] of the row decoder (AN of row
# 0 on VSS) and BN of row r is QN[r]; CN of column c is QN[c] of
# the column decoder (architecture 1.5, lib/boavar/decoder.tcl).
# Each QN of the row decoder reaches its two lines on a met2 track
# of the channel, two tracks taken in turn.
#
# Every unit's control net is labelled in this cell, on its
# control spine between the varactor row and the unit logic, as
# xuR_C_ctrl: the extracted netlist's name for the same net, whose
# schematic instance is xuR_C (xschem/coarse_bank_gen.tcl). Local
# origin: lower-left corner of the frame's boundary (the dummy
# ring's outer edge).

proc boavar::tiler_defaults {} {
    return [dict create \
        generator  coarse_unit \
        unit       coarse_unit \
        dummy      dummy_coarse \
        ring       guard_ring_array \
        ring_w     0.50 \
        row_dec    decoder_row \
        col_dec    decoder \
        mim_p      mim_cs \
        mim_n      mim_cs \
        rows       16   \
        cols       16   \
        strip_w    3.0  \
        via4_w     1.2  \
        via4_pitch 4.0  \
        vdd_w      1.0  \
        vdd_gap    1.0  \
        track_w    0.30 \
        track_gap  1.0  \
        dec_gap    2.0  \
        mim_gap    2.0  \
        label_fmt  xu%d_%d_ctrl \
        straps     merge \
        col_fan    0    \
        fan_pitch  1.0  \
        fan_sep    1.0  \
        drop_gap   10.75 \
        ring_gap   ""   \
    ]
}

# Place a built cell with its origin at (x, y) in one of Magic's
# orientations
proc boavar::place {cell orient x y} {
    box_um $x $y $x $y
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Frame geometry: positions of every row's lines and straps, the
# boundaries where straps merge, and the dummy positions
proc boavar::tiler_frame {u rows cols} {
    set px [dict get $u width]
    set py [dict get $u height]
    set nr [expr {$rows + 2}]
    set nc [expr {$cols + 2}]
    set pins [dict get $u pins]

    # Local y of each strap and line, as drawn and mirrored
    foreach key {P N} {
        lassign [dict get $pins $key] a b
        set strap(0,$key) [list $a $b]
        set strap(1,$key) [list [snap [expr {$py - $b}]] [snap [expr {$py - $a}]]]
    }
    foreach key {AN BN} {
        set v [dict get $pins $key]
        set line(0,$key) $v
        set line(1,$key) [snap [expr {$py - $v}]]
    }

    # Frame row j: mirrored when j is even
    set frows {}
    for {set j 0} {$j < $nr} {incr j} {
        set m [expr {$j % 2 == 0}]
        set y0 [snap [expr {$j * $py}]]
        set top [expr {[lindex $strap($m,P) 0] > [lindex $strap($m,N) 0] ? "P" : "N"}]
        set bot [expr {$top eq "P" ? "N" : "P"}]
        lappend frows [dict create j $j mirror $m y0 $y0 \
            AN [snap [expr {$y0 + $line($m,AN)}]] BN [snap [expr {$y0 + $line($m,BN)}]] \
            top $top bot $bot \
            top_strap [lmap v $strap($m,$top) {snap [expr {$y0 + $v}]}] \
            bot_strap [lmap v $strap($m,$bot) {snap [expr {$y0 + $v}]}]]
    }

    # Boundary k between frame rows k-1 and k: one merged strap; the
    # mirroring makes the two straps there one net
    set bounds {}
    for {set k 1} {$k < $nr} {incr k} {
        set lo [lindex $frows [expr {$k - 1}]]
        set hi [lindex $frows $k]
        lappend bounds [dict create k $k net [dict get $lo top] \
            y1 [lindex [dict get $lo top_strap] 0] y2 [lindex [dict get $hi bot_strap] 1] \
            yc [snap [expr {$k * $py}]]]
    }
    return [dict create px $px py $py nr $nr nc $nc frows $frows bounds $bounds]
}

# Live unit at frame position (i, j): its row and column, or {}
proc boavar::tiler_live {i j rows cols} {
    set r [expr {$j - 1}]
    set c [expr {$i - 1}]
    if {$r < 0 || $c < 0 || $r >= $rows || $c >= $cols} { return {} }
    if {$r == $rows - 1 && $c == $cols - 1} { return {} }
    return [list $r $c]
}

# Fan channel plan: decoder x position xc, centred under the
# columns but at least drop_gap right of the VDD bus's edge x_vdd,
# as the coarse bank's decoder sits, so that the VDD bus and the
# column code inputs drop clear of it; and the track order bottom
# up. Output c must lie below every column line within fan_sep of
# its rising met2
proc boavar::tiler_fan {cd x_vdd px cnx cols sep gap} {
    set sq 0.0
    set sl 0.0
    for {set c 0} {$c < $cols} {incr c} {
        lassign [dict get $cd QN$c] a1 b1 a2 b2
        set q($c) [expr {($a1 + $a2) / 2.0}]
        set sq [expr {$sq + $q($c)}]
        set sl [expr {$sl + ($c + 1) * $px + $cnx}]
    }
    set xc [snap [expr {max(($sl - $sq) / $cols, $x_vdd + $gap)}]]

    # Constraints: c before d when output c runs beside line d
    set after [dict create]
    set count [dict create]
    for {set c 0} {$c < $cols} {incr c} { dict set count $c 0 }
    for {set c 0} {$c < $cols} {incr c} {
        for {set d 0} {$d < $cols} {incr d} {
            if {$d == $c} continue
            if {abs($xc + $q($c) - (($d + 1) * $px + $cnx)) < $sep} {
                dict lappend after $c $d
                dict incr count $d
            }
        }
    }

    # Order: lowest free column first
    set order {}
    set done [dict create]
    while {[llength $order] < $cols} {
        set next ""
        for {set c 0} {$c < $cols} {incr c} {
            if {![dict exists $done $c] && [dict get $count $c] == 0} { set next $c; break }
        }
        if {$next eq ""} { error "boavar: tiler fan has no track order for these pitches" }
        lappend order $next
        dict set done $next 1
        if {[dict exists $after $next]} {
            foreach d [dict get $after $next] { dict incr count $d -1 }
        }
    }
    return [dict create xc $xc order $order]
}

proc boavar::tiler_draw {{params {}}} {
    variable ruleset
    variable edit
    set p [dict merge $ruleset [tiler_defaults] $params]
    dict with p {}
    foreach key {rows cols} {
        set v [dict get $p $key]
        if {![string is integer -strict $v] || $v != 16} {
            error "boavar: tiler draws the 16 x 16 matrix of the 4-to-16 decoders, not $key '$v'"
        }
    }
    set cell $edit

    # Unit geometry; the built cells must sit on its pitch
    set u  [unit_plan $generator]
    foreach key {width height pins rails ctrl} {
        if {![dict exists $u $key]} {
            error "boavar: tiler needs a unit generator that returns $key, and $generator does not"
        }
    }
    set fr [tiler_frame $u $rows $cols]
    dict with fr {}
    set W  [snap [expr {$nc * $px}]]
    set H  [snap [expr {$nr * $py}]]
    foreach c [list $unit $dummy] {
        lassign [dict get [child_geometry $c {}] bbox] x1 y1 x2 y2
        set hw [expr {($x2 - $x1 - $px) / 2.0}]
        set hh [expr {($y2 - $y1 - $py) / 2.0}]
        if {abs($x1 + $hw) > 0.001 || abs($y1 + $hh) > 0.001 || abs($hw - $hh) > 0.001} {
            error "boavar: cell $c does not sit on the $px x $py um pitch of $generator"
        }
    }
    set rails [dict get $u rails]
    set ctrl  [dict get $u ctrl]
    set ud    [${generator}_defaults]
    set hr    [expr {[dict get $ud rail_w] / 2.0}]
    set hl    [expr {[dict get $ud line_w] / 2.0}]
    set hv    [expr {$via4_w / 2.0}]
    lassign [dict get $u pins CN] cn1 cn2
    set cnx   [expr {($cn1 + $cn2) / 2.0}]

    if {$straps ni {merge rows}} {
        error "boavar: tiler straps must be merge or rows, not '$straps'"
    }
    if {$col_fan ni {0 1}} {
        error "boavar: tiler col_fan must be 0 or 1, not '$col_fan'"
    }

    # Guard ring, the array gap inside it (the ring's layers
    # overhang its outline alike on every side)
    set gap [expr {$ring_gap eq "" ? [guard_ring_array_gap] : $ring_gap}]
    lassign [dict get [child_geometry $ring {VSS}] bbox] rx1 ry1 rx2 ry2
    set over_w [expr {($rx2 - $rx1) - ($W + 2 * $gap + 2 * $ring_w)}]
    set over_h [expr {($ry2 - $ry1) - ($H + 2 * $gap + 2 * $ring_w)}]
    if {abs($over_w - $over_h) > 0.001 || $over_w < -0.001 || $over_w > 1.0} {
        error "boavar: ring $ring is [expr {$rx2 - $rx1}] x [expr {$ry2 - $ry1}] um, not the frame's ring"
    }
    set gx1 [snap [expr {-$gap - $ring_w}]]
    set gy1 [snap [expr {-$gap - $ring_w}]]
    set gx2 [snap [expr {$W + $gap + $ring_w}]]
    set gy2 [snap [expr {$H + $gap + $ring_w}]]
    place $ring 0 $gx1 $gy1

    # Units and dummies, even frame rows mirrored
    set live {}
    foreach row $frows {
        set j  [dict get $row j]
        set y0 [dict get $row y0]
        for {set i 0} {$i < $nc} {incr i} {
            set x0 [snap [expr {$i * $px}]]
            set rc [tiler_live $i $j $rows $cols]
            set c  [expr {$rc eq "" ? $dummy : $unit}]
            if {[dict get $row mirror]} {
                place $c v $x0 [snap [expr {$y0 + $py}]]
            } else {
                place $c 0 $x0 $y0
            }
            if {$rc ne ""} { lappend live $rc [list $x0 $y0 [dict get $row mirror]] }
        }
    }

    # Rails: VSS joined to the ring on both sides, VDD taken up to
    # met2 inside the left dummy column and out over the ring
    set vdd_x2 [snap [expr {$gx1 - $vdd_gap}]]
    set vdd_x1 [snap [expr {$vdd_x2 - $vdd_w}]]
    set x_v1   [snap [expr {$v1_hl + 0.19}]]
    set rail_y {}
    foreach row $frows {
        set y0 [dict get $row y0]
        set m  [dict get $row mirror]
        foreach net {VSS VDD} {
            set v [dict get $rails $net]
            set y($net) [snap [expr {$y0 + ($m ? $py - $v : $v)}]]
        }
        rect metal1 [expr {$gx1 + $ring_w / 2.0}] [expr {$y(VSS) - $hr}] 0 [expr {$y(VSS) + $hr}]
        rect metal1 $W [expr {$y(VSS) - $hr}] [expr {$gx2 - $ring_w / 2.0}] [expr {$y(VSS) + $hr}]
        via1 $x_v1 $y(VDD) h
        rect metal2 $vdd_x1 [expr {$y(VDD) - $hr}] $x_v1 [expr {$y(VDD) + $hr}]
        lappend rail_y $y(VDD)
    }

    # Control labels on the spine
    foreach {rc pos} $live {
        lassign $rc r c
        lassign $pos x0 y0 m
        lassign $ctrl a1 b1 a2 b2
        if {$m} {
            set b [list [expr {$x0 + $a1}] [expr {$y0 + $py - $b2}] [expr {$x0 + $a2}] [expr {$y0 + $py - $b1}]]
        } else {
            set b [list [expr {$x0 + $a1}] [expr {$y0 + $b1}] [expr {$x0 + $a2}] [expr {$y0 + $b2}]]
        }
        netlabel [format $label_fmt $r $c] metal2 {*}$b
    }

    # Row decoder, turned by 90v: its (x, y) lands at (xd + y, yd + x),
    # slice r beside live row r, outputs toward the array
    set qn {}
    for {set k 0} {$k < 16} {incr k} { lappend qn QN$k }
    set rd [child_geometry $row_dec [concat $qn D3 D2 D1 D0 VDD VSS]]
    lassign [dict get $rd bbox] dx1 dy1 dx2 dy2
    set x_t1 [snap [expr {$vdd_x1 - $track_gap - $track_w / 2.0}]]
    set x_t0 [snap [expr {$x_t1 - $track_gap}]]
    set xd   [snap [expr {$x_t0 - $track_gap - $dy2}]]
    set yd   $py
    place $row_dec 90v $xd $yd
    set rowdec_x1 [snap [expr {$xd + $dy1}]]

    # Row lines: QN[r] to BN of row r and AN of row r + 1 on track
    # r mod 2; AN of row 0 down to the ring
    set hq [expr {$track_w / 2.0}]
    set line_y [dict create]
    foreach row $frows {
        set r [expr {[dict get $row j] - 1}]
        if {$r >= 0 && $r < $rows} {
            dict set line_y AN$r [dict get $row AN]
            dict set line_y BN$r [dict get $row BN]
        }
    }
    set x_out [snap [expr {$xd + $dy2 + $v2_m2_h}]]
    for {set r 0} {$r < $rows} {incr r} {
        lassign [dict get $rd QN$r] a1 b1 a2 b2
        set yq [snap [expr {$yd + ($a1 + $a2) / 2.0}]]
        set xt [expr {$r % 2 ? $x_t1 : $x_t0}]
        rect metal2 [expr {$xd + $b1}] [expr {$yq - $hq}] $x_out [expr {$yq + $hq}]
        via2 $x_out $yq
        rect metal3 $x_out [expr {$yq - $v2_m3_hy}] $xt [expr {$yq + $v2_m3_hy}]
        via2 $xt $yq
        set ys [list $yq [dict get $line_y BN$r]]
        set ends [list BN$r]
        if {$r + 1 < $rows} {
            lappend ys [dict get $line_y AN[expr {$r + 1}]]
            lappend ends AN[expr {$r + 1}]
        }
        rect metal2 [expr {$xt - $hq}] [expr {[tcl::mathfunc::min {*}$ys] - $v2_m2_h}] \
                    [expr {$xt + $hq}] [expr {[tcl::mathfunc::max {*}$ys] + $v2_m2_h}]
        foreach e $ends {
            set yl [dict get $line_y $e]
            via2 $xt $yl
            rect metal3 [expr {$xt - $v2_m3_hx}] [expr {$yl - $hl}] 0 [expr {$yl + $hl}]
        }
    }
    set y_an0 [dict get $line_y AN0]
    set x_rg  [expr {$gx1 + $ring_w / 2.0}]
    rect metal3 $x_rg [expr {$y_an0 - $hl}] 0 [expr {$y_an0 + $hl}]
    via2 $x_rg $y_an0
    via1 $x_rg $y_an0

    # Row decoder supplies: VDD to the bus, VSS to the ring
    lassign [dict get $rd VDD] a1 b1 a2 b2
    set y_rv [snap [expr {$yd + ($a1 + $a2) / 2.0}]]
    rect metal1 [expr {$xd + $b2}] [expr {$y_rv - $hr}] [expr {($vdd_x1 + $vdd_x2) / 2.0}] [expr {$y_rv + $hr}]
    via1 [expr {($vdd_x1 + $vdd_x2) / 2.0}] $y_rv h
    lassign [dict get $rd VSS] a1 b1 a2 b2
    set y_rs [snap [expr {$yd + ($a1 + $a2) / 2.0}]]
    rect metal1 [expr {$xd + $b2}] [expr {$y_rs - $hr}] [expr {$gx1 + $ring_w}] [expr {$y_rs + $hr}]
    set vdd_y1 [snap [expr {min($y_rv, [tcl::mathfunc::min {*}$rail_y]) - $v1_hl}]]
    set vdd_y2 [snap [expr {[tcl::mathfunc::max {*}$rail_y] + $hr}]]
    rect metal2 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2

    # Column decoder below the ring, slice c under live column c,
    # or with a fan channel between
    set cd [child_geometry $col_dec [concat $qn D3 D2 D1 D0 VDD VSS]]
    lassign [dict get $cd bbox] cx1 cy1 cx2 cy2
    if {$col_fan} {
        set fan [tiler_fan $cd $vdd_x2 $px $cnx $cols $fan_sep $drop_gap]
        set xc  [dict get $fan xc]
        set y_f [snap [expr {$gy1 - $dec_gap - ($cols - 0.5) * $fan_pitch}]]
        set yc  [snap [expr {$y_f - $dec_gap - $cy2}]]
    } else {
        set xc $px
        set yc [snap [expr {$gy1 - $dec_gap - $cy2}]]
    }
    place $col_dec 0 $xc $yc
    set col_pos [list $xc $yc]
    for {set c 0} {$c < $cols} {incr c} {
        lassign [dict get $cd QN$c] a1 b1 a2 b2
        set x [expr {$xc + ($a1 + $a2) / 2.0}]
        set xl [expr {($c + 1) * $px + $cnx}]
        if {!$col_fan} {
            if {abs($x - $xl) > 0.001} {
                error "boavar: column decoder output QN$c at $x um misses column $c's line"
            }
            rect metal2 [expr {$xc + $a1}] [expr {$yc + $b1}] [expr {$xc + $a2}] 0
            continue
        }

        # Fan: up to track k, across on met3, up the column line
        set k   [lsearch -exact [dict get $fan order] $c]
        set yt  [snap [expr {$y_f + $k * $fan_pitch}]]
        set hw  [expr {($a2 - $a1) / 2.0}]
        rect metal2 [expr {$x - $hw}] [expr {$yc + $b1}] [expr {$x + $hw}] [expr {$yt + $v2_m2_h}]
        rect metal2 [expr {$xl - $hw}] [expr {$yt - $v2_m2_h}] [expr {$xl + $hw}] 0
        via2 $x $yt
        via2 $xl $yt
        rect metal3 [expr {min($x, $xl) - $v2_m3_hx}] [expr {$yt - $v2_m3_hy}] \
                    [expr {max($x, $xl) + $v2_m3_hx}] [expr {$yt + $v2_m3_hy}]
    }

    # Series capacitors: P on the left turned by 270, (x, y) to
    # (xp - y, yp + x); N on the right turned by 90v, (x, y) to
    # (xn + y, yn + x); bottom plates toward the array
    set mp [child_geometry $mim_p {TOP BOT VSS}]
    set mn [child_geometry $mim_n {TOP BOT VSS}]
    lassign [dict get $mp bbox] px1 py1 px2 py2
    lassign [dict get $mn bbox] nx1 ny1 nx2 ny2
    set xp [snap [expr {$rowdec_x1 - $mim_gap + $py1}]]
    set yp [snap [expr {$H / 2.0 - ($px1 + $px2) / 2.0}]]
    set xn [snap [expr {$gx2 + $mim_gap - $ny1}]]
    set yn [snap [expr {$H / 2.0 - ($nx1 + $nx2) / 2.0}]]
    place $mim_p 270 $xp $yp
    place $mim_n 90v $xn $yn
    lassign [dict get $mp BOT] a1 b1 a2 b2
    set bot_p [list [expr {$xp - $b2}] [expr {$yp + $a1}] [expr {$xp - $b1}] [expr {$yp + $a2}]]
    lassign [dict get $mn BOT] a1 b1 a2 b2
    set bot_n [list [expr {$xn + $b1}] [expr {$yn + $a1}] [expr {$xn + $b2}] [expr {$yn + $a2}]]

    # Bottom-plate buses: met5 over each BOT bus, via4 all along
    foreach net {P N} {
        lassign [set bot_[string tolower $net]] a1 b1 a2 b2
        set xm [expr {($a1 + $a2) / 2.0}]
        rect metal5 $a1 $b1 $a2 $b2
        rect via4 [expr {$xm - $hv}] [expr {$b1 + $hv}] [expr {$xm + $hv}] [expr {$b2 - $hv}]
        set bus($net) [list $a1 $b1 $a2 $b2]
    }

    # Row straps: each live row's P strap out to the left bus, its N
    # strap out to the right one
    if {$straps eq "rows"} {
        foreach row $frows {
            set r [expr {[dict get $row j] - 1}]
            if {$r < 0 || $r >= $rows} continue
            foreach side {top bot} {
                set net [dict get $row $side]
                lassign [dict get $row ${side}_strap] y1 y2
                foreach bb [list $bus(P) $bus(N)] {
                    if {$y1 < [lindex $bb 1] || $y2 > [lindex $bb 3]} {
                        error "boavar: row $r's $net strap misses a series capacitor's bus"
                    }
                }
                if {$net eq "P"} {
                    rect metal4 [lindex $bus(P) 0] $y1 0 $y2
                } else {
                    rect metal4 $W $y1 [lindex $bus(N) 2] $y2
                }
            }
        }
    }

    # Merged straps and met5 strips at every boundary; P strips run
    # out to the left bus, N strips to the right one
    set h5 [expr {$strip_w / 2.0}]
    if {$straps eq "rows"} { set bounds {} }
    foreach b $bounds {
        dict with b {}
        if {$net eq "P"} {
            set xa [lindex $bus(P) 0]
            set xb $W
        } else {
            set xa 0
            set xb [lindex $bus(N) 2]
        }
        foreach bb [list $bus(P) $bus(N)] {
            if {$yc - $h5 < [lindex $bb 1] || $yc + $h5 > [lindex $bb 3]} {
                error "boavar: strip at $yc um misses a series capacitor's bus"
            }
        }
        rect metal4 $xa $y1 $xb $y2
        rect metal5 $xa [expr {$yc - $h5}] $xb [expr {$yc + $h5}]
        for {set i 0} {$i < $nc} {incr i} {
            pad via4 [expr {($i + 0.5) * $px}] $yc $hv
        }

        # Outside the frame, one via4 every via4_pitch to the bus
        if {$net eq "P"} {
            set xe [expr {[lindex $bus(P) 2] + $hv + $m4_s}]
            set xf -$via4_pitch
        } else {
            set xe [expr {[lindex $bus(N) 0] - $hv - $m4_s}]
            set xf [expr {$W + $via4_pitch}]
        }
        set n_ext [expr {int(floor(abs($xe - $xf) / $via4_pitch)) + 1}]
        for {set i 0} {$i < $n_ext} {incr i} {
            set x [expr {$net eq "P" ? $xf - $i * $via4_pitch : $xf + $i * $via4_pitch}]
            pad via4 $x $yc $hv
        }
    }

    return [dict create width $W height $H px $px py $py \
        ring [list $gx1 $gy1 $gx2 $gy2] live $live \
        vdd_bus [list $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2] \
        row_dec [list $xd $yd] col_dec $col_pos \
        mim_p [list $xp $yp] mim_n [list $xn $yn] bus_p $bus(P) bus_n $bus(N) \
        rd $rd cd $cd mp $mp mn $mn]
}
