# ============================================================
# mim_decap.tcl  Array of cap_mim_m3_1 units with shared plates
# ============================================================
#
# Rows of equal cap_mim_m3_1 units, each drawn by the kit's own
# generator in one device subcell, inside a p-tap ring on VSS.
# The count is the least that reaches the target at the kit's
# typical capacitance per area and perimeter, read from the kit's
# model files. Units fill the rows from the bottom, left to right;
# only the top row may be short.
#
# The units' met3 bottom plates are joined into one sheet. Each
# column has two met4 straps: the top plates' strap over the
# plates' own met4, and the bottom plates' strap over the kit's
# via3 contact column on the right of each unit. The top straps
# end on the TOP bus above the array, the bottom straps on the
# BOT bus below it. The bottom plate is met3, so its capacitance
# to the substrate lands on VSS through the ring.
#
# Local origin: lower-left corner of the ring's centre lines.

# mim_s: met3 between units, the kit's own array spacing, which
# keeps each mimcap 1.4 um from its neighbour's met3 (capm.11,
# 1.34 um). top_s: the kit's met4 surround of the top plate's
# contact, past which the bottom strap keeps strap_gap. cols, when
# given, sets the column count in place of mim_shape's choice.
proc boavar::mim_decap_defaults {} {
    return [dict create \
        target_pf  ""   \
        unit       [size mim_unit] \
        bus_w      2.0  \
        bus_gap    0.6  \
        strap_gap  0.6  \
        ring_gap   2.0  \
        aspect_max 2.0  \
        cols       ""   \
        mim_s      1.2  \
        top_s      0.005 \
        rail_w     0.30 \
    ]
}

# ------------------------------------------------------------
# Capacitance arithmetic
# ------------------------------------------------------------

# Typical-corner values of the kit's MIM model: camimc (fF/um2),
# cpmimc (fF/um) and the drawn-to-real width change m3_dw + tol_m3
# (um), as the model subcircuit sky130_fd_pr__cap_mim_m3_1 uses them
proc boavar::mim_model {{kit ""}} {
    if {$kit eq ""} {
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set kit [file join $root sky130A libs.tech ngspice]
    }
    set num {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([munpf]?)}
    set m [dict create]
    foreach {key file scale} {
        camimc r+c/res_typical__cap_typical__lin.spice 1e15
        cpmimc r+c/res_typical__cap_typical__lin.spice 1e15
        m3_dw  sky130_fd_pr__model__r+c.model.spice    1e6
        tol_m3 r+c/res_typical__cap_typical.spice      1e6
    } {
        set path [file join $kit $file]
        if {![file readable $path]} {
            error "boavar: kit model file $path not found"
        }
        set fh [open $path]
        set text [read $fh]
        close $fh
        if {![regexp -line "^\\+?\\s*$key\\s*=\\s*$num\\s*(?:;.*)?\$" $text -> v suffix]} {
            error "boavar: no value of $key in $path"
        }
        set mult [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $suffix]
        dict set m $key [expr {$v * $mult * $scale}]
    }
    return [dict create \
        carea [dict get $m camimc] \
        cperi [dict get $m cpmimc] \
        dw    [expr {[dict get $m m3_dw] + [dict get $m tol_m3]}]]
}

# One unit's capacitance (fF) from its drawn w and l (um)
proc boavar::mim_unit_ff {w l model} {
    set wc [expr {$w + [dict get $model dw]}]
    set lc [expr {$l + [dict get $model dw]}]
    return [expr {[dict get $model carea] * $wc * $lc \
        + [dict get $model cperi] * 2.0 * ($wc + $lc)}]
}

# Least count of units of cunit_ff that reaches target_pf. A
# ratio within 1e-9 of a whole number counts as that number, so
# that rounding in the division adds no unit
proc boavar::mim_count {target_pf cunit_ff} {
    if {![string is double -strict $target_pf] || $target_pf <= 0} {
        error "boavar: mim_decap needs a target capacitance in pF, not '$target_pf'"
    }
    if {![string is double -strict $cunit_ff] || $cunit_ff <= 0} {
        error "boavar: mim_decap needs a unit capacitance in fF, not '$cunit_ff'"
    }
    set ratio [expr {$target_pf * 1000.0 / $cunit_ff}]
    return [expr {max(1, int(ceil($ratio - 1e-9)))}]
}

