# ============================================================
# decoder.tcl  Slice and 4-to-16 thermometer decoder generators
# ============================================================
#
# Function. For a 4-bit code X the decoder gives 16 outputs
#   QN[j] = !(X > j),  j = 0 .. 15,  QN[15] always high.
# With X = 4H + L and j = 4a + b,
#   X > j = hg(a) | (hg(a-1) & lg(b)),
# where hg(a) = H > a and lg(b) = L > b, hg(-1) = 1, hg(3) = 0
# and lg(3) = 0. Every output is therefore one AOI21, the unit
# logic's own gate Y = !(AN | (BN & CN)), with
#   AN = hg(a),  BN = hg(a-1),  CN = lg(b).
# The 2-bit thermometer lines come from D[3:2] = H and D[1:0] = L:
#   hg(0) = D3 | D2   NOR2 and inverter
#   hg(1) = D3        the input itself
#   hg(2) = D3 & D2   NAND2 and inverter
# and the same for lg from D1 and D0: 16 x 6 + 4 x 6 = 120
# transistors.
#
# Bank mapping (architecture 1.5). In a bank driven by a row
# decoder on C[7:4] and a column decoder on C[3:0]:
#   row r     AN_r = QN_row[r-1] (AN_0 tied low), BN_r = QN_row[r]
#   column c  CN_c = QN_col[c]
# Unit 16 r + c is then off (control high, low capacitance)
# exactly when 16 r + c < code, so a row carry changes one unit.
#
# Layout. decoder_slice is one output: the unit_logic cell, its
# rails, its inputs AN, BN and CN on met3 stubs down to the
# slice's bottom edge, and its output QN on met2 up to the top
# edge. decoder places 16 slices at the slice pitch, a bus of
# met2 tracks under them, and the eight predecoder gates under
# the bus. Each gate input and output reaches its track on a
# met3 riser; a via2 at a crossing makes each connection.

# ------------------------------------------------------------
# Function: tap table and behavioural model
# ------------------------------------------------------------

# Lines of slice j: {AN BN CN}, as bus track names
proc boavar::decoder_taps {j} {
    if {![string is integer -strict $j] || $j < 0 || $j > 15} {
        error "boavar: decoder slice '$j' is not 0 to 15"
    }
    set hg {VDD H0 H1 H2 VSS}
    set lg {L0 L1 L2 VSS}
    set a [expr {$j / 4}]
    set b [expr {$j % 4}]
    return [list [lindex $hg [expr {$a + 1}]] [lindex $hg $a] [lindex $lg $b]]
}

# Line levels (0 or 1) for a code: dict of track name to level
proc boavar::decoder_lines {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "boavar: decoder code '$code' is not 0 to 15"
    }
    set d3 [expr {($code >> 3) & 1}]
    set d2 [expr {($code >> 2) & 1}]
    set d1 [expr {($code >> 1) & 1}]
    set d0 [expr {$code & 1}]
    return [dict create VDD 1 VSS 0 \
        H0 [expr {$d3 | $d2}] H1 $d3 H2 [expr {$d3 & $d2}] \
        L0 [expr {$d1 | $d0}] L1 $d1 L2 [expr {$d1 & $d0}]]
}

# Unit logic gate
proc boavar::aoi21 {an bn cn} {
    return [expr {!($an || ($bn && $cn))}]
}

# Outputs QN0 .. QN15 for a code, from a tap table (default: the
# generator's own)
proc boavar::decoder_model {code {taps ""}} {
    if {$taps eq ""} {
        for {set j 0} {$j < 16} {incr j} { lappend taps [decoder_taps $j] }
    }
    set v  [decoder_lines $code]
    set qn {}
    foreach t $taps {
        lassign $t an bn cn
        lappend qn [aoi21 [dict get $v $an] [dict get $v $bn] [dict get $v $cn]]
    }
    return $qn
}

# Lines {AN BN CN} of bank unit 16 r + c from the row decoder's
# and the column decoder's outputs (architecture 1.5)
proc boavar::bank_unit_lines {r c row col} {
    set an [expr {$r == 0 ? 0 : [lindex $row [expr {$r - 1}]]}]
    return [list $an [lindex $row $r] [lindex $col $c]]
}

