# ============================================================
# sizing.tcl  Tank, bank, loss and power sizing of the DCO
# ============================================================
#
# Usage: tclsh sizing/sizing.tcl ?unit_data.tcl? ?planning.tcl?
# Prints the sizing report; exits 1 with a message on a missing
# or garbled input. The procedures are also sourced by the tests.
#
# Units inside: F, H, Hz, Ohm, A, V. Capacitances of the banks
# are differential, as the unit bench prints them.

namespace eval sizing {
    variable pi 3.14159265358979
    variable k_over_q 8.617333262e-5

    # Limits of the specification and the architecture
    variable f_table   {810e6 902e6 915e6 928e6 990e6}
    variable f_low_max 902e6
    variable f_high_min 928e6
    variable f_low_stretch 810e6
    variable f_high_stretch 990e6
    variable reff_min  2000.0
    variable power_max 200e-6
    variable dnl_sys   0.12

    variable unit_keys {c_on_ff c_off_ff q_on q_off
                        ileak_low_na ileak_high_na ileak_row_na}
    variable corner_temp {
        tt_cold -40 tt_room 27 tt_hot 85
        ss_cold -40 ss_room 27 ss_hot 85
        ff_cold -40 ff_room 27 ff_hot 85
    }
}

# ------------------------------------------------------------
# Inputs
# ------------------------------------------------------------

# Read a data file in a safe interpreter; return its variables
proc sizing::read_vars {path names} {
    if {![file readable $path]} {
        error "sizing: input file $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set safe [interp create -safe]
    if {[catch {$safe eval $text} msg]} {
        interp delete $safe
        error "sizing: $path is garbled: $msg"
    }
    set out [dict create]
    foreach n $names {
        if {![$safe eval [list info exists $n]]} {
            interp delete $safe
            error "sizing: $path does not set $n"
        }
        dict set out $n [$safe eval [list set $n]]
    }
    interp delete $safe
    return $out
}

# Plain decimals only: Tcl would also read nan and inf as doubles
proc sizing::number {v what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
        error "sizing: $what is not a number: '$v'"
    }
    return $v
}

# Measured unit data: source text and one dictionary per corner
proc sizing::load_units {path} {
    variable unit_keys
    variable corner_temp
    set d [read_vars $path {source corners}]
    set corners [dict get $d corners]
    if {[catch {dict size $corners}] || [dict size $corners] == 0} {
        error "sizing: $path holds no corner table"
    }
    dict for {c figs} $corners {
        if {![dict exists $corner_temp $c]} {
            error "sizing: $path names an unknown corner $c"
        }
        if {[catch {dict size $figs}]} {
            error "sizing: $path corner $c is not a key-value list"
        }
        foreach k $unit_keys {
            if {![dict exists $figs $k]} {
                error "sizing: $path corner $c lacks $k"
            }
            number [dict get $figs $k] "$path $c $k"
        }
        foreach k {c_on_ff c_off_ff q_on q_off} {
            if {[dict get $figs $k] <= 0} {
                error "sizing: $path corner $c has $k <= 0"
            }
        }
        if {[dict get $figs c_on_ff] <= [dict get $figs c_off_ff]} {
            error "sizing: $path corner $c has C on at or below C off"
        }
    }
    return $d
}

proc sizing::load_planning {path} {
    set d [read_vars $path {tank bank fixed fixed_limit_f wiring_r_ohm
                            amp_factor slope_n supply fine}]
    foreach group {tank bank fixed supply fine amp_factor} {
        dict for {k v} [dict get $d $group] { number $v "$path $group $k" }
    }
    foreach k {fixed_limit_f wiring_r_ohm slope_n} {
        number [dict get $d $k] "$path $k"
    }
    return $d
}

# ------------------------------------------------------------
# Tank and bank
# ------------------------------------------------------------

proc sizing::tank_c {f l} {
    variable pi
    return [expr {1.0 / (pow(2 * $pi * $f, 2) * $l)}]
}

proc sizing::freq {c l} {
    variable pi
    return [expr {1.0 / (2 * $pi * sqrt($l * $c))}]
}

# Step compression of a bank Cb behind a series capacitor Cs
proc sizing::compression {cb cs} {
    return [expr {pow($cs / ($cs + $cb), 2)}]
}