# Rows and columns for n units of pitch px by py: the fewest empty
# places in the top row with the array's sides within aspect_max
# of each other, then the squarest; the squarest of all where no
# shape keeps within aspect_max (one to three units)
proc boavar::mim_shape {n px py {aspect_max 2.0}} {
    set best ""
    set square ""
    for {set cols 1} {$cols <= $n} {incr cols} {
        set rows  [expr {($n + $cols - 1) / $cols}]
        set skew  [expr {abs(log(($cols * $px) / ($rows * $py)))}]
        set empty [expr {$rows * $cols - $n}]
        if {$square eq "" || $skew < [lindex $square 1]} {
            set square [list $empty $skew $rows $cols]
        }
        if {$skew > log($aspect_max)} continue
        if {$best eq "" || $empty < [lindex $best 0]
                || ($empty == [lindex $best 0] && $skew < [lindex $best 1])} {
            set best [list $empty $skew $rows $cols]
        }
    }
    if {$best eq ""} { set best $square }
    return [lrange $best 2 3]
}

# ------------------------------------------------------------
# Unit outline
# ------------------------------------------------------------

# Layer extents of one kit unit drawn in a scratch cell, relative
# to the unit's centre: metal3 (plate and contact column),
# mimcap, mimcc (the top plate's contact) and via3 (the bottom
# plate's contact column)
proc boavar::mim_unit_box {p} {
    variable edit
    load boavar_scratch -silent
    clear_cell
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge $p {nx 1 ny 1}]
    set u 0.005
    set g [dict create]
    foreach layer {metal3 mimcap mimcc via3 metal4} {
        box -100um -100um 100um 100um
        select area $layer
        set b [select bbox]
        select clear
        if {[llength $b] != 4} {
            load $edit
            error "boavar: kit MIM unit has no $layer"
        }
        dict set g $layer [lmap v $b {snap [expr {$v * $u}]}]
    }
    load $edit
    return $g
}

# ------------------------------------------------------------
# Generator
# ------------------------------------------------------------

