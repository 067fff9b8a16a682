# ============================================================
# loss.tcl  Loss, start-up and power
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

# Parallel resistance at the tank pins at code k and frequency f.
# Unit Q is measured at 915 MHz and scaled as 1/f (series loss);
# qscale carries the on state from small signal to its swing.
proc sizing::reff {figs k n f cs plan {qscale 1.0} {cpar 0.0}} {
    variable pi
    set w    [expr {2 * $pi * $f}]
    set w915 [expr {2 * $pi * 915e6}]
    set con  [expr {[dict get $figs c_on_ff] * 1e-15}]
    set coff [expr {[dict get $figs c_off_ff] * 1e-15}]
    set qon  [expr {[dict get $figs q_on] * $qscale}]
    set qoff [dict get $figs q_off]
    set cb   [expr {($n - $k) * $con + $k * $coff + $cpar}]
    set gb   [expr {$w * $w / $w915 * (($n - $k) * $con / $qon + $k * $coff / $qoff)}]
    set geff [expr {$gb * [compression $cb $cs]}]
    set ceff [expr {$cs * $cb / ($cs + $cb)}]
    set gw   [expr {[dict get $plan wiring_r_ohm] * pow($w * $ceff, 2)}]
    set gl   [expr {1.0 / [dict get $plan tank rp_ohm]}]
    return [dict create reff [expr {1.0 / ($gl + $geff + $gw)}] \
        g_l $gl g_bank $geff g_wire $gw]
}

# Pick the corner whose value is least (min) or greatest (max);
# ties go to the first corner in name order, whatever the input order
proc sizing::worst {values mode} {
    set best ""
    foreach c [lsort [dict keys $values]] {
        set v [dict get $values $c]
        if {$best eq "" || ($mode eq "min" ? $v < $bv : $v > $bv)} {
            set best $c
            set bv $v
        }
    }
    if {$best eq ""} { error "sizing: no corner to pick from" }
    return [list $best $bv]
}

# Amplitude factor of a corner, from the ideal-tank core runs
proc sizing::amp_factor {corner plan} {
    set f [dict get $plan amp_factor]
    if {![dict exists $f $corner]} {
        error "sizing: no amplitude factor for $corner"
    }
    return [dict get $f $corner]
}

proc sizing::ut {corner} {
    variable corner_temp
    variable k_over_q
    return [expr {$k_over_q * ([dict get $corner_temp $corner] + 273.15)}]
}

# Small-signal start-up margin: (gmn + gmp)/2 over G = 1/Reff, with
# each device at Ib/2 and gm at its ceiling Id/(n Ut)
proc sizing::startup {ib corner reff plan} {
    set gm [expr {$ib / 2.0 / ([dict get $plan slope_n] * [ut $corner])}]
    return [expr {$gm * $reff}]
}

# Worst-state logic leakage of one unit, in A
proc sizing::unit_leak {figs} {
    set m 0.0
    foreach k {ileak_low_na ileak_high_na ileak_row_na} {
        set v [dict get $figs $k]
        if {$v > $m} { set m $v }
    }
    return [expr {$m * 1e-9}]
}
