# ============================================================
# analysis.tcl  Whole analysis: every corner, tail, power, high end
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

# Small-signal tank at every corner. Without bank figures the coarse
# bank is the unit model: 255 units and the bottom plates behind Cs,
# the fixed lines at the tank, unit loss and the wiring_r_ohm loop.
# With them (sizing/bank.tcl) bank_ac's ends and loss stand for the
# units, the plates and the wiring, and the hand loop for the loop
# line; the unit model's curve still gives the steps, the DNL and the
# largest frequency step, set on bank_ac's code-255 end.
proc sizing::analyse {units plan {blocks ""} {core ""} {bank ""}} {
    set l    [dict get $plan tank l_h]
    set pad  [dict get $plan tank pad_f]
    set n    [dict get $plan bank units]

    set res [dict create corners {}]
    dict for {c figs} [dict get $units corners] {
        set pt   [corner_parts $plan $blocks $c $figs $core $bank]
        set drawn [dict get $pt bank]
        set cs   [dict get $pt cs]
        set cpar [dict get $pt cpar]
        set ctank_fix [expr {[dict get $pt cfix_tank] + $pad}]
        set con  [expr {[dict get $figs c_on_ff] * 1e-15}]
        set coff [expr {[dict get $figs c_off_ff] * 1e-15}]
        lassign [bank_curve $con $coff $n $cs $cpar] raw eff
        set st   [steps $eff]
        set d    [dnl $st]
        if {$drawn eq ""} {
            set bank0   [lindex $eff 0]
            set bank255 [lindex $eff end]
            set curve_fix $ctank_fix
        } else {
            set bank0   [dict get $drawn c0]
            set bank255 [dict get $drawn c255]
            set curve_fix [expr {$ctank_fix + $bank255 - [lindex $eff end]}]
        }
        set c_low  [expr {$ctank_fix + $bank0}]
        set c_high [expr {$ctank_fix + $bank255}]
        set f_low  [freq $c_low $l]
        set f_high [freq $c_high $l]
        lassign [max_freq_step $eff $curve_fix $l] dfc at
        if {$drawn eq ""} {
            set r0   [reff $figs 0 $n $f_low $cs $plan 1.0 $cpar]
            set r255 [reff $figs $n $n $f_high $cs $plan 1.0 $cpar]
            set side_raw0   [lindex $raw 0]
            set side_raw255 [lindex $raw end]
        } else {
            set r0   [reff_bank $drawn 0 $f_low $plan]
            set r255 [reff_bank $drawn 255 $f_high $plan]
            set side_raw0   [dict get $drawn raw0]
            set side_raw255 [dict get $drawn raw255]
        }
        dict set res corners $c [dict create \
            parts $pt bank $drawn cs $cs cpar $cpar cfix [dict get $pt cfix] ctank_fix $ctank_fix \
            raw0 [lindex $raw 0] raw255 [lindex $raw end] \
            eff0 [lindex $eff 0] eff255 [lindex $eff end] \
            side_raw0 $side_raw0 side_raw255 $side_raw255 \
            bank0 $bank0 bank255 $bank255 \
            comp0 [compression [lindex $raw 0] $cs] \
            comp255 [compression [lindex $raw end] $cs] \
            dnl $d step_max [tcl::mathfunc::max {*}$st] \
            c_low $c_low c_high $c_high f_low $f_low f_high $f_high \
            df_coarse $dfc df_at $at \
            cover [coverage $f_low $f_high] \
            r0 $r0 r255 $r255 \
            leak [unit_leak $figs] \
        ]
    }
    set fx [dict create]
    dict for {c r} [dict get $res corners] { dict set fx $c [dict get $r cfix] }
    dict set res cfix [lindex [worst $fx max] 1]
    return $res
}

