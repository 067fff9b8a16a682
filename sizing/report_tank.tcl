# ============================================================
# report_tank.tcl  Report sections 1 to 5: tank and coarse bank
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

# 1 Tank capacitance
proc sizing::report_tank {ctx out_name} {
    variable f_table
    upvar 1 $out_name out
    dict with ctx {}

    lappend out "1 Tank capacitance, L = [fmt $l 1e9 1] nH"
    lappend out ""
    lappend out [format "  %-10s %-12s %-10s" "f (MHz)" "C (pF)" "Q of Rp"]
    foreach f $f_table {
        set c [tank_c $f $l]
        set q [expr {[dict get $plan tank rp_ohm] * 2 * $::sizing::pi * $f * $c}]
        lappend out [format "  %-10s %-12s %-10s" [fmt $f 1e-6 0] [fmt $c 1e12 3] [format %.1f $q]]
    }
    lappend out ""
}

# 2 Measured coarse unit
proc sizing::report_unit {ctx out_name} {
    upvar 1 $out_name out
    dict with ctx {}

    lappend out "2 Measured coarse unit (differential, 915 MHz)"
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %10s" corner "C on" "C off" step "Q on" "Q off" "leak (nA)"]
    foreach c $corners {
        set u [dict get $units corners $c]
        lappend out [format "  %-8s %8.3f %8.3f %8.3f %8.1f %8.1f %10.3f" $c \
            [dict get $u c_on_ff] [dict get $u c_off_ff] \
            [expr {[dict get $u c_on_ff] - [dict get $u c_off_ff]}] \
            [dict get $u q_on] [dict get $u q_off] \
            [expr {[dict get [dict get $res corners $c] leak] * 1e9}]]
    }
    lappend out ""
}

# 3 Fixed capacitance at the tank pins
proc sizing::report_fixed {ctx out_name unmet_name} {
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    set cfix [dict get $res cfix]
    set fx   [dict get $plan fixed]
    lappend out "3 Fixed capacitance at the tank pins (architecture 4.1)"
    lappend out ""
    lappend out "  The planning lines of architecture 4.1 are the following."
    lappend out ""
    dict for {k v} $fx {
        lappend out [format "  %-12s %8s pF" $k [fmt $v 1e12 3]]
    }
    lappend out ""
    if {$core ne ""} {
        lappend out "  The measured core replaces core_f outright, the greater of its two coarse ends at each corner"
        lappend out "  (section 7), because the extracted core holds all of its own wiring."
    }
    if {$bank ne ""} {
        report_fixed_bank $ctx out unmet
        return
    }
    lappend out "  Two lines now have a measured part. Each line stands until its part exceeds it, because"
    lappend out "  both lines also cover array wiring that no extracted cell holds yet. fine_mid_f holds the fine"
    lappend out "  bank at F = 128 (section 10). mim_bias_f holds the series capacitors' top plates at the tank"
    lappend out "  and their bottom plates on the bank side referred to the tank at code 255, and the bias"
    lappend out "  resistors, which are not drawn. The bottom plates sit in the coarse bank's curve (section 4),"
    lappend out "  so their referred part is left out of the fixed part at the tank and counted once."
    lappend out ""
    lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" corner core "fine 128" "in use" "plates" "in use" "block"]
    lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" "" pF pF pF pF pF pF]
    foreach c $corners {
        set pt [dict get $res corners $c parts]
        lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" $c \
            [fmt [dict get $pt core_in] 1e12 4] \
            [fmt [dict get $pt fine_mid] 1e12 4] [fmt [dict get $pt fine_in] 1e12 4] \
            [fmt [dict get $pt plates] 1e12 4] [fmt [dict get $pt mim_in] 1e12 4] \
            [fmt [dict get $pt cfix] 1e12 4]]
        if {$core ne "" && [dict get $pt core_in] > [dict get $fx core_f]} {
            lappend unmet "$c core [fmt [dict get $pt core_in] 1e12 4] pF at full swing, above its\
 [fmt [dict get $fx core_f] 1e12 3] pF line"
        }
        if {[dict get $pt fine_mid] > [dict get $fx fine_mid_f]} {
            lappend unmet "$c fine bank [fmt [dict get $pt fine_mid] 1e12 4] pF at F = 128, above its\
 [fmt [dict get $fx fine_mid_f] 1e12 3] pF line"
        }
        if {[dict get $pt plates] > [dict get $fx mim_bias_f]} {
            lappend unmet "$c series capacitor plates [fmt [dict get $pt plates] 1e12 4] pF at the tank,\
 above the [fmt [dict get $fx mim_bias_f] 1e12 3] pF line for plates and bias resistors"
        }
    }
    report_fixed_total $cfix $plan out unmet
}

