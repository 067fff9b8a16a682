# ============================================================
# boavar.tcl  Boavar layout package: rules and drawing engine
# ============================================================
#
# Loaded by Magic with the sky130A technology. Every generator
# draws into the current edit cell in um, from a parameter
# dictionary merged over the rule set below, and returns a
# dictionary with the cell's size and pin positions.

package provide boavar 0.1

namespace eval boavar {
    variable here [file dirname [file normalize [info script]]]
    variable magdir [pwd]
    variable drawn  [dict create]
    variable subcells [dict create]
    variable edit   ""

    # Routing rules (um), from the kit's Magic DRC deck: nwell_s
    # nwell.2a, tap_nwell_s diff/tap.11 (p-tap to n-well),
    # ndiff_nwell_s diff/tap.9 (n-diffusion to n-well), tap_s
    # difftap.3, tap_hw half a guard ring's tap, m1_enc_mcon m1.4,
    # var_enc varac.5 (well over poly), dnw_in and dnw_out the
    # n-well ring over a deep n-well edge (nwell.5a: 1.03 inside,
    # 0.4 outside).
    # v1_hw to v3_h: half sizes of the via pads drawn below.
    variable ruleset [dict create \
        grid            0.005 \
        li_w            0.17  \
        li_s            0.17  \
        m1_w            0.14  \
        m1_s            0.14  \
        m2_w            0.14  \
        m2_s            0.14  \
        m3_w            0.30  \
        m3_s            0.30  \
        m4_w            0.30  \
        m4_s            0.30  \
        mcon            0.17  \
        mcon_pitch      0.36  \
        m1_enc_mcon     0.03  \
        via1            0.26  \
        via2            0.28  \
        via3            0.32  \
        v1_hw           0.13  \
        v1_hl           0.16  \
        v2_m2_h         0.185 \
        v2_m3_hx        0.25  \
        v2_m3_hy        0.20  \
        v3_h            0.25  \
        nwell_s         1.27  \
        tap_nwell_s     0.13  \
        ndiff_nwell_s   0.34  \
        tap_s           0.27  \
        tap_hw          0.085 \
        var_enc         0.15  \
        dnw_in          1.03  \
        dnw_out         0.40  \
    ]
}

# ------------------------------------------------------------
# Size file
# ------------------------------------------------------------

proc boavar::load_sizes {{path ""}} {
    variable here
    if {$path eq ""} {
        set path [file join $here .. .. layout sizes.tcl]
    }
    if {![file readable $path]} {
        error "boavar: size file $path not found"
    }
    namespace eval ::boavar::size {}
    uplevel #0 [list source $path]
    return $path
}

proc boavar::size {name} {
    if {![info exists ::boavar::size::$name]} {
        error "boavar: size $name is not in the size file"
    }
    return [set ::boavar::size::$name]
}

# ------------------------------------------------------------
# Painting primitives (um)
# ------------------------------------------------------------

proc boavar::snap {v} {
    # Round half away from zero, as Magic's box grow does
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc boavar::box_um {x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [snap [set $v]] }
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc boavar::rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Square pad of half-size h around (x, y)
proc boavar::pad {layer x y hx {hy ""}} {
    if {$hy eq ""} { set hy $hx }
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] \
                [expr {$x + $hx}] [expr {$y + $hy}]
}

# Port label on one layer, numbered in the order given
proc boavar::pin {name layer x1 y1 x2 y2 index} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    ::magic::port make $index
    switch -- $name {
        VDD     { ::magic::port use power }
        VSS     { ::magic::port use ground }
        default { ::magic::port use signal }
    }
}

# Net label that is not a port
proc boavar::netlabel {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
}

# ------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------

# Row of mcon cuts along a box that already holds li and met1
proc boavar::mcon_row {x1 y1 x2 y2} {
    variable ruleset
    set c [dict get $ruleset mcon]
    set p [dict get $ruleset mcon_pitch]
    set horiz [expr {($x2 - $x1) >= ($y2 - $y1)}]
    set len   [expr {$horiz ? ($x2 - $x1) : ($y2 - $y1)}]
    set n     [expr {int(floor(($len - $c) / $p)) + 1}]
    set used  [expr {($n - 1) * $p + $c}]
    set start [expr {($horiz ? $x1 : $y1) + ($len - $used) / 2.0}]
    set yc    [expr {($y1 + $y2) / 2.0}]
    set xc    [expr {($x1 + $x2) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$start + $i * $p}]
        if {$horiz} {
            rect mcon $a [expr {$yc - $c / 2.0}] [expr {$a + $c}] [expr {$yc + $c / 2.0}]
        } else {
            rect mcon [expr {$xc - $c / 2.0}] $a [expr {$xc + $c / 2.0}] [expr {$a + $c}]
        }
    }
    return $n
}