# Tail current for the amplitude target at the worst corner
proc sizing::tail {res plan {factors ""}} {
    set target [dict get $plan supply amp_target_v]
    set need [dict create]
    dict for {c r} [dict get $res corners] {
        set rmin [expr {min([dict get $r r0 reff], [dict get $r r255 reff])}]
        if {$factors eq ""} {
            set k [amp_factor $c $plan]
        } else {
            set k [dict get $factors $c]
        }
        dict set need $c [expr {$target / ($k * $rmin)}]
    }
    return [list $need [worst $need max]]
}

# Leakage of both banks, every unit at its worst state, and the
# four decoders at one corner, in A
proc sizing::bank_leak {r plan} {
    set n  [dict get $plan bank units]
    set pt [dict get $r parts]
    return [expr {$n * ([dict get $r leak] + [dict get $pt fine_leak]) + [dict get $pt decoders_a]}]
}

# Supply power at every corner: the tail ib with the reference,
# dividers and leakage; or, with the measured core, the supply
# bench's greater end, which holds the tail, the reference, the
# core's divider and the leakage, plus the bank bias dividers
# that the bench leaves out
proc sizing::power {res plan ib {core ""}} {
    set s [dict get $plan supply]
    set p [dict create]
    dict for {c r} [dict get $res corners] {
        set leak [bank_leak $r $plan]
        if {$core eq ""} {
            set total [expr {[dict get $s vdd_v] * ($ib + [dict get $s iref_a] \
                             + [dict get $s bias_a] + $leak)}]
        } else {
            set k [dict get $core corners $c]
            set total [expr {max([dict get $k power_c0_uw], [dict get $k power_c255_uw]) * 1e-6 \
                             + [dict get $s vdd_v] * [dict get $s bias_a]}]
        }
        dict set p $c [dict create leak $leak total $total]
    }
    return $p
}

# Measured core at code 0: the tail current the bench drew, from
# its VDD current less the reference and the leakage source (the
# core's own divider stays in), and the amplitude factor, peak
# over tail times the Reff of the bench tank it ran on. Take that
# Reff from the bench's deck, not from this analysis: once the tank
# here moves, the factor would carry the new Reff and the tail for
# the target would not move with it.
proc sizing::core_factors {res plan core} {
    set s   [dict get $plan supply]
    set out [dict create]
    dict for {c r} [dict get $res corners] {
        set k    [dict get $core corners $c]
        set itail [expr {[dict get $k power_c0_uw] * 1e-6 / [dict get $s vdd_v] \
                         - [dict get $s iref_a] - [bank_leak $r $plan]}]
        if {$itail <= 0} {
            error "sizing: core at $c draws no tail current beside the reference and leakage"
        }
        dict set out $c [dict create itail $itail rbench [dict get $k rbench_c0_ohm] \
            factor [expr {[dict get $k amp_c0_v] / ($itail * [dict get $k rbench_c0_ohm])}]]
    }
    return $out
}

# High end with the off state at its code-255 swing: the ideal-tank
# code-255 peak scaled by the tail, or the core bench's, divided down
# by Cs to the bank nodes, half a side; only the bare fingers grow,
# wiring does not. With the drawn bank the growth of 255 off units
# goes behind Cs on top of bank_ac's code-255 bank side.
proc sizing::high_end {res units plan geom sweep ib {core ""}} {
    set l    [dict get $plan tank l_h]
    set n    [dict get $plan bank units]
    set out  [dict create]
    dict for {c r} [dict get $res corners] {
        set cs    [dict get $r cs]
        set fix   [dict get $r ctank_fix]
        set drawn [dict get $r bank]
        if {$core eq ""} {
            set v255 [expr {[dict get $plan amp255 $c] * $ib / [dict get $plan amp_ref_a]}]
        } else {
            set v255 [dict get $core corners $c amp_c255_v]
        }
        set side  [expr {$v255 / 2.0 * $cs / ($cs + [dict get $r side_raw255])}]
        set g     [off_growth $sweep $c [dict get $geom w] [dict get $geom l] [dict get $geom bias] $side]
        set cfing [finger_off $sweep $c [dict get $geom w] [dict get $geom l] [dict get $geom bias]]
        set dc    [expr {[dict get $geom nf] / 2.0 * $cfing * $g}]
        set coff  [expr {[dict get $units corners $c c_off_ff] * 1e-15 + $dc}]
        if {$drawn eq ""} {
            set raw       [expr {$n * $coff + [dict get $r cpar]}]
            set bank_high [expr {$cs * $raw / ($cs + $raw)}]
        } else {
            set raw       [expr {[dict get $drawn raw255] + $n * $dc}]
            set bank_high [expr {[dict get $drawn c255] + $cs * $raw / ($cs + $raw) \
                                 - $cs * [dict get $drawn raw255] / ($cs + [dict get $drawn raw255])}]
        }
        set chigh [expr {$fix + $bank_high}]

        # Block fixed part that would put this corner at the target
        set cmax  [expr {[tank_c [dict get $plan targets f_high_hz] $l] - $bank_high \
                         - [dict get $plan tank pad_f] + [dict get $r parts cref]}]
        dict set out $c [dict create v255 $v255 side $side growth $g dc $dc c_off_ls $coff \
            bank_ls $bank_high c_high $chigh f_high [freq $chigh $l] fix_at_target $cmax]
    }
    return $out
}