# Block total and pads, the close of either form of section 3
proc sizing::report_fixed_total {cfix plan out_name unmet_name} {
    upvar 1 $out_name out $unmet_name unmet
    lappend out ""
    lappend out [format "  %-12s %8s pF, the greatest corner's, limit %s pF" "block total" [fmt $cfix 1e12 3] \
        [fmt [dict get $plan fixed_limit_f] 1e12 3]]
    lappend out [format "  %-12s %8s pF, pads and bond wires held back (architecture 1.2)" \
        "pads" [fmt [dict get $plan tank pad_f] 1e12 3]]
    if {$cfix > [dict get $plan fixed_limit_f] + 1e-18} {
        lappend unmet "fixed part [fmt $cfix 1e12 3] pF above [fmt [dict get $plan fixed_limit_f] 1e12 3] pF"
    }
    lappend out ""
}

# 3 with the drawn bank: bank_ac's fixed part in place of two lines
proc sizing::report_fixed_bank {ctx out_name unmet_name} {
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    set cfix  [dict get $res cfix]
    set fx    [dict get $plan fixed]
    set lines [expr {[dict get $fx wiring_f] + [dict get $fx mim_bias_f]}]
    lappend out "  The drawn coarse bank replaces wiring_f and mim_bias_f together: bank_ac measures it with its"
    lappend out "  series capacitors, their plates, the bias resistors and the bank wiring (section 4.2). Its"
    lappend out "  share of the fixed part is bank_ac's code-255 capacitance less the 255 bare off units behind Cs,"
    lappend out "  held against the [fmt $lines 1e12 3] pF of the two lines. It sits in bank_ac's figure at the tank, so it is"
    lappend out "  left out of the fixed part there and counted once. fine_mid_f stands until the fine bank at"
    lappend out "  F = 128 (section 10) exceeds it, because it also covers the fine array's wiring."
    lappend out ""
    lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" corner core "fine 128" "in use" "bank" "lines" "block"]
    lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" "" pF pF pF pF pF pF]
    foreach c $corners {
        set pt [dict get $res corners $c parts]
        lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" $c \
            [fmt [dict get $pt core_in] 1e12 4] \
            [fmt [dict get $pt fine_mid] 1e12 4] [fmt [dict get $pt fine_in] 1e12 4] \
            [fmt [dict get $pt cref] 1e12 4] [fmt $lines 1e12 4] \
            [fmt [dict get $pt cfix] 1e12 4]]
        if {$core ne "" && [dict get $pt core_in] > [dict get $fx core_f]} {
            lappend unmet "$c core [fmt [dict get $pt core_in] 1e12 4] pF at full swing, above its\
 [fmt [dict get $fx core_f] 1e12 3] pF line"
        }
        if {[dict get $pt fine_mid] > [dict get $fx fine_mid_f]} {
            lappend unmet "$c fine bank [fmt [dict get $pt fine_mid] 1e12 4] pF at F = 128, above its\
 [fmt [dict get $fx fine_mid_f] 1e12 3] pF line"
        }
        if {[dict get $pt cref] > $lines} {
            lappend unmet "$c coarse bank's fixed part [fmt [dict get $pt cref] 1e12 4] pF at the tank, above the\
 [fmt $lines 1e12 3] pF of the wiring and plate lines"
        }
    }
    report_fixed_total $cfix $plan out unmet
}