# via1 with met1 and met2 pads, longer along dir (h or v)
proc boavar::via1 {x y {dir v}} {
    variable ruleset
    set h [dict get $ruleset v1_hw]
    set e [dict get $ruleset v1_hl]
    if {$dir eq "v"} {
        pad metal1 $x $y $h $e
        pad metal2 $x $y $h $e
    } else {
        pad metal1 $x $y $e $h
        pad metal2 $x $y $e $h
    }
    pad via1 $x $y [expr {[dict get $ruleset via1] / 2.0}]
}

# via2 with met2 and met3 pads; met3 pad 0.4 um high to stay
# inside a 0.4 um line
proc boavar::via2 {x y} {
    variable ruleset
    pad metal2 $x $y [dict get $ruleset v2_m2_h]
    pad metal3 $x $y [dict get $ruleset v2_m3_hx] [dict get $ruleset v2_m3_hy]
    pad via2 $x $y [expr {[dict get $ruleset via2] / 2.0}]
}

# via3 with met3 and met4 pads
proc boavar::via3 {x y} {
    variable ruleset
    pad metal3 $x $y [dict get $ruleset v3_h]
    pad metal4 $x $y [dict get $ruleset v3_h]
    pad via3 $x $y [expr {[dict get $ruleset via3] / 2.0}]
}

# Stack from met1 up to met4 at one point
proc boavar::stack14 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# ------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------
#
# Devices are drawn by the kit's own generators
# (sky130::<device>_draw). The geometry returned here follows
# the placement rules of sky130::mos_draw and sky130::mos_device
# for the options used, so that wiring can land on the device's
# contacts; DRC and LVS of every cell hold it to the drawing.

proc boavar::kit_rule {name} {
    return [dict get $::sky130::ruleset $name]
}

# Place one kit device, drawn in a subcell of its own, centred
# at (x, y); return its geometry (none for a MIM capacitor or a
# resistor, whose generators read their outlines themselves). The
# kit's generators draw at the origin of the edit cell, so each
# device gets a cell.
proc boavar::device {cell dev x y params} {
    variable magdir
    variable drawn
    set p [dict merge [sky130::sky130_fd_pr__${dev}_defaults] $params]
    set g [expr {[string match cap_mim* $dev] || [string match res_* $dev] ? {} \
        : [device_geometry $dev $x $y $p]}]

    variable edit
    if {![dict exists $drawn $cell]} {
        load $cell -silent
        clear_cell
        box 0 0 0 0
        sky130::sky130_fd_pr__${dev}_draw $p
        if {[string match cap_var* $dev]} { var_well $g $x $y }
        cellname filepath $cell $magdir
        save
        dict set drawn $cell $p
        load $edit
    } elseif {[dict get $drawn $cell] ne $p} {
        error "boavar: device cell $cell drawn twice with different parameters"
    }
    box_um $x $y $x $y
    getcell $cell child 0 0 parent ${x}um ${y}um
    return $g
}

# Draw a generator into a subcell of its own, once a session,
# and return its result; place it with getcell
proc boavar::subcell {cell generator params} {
    variable magdir
    variable edit
    variable subcells
    set key [list $generator $params]
    if {[dict exists $subcells $cell]} {
        if {[dict get $subcells $cell key] ne $key} {
            error "boavar: subcell $cell drawn twice with different parameters"
        }
        return [dict get $subcells $cell result]
    }
    set parent $edit
    edit $cell
    box 0 0 0 0
    set result [${generator}_draw $params]
    cellname filepath $cell $magdir
    save
    set edit $parent
    load $parent
    dict set subcells $cell [dict create key $key result $result]
    return $result
}

# Make a cell the edit cell, emptied, for a generator to draw in
proc boavar::edit {cell} {
    variable edit
    load $cell -silent
    clear_cell
    set edit $cell
}

# Remove everything from the edit cell
proc boavar::clear_cell {} {
    box -2000um -2000um 2000um 2000um
    select area
    delete
    select clear
}