# Gate-level model of a decoder netlist: the instances of its
# .subckt decoder as a list of {type output inputs}
proc boavar::decoder_netlist {path} {
    if {![file readable $path]} {
        error "boavar: decoder netlist $path not found"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]
    set pins [dict create decoder_inv 4 decoder_nand2 5 decoder_nor2 5 decoder_slice 6]
    set in 0
    set gates {}
    foreach line [split $text "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq ".subckt"} { set in [expr {[lindex $w 1] eq "decoder"}]; continue }
        if {[lindex $w 0] eq ".ends"}   { if {$in} break; continue }
        if {!$in || ![string match -nocase x* [lindex $w 0]]} continue
        set type [lindex $w end]
        set nets [lrange $w 1 end-1]
        if {![dict exists $pins $type]} {
            error "boavar: decoder netlist holds [lindex $w 0] of unknown type $type"
        }
        if {[llength $nets] != [dict get $pins $type]} {
            error "boavar: decoder netlist instance [lindex $w 0] has [llength $nets] nets, not [dict get $pins $type]"
        }
        switch -- $type {
            decoder_slice { lappend gates [list aoi21 [lindex $nets 3] [lrange $nets 0 2]] }
            decoder_inv   { lappend gates [list inv   [lindex $nets 1] [lrange $nets 0 0]] }
            default       { lappend gates [list [string range $type 8 end] [lindex $nets 2] [lrange $nets 0 1]] }
        }
    }
    if {$gates eq ""} {
        error "boavar: no .subckt decoder with gates in $path"
    }
    return $gates
}

# Outputs QN0 .. QN15 of a gate-level netlist for a code
proc boavar::decoder_eval {gates code} {
    set v [dict create VDD 1 VSS 0 \
        D3 [expr {($code >> 3) & 1}] D2 [expr {($code >> 2) & 1}] \
        D1 [expr {($code >> 1) & 1}] D0 [expr {$code & 1}]]
    set left $gates
    while {[llength $left]} {
        set next {}
        foreach g $left {
            lassign $g type out ins
            set known 1
            set x {}
            foreach n $ins {
                if {![dict exists $v $n]} { set known 0; break }
                lappend x [dict get $v $n]
            }
            if {!$known} { lappend next $g; continue }
            switch -- $type {
                inv   { set y [expr {![lindex $x 0]}] }
                nand2 { set y [expr {!([lindex $x 0] && [lindex $x 1])}] }
                nor2  { set y [expr {!([lindex $x 0] || [lindex $x 1])}] }
                aoi21 { set y [aoi21 {*}$x] }
            }
            dict set v $out $y
        }
        if {[llength $next] == [llength $left]} {
            error "boavar: decoder netlist has gates with undriven inputs: [lmap g $next {lindex $g 1}]"
        }
        set left $next
    }
    set qn {}
    for {set j 0} {$j < 16} {incr j} {
        if {![dict exists $v QN$j]} { error "boavar: decoder netlist drives no QN$j" }
        lappend qn [dict get $v QN$j]
    }
    return $qn
}

# ------------------------------------------------------------
# decoder_slice: one output
# ------------------------------------------------------------
#
# Local origin: lower-left corner. The unit logic sits centred in
# the pitch; rails run across the whole pitch so that slices abut.
# out_x places the output line; its default is the coarse unit's
# column line CN, m2_s / 2 + cn_w / 2 from the unit's right edge.

proc boavar::decoder_slice_defaults {} {
    return [dict create \
        pitch   8.85 \
        out_x   ""   \
        rail_w  0.30 \
        stub_w  0.30 \
        out_w   0.30 \
        cn_dx   0.10 \
        margin  0.30 \
        label_l 1.0  \
    ]
}