# Raw and compressed bank capacitance at every code 0..n
proc sizing::bank_curve {con coff n cs} {
    set raw {}
    set eff {}
    for {set k 0} {$k <= $n} {incr k} {
        set cb [expr {($n - $k) * $con + $k * $coff}]
        lappend raw $cb
        lappend eff [expr {$cs * $cb / ($cs + $cb)}]
    }
    return [list $raw $eff]
}

# Coarse steps (positive: capacitance falls as the code rises)
proc sizing::steps {eff} {
    set s {}
    for {set k 1} {$k < [llength $eff]} {incr k} {
        lappend s [expr {[lindex $eff [expr {$k - 1}]] - [lindex $eff $k]}]
    }
    return $s
}

# DNL of each step against the mean step
proc sizing::dnl {steps} {
    set sum 0.0
    foreach s $steps { set sum [expr {$sum + $s}] }
    set lsb [expr {$sum / [llength $steps]}]
    set max -1e9
    set min 1e9
    foreach s $steps {
        set d [expr {$s / $lsb - 1.0}]
        if {$d > $max} { set max $d }
        if {$d < $min} { set min $d }
    }
    return [dict create lsb $lsb max $max min $min]
}

# Largest frequency step of a bank curve over the fixed part
proc sizing::max_freq_step {eff cfix l} {
    set best 0.0
    set at 0
    set prev [freq [expr {$cfix + [lindex $eff 0]}] $l]
    for {set k 1} {$k < [llength $eff]} {incr k} {
        set f [freq [expr {$cfix + [lindex $eff $k]}] $l]
        if {$f - $prev > $best} {
            set best [expr {$f - $prev}]
            set at $k
        }
        set prev $f
    }
    return [list $best $at]
}

# Coverage of the binding band by the coarse ends
proc sizing::coverage {f_low f_high} {
    variable f_low_max
    variable f_high_min
    return [dict create \
        low_ok  [expr {$f_low <= $f_low_max}] \
        high_ok [expr {$f_high >= $f_high_min}] \
        low_margin  [expr {$f_low_max - $f_low}] \
        high_margin [expr {$f_high - $f_high_min}] \
    ]
}

# ------------------------------------------------------------
# Fine window (architecture 1.4, DR11, DR17)
# ------------------------------------------------------------

# Fine unit step window in F at the tank, from one corner's ends
proc sizing::fine_window {c_low f_low c_high f_high df_coarse nf fine} {
    set margin  [dict get $fine margin]
    set floor [expr {[dict get $fine span_min] * $margin * $df_coarse \
                     * 2.0 * $c_low / ($nf * $f_low)}]
    set ceil  [expr {[dict get $fine step_max_hz] / $margin \
                     * 2.0 * $c_high / $f_high}]
    return [list $floor $ceil]
}

proc sizing::fine_ok {step window} {
    lassign $window floor ceil
    return [expr {$step >= $floor && $step <= $ceil}]
}

# ------------------------------------------------------------
# Loss, start-up and power
# ------------------------------------------------------------

