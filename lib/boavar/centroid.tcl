# ============================================================
# centroid.tcl  Common-centroid rows for a pair or a mirror
# ============================================================
#
# Kit MOS devices in rows of equal slots. A slot is one kit device
# of slot_nf fingers, drawn by the kit's own generator in a device
# subcell; each device of the block is the parallel sum of its
# slots. The pattern puts every device's slots in places mirrored
# through the block's centre, so that all devices share one
# centroid:
#   pair    devices A and B, ABBA along the first half of the
#           places in row order, the second half its point mirror
#   mirror  the reference R in the places nearest the centre, the
#           n output units O in the rest
# Every row ends in a dummy slot at both sides, as wide as its
# neighbour, with its gate, source and drain on the source strap.
#
# Each row has its source and drain straps below it and its gate
# straps above it, on met2. Met1 columns drop from every
# source/drain contact, even contacts source and odd drain, and
# rise from every slot's gate bar to the strap of their net,
# through one via1. The two devices' straps trade places from row
# to row (see the band order below); shield = 1 lays a source
# strap between them in every band. Options that cut the wiring's
# capacitance:
#   sd_over   the source and drain straps lie over the row, across
#             the diffusion, sd_pitch apart, and the columns shrink
#             to via pads
#   flip      every second row is turned over, its gate contacts
#             down, and shares the gate band of the row below
#   sd_metal  0 leaves the kit's source and drain contacts on li,
#             without their met1 stripes; each column meets its
#             stripe through one mcon at its strap, so the li
#             stripe's own resistance lies between the mcon and
#             the stripe's far contacts
# Straps of one net join on a met3 lane, one lane for each net,
# which is labelled on it: the nets of left_lanes to the left of
# the block, nearest first, the other ports to its right in port
# order. A strap runs from its lane to its farthest column only; a
# strap that no column reaches spans the slots.
#
# The body ring (p-tap for nfet, n-tap in an n-well for pfet) has
# met1 all round, surrounds rows and straps, and reaches the body
# net's lane by a met2 stub at its lower corner on that lane's
# side. dnw = 1 sets an nfet block in an isolated p-well over a
# deep n-well with an n-well ring over the deep n-well's edge
# (nwell.5a: 1.03 um inside, 0.4 um outside), tapped on dnw_net,
# as the fine unit does.
#
# Nets: the roles DA GA DB GB S (pair) or DR GR DO GO S (mirror)
# map to net names through nets; a diode-connected reference maps
# GR to its drain's net. Each device's finger width is its own entry
# of fw. Local origin: lower-left corner of the outermost well or
# ring, or of the left lanes where there are any.
#
# Parameters (um): pair nf fingers a device; mirror nf fingers a
# unit and n output units. slot_gap is the kit's diffusion spacing;
# band_gap keeps straps clear of poly and gate bars; dnw_gap keeps
# the body ring's p-tap clear of the deep n-well's ring (diff/tap.11
# asks 0.13 um); lane_min gives a short lane its met3 area (met3.6,
# 0.24 um2).

proc boavar::centroid_defaults {} {
    return [dict create \
        dev        nfet_01v8_lvt \
        kind       pair  \
        l          0.35  \
        fw         {}    \
        nf         2     \
        n          1     \
        slot_nf    2     \
        rows       1     \
        nets       {}    \
        body       B     \
        dnw        0     \
        dnw_net    VDD   \
        shield     0     \
        sd_over    0     \
        sd_pitch   1.20  \
        flip       0     \
        sd_metal   1     \
        ports      {}    \
        left_lanes {}    \
        strap_w    0.50  \
        strap_s    0.30  \
        band_gap   0.40  \
        slot_gap   0.28  \
        ring_w     0.30  \
        ring_gap   0.40  \
        cont_end   0.30  \
        dnw_gap    0.30  \
        lane_w     0.50  \
        lane_s     0.30  \
        lane_min   1.00  \
        lane_gap   0.50  \
    ]
}

# ------------------------------------------------------------
# Pattern
# ------------------------------------------------------------

# Devices and roles of each kind
proc boavar::centroid_devices {kind} {
    switch -- $kind {
        pair    { return {A B} }
        mirror  { return {R O} }
        default { error "boavar: centroid kind must be pair or mirror, not '$kind'" }
    }
}