# Whole evaluation of one unit: small-signal bank, tail for the
# amplitude target with the on state at its code-0 swing and its
# mean Q under mismatch, power, large-signal high end and the
# DNL-fail chance. mm holds step_sigma, samples and q_on_mean of
# the unit's mismatch run at tt_room.
proc sizing::evaluate {units plan geom sweep mm {blocks ""} {core ""} {bank ""}} {
    variable dnl_limit
    variable dnl_samples
    set res    [analyse $units $plan $blocks $core $bank]
    set n      [dict get $plan bank units]
    set target [dict get $plan supply amp_target_v]
    set sigma  [dict get $mm step_sigma]
    set nsig   [dict get $mm samples]
    if {![dict exists $units corners tt_room]} {
        error "sizing: the unit has no tt_room figures to set its mismatch Q against"
    }
    set qmm [expr {double([dict get $mm q_on_mean]) / [dict get $units corners tt_room q_on]}]

    dict for {c r} [dict get $res corners] {
        set cs    [dict get $r cs]
        set side0 [expr {$target / 2.0 * $cs / ($cs + [dict get $r side_raw0])}]
        set qr    [on_q_ratio $sweep $c [dict get $geom w] [dict get $geom l] \
                       [dict get $geom bias] $side0]
        set figs  [dict get $units corners $c]
        dict set res corners $c qratio0 $qr
        dict set res corners $c side0 $side0
        if {[dict get $r bank] eq ""} {
            dict set res corners $c r0 [reff $figs 0 $n [dict get $r f_low] $cs $plan \
                [expr {$qr * $qmm}] [dict get $r cpar]]
        } else {
            dict set res corners $c r0 [reff_bank [dict get $r bank] 0 [dict get $r f_low] $plan \
                [expr {$qr * $qmm}]]
        }
    }
    set cf ""
    set factors ""
    if {$core ne ""} {
        set cf [core_factors $res $plan $core]
        set factors [dict create]
        dict for {c v} $cf { dict set factors $c [dict get $v factor] }
    }
    lassign [tail $res $plan $factors] need pick
    lassign $pick cw ib

    set he [high_end $res $units $plan $geom $sweep $ib $core]
    set pw [power $res $plan $ib $core]

    set highs  [dict create]
    set totals [dict create]
    dict for {c h} $he { dict set highs $c [dict get $h f_high] }
    dict for {c p} $pw { dict set totals $c [dict get $p total] }

    # Systematic steps of the worst corner for the chance
    set chances [dict create]
    set bound   [sigma_bound $sigma $nsig]
    dict for {c figs} [dict get $units corners] {
        set r [dict get $res corners $c]
        lassign [bank_curve [expr {[dict get $figs c_on_ff] * 1e-15}] \
                            [expr {[dict get $figs c_off_ff] * 1e-15}] $n \
                            [dict get $r cs] [dict get $r cpar]] raw eff
        set st [steps $eff]
        dict set chances $c [dict create steps $st \
            est   [dnl_fail_chance $st $sigma $dnl_samples $dnl_limit] \
            bound [dnl_fail_chance $st $bound $dnl_samples $dnl_limit]]
    }
    # The DNL rows run their samples at the typical corners only
    set cb [dict create]
    dict for {c ch} $chances {
        if {[string match tt_* $c]} { dict set cb $c [dict get $ch bound] }
    }

    set fixes [dict create]
    dict for {c h} $he { dict set fixes $c [dict get $h fix_at_target] }
    set fh [worst $highs min]
    set fx [worst $fixes min]
    set pp [worst $totals max]
    set ch [worst $cb max]
    return [dict merge [dict create res $res need $need tail_corner $cw ib $ib qmm $qmm core $cf \
        high $he power $pw chances $chances sigma $sigma bound $bound nsig $nsig \
        worst_high $fh worst_fix $fx worst_power $pp worst_chance $ch] \
        [judge [lindex $ch 1] [lindex $fh 1] [lindex $pp 1] [dict get $plan targets]]]
}