# 4 Coarse bank
proc sizing::report_coarse {ctx out_name unmet_name} {
    variable dnl_sys
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    lappend out "4 Coarse bank behind the drawn series capacitors, $n units"
    lappend out ""
    if {$bank ne ""} {
        lappend out "4.1 Unit model"
        lappend out ""
    }
    lappend out "  Cs is the mim_cs array's measured capacitance, half of one side's for the differential value,"
    lappend out "  and the bank side carries half of one side's bottom plate. Architecture 1.3 asks for at least"
    lappend out "  [fmt [dict get $plan bank cs_f] 1e12 1] pF differential, held at the typical corners: the kit's capacitor corners"
    lappend out "  move the drawn array at ss and ff."
    if {$bank ne ""} {
        lappend out "  bank_ac measures the drawn bank at its two ends only, so the steps, the DNL, the DNL-fail"
        lappend out "  chance (section 5) and the fine window's largest coarse step (section 10.3) still come from"
        lappend out "  this curve of 255 measured units; the frequency steps are taken with its code-255 end set on"
        lappend out "  bank_ac's. The ends, the loss and the fixed part come from bank_ac (section 4.2)."
    }
    lappend out ""
    lappend out [format "  %-8s %7s %7s %8s %8s %8s %8s %9s %9s %9s" corner Cs plates "raw 0" "raw 255" \
        "comp 0" "comp 255" "DNL max" "DNL min" "top step"]
    lappend out [format "  %-8s %7s %7s %8s %8s %8s %8s %9s %9s %9s" "" pF fF pF pF "" "" LSB LSB MHz]
    foreach c $corners {
        set r [dict get $res corners $c]
        set d [dict get $r dnl]
        lappend out [format "  %-8s %7.3f %7.1f %8s %8s %8.4f %8.4f %+9.4f %+9.4f %9.3f" $c \
            [expr {[dict get $r cs] * 1e12}] [expr {[dict get $r cpar] * 1e15}] \
            [fmt [dict get $r raw0] 1e12 3] [fmt [dict get $r raw255] 1e12 3] \
            [dict get $r comp0] [dict get $r comp255] \
            [dict get $d max] [dict get $d min] [expr {[dict get $r df_coarse] * 1e-6}]]
        if {[dict get $d max] > $dnl_sys || [dict get $d min] < -$dnl_sys} {
            lappend unmet "$c systematic DNL outside +-$dnl_sys LSB"
        }
        if {[string match tt_* $c] && [dict get $r cs] < [dict get $plan bank cs_f]} {
            lappend unmet "$c series capacitor [fmt [dict get $r cs] 1e12 3] pF differential, below\
 [fmt [dict get $plan bank cs_f] 1e12 1] pF"
        }
    }
    lappend out ""
    if {$bank ne ""} {
        report_bank $ctx out unmet
    }
}