proc boavar::centroid_roles {kind} {
    set roles {}
    foreach d [centroid_devices $kind] { lappend roles D$d G$d }
    return [concat $roles S]
}

# Slots of each device: a pair's nf fingers a device, a mirror's
# one reference unit and n output units of nf fingers
proc boavar::centroid_counts {kind nf n slot_nf} {
    foreach {key v} [list nf $nf n $n slot_nf $slot_nf] {
        if {![string is integer -strict $v] || $v < 1} {
            error "boavar: centroid $key must be a whole number of 1 or more, not '$v'"
        }
    }
    if {$nf % $slot_nf != 0} {
        error "boavar: centroid nf $nf is not a whole number of slots of $slot_nf fingers"
    }
    set k [expr {$nf / $slot_nf}]
    switch -- $kind {
        pair    { return [dict create A $k B $k] }
        mirror  { return [dict create R $k O [expr {$n * $k}]] }
        default { centroid_devices $kind }
    }
}

# Rows of device letters, bottom row first, dummies D at both ends.
# Every device's places are mirrored through the block's centre.
proc boavar::centroid_pattern {kind counts rows} {
    set devs [centroid_devices $kind]
    if {![string is integer -strict $rows] || $rows < 1} {
        error "boavar: centroid rows must be a whole number of 1 or more, not '$rows'"
    }
    set t 0
    foreach d $devs {
        if {![dict exists $counts $d]} {
            error "boavar: centroid has no slot count for device $d"
        }
        incr t [dict get $counts $d]
    }
    if {$t % $rows != 0} {
        error "boavar: centroid cannot split $t slots into $rows equal rows"
    }
    set s [expr {$t / $rows}]

    # Places in row order and their point mirrors
    set grid   [lrepeat $t ""]
    set centre [expr {($t % 2 == 1) ? ($t - 1) / 2 : -1}]

    if {$kind eq "pair"} {
        set na [dict get $counts A]
        if {$na != [dict get $counts B]} {
            error "boavar: centroid pair needs equal slot counts, not $na and [dict get $counts B]"
        }
        if {$na % 2 != 0} {
            error "boavar: centroid pair of $na slots a device cannot be mirrored through the centre: the count must be even"
        }
        for {set i 0} {$i < $t / 2} {incr i} {
            set d [lindex {A B B A} [expr {$i % 4}]]
            lset grid $i $d
            lset grid [expr {$t - 1 - $i}] $d
        }
    } else {
        set nr [dict get $counts R]
        if {$nr % 2 == 1 && $centre < 0} {
            error "boavar: centroid mirror reference of $nr slots needs a centre place, which $rows rows of $s have not"
        }
        if {$nr % 2 == 0 && $centre >= 0} {
            error "boavar: centroid mirror reference of $nr slots leaves the centre place to the output, which then has an odd count; use another row count"
        }

        # Places by distance from the centre, in slot pitches, rows
        # counted as one pitch; ties in row order
        set rc [expr {($rows - 1) / 2.0}]
        set cc [expr {($s - 1) / 2.0}]
        set order {}
        for {set i 0} {$i < $t} {incr i} {
            set r [expr {$i / $s}]
            set c [expr {$i % $s}]
            lappend order [list $i [expr {($r - $rc) ** 2 + ($c - $cc) ** 2}]]
        }
        set order [lsort -real -index 1 $order]
        set left $nr
        foreach e $order {
            set i [lindex $e 0]
            if {[lindex $grid $i] ne ""} continue
            set j [expr {$t - 1 - $i}]
            if {$i == $j} {
                lset grid $i [expr {$left > 0 ? "R" : "O"}]
                if {$left > 0} { incr left -1 }
            } elseif {$left >= 2} {
                lset grid $i R
                lset grid $j R
                incr left -2
            } else {
                lset grid $i O
                lset grid $j O
            }
        }
    }

    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend pattern [concat D [lrange $grid [expr {$r * $s}] [expr {($r + 1) * $s - 1}]] D]
    }
    return $pattern
}

