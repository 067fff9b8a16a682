# ============================================================
# report_loss.tcl  Report sections 6 to 9: loss, tail, ends, power
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

# 6 Parallel resistance
proc sizing::report_resistance {ctx out_name} {
    upvar 1 $out_name out
    dict with ctx {}

    lappend out "6 Parallel resistance at the tank pins"
    lappend out ""
    if {$bank eq ""} {
        lappend out "  Inductor [fmt [dict get $plan tank rp_ohm] 1e-3 2] kOhm, bank through Cs, bank wiring\
 [dict get $plan wiring_r_ohm] Ohm loop (budget line)."
        lappend out "  Unit Q taken at 915 MHz and scaled as 1/f. At code 0 the on state's Q is carried to its swing at"
        lappend out "  the amplitude target by the bare finger's large-signal Q, and to its mean under mismatch by the"
        lappend out "  mismatch run's mean Q on over the nominal at tt_room ([format %.3f [dict get $ev qmm]]). Core and fine-bank loss are"
        lappend out "  not included."
    } else {
        lappend out "  Inductor [fmt [dict get $plan tank rp_ohm] 1e-3 2] kOhm; the drawn bank's conductance from bank_ac at 915 MHz, scaled"
        lappend out "  as f^2 (series loss) to the code's frequency; the loop's R (w C)^2 with the hand loop of"
        lappend out "  [fmt [dict get $bank loop loop] 1e3 1] mOhm (section 4.3) and C bank_ac's at the code. At code 0 the bank's loss is"
        lappend out "  divided by the on state's Q carried to its swing at the amplitude target by the bare finger's"
        lappend out "  large-signal Q, and to its mean under mismatch by the mismatch run's mean Q on over the nominal"
        lappend out "  at tt_room ([format %.3f [dict get $ev qmm]]), as the unit model scales the unit's Q. Core and fine-bank loss"
        lappend out "  are not included."
    }
    lappend out ""
    lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" corner "swing 0" "Q ratio" "Reff 0" "bank" "wire" "Reff 255"]
    lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" "" "V a side" "" kOhm uS uS kOhm]
    foreach c $corners {
        set r  [dict get $res corners $c]
        set r0 [dict get $r r0]
        lappend out [format "  %-8s %10.3f %10.3f %10s %10.2f %10.2f %10s" $c \
            [dict get $r side0] [dict get $r qratio0] \
            [fmt [dict get $r0 reff] 1e-3 3] [expr {[dict get $r0 g_bank] * 1e6}] \
            [expr {[dict get $r0 g_wire] * 1e6}] [fmt [dict get $r r255 reff] 1e-3 3]]
    }
    lappend out ""
}