proc boavar::decoder_slice_plan {{params {}}} {
    variable ruleset
    set p [dict merge $ruleset [decoder_slice_defaults] $params]
    dict with p {}
    set lg [unit_logic_plan]
    set half_l [expr {[dict get $lg nwell_x2]}]
    if {![string is double -strict $pitch] || $pitch < 2 * $half_l + $nwell_s} {
        error "boavar: decoder_slice pitch '$pitch' is below the unit logic's well plus a well space"
    }
    if {$out_x eq ""} { set out_x [expr {$pitch - $m2_s / 2.0 - $out_w / 2.0}] }
    set r  [expr {$rail_w / 2.0}]

    set xl [snap [expr {$pitch / 2.0}]]
    set yl [snap [expr {-[dict get $lg bottom] + $margin}]]
    set yvss [expr {$yl - [dict get $lg n ring_hy]}]
    set yvdd [expr {$yl + [dict get $lg yy2] + $m1_s + $r}]

    # Input stubs: CN's via2 moved off the strap, clear of BN's stub
    set stubs [dict create \
        AN [list [snap [expr {$xl + [dict get $lg an_px]}]] [snap [expr {$yl + [dict get $lg an_via_y]}]]] \
        BN [list [snap [expr {$xl + [dict get $lg bn_x]}]]  [snap [expr {$yl + [dict get $lg bn_via_y]}]]] \
        CN [list [snap [expr {$xl + [dict get $lg cn_x] + $cn_dx}]] [snap [expr {$yl + [dict get $lg cn_via_y]}]]] \
    ]

    # Output: up the logic's Y column, across above its PMOS
    set xy   [expr {$xl + ([dict get $lg y_x1] + [dict get $lg y_x2]) / 2.0}]
    set yjog [expr {$yl + [dict get $lg ydp] + 0.16 + $m2_s + $out_w / 2.0}]
    set top  [expr {max($yvdd + $r, $yl + [dict get $lg nwell_y2], $yjog + $out_w / 2.0) + $margin}]

    return [dict create p $p lg $lg \
        width [snap $pitch] height [snap $top] \
        xl $xl yl $yl yvss [snap $yvss] yvdd [snap $yvdd] \
        stubs $stubs xy [snap $xy] yjog [snap $yjog] out_x [snap $out_x] \
    ]
}

proc boavar::decoder_slice_draw {{params {}}} {
    set plan [decoder_slice_plan $params]
    dict with plan {}
    dict with p {}
    set out_x [dict get $plan out_x]
    set r  [expr {$rail_w / 2.0}]
    set c  [expr {$mcon / 2.0}]
    set hs [expr {$stub_w / 2.0}]
    set ho [expr {$out_w / 2.0}]
    set nhx [dict get $lg n ring_hx]

    box_um $xl $yl $xl $yl
    getcell unit_logic child 0 0 parent ${xl}um ${yl}um

    # VSS rail on the logic's NMOS ring
    rect metal1 0 [expr {$yvss - $r}] $width [expr {$yvss + $r}]
    mcon_row [expr {$xl - $nhx + $c + $mcon_pitch - $mcon}] [expr {$yvss - $c}] \
             [expr {$xl + $nhx + $c}] [expr {$yvss + $c}]

    # VDD rail above the logic's inner met1, fed by its VDD column
    set xvdd [expr {$xl + [dict get $lg vdd_x]}]
    rect metal1 0 [expr {$yvdd - $r}] $width [expr {$yvdd + $r}]
    rect metal1 [expr {$xvdd - $r}] [expr {$yl + [dict get $lg vdd_y1]}] \
                [expr {$xvdd + $r}] $yvdd

    # Inputs: via stack on each strap, met3 stub to the bottom edge
    set xcn [expr {$xl + [dict get $lg cn_x]}]
    foreach pin {AN BN CN} {
        lassign [dict get $stubs $pin] x y
        if {$pin eq "CN"} {
            via1 $xcn $y
            rect metal2 [expr {$xcn - $v1_hw}] [expr {$y - $v1_hl}] $x [expr {$y + $v1_hl}]
        } else {
            via1 $x $y
        }
        via2 $x $y
        rect metal3 [expr {$x - $hs}] 0 [expr {$x + $hs}] $y
    }

    # Output: Y column up, across to out_x, up to the top edge
    set yt [dict get $lg ydp]
    rect metal2 [expr {$xy - $ho}] [expr {$yl + $yt}] [expr {$xy + $ho}] [expr {$yjog + $ho}]
    rect metal2 [expr {min($xy, $out_x) - $ho}] [expr {$yjog - $ho}] \
                [expr {max($xy, $out_x) + $ho}] [expr {$yjog + $ho}]
    rect metal2 [expr {$out_x - $ho}] [expr {$yjog - $ho}] [expr {$out_x + $ho}] $height

    # Ports in schematic order
    set i 1
    foreach pin {AN BN CN} {
        set x [lindex [dict get $stubs $pin] 0]
        pin $pin metal3 [expr {$x - $hs}] 0 [expr {$x + $hs}] $label_l $i
        incr i
    }
    pin QN  metal2 [expr {$out_x - $ho}] [expr {$height - $label_l}] [expr {$out_x + $ho}] $height 4
    pin VDD metal1 0 [expr {$yvdd - $r}] $label_l [expr {$yvdd + $r}] 5
    pin VSS metal1 0 [expr {$yvss - $r}] $label_l [expr {$yvss + $r}] 6

    return [dict create \
        width $width height $height \
        stubs $stubs out_x $out_x \
        rails [dict create VSS $yvss VDD $yvdd] \
    ]
}