# Centroid of each device's slots in slot pitches about the block's
# centre, dummies left out: {A {dx dy} B {dx dy}}
proc boavar::centroid_of {pattern} {
    set rows [llength $pattern]
    set s    [llength [lindex $pattern 0]]
    set sum  [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set row [lindex $pattern $r]
        if {[llength $row] != $s} {
            error "boavar: centroid pattern rows differ in length"
        }
        for {set c 0} {$c < $s} {incr c} {
            set d [lindex $row $c]
            if {$d eq "D"} continue
            dict update sum $d e {
                if {![info exists e]} { set e {0 0 0} }
                lassign $e n x y
                set e [list [expr {$n + 1}] [expr {$x + $c - ($s - 1) / 2.0}] \
                                            [expr {$y + $r - ($rows - 1) / 2.0}]]
            }
        }
    }
    set out [dict create]
    dict for {d e} $sum {
        lassign $e n x y
        dict set out $d [list [expr {$x / $n}] [expr {$y / $n}]]
    }
    return $out
}

# ------------------------------------------------------------
# Tap ring
# ------------------------------------------------------------

# Closed tap ring between outer edges x1 y1 x2 y2, rw wide: tap
# diffusion, one row of licon on each side's centre line ending
# cont_end short of the corners' centres, li, one row of mcon and
# met1, as the guard-ring generator draws its p-tap ring
proc boavar::centroid_ring {x1 y1 x2 y2 rw tap cont_end} {
    variable ruleset
    switch -- $tap {
        p { set diff psd ; set cont psc }
        n { set diff nsd ; set cont nsc }
        default { error "boavar: centroid ring tap must be p or n, not '$tap'" }
    }
    set c  [expr {$rw / 2.0}]
    set hc [expr {[dict get $ruleset mcon] / 2.0}]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $rw}]] \
        [list $x1 [expr {$y2 - $rw}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $rw}] $y2] \
        [list [expr {$x2 - $rw}] $y1 $x2 $y2]]
    set rows [list \
        [list [expr {$x1 + $c + $cont_end}] [expr {$y1 + $c - $hc}] \
              [expr {$x2 - $c - $cont_end}] [expr {$y1 + $c + $hc}]] \
        [list [expr {$x1 + $c + $cont_end}] [expr {$y2 - $c - $hc}] \
              [expr {$x2 - $c - $cont_end}] [expr {$y2 - $c + $hc}]] \
        [list [expr {$x1 + $c - $hc}] [expr {$y1 + $c + $cont_end}] \
              [expr {$x1 + $c + $hc}] [expr {$y2 - $c - $cont_end}]] \
        [list [expr {$x2 - $c - $hc}] [expr {$y1 + $c + $cont_end}] \
              [expr {$x2 - $c + $hc}] [expr {$y2 - $c - $cont_end}]]]
    foreach s $sides { rect locali {*}$s }
    foreach r $rows  { rect $cont {*}$r }
    foreach s $sides {
        rect $diff {*}$s
        rect metal1 {*}$s
    }
    foreach r $rows  { rect mcon {*}$r }
}

# Diffusion centre and top poly contact centre of one kit device,
# drawn once in a scratch cell, about the device's origin
proc boavar::centroid_kit_box {dev p} {
    variable edit
    variable kit_boxes
    set key [list $dev $p]
    if {[info exists kit_boxes] && [dict exists $kit_boxes $key]} {
        return [dict get $kit_boxes $key]
    }
    load boavar_scratch -silent
    clear_cell
    box 0 0 0 0
    sky130::sky130_fd_pr__${dev}_draw $p
    set u 0.005
    set b [dict create]
    foreach {key_ layer} [list d [expr {[string match nfet* $dev] ? "ndiff" : "pdiff"}] g polycont] {
        box -100um -100um 100um 100um
        select area $layer
        set bb [select bbox]
        select clear
        if {[llength $bb] != 4} {
            load $edit
            error "boavar: kit $dev has no $layer"
        }
        dict set b $key_ [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0 * $u}]
    }
    load $edit
    set r [dict create yd [dict get $b d] yg [dict get $b g]]
    dict set kit_boxes $key $r
    return $r
}

# ------------------------------------------------------------
# Generator
# ------------------------------------------------------------

proc boavar::centroid_check {p} {
    variable ruleset
    set known [dict merge $ruleset [centroid_defaults]]
    foreach key [dict keys $p] {
        if {![dict exists $known $key]} {
            error "boavar: centroid has no parameter '$key'"
        }
    }
}