# 7 Tail current
proc sizing::report_tail {ctx out_name unmet_name} {
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    set ib [dict get $ev ib]
    lappend out "7 Tail current for [dict get $plan supply amp_target_v] V at every corner"
    lappend out ""
    if {$core eq ""} {
        lappend out "  Amplitude factors of the core of 150 um pairs on an ideal tank at every corner (architecture 9)."
        lappend out ""
        lappend out [format "  %-8s %10s %10s %10s" corner "Ib (uA)" "factor" "start-up"]
        foreach c $corners {
            set r   [dict get $res corners $c]
            set mar [startup $ib $c [dict get $r r0 reff] $plan]
            lappend out [format "  %-8s %10.1f %10.2f %10.2f" $c \
                [expr {[dict get $ev need $c] * 1e6}] [amp_factor $c $plan] $mar]
        }
        lappend out ""
        lappend out "  Tail set by [dict get $ev tail_corner]: [fmt $ib 1e6 1] uA. Start-up margin is (gmn + gmp)/2 over G = 1/Reff at code 0,"
        lappend out "  with gm at its weak-inversion ceiling Id/(n Ut), n = [dict get $plan slope_n]; it is reported, not limited (4.4)."
    } else {
        lappend out "  The measured core at code 0 on the bench tank: its tail is the supply bench's VDD current less"
        lappend out "  the 10 uA reference and the leakage source, so the core's own divider stays in it. The factor"
        lappend out "  is the code-0 peak over that tail times the Reff of the bench tank it ran on (R bench, from"
        lappend out "  the bench's deck). Needed is the tail that [dict get $plan supply amp_target_v] V takes at that factor on the lesser"
        lappend out "  Reff of the corner (section 6); peak is what the core's own tail gives there."
        lappend out ""
        lappend out [format "  %-8s %8s %8s %8s %8s %8s %8s %8s %8s" corner "peak 0" "tail" "R bench" "factor" \
            "Reff" "needed" "to tail" "peak"]
        lappend out [format "  %-8s %8s %8s %8s %8s %8s %8s %8s %8s" "" V uA kOhm "" kOhm uA uA V]
        set short {}
        foreach c $corners {
            set cv   [dict get $ev core $c]
            set r    [dict get $res corners $c]
            set rmin [expr {min([dict get $r r0 reff], [dict get $r r255 reff])}]
            set peak [expr {[dict get $cv factor] * [dict get $cv itail] * $rmin}]
            lappend out [format "  %-8s %8.3f %8.1f %8.3f %8.3f %8.3f %8.1f %+8.1f %8.3f" $c \
                [dict get $core corners $c amp_c0_v] [expr {[dict get $cv itail] * 1e6}] \
                [expr {[dict get $cv rbench] * 1e-3}] [dict get $cv factor] [expr {$rmin * 1e-3}] \
                [expr {[dict get $ev need $c] * 1e6}] \
                [expr {([dict get $cv itail] - [dict get $ev need $c]) * 1e6}] $peak]
            if {[dict get $cv itail] < [dict get $ev need $c]} {
                lappend short $c [format %.3f $peak]
                lappend unmet "$c core tail [fmt [dict get $cv itail] 1e6 1] uA below the\
 [fmt [dict get $ev need $c] 1e6 1] uA that [dict get $plan supply amp_target_v] V needs; it gives [format %.3f $peak] V"
            }
        }
        lappend out ""
        lappend out "  Tail needed at [dict get $ev tail_corner]: [fmt $ib 1e6 1] uA."
        if {[llength $short]} {
            set where {}
            foreach {c v} $short { lappend where "$v V at $c" }
            lappend out "  The core's own tail does not reach [dict get $plan supply amp_target_v] V at every corner: [join $where {, }]."
        } else {
            lappend out "  The core's own tail reaches [dict get $plan supply amp_target_v] V at every corner."
        }
    }
    lappend out ""
}

# 8 Coarse ends
proc sizing::report_ends {ctx out_name unmet_name} {
    variable f_low_stretch
    variable f_high_stretch
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    lappend out "8 Coarse ends, fine bank at mid code, off state at its code-255 swing"
    lappend out ""
    if {$core eq ""} {
        lappend out "  The code-255 peak of the ideal-tank core at [fmt [dict get $plan amp_ref_a] 1e6 0] uA (architecture 9) is scaled"
        lappend out "  to the tail of section 7 and divided by Cs to the bank nodes. The bare fingers' off state grows"
    } else {
        lappend out "  The measured core's code-255 peak on the bench tank is divided by Cs to the bank nodes."
        lappend out "  The bare fingers' off state grows"
    }
    lappend out "  at that swing as the sweep's large-signal table gives. The off units' own loss, which lowers the"
    lappend out "  swing, is left out, so the growth is taken at its most."
    if {$bank ne ""} {
        lappend out "  The growth of the $n off units goes behind Cs on top of the bank side that bank_ac's code-255"
        lappend out "  figure gives (section 4.2), so C high is bank_ac's small-signal end plus the growth at the tank."
    }
    if {$core ne ""} {
        lassign [bench_r255_range $res $core] least most
        lappend out "  The core ran on a bench tank whose code-255 Reff was [format %.3f [lindex $least 1]] ([lindex $least 0]) to\
 [format %.3f [lindex $most 1]] ([lindex $most 0]) times"
        if {[lindex $least 1] >= 1.0} {
            lappend out "  section 6's. The peak is taken as measured, not scaled down to section 6's tank, so the swing"
            lappend out "  and its growth are taken at their most."
        } else {
            lappend out "  section 6's. The peak is taken as measured, not scaled to section 6's tank."
        }
    }
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %9s %9s %9s %9s" corner "V 255" "a side" growth "C off" \
        "f low" "C high" "f high" "to 935"]
    lappend out [format "  %-8s %8s %8s %8s %8s %9s %9s %9s %9s" "" V V % fF MHz pF MHz MHz]
    foreach c $corners {
        set r  [dict get $res corners $c]
        set h  [dict get $ev high $c]
        lappend out [format "  %-8s %8.3f %8.3f %8.1f %8.3f %9.1f %9.3f %9.1f %+9.1f" $c \
            [dict get $h v255] [dict get $h side] [expr {[dict get $h growth] * 100}] \
            [expr {[dict get $h c_off_ls] * 1e15}] [expr {[dict get $r f_low] * 1e-6}] \
            [expr {[dict get $h c_high] * 1e12}] [expr {[dict get $h f_high] * 1e-6}] \
            [expr {([dict get $h f_high] - [dict get $t f_high_hz]) * 1e-6}]]
        if {![dict get $r cover low_ok]} {
            lappend unmet "$c coverage_low: f low [fmt [dict get $r f_low] 1e-6 1] MHz above 902 MHz"
        }
        if {[dict get $h f_high] < $::sizing::f_high_min} {
            lappend unmet "$c coverage_high: f high [fmt [dict get $h f_high] 1e-6 1] MHz below 928 MHz"
        } elseif {[dict get $h f_high] < [dict get $t f_high_hz]} {
            lappend unmet "$c high end [fmt [dict get $h f_high] 1e-6 1] MHz below the 935 MHz target"
        }
    }
    set lows [dict create]
    foreach c $corners { dict set lows $c [dict get $res corners $c f_low] }
    lassign [worst $lows max] cl fl
    lassign [dict get $ev worst_high] ch fh
    lappend out ""
    lassign [dict get $ev worst_fix] cx fx
    lappend out "  Worst low end [fmt $fl 1e-6 1] MHz at $cl, worst high end [fmt $fh 1e-6 1] MHz at $ch."
    lappend out "  The high end reaches [fmt [dict get $t f_high_hz] 1e-6 0] MHz at every corner while the block's fixed part is\
 [fmt $fx 1e12 3] pF or less"
    lappend out "  (limited at $cx), against [fmt [dict get $res cfix] 1e12 3] pF in use (section 3)."
    lappend out "  Stretch 810 to 990 MHz: low end [expr {$fl <= $f_low_stretch ? "met" : "not met"}],\
 high end [expr {$fh >= $f_high_stretch ? "met" : "not met"}] (stretch, gates nothing)."
    lappend out ""
}