# ------------------------------------------------------------
# Predecoder gates: inv, nand2, nor2
# ------------------------------------------------------------
#
# One NMOS and one PMOS device of nf 1 (inv) or 2, each in the
# kit's guard ring, NMOS gate contacts on top and PMOS on the
# bottom, as in the unit logic. Local origin: centre of the NMOS
# device. The role of each diffusion, left to right:
#   inv    NMOS  Y | A | VSS          PMOS  Y | A | VDD
#   nand2  NMOS  Y | A | x | B | VSS  PMOS  VDD | A | Y | B | VDD
#   nor2   NMOS  VSS | A | Y | B | VSS  PMOS  VDD | A | x | B | Y
# VSS and VDD diffusions reach their rings on li, the rails run
# on the rings, Y joins on met2 and each input strap carries a
# via stack at y_v for its met3 riser.

proc boavar::decoder_gate_defaults {} {
    return [dict create \
        kind    inv \
        wn      [size deco_wn] \
        ln      [size deco_ln] \
        wp      [size deco_wp] \
        lp      [size deco_lp] \
        np_gap  0.40 \
        rail_w  0.30 \
        col_dx  0.95 \
    ]
}

proc boavar::decoder_gate_plan {{params {}}} {
    variable ruleset
    set p [dict merge $ruleset [decoder_gate_defaults] $params]
    dict with p {}
    switch -- $kind {
        inv   { set nf 1; set nrole {Y VSS};     set prole {Y VDD} }
        nand2 { set nf 2; set nrole {Y x VSS};   set prole {VDD Y VDD} }
        nor2  { set nf 2; set nrole {VSS Y VSS}; set prole {VDD x Y} }
        default { error "boavar: decoder gate '$kind' is not inv, nand2 or nor2" }
    }
    set npar [dict create w $wn l $ln nf $nf guard 1 topc 1 botc 0]
    set ppar [dict create w $wp l $lp nf $nf guard 1 topc 0 botc 1]
    set n  [device_geometry nfet_01v8_lvt 0 0 [kit_params nfet_01v8_lvt $npar]]
    set pg [device_geometry pfet_01v8_lvt 0 0 [kit_params pfet_01v8_lvt $ppar]]

    # PMOS well np_gap above the NMOS ring's implant
    set n_out [expr {[dict get $n ring_hy] + $tap_hw + 0.125}]
    set p_out [expr {[dict get $pg ring_hy] + $tap_hw + 0.18}]
    set yp [snap [expr {$n_out + $np_gap + $p_out}]]
    set pm [device_geometry pfet_01v8_lvt 0 $yp [kit_params pfet_01v8_lvt $ppar]]

    # Straps: jog at the bottom of the band, vias in its middle
    set tn  [dict get $n gate_top]
    set bp  [dict get $pm gate_bot]
    set yj1 [snap [expr {$tn + 0.115}]]
    set yj2 [snap [expr {$yj1 + 0.23}]]
    set y_v [snap [expr {($yj2 + $bp) / 2.0}]]
    if {$bp - $yj2 < 0.8} {
        error "boavar: decoder gate band too short for its vias; raise np_gap"
    }
    set ins  [dict get $pm gates]
    set x_y  [snap [expr {[lindex $ins 0] - $col_dx}]]

    set phx [dict get $pm ring_hx]
    set half_w [snap [expr {$phx + $tap_hw + 0.18 + $nwell_s / 2.0}]]
    return [dict create p $p n $n pm $pm npar $npar ppar $ppar \
        nrole $nrole prole $prole yp $yp \
        yj1 $yj1 yj2 $yj2 y_v $y_v x_y $x_y \
        half_w $half_w \
        yvss [snap [expr {-[dict get $n ring_hy]}]] yvdd [snap [expr {$yp + [dict get $pm ring_hy]}]] \
        bottom [snap [expr {-$n_out}]] top [snap [expr {$yp + $p_out}]] \
        inputs [lrange {A B} 0 [expr {$nf - 1}]] in_x $ins \
    ]
}