proc boavar::mim_decap_draw {{params {}}} {
    variable ruleset
    variable edit
    set p [dict merge $ruleset [mim_decap_defaults] $params]
    dict with p {}
    if {![dict exists $unit w] || ![dict exists $unit l]
            || ![string is double -strict [dict get $unit w]]
            || ![string is double -strict [dict get $unit l]]} {
        error "boavar: mim_decap needs a unit {w W l L} in um, not '$unit'"
    }
    set uw [dict get $unit w]
    set ul [dict get $unit l]
    set cell $edit

    # Count from the target at the kit's typical corner
    set model [mim_model]
    set cu    [mim_unit_ff $uw $ul $model]
    set n     [mim_count $target_pf $cu]

    # Unit outline and pitch: one mim_s of met3 between units
    set kp [kit_params cap_mim_m3_1 [dict create w $uw l $ul nx 1 ny 1 \
        bconnect 0 tconnect 0]]
    set ub [mim_unit_box $kp]
    lassign [dict get $ub metal3] m3x1 m3y1 m3x2 m3y2
    lassign [dict get $ub mimcc]  ccx1 ccy1 ccx2 ccy2
    lassign [dict get $ub mimcap] mcx1 mcy1 mcx2 mcy2
    lassign [dict get $ub via3]   v3x1 v3y1 v3x2 v3y2
    lassign [dict get $ub metal4] m4x1 m4y1 m4x2 m4y2
    set px [expr {$m3x2 - $m3x1 + $mim_s}]
    set py [expr {$m3y2 - $m3y1 + $mim_s}]
    if {$cols eq ""} {
        lassign [mim_shape $n $px $py $aspect_max] rows cols
    } elseif {![string is integer -strict $cols] || $cols < 1 || $cols > $n} {
        error "boavar: mim_decap needs cols from 1 to its $n units, not '$cols'"
    } else {
        set rows [expr {($n + $cols - 1) / $cols}]
    }

    # Straps in the unit's frame: top over the plate's contact,
    # bottom from strap_gap past the plate's met4 to the column's edge
    set top_x1 $ccx1
    set top_x2 $ccx2
    set bot_x1 [expr {$ccx2 + $top_s + $strap_gap}]
    set bot_x2 $m4x2
    if {$bot_x1 < $mcx2 || $bot_x1 > $v3x1} {
        error "boavar: mim_decap bottom strap at $bot_x1 um is not between the mimcap ($mcx2) and its contact column ($v3x1)"
    }

    # Array frame: ring centre lines at 0, first unit's met3 at
    # the ring's inner side plus ring_gap, buses above and below
    set t  [dict get $ruleset tap_hw]
    set x0 [expr {$t + $ring_gap - $m3x1}]
    set y_botbus1 [expr {$t + $ring_gap}]
    set y_botbus2 [expr {$y_botbus1 + $bus_w}]
    set y0 [expr {$y_botbus2 + $bus_gap - $m3y1}]
    set y_top  [expr {$y0 + ($rows - 1) * $py + $m3y2}]
    set y_topbus1 [expr {$y_top + $bus_gap}]
    set y_topbus2 [expr {$y_topbus1 + $bus_w}]
    set gw [snap [expr {$x0 + ($cols - 1) * $px + $m3x2 + $ring_gap + $t}]]
    set gh [snap [expr {$y_topbus2 + $ring_gap + $t}]]

    # Units, bottom row first
    set k 0
    set coltop [lrepeat $cols 0]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols && $k < $n} {incr c} {
            set x [snap [expr {$x0 + $c * $px}]]
            set y [snap [expr {$y0 + $r * $py}]]
            device ${cell}_unit cap_mim_m3_1 $x $y $kp
            lset coltop $c $r
            incr k
        }
    }

    # Shared bottom plate: each row's met3 joined across the gaps
    # between its units and to the row below, so the bottom plates
    # form one met3 sheet under the placed units only
    for {set r 0} {$r < $rows} {incr r} {
        set in_row [expr {min($cols, $n - $r * $cols)}]
        set y  [expr {$y0 + $r * $py}]
        set x2 [expr {$x0 + ($in_row - 1) * $px + $m3x2}]
        set y1 [expr {$r == 0 ? $y + $m3y1 : $y - $py + $m3y2}]
        rect metal3 [expr {$x0 + $m3x1}] $y1 $x2 [expr {$y + $m3y2}]
    }

    # Column straps: top plates up to the TOP bus, bottom plates
    # down to the BOT bus
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$x0 + $c * $px}]
        rect metal4 [expr {$x + $top_x1}] [expr {$y0 + $ccy1}] \
                    [expr {$x + $top_x2}] $y_topbus1
        rect metal4 [expr {$x + $bot_x1}] $y_botbus2 \
                    [expr {$x + $bot_x2}] [expr {$y0 + [lindex $coltop $c] * $py + $m4y2}]
    }
    set xl [expr {$x0 + $top_x1}]
    set xr [expr {$x0 + ($cols - 1) * $px + $bot_x2}]
    rect metal4 $xl $y_topbus1 $xr $y_topbus2
    rect metal4 $xl $y_botbus1 $xr $y_botbus2

    # VSS ring with met1 along its lower side
    guard_ring ${cell}_ring [expr {$gw / 2.0}] [expr {$gh / 2.0}] $gw $gh
    set c2 [expr {$mcon / 2.0}]
    set hr [expr {$rail_w / 2.0}]
    rect metal1 [expr {-$t}] [expr {-$hr}] [expr {$gw + $t}] $hr
    mcon_row [expr {$t + $c2}] [expr {-$c2}] [expr {$gw - $t - $c2}] $c2

    # Ports: top plate first
    pin TOP metal4 $xl $y_topbus1 $xr $y_topbus2 1
    pin BOT metal4 $xl $y_botbus1 $xr $y_botbus2 2
    pin VSS metal1 [expr {-$t}] [expr {-$hr}] [expr {$gw + $t}] $hr 3

    set c_pf [expr {$n * $cu / 1000.0}]
    puts [format "mim_decap: %s %d units of %.3f x %.3f um in %d rows x %d columns, %.2f fF each, expected %.3f pF at tt for a target of %s pF" \
        $cell $n $uw $ul $rows $cols $cu $c_pf $target_pf]

    return [dict create \
        width   $gw \
        height  $gh \
        count   $n \
        rows    $rows \
        cols    $cols \
        unit    [dict create w $uw l $ul] \
        unit_ff [format %.3f $cu] \
        c_pf    [format %.4f $c_pf] \
        pitch   [list [snap $px] [snap $py]] \
        pins    [dict create \
            TOP [list [snap $y_topbus1] [snap $y_topbus2]] \
            BOT [list [snap $y_botbus1] [snap $y_botbus2]]] \
    ]
}