# Least and greatest ratio of the core bench tank's code-255 Reff
# to this analysis's, with their corners
proc sizing::bench_r255_range {res core} {
    set ratios [dict create]
    dict for {c r} [dict get $res corners] {
        dict set ratios $c [expr {[dict get $core corners $c rbench_c255_ohm] / [dict get $r r255 reff]}]
    }
    return [list [worst $ratios min] [worst $ratios max]]
}

# 9 Power
proc sizing::report_power {ctx out_name unmet_name} {
    variable power_max
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    if {$core eq ""} {
        lappend out "9 Power at 1.0 V with that tail (target [fmt [dict get $t power_w] 1e6 0] uW)"
    } else {
        lappend out "9 Power at 1.0 V of the measured core (target [fmt [dict get $t power_w] 1e6 0] uW)"
    }
    lappend out ""
    lappend out [format "  %-8s %12s %12s" corner "leak (uA)" "total (uW)"]
    foreach c $corners {
        set pc [dict get $ev power $c]
        lappend out [format "  %-8s %12.3f %12.1f" $c [expr {[dict get $pc leak] * 1e6}] \
            [expr {[dict get $pc total] * 1e6}]]
    }
    lassign [dict get $ev worst_power] cp pp
    if {$pp > $power_max} {
        lappend unmet "$cp power [fmt $pp 1e6 1] uW above the power row's 200 uW"
    } elseif {![dict get $ev ok_power]} {
        lappend unmet "$cp power [fmt $pp 1e6 1] uW above the [fmt [dict get $t power_w] 1e6 0] uW target"
    }
    lappend out ""
    lappend out "  Leakage: both banks with every unit at its worst state, the coarse units' and the fine units'"
    lappend out "  own measured figures, plus four decoders at the decoder bench's greatest supply current over"
    lappend out "  its 16 codes."
    if {$core eq ""} {
        lappend out "  Reference [fmt [dict get $plan supply iref_a] 1e6 0] uA and dividers [fmt [dict get $plan supply bias_a] 1e6 0] uA (planning)."
    } else {
        lappend out "  Total: the supply bench's greater coarse end, which holds this leakage as a source, the reference"
        lappend out "  and the core's own divider, plus the bank bias dividers' [fmt [dict get $plan supply bias_a] 1e6 0] uA (planning), not built."
    }
    lappend out "  Greatest total [fmt $pp 1e6 1] uW at $cp."
    lappend out ""
}