proc boavar::centroid_draw {{params {}}} {
    variable ruleset
    variable edit
    centroid_check $params
    set p [dict merge $ruleset [centroid_defaults] $params]
    dict with p {}
    set cell $edit

    # Parameters
    if {$dev ni {nfet_01v8_lvt pfet_01v8_lvt}} {
        error "boavar: centroid draws nfet_01v8_lvt or pfet_01v8_lvt, not '$dev'"
    }
    set devs  [centroid_devices $kind]
    set roles [centroid_roles $kind]
    if {![string is double -strict $l] || $l < 0.35} {
        error "boavar: centroid needs l of 0.35 um or more (architecture 1), not '$l'"
    }
    foreach d $devs {
        if {![dict exists $fw $d]} {
            error "boavar: centroid fw has no finger width for device $d"
        }
        set v [dict get $fw $d]
        if {![string is double -strict $v] || $v < 0.42} {
            error "boavar: centroid finger width of $d must be 0.42 um or more, not '$v'"
        }
    }
    foreach d [dict keys $fw] {
        if {$d ni $devs} { error "boavar: centroid fw names device '$d', which a $kind has not" }
    }
    foreach key {dnw shield sd_over flip sd_metal} {
        if {[set $key] ni {0 1}} {
            error "boavar: centroid needs $key 0 or 1, not '[set $key]'"
        }
    }
    if {![string is double -strict $sd_pitch] || $sd_pitch < $strap_w + $strap_s} {
        error "boavar: centroid sd_pitch must be strap_w + strap_s or more, not '$sd_pitch'"
    }
    if {$dnw && $dev ne "nfet_01v8_lvt"} {
        error "boavar: centroid puts only nfet rows over a deep n-well"
    }
    set net [dict create]
    foreach r $roles { dict set net $r $r }
    dict for {r v} $nets {
        if {$r ni $roles} { error "boavar: centroid $kind has no role '$r' to name" }
        if {[llength $v] != 1 || $v eq ""} { error "boavar: centroid net name '$v' of $r is not one word" }
        dict set net $r $v
    }
    set used [lsort -unique [concat [dict values $net] [list $body] [expr {$dnw ? [list $dnw_net] : {}}]]]
    if {$ports eq ""} {
        set ports {}
        foreach v [concat [dict values $net] [list $body] [expr {$dnw ? [list $dnw_net] : {}}]] {
            if {$v ni $ports} { lappend ports $v }
        }
    } elseif {[lsort $ports] ne $used} {
        error "boavar: centroid ports '$ports' must name each of the nets '$used' once"
    }
    foreach v $left_lanes {
        if {$v ni $ports || [llength [lsearch -all -exact $left_lanes $v]] > 1} {
            error "boavar: centroid left_lanes '$left_lanes' must name ports once each"
        }
    }
    set right_lanes [lmap v $ports {expr {$v in $left_lanes ? [continue] : $v}}]
    if {$right_lanes eq ""} {
        error "boavar: centroid needs one lane or more right of the block"
    }

    # Pattern and the device of every slot
    set counts  [centroid_counts $kind $nf $n $slot_nf]
    set pattern [centroid_pattern $kind $counts $rows]
    set cent    [centroid_of $pattern]
    dict for {d c} $cent {
        lassign $c cx cy
        if {abs($cx) > 1e-9 || abs($cy) > 1e-9} {
            error "boavar: centroid pattern puts device $d off the centre ($cx, $cy)"
        }
    }
    set nslot [llength [lindex $pattern 0]]

    # Slot geometry: diffusion width and pitch, all slots alike in x
    set tap     [expr {$dev eq "nfet_01v8_lvt" ? "p" : "n"}]
    set base    [dict create l $l nf $slot_nf guard 0 topc 1 botc 0]
    if {!$sd_metal} {
        dict set base viasrc 0
        dict set base viadrn 0
    }
    set g0      [device_geometry $dev 0 0 [kit_params $dev [dict merge $base {w 1.0}]]]
    set fpitch  [dict get $g0 pitch]
    set sw      [expr {($slot_nf - 1) * $fpitch + [dict get $g0 fw]}]
    set sp      [expr {$sw + $slot_gap}]
    set g2pc    [expr {[dict get $g0 gate_top] - [dict get $g0 y] - 0.5}]
    set pc_top  [expr {[kit_rule contact_size] / 2.0 + [kit_rule poly_surround]}]
    set ge      [kit_rule gate_extension]
    set hb      0.115
    set hc      [expr {$m1_w / 2.0 + 0.045}]
    set hr      [expr {$v1_hw}]
    set hm      [expr {$mcon / 2.0}]
    set he      [expr {$hm + 0.06}]

    # Finger width of every slot; a dummy takes its neighbour's
    set widths {}
    foreach row $pattern {
        set wr {}
        for {set c 0} {$c < $nslot} {incr c} {
            set d [lindex $row $c]
            if {$d eq "D"} {
                set d [lindex $row [expr {$c == 0 ? 1 : $nslot - 2}]]
            }
            lappend wr [dict get $fw $d]
        }
        lappend widths $wr
    }

    # Straps of each band, nearest the row first: source and drains
    # below a row, gates above. shield = 1 puts a source strap
    # between the two devices' straps in both bands. The two devices'
    # straps trade places from row to row, so that each device's
    # columns and straps are as long as the other's over the block,
    # and a row's gate straps lie in the order opposite to its drain
    # straps, so that the straps next to the ring at the bottom and
    # at the top are one device's drain and gate: a cross-coupled
    # pair puts one on each of its two nets.
    set sd_rows {}
    set g_rows  {}
    for {set r 0} {$r < $rows} {incr r} {
        lassign [expr {$r % 2 ? [lreverse $devs] : $devs}] d1 d2
        if {$shield} {
            set roles [dict create sd [list D$d1 S D$d2] g [list G$d2 S G$d1]]
        } else {
            set roles [dict create sd [list S D$d1 D$d2] g [list G$d2 G$d1]]
        }
        dict for {b rl} $roles {
            set nl {}
            foreach role $rl {
                set v [dict get $net $role]
                if {$v ni $nl} { lappend nl $v }
            }
            lappend ${b}_rows $nl
        }
    }
    set spitch [expr {$strap_w + $strap_s}]
    set h_sd   [expr {[llength [lindex $sd_rows 0]] * $spitch - $strap_s}]
    set h_g    [expr {[llength [lindex $g_rows 0]] * $spitch - $strap_s}]

    # Margin from the slots and bands to the outer edge
    set hw_ring [expr {($dnw_in + $dnw_out) / 2.0}]
    set m_ring  [expr {$ring_gap + $ring_w}]
    set m_out   $m_ring
    if {$tap eq "n"} { set m_out [expr {$m_out + 0.18}] }
    if {$dnw} { set m_out [expr {$m_ring + $dnw_gap + 2 * $hw_ring}] }
    set lpitch [expr {$lane_w + $lane_s}]
    set nl     [llength $left_lanes]
    set ol     [expr {$nl ? [snap [expr {$nl * $lpitch - $lane_s + $lane_gap}]] : 0}]
    set x0 [snap [expr {$ol + $m_out}]]
    set y0 [snap $m_out]

    # Rows bottom to top: SD band, row, G band. flip = 1 turns
    # every second row over, its gate contacts down onto the gate
    # band of the row below, which both rows share; its SD band
    # lies above it
    set y  $y0
    set row_y {}
    set row_flip {}
    set straps {}
    for {set r 0} {$r < $rows} {incr r} {
        set wmax [tcl::mathfunc::max {*}[lindex $widths $r]]
        set wmin [tcl::mathfunc::min {*}[lindex $widths $r]]
        set nsd  [llength [lindex $sd_rows $r]]
        set up   [expr {$flip && $r % 2 == 1}]
        lappend row_flip $up

        # Row centre and its SD straps, nearest the gates first. With
        # sd_over the straps lie sd_pitch apart about the row's
        # centre, moved off the gate side where the narrowest
        # diffusion ends short of them, so that no column crosses the
        # gate bar of its own slot
        set near [expr {min(($nsd - 1) * $sd_pitch / 2.0, $wmin / 2.0 - $v1_hl)}]
        set far  [expr {($nsd - 1) * $sd_pitch - $near}]
        if {$up} {
            set yrow [snap [expr {$y - $strap_s + $band_gap + $pc_top + $g2pc + $wmax / 2.0}]]
        } elseif {$sd_over} {
            set yrow [snap [expr {$y + max($band_gap + $ge + $wmax / 2.0, $far + $strap_w / 2.0)}]]
        } else {
            set yrow [snap [expr {$y + $h_sd + $band_gap + $ge + $wmax / 2.0}]]
        }
        set dir [expr {$up ? 1 : -1}]
        if {$sd_over} {
            set ynear [expr {$yrow - $dir * $near}]
            set sdp   $sd_pitch
        } else {
            set ynear [expr {$yrow + $dir * ($wmax / 2.0 + $ge + $band_gap + $strap_w / 2.0)}]
            set sdp   $spitch
        }
        set k 0
        foreach v [lindex $sd_rows $r] {
            set yc [snap [expr {$ynear + $dir * $k * $sdp}]]
            lappend straps [list sd $r $v $yc]
            dict set band sd,$r,$v $yc
            incr k
        }
        lappend row_y $yrow

        # Gate band above an upright row; a turned row takes the one
        # below it
        if {$up} {
            foreach v [lindex $g_rows $r] {
                dict set band g,$r,$v [dict get $band g,[expr {$r - 1}],$v]
            }
            set yfar [expr {$ynear + ($nsd - 1) * $sdp + $strap_w / 2.0}]
            set y [expr {max($yfar, $yrow + $wmax / 2.0 + $ge + $band_gap) + $strap_s}]
            continue
        }
        set ytop [expr {$yrow + $wmax / 2.0 + $g2pc + $pc_top}]
        set yg   [expr {$ytop + $band_gap}]
        set k 0
        foreach v [lindex $g_rows $r] {
            set yc [snap [expr {$yg + $strap_w / 2.0 + $k * $spitch}]]
            lappend straps [list g $r $v $yc]
            dict set band g,$r,$v $yc
            incr k
        }
        set y [expr {$yg + $h_g + $strap_s}]
    }
    set y_in2 [expr {$y - $strap_s}]
    set x_in2 [expr {$x0 + $nslot * $sp - $slot_gap}]

    # Rings: body ring, then the deep n-well's ring
    set rx1 [snap [expr {$x0 - $m_ring}]]
    set ry1 [snap [expr {$y0 - $m_ring}]]
    set rx2 [snap [expr {$x_in2 + $m_ring}]]
    set ry2 [snap [expr {$y_in2 + $m_ring}]]
    set ox2 [expr {$x_in2 + $m_out}]
    set oy2 [expr {$y_in2 + $m_out}]
    centroid_ring $rx1 $ry1 $rx2 $ry2 $ring_w $tap $cont_end
    if {$tap eq "n"} {
        rect nwell $ol 0 $ox2 $oy2
    }
    if {$dnw} {
        set dc [expr {$m_ring + $dnw_gap + $hw_ring}]
        set dx1 [snap [expr {$x0 - $dc}]]
        set dy1 [snap [expr {$y0 - $dc}]]
        set dx2 [snap [expr {$x_in2 + $dc}]]
        set dy2 [snap [expr {$y_in2 + $dc}]]
        set de  [expr {$hw_ring - $dnw_out}]
        rect dnwell [expr {$dx1 - $de}] [expr {$dy1 - $de}] [expr {$dx2 + $de}] [expr {$dy2 + $de}]
        foreach {a1 b1 a2 b2} [list $dx1 $dy1 $dx2 $dy1  $dx1 $dy2 $dx2 $dy2 \
                                    $dx1 $dy1 $dx1 $dy2  $dx2 $dy1 $dx2 $dy2] {
            rect nwell [expr {$a1 - $hw_ring}] [expr {$b1 - $hw_ring}] \
                       [expr {$a2 + $hw_ring}] [expr {$b2 + $hw_ring}]
        }
        set hrw [expr {$ring_w / 2.0}]
        centroid_ring [expr {$dx1 - $hrw}] [expr {$dy1 - $hrw}] \
                      [expr {$dx2 + $hrw}] [expr {$dy2 + $hrw}] $ring_w n $cont_end
    }

    # Lanes left and right of everything, nearest first
    set lane_x [dict create]
    set k 0
    foreach v $left_lanes {
        dict set lane_x $v [snap [expr {$ol - $lane_gap - $lane_w / 2.0 - $k * $lpitch}]]
        incr k
    }
    set k 0
    foreach v $right_lanes {
        dict set lane_x $v [snap [expr {$ox2 + $lane_gap + $lane_w / 2.0 + $k * $lpitch}]]
        incr k
    }

    # Slots: devices, gate bars, columns and risers
    set fingers  [dict create]
    set strap_vx [dict create]
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        set row  [lindex $pattern $r]
        set yrow [lindex $row_y $r]
        set rb   $base
        set tag  ""
        if {[lindex $row_flip $r]} {
            set rb  [dict merge $base {topc 0 botc 1}]
            set tag b
        }
        for {set c 0} {$c < $nslot} {incr c} {
            set d  [lindex $row $c]
            set w  [lindex $widths $r $c]
            set xs [snap [expr {$x0 + $c * $sp + $sw / 2.0}]]
            set kp [kit_params $dev [dict merge $rb [dict create w $w]]]
            set gz [device_geometry $dev 0 0 $kp]
            set kb [centroid_kit_box $dev $kp]
            set yo [snap [expr {$yrow - [dict get $kb yd]}]]
            device ${cell}_[string index $dev 0]w[string map {. p} [format %g $w]]$tag \
                $dev $xs $yo [dict merge $rb [dict create w $w]]

            # Contacts from the kit's own drawing, moved by the
            # placement: the centring of device_geometry rounds off
            # the grid by 0.005 um for some pfet widths
            set gates [lmap v [dict get $gz gates] {expr {$xs + $v}}]
            set sd    [lmap v [dict get $gz sd] {expr {$xs + $v}}]
            set ygt   [expr {$yo + [dict get $kb yg]}]
            set hl    [expr {max($l / 2.0 - 0.02, $hr)}]
            lappend slots [list $r $c $d $xs $yrow $w]

            # Gate bar over the slot's poly contacts
            set bx1 [expr {[lindex $gates 0] - $hl}]
            set bx2 [expr {[lindex $gates end] + $hl}]
            if {$d eq "D"} {
                set bx1 [expr {min($bx1, [lindex $sd 0] - $m1_w / 2.0 - 0.045)}]
                set bx2 [expr {max($bx2, [lindex $sd end] + $m1_w / 2.0 + 0.045)}]
            }
            rect metal1 $bx1 [expr {$ygt - $hb}] $bx2 [expr {$ygt + $hb}]

            # Source/drain columns: even contacts source, odd drain
            set ys [dict get $band sd,$r,[dict get $net S]]
            set j 0
            foreach xc $sd {
                if {$d eq "D" || $j % 2 == 0} {
                    set v [dict get $net S]
                } else {
                    set v [dict get $net D$d]
                }
                set yv [dict get $band sd,$r,$v]
                set ytop [expr {$d eq "D" ? $ygt : $yrow}]
                rect metal1 [expr {$xc - $hc}] [expr {min($yv, $ytop)}] [expr {$xc + $hc}] [expr {max($yv, $ytop)}]
                via1 $xc $yv
                if {!$sd_metal} {
                    set ym [expr {min(max($yv, $yrow - $w / 2.0 + $he), $yrow + $w / 2.0 - $he)}]
                    rect metal1 [expr {$xc - $hc}] [expr {min($yv, $ym - $he)}] \
                                [expr {$xc + $hc}] [expr {max($yv, $ym + $he)}]
                    pad mcon $xc $ym $hm
                }
                dict lappend strap_vx sd,$r,$v $xc
                incr j
            }

            # Gate riser to its strap; a dummy's gate is on its columns.
            # Rows that share a gate band put their risers at opposite
            # ends of the gate bar, which keeps them apart
            if {$d ne "D"} {
                set yv [dict get $band g,$r,[dict get $net G$d]]
                set xg $xs
                if {$flip} {
                    if {$bx2 - $bx1 < 4 * $hr + $m1_s} {
                        error "boavar: centroid flip needs gate bars of [expr {4 * $hr + $m1_s}] um or more, not [expr {$bx2 - $bx1}]"
                    }
                    set xg [expr {[lindex $row_flip $r] ? $bx2 - $hr : $bx1 + $hr}]
                }
                rect metal1 [expr {$xg - $hr}] [expr {min($ygt, $yv)}] [expr {$xg + $hr}] [expr {max($ygt, $yv)}]
                via1 $xg $yv
                dict lappend strap_vx g,[expr {[lindex $row_flip $r] ? $r - 1 : $r}],[dict get $net G$d] $xg
                foreach xg $gates {
                    dict lappend fingers $d [list $xg $yrow]
                }
            }
        }
    }

    # Straps on met2, from their lane to their farthest via1; a
    # shield strap from its lane across the slots
    set xl [expr {$x0 - $band_gap}]
    set xr [expr {$x_in2 + $band_gap}]
    set lanes_y [dict create]
    foreach s $straps {
        lassign $s kind_ r v yc
        set xv [dict get $lane_x $v]
        set key $kind_,$r,$v
        if {$v in $left_lanes} {
            set x1 [expr {$xv - $lane_w / 2.0}]
            set x2 [expr {[dict exists $strap_vx $key]
                ? [tcl::mathfunc::max {*}[dict get $strap_vx $key]] + $v1_hw : $xr}]
        } else {
            set x1 [expr {[dict exists $strap_vx $key]
                ? [tcl::mathfunc::min {*}[dict get $strap_vx $key]] - $v1_hw : $xl}]
            set x2 [expr {$xv + $lane_w / 2.0}]
        }
        rect metal2 $x1 [expr {$yc - $strap_w / 2.0}] $x2 [expr {$yc + $strap_w / 2.0}]
        via2 $xv $yc
        dict lappend lanes_y $v $yc
    }

    # Body ring stub at its lower corner on its lane's side; the
    # deep n-well's ring stub at its own lower corner on its side
    set stubs [list $body [expr {$ry1 + $ring_w / 2.0}] \
        [expr {$rx1 + $ring_w + $v1_hl}] [expr {$rx2 - $ring_w - $v1_hl}]]
    if {$dnw} {
        lappend stubs $dnw_net $dy1 \
            [expr {$dx1 + $ring_w / 2.0 + $v1_hl}] [expr {$dx2 - $ring_w / 2.0 - $v1_hl}]
    }
    foreach {v yb xb_l xb_r} $stubs {
        set xv [dict get $lane_x $v]
        if {$v in $left_lanes} {
            set xb $xb_l
            set x1 [expr {$xv - $lane_w / 2.0}]
            set x2 [expr {$xb + $v1_hl}]
        } else {
            set xb $xb_r
            set x1 [expr {$xb - $v1_hl}]
            set x2 [expr {$xv + $lane_w / 2.0}]
        }
        via1 $xb $yb h
        rect metal2 $x1 [expr {$yb - $v1_hw}] $x2 [expr {$yb + $v1_hw}]
        via2 $xv $yb
        dict lappend lanes_y $v $yb
    }

    # Lanes on met3 and their port labels
    set lanes [dict create]
    set i 1
    foreach v $ports {
        set ys [dict get $lanes_y $v]
        set xv [dict get $lane_x $v]
        set ly1 [expr {[tcl::mathfunc::min {*}$ys] - $v2_m3_hy}]
        set ly2 [expr {[tcl::mathfunc::max {*}$ys] + $v2_m3_hy}]
        if {$ly2 - $ly1 < $lane_min} {
            set ly2 [expr {$ly1 + $lane_min}]
        }
        set lx1 [expr {$xv - $lane_w / 2.0}]
        set lx2 [expr {$xv + $lane_w / 2.0}]
        rect metal3 $lx1 $ly1 $lx2 $ly2
        pin $v metal3 $lx1 $ly1 $lx2 $ly2 $i
        dict set lanes $v [lmap a [list $lx1 $ly1 $lx2 $ly2] {snap $a}]
        incr i
    }

    set width  [snap [expr {[dict get $lane_x [lindex $right_lanes end]] + $lane_w / 2.0}]]
    set height [snap $oy2]
    return [dict create \
        width    $width \
        height   $height \
        pattern  $pattern \
        counts   $counts \
        fingers  $fingers \
        slots    $slots \
        slot_pitch [snap $sp] \
        rows_y   $row_y \
        ring     [list $rx1 $ry1 $rx2 $ry2] \
        outer    [list $ol 0 [snap $ox2] [snap $oy2]] \
        lanes    $lanes \
        ports    $ports \
        nets     $net \
    ]
}
