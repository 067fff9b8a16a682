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
    variable edit   ""

    # Routing rules (um), from the kit's Magic DRC deck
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
        via1            0.26  \
        via2            0.28  \
        via3            0.32  \
        nwell_s         1.27  \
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
    set h 0.13
    set e 0.16
    if {$dir eq "v"} {
        pad metal1 $x $y $h $e
        pad metal2 $x $y $h $e
    } else {
        pad metal1 $x $y $e $h
        pad metal2 $x $y $e $h
    }
    pad via1 $x $y $h
}

# via2 with met2 and met3 pads; met3 pad 0.4 um high to stay
# inside a 0.4 um line
proc boavar::via2 {x y} {
    pad metal2 $x $y 0.185
    pad metal3 $x $y 0.25 0.2
    pad via2 $x $y 0.14
}

# via3 with met3 and met4 pads
proc boavar::via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    pad via3 $x $y 0.16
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
# at (x, y); return its geometry. The kit's generators draw at
# the origin of the edit cell, so each device gets a cell.
proc boavar::device {cell dev x y params} {
    variable magdir
    variable drawn
    set p [dict merge [sky130::sky130_fd_pr__${dev}_defaults] $params]
    set g [device_geometry $dev $x $y $p]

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
# height, and the gate-region centre and poly extent in y, all
# relative to the finger's origin
proc boavar::finger_box {dev p} {
    variable edit
    load boavar_scratch -silent
    clear_cell
    box 0 0 0 0
    sky130::sky130_fd_pr__${dev}_draw [dict merge $p {nf 1 m 1 guard 0}]
    set u 0.005
    select top cell
    lassign [box values] x1 y1 x2 y2
    box -100um -100um 100um 100um
    select area varactor
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    box -100um -100um 100um 100um
    select area poly
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load $edit
    return [dict create \
        fw      [expr {($x2 - $x1) * $u}] \
        fh      [expr {($y2 - $y1) * $u}] \
        yd      [expr {($gy1 + $gy2) / 2.0 * $u}] \
        poly_lo [expr {$py1 * $u}] \
        poly_hi [expr {$py2 * $u}] \
    ]
}

proc boavar::device_geometry {dev x y p} {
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

    set poly_hy [expr {max($up, $down)}]
    set well_hy 0
    set yd [snap [expr {$y - ($up - $down) / 2.0}]]
    if {[string match cap_var* $dev]} {
        # Each finger sits in its own well, 1.27 um apart (nwell.2a)
        set fb [finger_box $dev $p]
        set fw [dict get $fb fw]
        set fh [dict get $fb fh]
        set yd [snap [expr {$y + [dict get $fb yd]}]]
        set poly_hy [expr {max([dict get $fb poly_hi] - [dict get $fb yd], \
                               [dict get $fb yd] - [dict get $fb poly_lo])}]
        set pitch [expr {$fw + 1.27}]
        set ext   [expr {0.14 + $ds + $cs / 2.0}]
        set hx    [expr {(($nf - 1) * $pitch + $fw) / 2.0 + $ext}]
        set hy    [expr {$fh / 2.0 + $ext}]
        if {[dict exists $p set_y_to_guard]} {
            set hy [expr {$fh / 2.0 + [dict get $p set_y_to_guard]}]
        }
        set well_hy [expr {max($fh / 2.0, $poly_hy + 0.15)}]
    } else {
        set fw    [expr {$l + 2 * ($g2dc + $cs / 2.0 + $ds)}]
        set fh    [expr {$up + $down}]
        set pitch [expr {$l + 2 * $g2dc}]
        set hx    [expr {(($nf - 1) * $pitch + $fw) / 2.0 + $dts + $ds + $cs / 2.0}]
        set hy    [expr {$fh / 2.0 + $dgs + $ds + $cs / 2.0}]
    }

    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [snap [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]]
    }
    set sd {}
    if {[string match cap_var* $dev]} {
        foreach g $gates {
            lappend sd [snap [expr {$g - $l / 2.0 - $g2dc}]] \
                       [snap [expr {$g + $l / 2.0 + $g2dc}]]
        }
    } else {
        for {set j 0} {$j <= $nf} {incr j} {
            lappend sd [snap [expr {$x + ($j - $nf / 2.0) * $pitch}]]
        }
    }

    # Guard ring: centre line of its contact row
    return [dict create \
        x $x y $yd oy $y w $w l $l nf $nf pitch [snap $pitch] \
        fw [snap $fw] fh [snap $fh] \
        gates $gates sd $sd \
        gate_top [snap [expr {$yd + $w / 2.0 + $g2pc}]] \
        gate_bot [snap [expr {$yd - $w / 2.0 - $g2pc}]] \
        ring_hx [snap $hx] ring_hy [snap $hy] \
        poly_hy [snap $poly_hy] well_hy [snap $well_hy] \
    ]
}

# Varactor well: the kit's generator stops the well 0.015 um past
# the gate poly; extend it to 0.15 um (varac.5) on every finger.
# Painted in the device cell, whose origin is (x, y).
proc boavar::var_well {g x y} {
    set hx [expr {[dict get $g fw] / 2.0}]
    set hy [dict get $g well_hy]
    set yc [expr {[dict get $g y] - $y}]
    foreach xg [dict get $g gates] {
        set xc [expr {$xg - $x}]
        rect nwell [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]
    }
}

# Guard ring distance (set_y_to_guard of sky130::mos_draw) that
# keeps the ring's tap 0.13 um from the extended varactor well
proc boavar::var_guard {dev params} {
    set p  [dict merge [sky130::sky130_fd_pr__${dev}_defaults] $params]
    set g  [device_geometry $dev 0 0 $p]
    set yd [dict get $g y]
    set hy [dict get $g well_hy]
    set reach [expr {max(abs($yd - $hy), abs($yd + $hy))}]
    return [snap [expr {$reach + 0.13 + 0.085 - [dict get $g fh] / 2.0}]]
}

# ------------------------------------------------------------
# Generators
# ------------------------------------------------------------

source [file join $boavar::here unit_logic.tcl]
source [file join $boavar::here coarse_unit.tcl]