proc boavar::decoder_gate_draw {{params {}}} {
    set plan [decoder_gate_plan $params]
    dict with plan {}
    dict with p {}
    set cell [string map {inv decoder_inv nand2 decoder_nand2 nor2 decoder_nor2} $kind]

    device ${cell}_nmos nfet_01v8_lvt 0 0 $npar
    device ${cell}_pmos pfet_01v8_lvt 0 $yp $ppar

    set ydn [dict get $n y]
    set ydp [dict get $pm y]
    set nhx [dict get $n ring_hx]
    set nhy [dict get $n ring_hy]
    set phx [dict get $pm ring_hx]
    set phy [dict get $pm ring_hy]
    set r   [expr {$rail_w / 2.0}]
    set c   [expr {$mcon / 2.0}]

    # VSS and VDD diffusions to their rings on li
    foreach x [dict get $n sd] role $nrole {
        if {$role eq "VSS"} {
            rect locali [expr {$x - 0.085}] [expr {-$nhy}] [expr {$x + 0.085}] $ydn
        }
    }
    foreach x [dict get $pm sd] role $prole {
        if {$role eq "VDD"} {
            rect locali [expr {$x - 0.085}] $ydp [expr {$x + 0.085}] $yvdd
        }
    }

    # Rails on the rings, contacted between the ring's corners
    foreach {y hx} [list $yvss $nhx $yvdd $phx] {
        rect metal1 [expr {-$half_w}] [expr {$y - $r}] $half_w [expr {$y + $r}]
        mcon_row [expr {-$hx + $c + $mcon_pitch - $mcon}] [expr {$y - $c}] \
                 [expr {$hx - $c - $mcon_pitch + $mcon}] [expr {$y + $c}]
    }

    # Y: via1 on its diffusions, met2 bars joined by a column
    set xn [expr {$x_y}]
    set xp [expr {$x_y}]
    foreach x [dict get $n sd] role $nrole {
        if {$role eq "Y"} { via1 $x $ydn; set xn [expr {max($xn, $x)}] }
    }
    foreach x [dict get $pm sd] role $prole {
        if {$role eq "Y"} { via1 $x $ydp; set xp [expr {max($xp, $x)}] }
    }
    rect metal2 [expr {$x_y - 0.15}] [expr {$ydn - 0.16}] [expr {$xn + 0.13}] [expr {$ydn + 0.16}]
    rect metal2 [expr {$x_y - 0.15}] [expr {$ydp - 0.16}] [expr {$xp + 0.13}] [expr {$ydp + 0.16}]
    rect metal2 [expr {$x_y - 0.15}] [expr {$ydn - 0.16}] [expr {$x_y + 0.15}] [expr {$ydp + 0.16}]
    via2 $x_y $y_v

    # Input straps: NMOS gate up, jog out to the PMOS gate, up
    set nt [expr {[dict get $n gate_top] - 0.115}]
    set pb [expr {[dict get $pm gate_bot] + 0.115}]
    set i 1
    foreach g [dict get $n gates] h [dict get $pm gates] pin $inputs {
        rect metal1 [expr {$g - 0.155}] $nt [expr {$g + 0.155}] $yj2
        rect metal1 [expr {min($g - 0.155, $h - 0.15)}] $yj1 [expr {max($g + 0.155, $h + 0.15)}] $yj2
        rect metal1 [expr {$h - 0.15}] $yj1 [expr {$h + 0.15}] $pb
        via1 $h $y_v
        via2 $h $y_v
        pin $pin metal1 [expr {$h - 0.15}] $yj2 [expr {$h + 0.15}] $pb $i
        incr i
    }
    pin Y   metal2 [expr {$x_y - 0.15}] [expr {$ydn + 0.16}] [expr {$x_y + 0.15}] [expr {$ydp - 0.16}] $i
    pin VDD metal1 [expr {-$half_w}] [expr {$yvdd - $r}] $half_w [expr {$yvdd + $r}] [incr i]
    pin VSS metal1 [expr {-$half_w}] [expr {$yvss - $r}] $half_w [expr {$yvss + $r}] [incr i]

    return [dict create width [expr {2 * $half_w}] height [snap [expr {$top - $bottom}]] \
        half_w $half_w y_v $y_v x_y $x_y in_x $in_x inputs $inputs \
        yvss $yvss yvdd $yvdd bottom $bottom top $top]
}