# Outline of one bare finger, drawn in a scratch cell: width,
# height, the gate-region centre, and the poly and n-well extents,
# all relative to the finger's origin
proc boavar::finger_box {dev p} {
    variable edit
    load boavar_scratch -silent
    clear_cell
    box 0 0 0 0
    sky130::sky130_fd_pr__${dev}_draw [dict merge $p {nf 1 m 1 guard 0}]
    set u 0.005
    select top cell
    lassign [box values] x1 y1 x2 y2
    foreach {layer key} {varactor g poly p nwell n} {
        box -100um -100um 100um 100um
        select area $layer
        lassign [select bbox] ${key}x1 ${key}y1 ${key}x2 ${key}y2
        select clear
    }
    load $edit
    return [dict create \
        fw      [expr {($x2 - $x1) * $u}] \
        fh      [expr {($y2 - $y1) * $u}] \
        yd      [expr {($gy1 + $gy2) / 2.0 * $u}] \
        poly_lo [expr {$py1 * $u}] \
        poly_hi [expr {$py2 * $u}] \
        well_x1 [expr {$nx1 * $u}] \
        well_x2 [expr {$nx2 * $u}] \
        well_lo [expr {$ny1 * $u}] \
        well_hi [expr {$ny2 * $u}] \
    ]
}

# Kit defaults merged under a device's parameters
proc boavar::kit_params {dev params} {
    return [dict merge [sky130::sky130_fd_pr__${dev}_defaults] $params]
}

proc boavar::device_geometry {dev x y p} {
    variable ruleset
    set w    [dict get $p w]
    set l    [dict get $p l]
    set nf   [dict get $p nf]
    set topc [dict get $p topc]
    set botc [dict get $p botc]
    set cs   [kit_rule contact_size]
    set ps   [kit_rule poly_surround]
    set ge   [kit_rule gate_extension]
    set ds   [kit_rule diff_surround]
    set dgs  [kit_rule diff_gate_space]
    set dts  [kit_rule diff_spacing]

    # Overrides set by the kit's draw procedure of each device
    set g2dc [kit_rule gate_to_diffcont]
    set g2pc [kit_rule gate_to_polycont]
    if {[string match cap_var* $dev]} { set g2dc 0.34 }
    if {[string match pfet* $dev]}    { set g2pc 0.32 }

    # Poly extent above and below the diffusion centre
    set up   [expr {$w / 2.0 + ($topc ? $g2pc + $cs / 2.0 + $ps : $ge)}]
    set down [expr {$w / 2.0 + ($botc ? $g2pc + $cs / 2.0 + $ps : $ge)}]
    set yd   [snap [expr {$y - ($up - $down) / 2.0}]]
    set g    [dict create x $x oy $y w $w l $l nf $nf]

    if {[string match cap_var* $dev]} {
        # Each finger in its own well, dev_sub_space apart (nwell.2a),
        # the well reaching var_enc past the poly (varac.5, var_well)
        set fb    [finger_box $dev $p]
        set fw    [dict get $fb fw]
        set yf    [dict get $fb yd]
        set yd    [snap [expr {$y + $yf}]]
        set dss   [expr {[dict exists $p dev_sub_space] ? \
                        [dict get $p dev_sub_space] : [dict get $ruleset nwell_s]}]
        set pitch [expr {$fw + $dss}]
        set enc   [dict get $ruleset var_enc]
        dict set g well_x1 [snap [dict get $fb well_x1]]
        dict set g well_x2 [snap [dict get $fb well_x2]]
        dict set g well_lo [snap [expr {min([dict get $fb well_lo], [dict get $fb poly_lo] - $enc) - $yf}]]
        dict set g well_hi [snap [expr {max([dict get $fb well_hi], [dict get $fb poly_hi] + $enc) - $yf}]]
        dict set g fh [snap [dict get $fb fh]]
    } else {
        set fw    [expr {$l + 2 * ($g2dc + $cs / 2.0 + $ds)}]
        set fh    [expr {$up + $down}]
        set pitch [expr {$l + 2 * $g2dc}]
        set hx    [expr {(($nf - 1) * $pitch + $fw) / 2.0 + $dts + $ds + $cs / 2.0}]
        set hy    [expr {$fh / 2.0 + $dgs + $ds + $cs / 2.0}]
        # Guard ring: centre line of its contact row
        dict set g ring_hx [snap $hx]
        dict set g ring_hy [snap $hy]
        dict set g fh [snap $fh]
    }

    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [snap [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]]
    }
    set sd {}
    if {[string match cap_var* $dev]} {
        foreach xg $gates {
            lappend sd [snap [expr {$xg - $l / 2.0 - $g2dc}]] \
                       [snap [expr {$xg + $l / 2.0 + $g2dc}]]
        }
    } else {
        for {set j 0} {$j <= $nf} {incr j} {
            lappend sd [snap [expr {$x + ($j - $nf / 2.0) * $pitch}]]
        }
    }

    return [dict merge $g [dict create \
        y $yd pitch [snap $pitch] fw [snap $fw] \
        gates $gates sd $sd \
        gate_top [snap [expr {$yd + $w / 2.0 + $g2pc}]] \
        gate_bot [snap [expr {$yd - $w / 2.0 - $g2pc}]] \
    ]]
}