# 4.2 and 4.3 Drawn bank: bank_ac at both ends and the hand loop
proc sizing::report_bank {ctx out_name unmet_name} {
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    set line [dict get $plan fixed wiring_f]
    lappend out "4.2 Drawn bank: bank_ac at both ends (architecture 3.5 item 3)"
    lappend out ""
    lappend out "  bank_ac runs AC at 915 MHz on the extracted coarse_bank and prints the differential C and G at"
    lappend out "  LP and LN, with the series capacitors, their plates, the bias resistors, the bank wiring and all"
    lappend out "  $n units. These stand in the tank for the unit model, the plates and the [fmt $line 1e12 2] pF wiring line"
    lappend out "  together (design review DR28). The model column is the unit model of section 4.1 with the top"
    lappend out "  plates; the wiring, with the bias resistors, is found by difference, bank_ac less the model,"
    lappend out "  at the tank."
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %8s %8s" corner "C 0" model wiring "C 255" model wiring "to line"]
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %8s %8s" "" pF pF fF pF pF fF fF]
    foreach c $corners {
        set b [dict get $res corners $c bank]
        set worse [expr {max([dict get $b wire0], [dict get $b wire255])}]
        lappend out [format "  %-8s %8.4f %8.4f %8.1f %8.4f %8.4f %8.1f %+8.1f" $c \
            [expr {[dict get $b c0] * 1e12}] [expr {[dict get $b model0] * 1e12}] \
            [expr {[dict get $b wire0] * 1e15}] \
            [expr {[dict get $b c255] * 1e12}] [expr {[dict get $b model255] * 1e12}] \
            [expr {[dict get $b wire255] * 1e15}] [expr {($line - $worse) * 1e15}]]
        if {$worse > $line} {
            lappend unmet "$c coarse bank wiring [fmt $worse 1e15 1] fF at the tank by difference, above the\
 [fmt $line 1e15 0] fF line"
        }
    }
    lassign [bank_wiring_worst $res] wire0 wire255
    lappend out ""
    lappend out "  Greatest wiring by difference [fmt [lindex $wire0 1] 1e15 1] fF at code 0 ([lindex $wire0 0]) and\
 [fmt [lindex $wire255 1] 1e15 1] fF at code 255 ([lindex $wire255 0]),"
    lappend out "  against the [fmt $line 1e15 0] fF line."
    lappend out ""

    lappend out "  Loss and bias. Model G is the unit model's loss at 915 MHz behind Cs; bank_ac's VDD current at"
    lappend out "  code 0 holds the bank's bias divider and the logic of its units and decoders. The sweep data"
    lappend out "  of sections 6 and 8 are read at the size file's gate bias, [dict get $geom bias] V, which bank node P must hold"
    lappend out "  within 10 mV (signoff's bank_bias rows)."
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %8s" corner "G 0" model "G 255" model "VDD" "P"]
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %8s" "" uS uS uS uS uA V]
    foreach c $corners {
        set r [dict get $res corners $c]
        set b [dict get $r bank]
        set u [dict get $units corners $c]
        set model0   [dict get [reff $u 0 $n 915e6 [dict get $r cs] [dict replace $plan wiring_r_ohm 0.0] \
                          1.0 [dict get $r cpar]] g_bank]
        set model255 [dict get [reff $u $n $n 915e6 [dict get $r cs] [dict replace $plan wiring_r_ohm 0.0] \
                          1.0 [dict get $r cpar]] g_bank]
        lappend out [format "  %-8s %8.1f %8.1f %8.2f %8.2f %8.3f %8.4f" $c \
            [expr {[dict get $b g0] * 1e6}] [expr {$model0 * 1e6}] \
            [expr {[dict get $b g255] * 1e6}] [expr {$model255 * 1e6}] \
            [expr {[dict get $b ileak] * 1e6}] [dict get $b vp]]
        if {abs([dict get $b vp] - [dict get $geom bias]) > 0.01} {
            lappend unmet "$c bank node P at [format %.4f [dict get $b vp]] V, more than 10 mV from the\
 [dict get $geom bias] V gate bias of the sweep data"
        }
    }
    lappend out ""

    set loop [dict get $bank loop]
    lappend out "4.3 Loop resistance by hand (architecture 3.5 item 2, design review DR27)"
    lappend out ""
    lappend out "  Series resistance from LP through the series capacitor, the bank straps and the units and back"
    lappend out "  to LN, worked by sizing/bank_loop.tcl from the drawn geometry and the kit's sheet and contact"
    lappend out "  resistances, because the bank's extraction with wire resistance does not finish (signoff/pending"
    lappend out "  boavar:pex:bank_loop). The kit's figures carry no corner or temperature, so one loop stands at"
    lappend out "  every corner. It replaces the [dict get $plan wiring_r_ohm] Ohm budget line; its loss R (w C)^2 takes C as"
    lappend out "  bank_ac's capacitance at the code and w at the code's frequency (section 6)."
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s" side strips unit mim total]
    lappend out [format "  %-8s %8s %8s %8s %8s" "" mOhm mOhm mOhm mOhm]
    foreach side {p n} {
        set d [dict get $loop $side]
        lappend out [format "  %-8s %8.1f %8.1f %8.1f %8.1f" [string toupper $side] \
            [expr {[dict get $d strips] * 1e3}] [expr {[dict get $d unit] * 1e3}] \
            [expr {[dict get $d mim] * 1e3}] [expr {[dict get $d total] * 1e3}]]
    }
    lappend out [format "  %-8s %35.1f" loop [expr {[dict get $loop loop] * 1e3}]]
    lappend out ""
}

