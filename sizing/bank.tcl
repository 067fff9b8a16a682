# ============================================================
# bank.tcl  Drawn coarse bank: bank_ac ends and hand loop
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it. bank_ac's
# capacitance at codes 0 and 255 and its conductance there stand
# for the sum of 255 units, the series capacitors' plates and the
# bank wiring together, because the extracted bank holds all three
# (architecture 3.5 item 3, design review DR28). The loop resistance
# comes from sizing/bank_loop.tcl until the bank extracts with wire
# resistance (signoff/pending boavar:pex:bank_loop).

# Measured bank at every corner (sizing/bank_data.tcl)
proc sizing::load_bank {path} {
    variable bank_keys
    set d [load_corner_table $path $bank_keys]
    dict for {c figs} [dict get $d corners] {
        foreach k {c_c0_pf c_c255_pf g_c0_us g_c255_us vp_v} {
            if {[dict get $figs $k] <= 0} {
                error "sizing: $path corner $c has $k <= 0"
            }
        }
        if {[dict get $figs c_c0_pf] <= [dict get $figs c_c255_pf]} {
            error "sizing: $path corner $c has C at code 0 at or below code 255"
        }
    }
    return $d
}

# Bank data with the hand loop of its drawn geometry and the kit's
# resistances
proc sizing::load_bank_inputs {path geometry tech} {
    set d [load_bank $path]
    set g [load_bank_geometry $geometry]
    dict set d loop [loop_hand $g [kit_resist $tech]]
    dict set d geometry_source [dict get $g source]
    dict set d tech $tech
    return $d
}

# One corner of the drawn bank beside the unit model, all in F, S
# and A. cs, ctop and cpar are the series capacitor and its plates
# (differential), con and coff the unit. Unit model at the tank:
# n units and the bottom plates behind Cs, plus the top plates. The
# bank side behind Cs is worked back from bank_ac's figure less the
# top plates, for the swing at the bank nodes.
proc sizing::bank_corner {bank c n cs ctop cpar con coff} {
    if {![dict exists $bank corners $c]} {
        error "sizing: bank figures lack corner $c"
    }
    set b   [dict get $bank corners $c]
    set out [dict create loop [dict get $bank loop loop] \
        ileak [expr {[dict get $b ileak_c0_ua] * 1e-6}] vp [dict get $b vp_v]]
    foreach code {0 255} unit [list $con $coff] {
        set measured [expr {[dict get $b c_c${code}_pf] * 1e-12}]
        set units    [expr {$n * $unit}]
        set model    [expr {$cs * ($units + $cpar) / ($cs + $units + $cpar) + $ctop}]
        set behind   [expr {$measured - $ctop}]
        if {$behind >= $cs} {
            error "sizing: bank at $c code $code: [fmt $measured 1e12 4] pF at the tank is not behind Cs"
        }
        dict set out c$code     $measured
        dict set out g$code     [expr {[dict get $b g_c${code}_us] * 1e-6}]
        dict set out model$code $model
        dict set out wire$code  [expr {$measured - $model}]
        dict set out raw$code   [expr {$cs * $behind / ($cs - $behind)}]
        dict set out units$code [expr {$cs * $units / ($cs + $units)}]
    }

    # Block's fixed part in the bank: all of bank_ac's code-255
    # figure but the bare units behind Cs
    dict set out fix255 [expr {[dict get $out c255] - [dict get $out units255]}]
    return $out
}

# Parallel resistance at the tank pins at code 0 or 255 and
# frequency f from the drawn bank: bank_ac's conductance, measured at
# 915 MHz, scaled as f^2 (series loss), divided by qscale, the on
# state's Q carried to its swing and its mismatch mean; and the
# loop's R (w C)^2 with C bank_ac's capacitance at that code
proc sizing::reff_bank {bc code f plan {qscale 1.0}} {
    variable pi
    set w    [expr {2 * $pi * $f}]
    set gb   [expr {[dict get $bc g$code] * pow($f / 915e6, 2) / $qscale}]
    set gw   [expr {[dict get $bc loop] * pow($w * [dict get $bc c$code], 2)}]
    set gl   [expr {1.0 / [dict get $plan tank rp_ohm]}]
    return [dict create reff [expr {1.0 / ($gl + $gb + $gw)}] \
        g_l $gl g_bank $gb g_wire $gw]
}

# Corners of the greatest wiring found by difference at each end
proc sizing::bank_wiring_worst {res} {
    set w0   [dict create]
    set w255 [dict create]
    dict for {c r} [dict get $res corners] {
        dict set w0   $c [dict get $r bank wire0]
        dict set w255 $c [dict get $r bank wire255]
    }
    return [list [worst $w0 max] [worst $w255 max]]
}