# Varactor well: the kit's generator stops the well 0.015 um past
# the gate poly; extend it to var_enc (varac.5) on every finger.
# Painted in the device cell, whose origin is (x, y).
proc boavar::var_well {g x y} {
    set yc [expr {[dict get $g y] - $y}]
    foreach xg [dict get $g gates] {
        set xc [expr {$xg - $x}]
        rect nwell [expr {$xc + [dict get $g well_x1]}] [expr {$yc + [dict get $g well_lo]}] \
                   [expr {$xc + [dict get $g well_x2]}] [expr {$yc + [dict get $g well_hi]}]
    }
}

# Substrate guard ring of the kit's guard-ring procedure, drawn in
# a subcell of its own centred at (x, y), gw by gh between the
# centre lines of its contact rows
proc boavar::guard_ring {cell x y gw gh} {
    variable magdir
    variable edit
    variable ruleset
    set p [dict merge $::sky130::ruleset \
        {plus_diff_type psd plus_contact_type psc sub_type psub}]
    load $cell -silent
    clear_cell
    box 0 0 0 0
    sky130::guard_ring $gw $gh $p

    # Erase the substrate type that the procedure fills the ring
    # with: inside it lie the n-wells of the cell's other subcells
    set t [dict get $ruleset tap_hw]
    box_um [expr {-$gw / 2.0 + $t}] [expr {-$gh / 2.0 + $t}] \
           [expr {$gw / 2.0 - $t}] [expr {$gh / 2.0 - $t}]
    erase pwell
    cellname filepath $cell $magdir
    save
    load $edit
    box_um $x $y $x $y
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Bounding box and label boxes (um) of a cell already built, in its
# own coordinates
proc boavar::child_geometry {cell labels} {
    variable edit
    set u 0.005
    load $cell
    select top cell
    set g [dict create bbox [lmap v [box values] {snap [expr {$v * $u}]}]]
    foreach name $labels {
        select top cell
        findlabel $name
        set b [box values]
        if {[llength $b] != 4} {
            load $edit
            error "boavar: cell $cell has no label $name"
        }
        dict set g $name [lmap v $b {snap [expr {$v * $u}]}]
    }
    select clear
    load $edit
    return $g
}

# Resistor array of the kit's generator, drawn in a scratch cell:
# unit centres' x, the end contacts' centre y and the guard ring's
# centre lines, all about the device's origin
proc boavar::res_plan {p} {
    variable edit
    load boavar_scratch -silent
    clear_cell
    box 0 0 0 0
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $p
    set u 0.005
    set g [dict create]
    foreach layer {xpolyres xpolycontact psubdiffcont metal1} {
        box -200um -200um 200um 200um
        select area $layer
        set b [select bbox]
        select clear
        if {[llength $b] != 4} {
            load $edit
            error "boavar: kit resistor has no $layer"
        }
        dict set g $layer [lmap v $b {expr {$v * $u}}]
    }
    load $edit
    set nx [dict get $p nx]
    set w  [dict get $p w]
    lassign [dict get $g xpolyres] rx1 ry1 rx2 ry2
    lassign [dict get $g xpolycontact] cx1 cy1 cx2 cy2
    lassign [dict get $g psubdiffcont] gx1 gy1 gx2 gy2
    set pitch [expr {$nx > 1 ? ($rx2 - $rx1 - $w) / ($nx - 1) : 0}]
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend xs [snap [expr {$rx1 + $w / 2.0 + $i * $pitch}]]
    }
    set hc [expr {[kit_rule contact_size] / 2.0}]
    return [dict create \
        xs     $xs \
        end_y  [snap [expr {($ry2 + $cy2) / 2.0}]] \
        end_lo [snap $ry2] \
        end_hi [snap $cy2] \
        ring   [list [snap [expr {$gx1 + $hc}]] [snap [expr {$gy1 + $hc}]] \
                     [snap [expr {$gx2 - $hc}]] [snap [expr {$gy2 - $hc}]]] \
        outer  [lmap v [dict get $g metal1] {snap $v}] \
    ]
}

# ------------------------------------------------------------
# Generators
# ------------------------------------------------------------

source [file join $boavar::here unit_logic.tcl]
source [file join $boavar::here coarse_unit.tcl]
source [file join $boavar::here fine_unit.tcl]
source [file join $boavar::here dummy.tcl]
source [file join $boavar::here guard_ring.tcl]
source [file join $boavar::here decoder.tcl]
source [file join $boavar::here mim_decap.tcl]
source [file join $boavar::here centroid.tcl]
source [file join $boavar::here core.tcl]
source [file join $boavar::here tiler.tcl]
source [file join $boavar::here coarse_bank.tcl]
source [file join $boavar::here fine_bank.tcl]