# 5 Chance of a failed DNL run
proc sizing::report_chance {ctx out_name unmet_name} {
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    lappend out "5 Chance that a 30-sample run fails the DNL rows (target below\
 [fmt [dict get $t dnl_chance] 100 0]%)"
    lappend out ""
    lappend out "  Step sigma [fmt [dict get $ev sigma] 100 2]% from [dict get $ev nsig] samples,\
 one-sided 95% upper bound [fmt [dict get $ev bound] 100 2]%."
    lappend out "  Each of the 7,650 steps of a run is its systematic step times (1 + e), e normal with that sigma."
    lappend out ""
    lappend out [format "  %-8s %12s %12s" corner "at sigma" "at bound"]
    foreach c $corners {
        set ch [dict get $ev chances $c]
        lappend out [format "  %-8s %11.2f%% %11.2f%%" $c [expr {[dict get $ch est] * 100}] \
            [expr {[dict get $ch bound] * 100}]]
    }
    lassign [dict get $ev worst_chance] cc pc
    lappend out ""
    lappend out "  The DNL rows run their 30 samples at the typical corners, where the chance is judged:"
    lappend out "  greatest chance at the bound [fmt $pc 100 2]% at $cc. The other corners are printed for"
    lappend out "  their systematic DNL only, with the step sigma measured at tt_room."
    if {![dict get $ev ok_chance]} {
        lappend unmet "$cc DNL-fail chance [fmt $pc 100 2]% at the sigma bound, target below [fmt [dict get $t dnl_chance] 100 0]%"
    }
    lappend out ""
}

# 5.1 The coarse bench's composition and samples against section 5
proc sizing::report_samples {ctx out_name} {
    upvar 1 $out_name out
    dict with ctx {}
    if {$coarse eq ""} { return }
    set sigma [dict get $ev sigma]

    lappend out "5.1 Coarse bench against the model of section 5 (architecture 3.5 items 4 and 5)"
    lappend out ""
    lappend out "  Coarse data: [dict get $coarse source]"
    lappend out ""
    lappend out "  The composed bank's step DNL at each nominal corner, beside the systematic DNL of"
    lappend out "  section 4 that the model takes:"
    lappend out ""
    lappend out [format "  %-8s %10s %10s %10s %10s" corner "comp max" "comp min" "sec 4 max" "sec 4 min"]
    lappend out [format "  %-8s %10s %10s %10s %10s" "" LSB LSB LSB LSB]
    foreach c $corners {
        if {![dict exists $coarse nominal $c]} continue
        set f [dict get $coarse nominal $c]
        set d [dnl [dict get $ev chances $c steps]]
        lappend out [format "  %-8s %+10.4f %+10.4f %+10.4f %+10.4f" $c [dict get $f dnl_max_lsb] \
            [dict get $f dnl_min_lsb] [dict get $d max] [dict get $d min]]
    }
    lappend out ""
    lappend out "  Each sample's greatest and least step DNL against the model's distribution of them, at"
    lappend out "  step sigma [fmt $sigma 100 2]%: its 5%, 50% and 95% points, the samples' least, median and"
    lappend out "  greatest, and F, the mean over the samples of the model's chance of a value at or below"
    lappend out "  each. F is 0.5 when samples and model agree, with a standard error of 0.29 over the"
    lappend out "  square root of the count; they are taken to agree when F is within three of them. The"
    lappend out "  typical corners run the same seeds, so their samples are one set of draws at three"
    lappend out "  temperatures."
    lappend out ""
    lappend out [format "  %-8s %-4s %3s %24s %24s %7s  %s" corner side n "model 5 / 50 / 95%" \
        "samples least / med / gr" F verdict]
    dict for {c runs} [dict get $coarse samples] {
        if {![dict exists $ev chances $c steps]} { error "sizing: coarse samples of $c, a corner the sizing lacks" }
        set st [dict get $ev chances $c steps]
        foreach side {max min} i {0 1} {
            set v [lsort -real [lmap r $runs { lindex $r $i }]]
            set n [llength $v]
            set med [expr {$n % 2 ? [lindex $v [expr {$n / 2}]] \
                : ([lindex $v [expr {$n / 2 - 1}]] + [lindex $v [expr {$n / 2}]]) / 2.0}]
            set q [lmap p {0.05 0.5 0.95} { dnl_quantile $st $sigma $side $p }]
            set sum 0.0
            foreach x $v { set sum [expr {$sum + [dnl_cdf $st $sigma $side $x]}] }
            set fbar [expr {$sum / $n}]
            set ok   [expr {abs($fbar - 0.5) <= 3 * 0.2887 / sqrt($n)}]
            lappend out [format "  %-8s %-4s %3d %+7.3f %+7.3f %+7.3f  %+7.3f %+7.3f %+7.3f %7.3f  %s" \
                $c $side $n {*}$q [lindex $v 0] $med [lindex $v end] $fbar [expr {$ok ? "agree" : "differ"}]]
        }
    }
    lappend out ""
}