# Parallel resistance at the tank pins at code k and frequency f.
# Unit Q is measured at 915 MHz and scaled as 1/f (series loss).
proc sizing::reff {figs k n f cs plan} {
    variable pi
    set w    [expr {2 * $pi * $f}]
    set w915 [expr {2 * $pi * 915e6}]
    set con  [expr {[dict get $figs c_on_ff] * 1e-15}]
    set coff [expr {[dict get $figs c_off_ff] * 1e-15}]
    set qon  [dict get $figs q_on]
    set qoff [dict get $figs q_off]
    set cb   [expr {($n - $k) * $con + $k * $coff}]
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

# Amplitude factor of a corner, or the least measured one
proc sizing::amp_factor {corner plan} {
    set f [dict get $plan amp_factor]
    if {[dict exists $f $corner]} { return [list [dict get $f $corner] measured] }
    set least [lindex [worst $f min] 1]
    return [list $least "least of the corners run"]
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

# ------------------------------------------------------------
# Whole analysis
# ------------------------------------------------------------

proc sizing::analyse {units plan} {
    set l    [dict get $plan tank l_h]
    set pad  [dict get $plan tank pad_f]
    set cs   [dict get $plan bank cs_f]
    set n    [dict get $plan bank units]
    set cfix 0.0
    dict for {k v} [dict get $plan fixed] { set cfix [expr {$cfix + $v}] }
    set ctank_fix [expr {$cfix + $pad}]

    set res [dict create cfix $cfix ctank_fix $ctank_fix corners {}]
    dict for {c figs} [dict get $units corners] {
        set con  [expr {[dict get $figs c_on_ff] * 1e-15}]
        set coff [expr {[dict get $figs c_off_ff] * 1e-15}]
        lassign [bank_curve $con $coff $n $cs] raw eff
        set st   [steps $eff]
        set d    [dnl $st]
        set c_low  [expr {$ctank_fix + [lindex $eff 0]}]
        set c_high [expr {$ctank_fix + [lindex $eff end]}]
        set f_low  [freq $c_low $l]
        set f_high [freq $c_high $l]
        lassign [max_freq_step $eff $ctank_fix $l] dfc at
        set r0   [reff $figs 0 $n $f_low $cs $plan]
        set r255 [reff $figs $n $n $f_high $cs $plan]
        dict set res corners $c [dict create \
            raw0 [lindex $raw 0] raw255 [lindex $raw end] \
            eff0 [lindex $eff 0] eff255 [lindex $eff end] \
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
    return $res
}

# Tail current for the amplitude target at the worst corner
proc sizing::tail {res plan} {
    set target [dict get $plan supply amp_target_v]
    set need [dict create]
    dict for {c r} [dict get $res corners] {
        set rmin [expr {min([dict get $r r0 reff], [dict get $r r255 reff])}]
        lassign [amp_factor $c $plan] k src
        dict set need $c [expr {$target / ($k * $rmin)}]
    }
    return [list $need [worst $need max]]
}

proc sizing::power {res plan ib} {
    set s [dict get $plan supply]
    set n [dict get $plan bank units]
    set p [dict create]
    dict for {c r} [dict get $res corners] {
        set leak [expr {2 * $n * [dict get $r leak] + [dict get $s decoders_a]}]
        dict set p $c [dict create leak $leak \
            total [expr {[dict get $s vdd_v] * ($ib + [dict get $s iref_a] \
                         + [dict get $s bias_a] + $leak)}]]
    }
    return $p
}

# ------------------------------------------------------------
# Report
# ------------------------------------------------------------

proc sizing::fmt {v scale digits} {
    return [format "%.${digits}f" [expr {$v * $scale}]]
}

proc sizing::report {units_path plan_path} {
    variable f_table
    variable reff_min
    variable power_max
    variable dnl_sys
    variable f_low_stretch
    variable f_high_stretch
    set units [load_units $units_path]
    set plan  [load_planning $plan_path]
    set l     [dict get $plan tank l_h]
    set n     [dict get $plan bank units]
    set res   [analyse $units $plan]
    set corners [lsort [dict keys [dict get $res corners]]]
    set unmet {}
    set out {}

    lappend out "Boavar DCO sizing report"
    lappend out "Generated by sizing/sizing.tcl from $units_path and $plan_path."
    lappend out ""
    lappend out "Unit data: [dict get $units source]"
    lappend out "Planning data: $plan_path, by the architecture section named there."
    lappend out ""

    lappend out "1 Tank capacitance, L = [fmt $l 1e9 1] nH"
    lappend out ""
    lappend out [format "  %-10s %-12s %-10s" "f (MHz)" "C (pF)" "Q of Rp"]
    foreach f $f_table {
        set c [tank_c $f $l]
        set q [expr {[dict get $plan tank rp_ohm] * 2 * $::sizing::pi * $f * $c}]
        lappend out [format "  %-10s %-12s %-10s" [fmt $f 1e-6 0] [fmt $c 1e12 3] [format %.1f $q]]
    }
    lappend out ""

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

    set cfix [dict get $res cfix]
    lappend out "3 Fixed capacitance at the tank pins (planning, architecture 4.1)"
    lappend out ""
    dict for {k v} [dict get $plan fixed] {
        lappend out [format "  %-12s %8s pF" $k [fmt $v 1e12 3]]
    }
    lappend out [format "  %-12s %8s pF, limit %s pF" "block total" [fmt $cfix 1e12 3] \
        [fmt [dict get $plan fixed_limit_f] 1e12 3]]
    lappend out [format "  %-12s %8s pF, pads and bond wires held back (architecture 1.2)" \
        "pads" [fmt [dict get $plan tank pad_f] 1e12 3]]
    if {$cfix > [dict get $plan fixed_limit_f]} {
        lappend unmet "fixed part [fmt $cfix 1e12 3] pF above [fmt [dict get $plan fixed_limit_f] 1e12 3] pF"
    }
    lappend out ""

    lappend out "4 Coarse bank behind Cs = [fmt [dict get $plan bank cs_f] 1e12 1] pF differential, $n units"
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %9s %9s %9s" corner "raw 0" "raw 255" \
        "comp 0" "comp 255" "DNL max" "DNL min" "top step"]
    lappend out [format "  %-8s %8s %8s %8s %8s %9s %9s %9s" "" pF pF "" "" LSB LSB MHz]
    foreach c $corners {
        set r [dict get $res corners $c]
        set d [dict get $r dnl]
        lappend out [format "  %-8s %8s %8s %8.4f %8.4f %+9.4f %+9.4f %9.3f" $c \
            [fmt [dict get $r raw0] 1e12 3] [fmt [dict get $r raw255] 1e12 3] \
            [dict get $r comp0] [dict get $r comp255] \
            [dict get $d max] [dict get $d min] [expr {[dict get $r df_coarse] * 1e-6}]]
        if {[dict get $d max] > $dnl_sys || [dict get $d min] < -$dnl_sys} {
            lappend unmet "$c systematic DNL outside +-$dnl_sys LSB"
        }
    }
    lappend out ""

    lappend out "5 Coarse ends, fine bank at mid code (binding 902 to 928 MHz)"
    lappend out ""
    lappend out [format "  %-8s %9s %9s %9s %9s %9s %9s" corner "C low" "f low" margin "C high" "f high" margin]
    lappend out [format "  %-8s %9s %9s %9s %9s %9s %9s" "" pF MHz MHz pF MHz MHz]
    foreach c $corners {
        set r [dict get $res corners $c]
        set cv [dict get $r cover]
        lappend out [format "  %-8s %9s %9s %+9.1f %9s %9s %+9.1f" $c \
            [fmt [dict get $r c_low] 1e12 3] [fmt [dict get $r f_low] 1e-6 1] \
            [expr {[dict get $cv low_margin] * 1e-6}] \
            [fmt [dict get $r c_high] 1e12 3] [fmt [dict get $r f_high] 1e-6 1] \
            [expr {[dict get $cv high_margin] * 1e-6}]]
        if {![dict get $cv low_ok]} {
            lappend unmet "$c coverage_low: f low [fmt [dict get $r f_low] 1e-6 1] MHz above 902 MHz"
        }
        if {![dict get $cv high_ok]} {
            lappend unmet "$c coverage_high: f high [fmt [dict get $r f_high] 1e-6 1] MHz below 928 MHz"
        }
    }
    set lows  [dict create]
    set highs [dict create]
    foreach c $corners {
        dict set lows  $c [dict get $res corners $c f_low]
        dict set highs $c [dict get $res corners $c f_high]
    }
    lassign [worst $lows max]  cl fl
    lassign [worst $highs min] ch fh
    lappend out ""
    lappend out "  Worst low end [fmt $fl 1e-6 1] MHz at $cl, worst high end [fmt $fh 1e-6 1] MHz at $ch."
    lappend out "  Stretch 810 to 990 MHz: low end [expr {$fl <= $f_low_stretch ? "met" : "not met"}],\
 high end [expr {$fh >= $f_high_stretch ? "met" : "not met"}] (stretch, gates nothing)."
    lappend out ""

    # Fine window at the corner with the highest frequency
    lassign [worst $highs max] cf fmax
    set r [dict get $res corners $cf]
    set win [fine_window [dict get $r c_low] [dict get $r f_low] \
        [dict get $r c_high] [dict get $r f_high] [dict get $r df_coarse] $n [dict get $plan fine]]
    lassign $win wlo whi
    lappend out "6 Fine unit window at $cf, the corner with the highest frequency"
    lappend out ""
    lappend out "  Largest coarse step [fmt [dict get $r df_coarse] 1e-6 3] MHz, at code [dict get $r df_at]."
    lappend out "  Compressed fine step at the tank: at least [fmt $wlo 1e18 0] aF (span ratio 2 with 20% margin),"
    lappend out "  at most [fmt $whi 1e18 0] aF (100 kHz step with 20% margin)."
    if {$wlo > $whi} {
        lappend unmet "fine window empty at $cf: floor [fmt $wlo 1e18 0] aF above ceiling [fmt $whi 1e18 0] aF"
    }
    lappend out "  No fine unit is built yet, so no fine step is held against the window."
    lappend out ""

    # Loss
    lappend out "7 Parallel resistance at the tank pins (limit 2.0 kOhm at code 0)"
    lappend out ""
    lappend out "  Inductor [fmt [dict get $plan tank rp_ohm] 1e-3 2] kOhm, bank through Cs, bank wiring\
 [dict get $plan wiring_r_ohm] Ohm loop (budget line)."
    lappend out "  Unit Q taken at 915 MHz and scaled as 1/f. Core and fine-bank loss are not included."
    lappend out ""
    lappend out [format "  %-8s %10s %10s %10s %10s" corner "Reff 0" "of which" "Reff 255" "Q bank 0"]
    lappend out [format "  %-8s %10s %10s %10s %10s" "" kOhm "wire uS" kOhm ""]
    set r0s [dict create]
    foreach c $corners {
        set r  [dict get $res corners $c]
        set r0 [dict get $r r0]
        set qb [expr {2 * $::sizing::pi * [dict get $r f_low] * [dict get $r eff0] / [dict get $r0 g_bank]}]
        lappend out [format "  %-8s %10s %10.2f %10s %10.1f" $c \
            [fmt [dict get $r0 reff] 1e-3 3] [expr {[dict get $r0 g_wire] * 1e6}] \
            [fmt [dict get $r r255 reff] 1e-3 3] $qb]
        dict set r0s $c [dict get $r0 reff]
        if {[dict get $r0 reff] < $reff_min} {
            lappend unmet "$c Reff at code 0 [fmt [dict get $r0 reff] 1e-3 3] kOhm below 2.0 kOhm"
        }
    }
    lassign [worst $r0s min] cr rr
    lappend out ""
    lappend out "  Least Reff at code 0: [fmt $rr 1e-3 3] kOhm at $cr."
    lappend out ""

    # Tail current and start-up
    lassign [tail $res $plan] need pick
    lassign $pick cw ib
    lappend out "8 Tail current for [dict get $plan supply amp_target_v] V at the worst corner"
    lappend out ""
    lappend out [format "  %-8s %10s %10s %-22s %10s" corner "Ib (uA)" "factor" "factor from" "start-up"]
    foreach c $corners {
        lassign [amp_factor $c $plan] k src
        set r   [dict get $res corners $c]
        set mar [startup $ib $c [dict get $r r0 reff] $plan]
        lappend out [format "  %-8s %10.1f %10.2f %-22s %10.2f" $c \
            [expr {[dict get $need $c] * 1e6}] $k $src $mar]
    }
    lappend out ""
    lappend out "  Tail set by $cw: [fmt $ib 1e6 1] uA. Start-up margin is (gmn + gmp)/2 over G = 1/Reff at code 0,"
    lappend out "  with gm at its weak-inversion ceiling Id/(n Ut), n = [dict get $plan slope_n]; it is reported, not limited (4.4)."
    lappend out ""

    # Power
    set pw [power $res $plan $ib]
    lappend out "9 Power at 1.0 V with that tail"
    lappend out ""
    lappend out [format "  %-8s %12s %12s" corner "leak (uA)" "total (uW)"]
    set totals [dict create]
    foreach c $corners {
        set pc [dict get $pw $c]
        lappend out [format "  %-8s %12.3f %12.1f" $c [expr {[dict get $pc leak] * 1e6}] \
            [expr {[dict get $pc total] * 1e6}]]
        dict set totals $c [dict get $pc total]
        if {[dict get $pc total] > $power_max} {
            lappend unmet "$c power [fmt [dict get $pc total] 1e6 1] uW above 200 uW"
        }
    }
    lassign [worst $totals max] cp pp
    lappend out ""
    lappend out "  Leakage: both banks at the worst unit state (the coarse unit's logic stands for the fine unit's,"
    lappend out "  which reuses it) plus [fmt [dict get $plan supply decoders_a] 1e6 2] uA for the four decoders (planning)."
    lappend out "  Reference [fmt [dict get $plan supply iref_a] 1e6 0] uA and dividers [fmt [dict get $plan supply bias_a] 1e6 0] uA (planning)."
    lappend out "  Greatest total [fmt $pp 1e6 1] uW at $cp."
    lappend out ""

    lappend out "10 Unmet margins"
    lappend out ""
    if {[llength $unmet] == 0} {
        lappend out "  None."
    } else {
        foreach u $unmet { lappend out "  - $u" }
    }
    return [list [join $out "\n"] $unmet]
}

# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [file dirname [info script]]
    set data [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here unit_data.tcl]}]
    set plan [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $here planning.tcl]}]
    if {[catch {sizing::report $data $plan} result]} {
        puts stderr $result
        exit 1
    }
    puts [lindex $result 0]
}
