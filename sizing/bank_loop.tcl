# ============================================================
# bank_loop.tcl  Coarse bank loop resistance from drawn geometry
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it. Stands in for
# the resistance extraction of the coarse bank, which Magic cannot
# finish (signoff/pending): the series resistance of the loop from
# LP through the series capacitor and the bank to LN, worked by hand
# from the drawn geometry of sizing/bank_geometry.tcl and the kit's
# sheet and contact resistances in its Magic technology file.
#
# Each path carries the bank current to loads spread over it. A
# line of resistance r a um, fed at one end, that passes an unloaded
# stretch a and then loads spread evenly over b, costs the loss of
#   r (a + b / 3)
# in series with all its load (tests/loop_hand.test holds this
# against an ngspice ladder). Branches that share the current in
# equal parts add as R / n for n branches, and a branch carrying a
# share s of the current weighs R s^2.

# Sheet (Ohm/sq) and contact (Ohm a cut) resistances of the kit's
# Magic technology file, in Ohm
proc sizing::kit_resist {tech} {
    if {![file readable $tech]} { error "sizing: technology file $tech not found" }
    set fh [open $tech]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach {key pat} {
        li   {^\s*resist\s+\(allli\)/locali\s+(\d+)}
        m1   {^\s*resist\s+\(allm1\)/metal1\s+(\d+)}
        m2   {^\s*resist\s+\(allm2\)/metal2\s+(\d+)}
        m3   {^\s*resist\s+\(allm3\)/metal3\s+(\d+)}
        m4   {^\s*resist\s+\(allm4\)/metal4\s+(\d+)}
        m5   {^\s*resist\s+\(allm5\)/metal5\s+(\d+)}
        mcon {^\s*contact\s+mcon\s+(\d+)}
        via1 {^\s*contact\s+m2c\s+(\d+)}
        via2 {^\s*contact\s+m3c\s+(\d+)}
        via3 {^\s*contact\s+via3\s+(\d+)}
        via4 {^\s*contact\s+via4\s+(\d+)}
    } {
        if {![regexp -line $pat $text -> v]} {
            error "sizing: no $key resistance in $tech"
        }
        dict set out $key [expr {$v / 1000.0}]
    }
    return $out
}

# Loss-equivalent resistance of a line fed at one end: unloaded
# stretch a, then loads spread evenly over b (um), r Ohm a um
proc sizing::line_feed {r a b} {
    foreach v [list $r $a $b] {
        if {![string is double -strict $v] || $v < 0} {
            error "sizing: line_feed needs lengths and a resistance of 0 or more, not '$v'"
        }
    }
    return [expr {$r * ($a + $b / 3.0)}]
}

# One side of the loop, P (strips fed from the left) or N: a dict
# of its parts in Ohm and their total
proc sizing::loop_side {g k side} {
    # Strap pair: merged met4 beside its met5 strip, in parallel
    set r_um [expr {1.0 / ([dict get $g strap_w] / [dict get $k m4] + [dict get $g strip_w] / [dict get $k m5])}]

    # Strips: their rows' share of the current, each fed at the
    # array's edge after the run out to the bottom-plate bus
    set ext [dict get $g ext_$side]
    set strips 0.0
    foreach rows [dict get $g strips_$side] {
        set s [expr {double($rows) / [dict get $g rows]}]
        set r [line_feed $r_um [expr {$ext + [dict get $g offset]}] [dict get $g load]]
        set strips [expr {$strips + $r * $s * $s}]
    }

    # Unit: at each join a gate stack (via1, via2, via3) and the met1
    # gate strap out both ways to the fingers beside it, joins in
    # parallel; then each finger's gate mcon, fingers in parallel;
    # poly and licon are in the kit's varactor model (rg)
    set stack [expr {[dict get $k via1] + [dict get $k via2] + [dict get $k via3]}]
    set gate  [expr {[dict get $k m1] / [dict get $g gate_w] * [dict get $g gate_l] / 2.0}]
    set mcon  [expr {[dict get $k mcon] / [dict get $g mcon_finger] / [dict get $g fingers]}]
    set unit  [expr {(($stack + $gate) / [dict get $g joins] + $mcon) / [dict get $g units]}]

    # Series capacitor: top straps to the TOP bus, bottom plate sheet
    # to the bottom-plate edge, each column in parallel
    set cols  [dict get $g mim_cols]
    set top   [expr {[line_feed [expr {[dict get $k m4] / [dict get $g top_w]}] 0 [dict get $g top_l]] / $cols}]
    set sheet [line_feed [expr {[dict get $k m3] / [dict get $g edge_l]}] 0 [dict get $g sheet_d]]
    set mim   [expr {$top + $sheet}]

    return [dict create strips $strips unit $unit mim $mim total [expr {$strips + $unit + $mim}]]
}

# Both sides and the loop
proc sizing::loop_hand {g k} {
    set p [loop_side $g $k p]
    set n [loop_side $g $k n]
    return [dict create p $p n $n loop [expr {[dict get $p total] + [dict get $n total]}]]
}

# Geometry of sizing/bank_geometry.tcl
proc sizing::load_bank_geometry {path} {
    set keys {rows strap_w strip_w offset load ext_p ext_n strips_p strips_n
              joins gate_w gate_l mcon_finger fingers units mim_cols top_w top_l edge_l sheet_d}
    set v [read_vars $path [concat source $keys]]
    foreach key $keys {
        foreach x [dict get $v $key] { number $x "$key in $path" }
    }
    return $v
}