# ------------------------------------------------------------
# decoder: 16 slices, bus and predecoder
# ------------------------------------------------------------
#
# Rows, bottom to top: predecoder gates, bus tracks, slices.
# The predecoder gates are placed left to right, each at the
# first position where none of its risers comes within a met3
# space of a slice's input stub. VDD and VSS straps on met1 at
# the left and right ends join the rails; the VDD and VSS tracks
# tie the slices' constant inputs. D3 is track H1 and D1 is L1.

proc boavar::decoder_defaults {} {
    return [dict create \
        pitch   8.85 \
        slice   decoder_slice \
        track_w 0.40 \
        track_p 0.70 \
        strap_w 0.60 \
        riser_w 0.30 \
        gap     0.30 \
        pin_l   1.0  \
    ]
}

# Predecoder gates: name, kind, inputs, output track
proc boavar::decoder_gates {} {
    return {
        nor_h   nor2  {H1 D2} HN0
        inv_h0  inv   {HN0}   H0
        nand_h  nand2 {H1 D2} HN2
        inv_h2  inv   {HN2}   H2
        nor_l   nor2  {L1 D0} LN0
        inv_l0  inv   {LN0}   L0
        nand_l  nand2 {L1 D0} LN2
        inv_l2  inv   {LN2}   L2
    }
}