# Bench tank of the core bench at every corner (architecture 3.1):
# what the tank holds at each coarse end besides the core and the
# pads, as one capacitor and one resistor across LP and LN, and the
# banks' and decoders' leakage. The high end takes the off state at
# its code-255 swing; the resistor leaves out the inductor's own.
proc sizing::bench_tank {ev plan} {
    set rp   [dict get $plan tank rp_ohm]
    set pad  [dict get $plan tank pad_f]
    set out  [dict create]
    dict for {c r} [dict get $ev res corners] {
        set core [dict get $r parts core_in]
        set c0   [expr {[dict get $r c_low] - $pad - $core}]
        set c255 [expr {[dict get $ev high $c c_high] - $pad - $core}]
        set rb   {}
        foreach key {r0 r255} {
            set g [expr {1.0 / [dict get $r $key reff] - 1.0 / $rp}]
            if {$g <= 0} {
                error "sizing: bench tank at $c: $key leaves no bank loss beside the inductor"
            }
            lappend rb [expr {1.0 / $g}]
        }
        dict set out $c [dict create c0_f $c0 r0_ohm [lindex $rb 0] \
            c255_f $c255 r255_ohm [lindex $rb 1] \
            leak_a [dict get $ev power $c leak]]
    }
    return $out
}

# The unit study's three targets: chance below, high end at or
# above, power at or below
proc sizing::judge {chance f_high power targets} {
    return [dict create \
        ok_chance [expr {$chance < [dict get $targets dnl_chance]}] \
        ok_high   [expr {$f_high >= [dict get $targets f_high_hz]}] \
        ok_power  [expr {$power <= [dict get $targets power_w]}] \
    ]
}

# Candidate units of the study, each with its measured figures
proc sizing::load_candidates {path} {
    variable unit_keys
    variable corner_temp
    set d [read_vars $path {source candidates}]
    set cands [dict get $d candidates]
    if {[catch {dict size $cands}] || [dict size $cands] == 0} {
        error "sizing: $path holds no candidate"
    }
    dict for {name cand} $cands {
        foreach k {w l nf bias sigma samples q_on_mean} {
            if {![dict exists $cand $k]} { error "sizing: $path candidate $name lacks $k" }
            number [dict get $cand $k] "$path $name $k"
        }
        if {![dict exists $cand corners]} { error "sizing: $path candidate $name lacks corners" }
        dict for {c figs} $corner_temp {
            if {![dict exists $cand corners $c]} {
                error "sizing: $path candidate $name lacks corner $c"
            }
            foreach k $unit_keys {
                if {![dict exists $cand corners $c $k]} {
                    error "sizing: $path candidate $name corner $c lacks $k"
                }
                number [dict get $cand corners $c $k] "$path $name $c $k"
            }
        }
    }
    return $d
}