proc boavar::decoder_draw {{params {}}} {
    variable ruleset
    set p [dict merge $ruleset [decoder_defaults] $params]
    dict with p {}
    set sp [decoder_slice_plan [dict create pitch $pitch]]
    set sw [dict get $sp width]
    set sh [dict get $sp height]
    set hr [expr {$riser_w / 2.0}]
    set ht [expr {$track_w / 2.0}]
    set clear [expr {2 * $v2_m3_hx + $m3_s}]

    # Tracks, bottom to top
    set tracks {HN0 HN2 LN0 LN2 D2 D0 VSS L2 L1 L0 H2 H1 H0 VDD}
    set ntr [llength $tracks]

    # Gate plans, drawn once each in a subcell
    set gates [decoder_gates]
    set gp [dict create]
    foreach kind {inv nand2 nor2} {
        dict set gp $kind [decoder_gate_plan [dict create kind $kind]]
    }
    set gb [dict get $gp inv bottom]
    set yB [snap [expr {-$gb + $gap}]]
    set row_b_top [expr {$yB + max([dict get $gp inv top], [dict get $gp nand2 top])}]
    set y_t0 [snap [expr {$row_b_top + $gap + $ht}]]
    set ytr  [dict create]
    set i 0
    foreach t $tracks {
        dict set ytr $t [snap [expr {$y_t0 + $i * $track_p}]]
        incr i
    }
    set yA [snap [expr {$y_t0 + ($ntr - 1) * $track_p + $ht + $gap}]]

    # Slice stubs: x of every input stub in the row
    set taps {}
    set stub_x {}
    for {set j 0} {$j < 16} {incr j} {
        foreach pin {AN BN CN} line [decoder_taps $j] {
            set x [snap [expr {$j * $sw + [lindex [dict get $sp stubs $pin] 0]}]]
            lappend stub_x $x
            lappend taps [list $x $line slice]
        }
    }

    # Predecoder placement: first clear position, left to right
    set cursor 0.0
    set placed {}
    foreach {name kind ins out} $gates {
        set g  [dict get $gp $kind]
        set hw [dict get $g half_w]
        set offs [concat [dict get $g in_x] [dict get $g x_y]]
        set x [expr {$cursor + $hw}]
        while 1 {
            set ok 1
            foreach o $offs {
                foreach s $stub_x {
                    if {abs($x + $o - $s) < $clear} { set ok 0; break }
                }
                if {!$ok} break
            }
            if {$ok} break
            set x [expr {$x + 0.05}]
        }
        set x [snap $x]
        lappend placed $name $kind $x $ins $out
        set cursor [expr {$x + $hw}]
    }
    set row_b_right $cursor
    set right [expr {max(16 * $sw, $row_b_right)}]

    # Slices
    set slice_cell $slice
    for {set j 0} {$j < 16} {incr j} {
        set x [snap [expr {$j * $sw}]]
        box_um $x $yA $x $yA
        getcell $slice_cell child 0 0 parent ${x}um ${yA}um
    }

    # The slice cell in build/mag must have this pitch
    lassign [box values] bx1 by1 bx2 by2
    set drawn_w [expr {($bx2 - $bx1) * 0.005}]
    set drawn_h [expr {($by2 - $by1) * 0.005}]
    if {abs($drawn_w - $sw) > 0.001 || abs($drawn_h - $sh) > 0.001} {
        error "boavar: slice cell $slice_cell is $drawn_w x $drawn_h um, the plan $sw x $sh um"
    }

    # Gates
    foreach kind {inv nand2 nor2} {
        subcell decoder_$kind decoder_gate [dict create kind $kind]
    }
    foreach {name kind x ins out} $placed {
        box_um $x $yB $x $yB
        getcell decoder_$kind child 0 0 parent ${x}um ${yB}um
        set g [dict get $gp $kind]
        set yv [expr {$yB + [dict get $g y_v]}]
        foreach o [dict get $g in_x] t $ins {
            lappend taps [list [snap [expr {$x + $o}]] $t riser $yv]
        }
        lappend taps [list [snap [expr {$x + [dict get $g x_y]}]] $out riser $yv]
    }

    # Stubs and risers to their tracks, with a via2 at each
    set span [dict create]
    foreach tp $taps {
        lassign $tp x t kind yv
        set y [dict get $ytr $t]
        if {$kind eq "slice"} {
            rect metal3 [expr {$x - $hr}] [expr {$y - $v2_m3_hy}] [expr {$x + $hr}] $yA
        } else {
            rect metal3 [expr {$x - $hr}] $yv [expr {$x + $hr}] [expr {$y + $v2_m3_hy}]
        }
        via2 $x $y
        if {[dict exists $span $t]} {
            lassign [dict get $span $t] lo hi
            dict set span $t [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $t [list $x $x]
        }
    }

    # Straps and pins' reach
    set xv2 [expr {-$gap}]
    set xv1 [expr {$xv2 - $strap_w}]
    set xs1 [expr {$right + $gap}]
    set xs2 [expr {$xs1 + $strap_w}]
    set xpin [expr {$xv1 - $gap - $pin_l}]
    set ext [dict create VDD [list [expr {($xv1 + $xv2) / 2.0}] left] \
                         VSS [list [expr {($xs1 + $xs2) / 2.0}] right] \
                         H1 [list $xpin left] D2 [list $xpin left] \
                         L1 [list $xpin left] D0 [list $xpin left]]
    foreach t $tracks {
        lassign [dict get $span $t] lo hi
        if {[dict exists $ext $t]} {
            lassign [dict get $ext $t] xe side
            if {$side eq "left"} { set lo [expr {min($lo, $xe)}] } else { set hi [expr {max($hi, $xe)}] }
        }
        set y [dict get $ytr $t]
        rect metal2 [expr {$lo - $v2_m2_h}] [expr {$y - $ht}] [expr {$hi + $v2_m2_h}] [expr {$y + $ht}]
    }
    via1 [expr {($xv1 + $xv2) / 2.0}] [dict get $ytr VDD] h
    via1 [expr {($xs1 + $xs2) / 2.0}] [dict get $ytr VSS] h

    # Rails: row A from the slices, row B drawn here; each VDD rail
    # reaches the left strap and each VSS rail the right one
    set r   [expr {[dict get $sp p rail_w] / 2.0}]
    set ra_vss [expr {$yA + [dict get $sp yvss]}]
    set ra_vdd [expr {$yA + [dict get $sp yvdd]}]
    set rb_vss [expr {$yB + [dict get $gp inv yvss]}]
    set rb_vdd [expr {$yB + [dict get $gp inv yvdd]}]
    if {abs([dict get $gp nand2 yvdd] - [dict get $gp inv yvdd]) > 0.001} {
        error "boavar: decoder gates' VDD rails do not line up"
    }
    set gl [expr {[lindex $placed 2] - [dict get $gp [lindex $placed 1] half_w]}]
    rect metal1 $xv1 [expr {$ra_vdd - $r}] 0 [expr {$ra_vdd + $r}]
    rect metal1 [expr {16 * $sw}] [expr {$ra_vss - $r}] $xs2 [expr {$ra_vss + $r}]
    rect metal1 $xv1 [expr {$rb_vdd - $r}] $row_b_right [expr {$rb_vdd + $r}]
    rect metal1 $gl [expr {$rb_vss - $r}] $xs2 [expr {$rb_vss + $r}]
    rect metal1 $xv1 [expr {$rb_vdd - $r}] $xv2 [expr {$ra_vdd + $r}]
    rect metal1 $xs1 [expr {$rb_vss - $r}] $xs2 [expr {$ra_vss + $r}]

    # Ports in schematic order: D3 D2 D1 D0 QN0 .. QN15 VDD VSS
    set i 1
    foreach {port t} {D3 H1 D2 D2 D1 L1 D0 D0} {
        set y [dict get $ytr $t]
        rect metal2 [expr {$xpin - $v2_m2_h}] [expr {$y - $ht}] [expr {$xpin + $pin_l}] [expr {$y + $ht}]
        pin $port metal2 [expr {$xpin - $v2_m2_h}] [expr {$y - $ht}] [expr {$xpin + $pin_l}] [expr {$y + $ht}] $i
        incr i
    }
    set ox [dict get $sp out_x]
    set ho [expr {[dict get $sp p out_w] / 2.0}]
    for {set j 0} {$j < 16} {incr j} {
        set x [expr {$j * $sw + $ox}]
        set y2 [expr {$yA + $sh}]
        rect metal2 [expr {$x - $ho}] [expr {$y2 - $pin_l}] [expr {$x + $ho}] $y2
        pin QN$j metal2 [expr {$x - $ho}] [expr {$y2 - $pin_l}] [expr {$x + $ho}] $y2 $i
        incr i
    }
    pin VDD metal1 $xv1 [expr {$rb_vdd - $r}] $xv2 [expr {$ra_vdd + $r}] $i
    pin VSS metal1 $xs1 [expr {$rb_vss - $r}] $xs2 [expr {$ra_vss + $r}] [incr i]

    # Outline: the drawn extent, the decoder is not tiled
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    return [dict create \
        width  [snap [expr {($bx2 - $bx1) * 0.005}]] \
        height [snap [expr {($by2 - $by1) * 0.005}]] \
        pitch  $sw \
        slices [list [snap $yA] $sw] \
        gates  $placed \
        tracks $ytr \
        out_x  [snap $ox] \
    ]
}
