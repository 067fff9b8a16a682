# ============================================================
# report_study.tcl  Report sections 11 and 12: candidates, bench tank
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

# 11 Candidate units of the study
proc sizing::report_candidates {ctx out_name unmet_name} {
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    lappend out "11 Candidate units of the study"
    lappend out ""
    lappend out "  Each candidate is a drawn, extracted unit measured by unit_ac at every corner, with its step"
    lappend out "  sigma from a mismatch run at tt_room, evaluated as sections 5 to 9 evaluate the signed-off unit."
    lappend out "  Targets: chance at the bound below [fmt [dict get $t dnl_chance] 100 0]%, high end\
 [fmt [dict get $t f_high_hz] 1e-6 0] MHz or more, power [fmt [dict get $t power_w] 1e6 0] uW or less."
    lappend out ""
    if {$bank ne ""} {
        lappend out "  bank_ac measured the drawn bank of the chosen unit only, so each candidate keeps the unit model"
        lappend out "  with the plate, wiring and [dict get $plan wiring_r_ohm] Ohm loop lines of the planning data."
    }
    lappend out "  Fixed: the largest fixed part of the block that keeps the high end at the target."
    lappend out ""
    lappend out [format "  %-16s %5s %5s %3s %5s %6s %5s %7s %7s %-8s %6s %7s %-8s %6s %s" \
        candidate W L NF bias sigma N "chance" "f high" "at" fixed "power" "at" "Ib" met]
    lappend out [format "  %-16s %5s %5s %3s %5s %6s %5s %7s %7s %-8s %6s %7s %-8s %6s %s" \
        "" um um "" V % "" "%" MHz "" pF uW "" uA ""]
    dict for {name cand} [dict get $cands candidates] {
        set cu [dict create corners [dict get $cand corners]]
        set cg [dict create w [dict get $cand w] l [dict get $cand l] nf [dict get $cand nf] \
                    bias [dict get $cand bias]]
        set cm [dict create step_sigma [dict get $cand sigma] samples [dict get $cand samples] \
                    q_on_mean [dict get $cand q_on_mean]]
        if {[catch {evaluate $cu $plan $cg $sweep $cm $blocks $core} ce]} {
            lappend out "  $name: not evaluated: $ce"
            lappend unmet "candidate $name not evaluated: $ce"
            continue
        }
        set met [expr {[dict get $ce ok_chance] && [dict get $ce ok_high] && [dict get $ce ok_power]}]
        set miss {}
        if {![dict get $ce ok_chance]} { lappend miss chance }
        if {![dict get $ce ok_high]}   { lappend miss "f high" }
        if {![dict get $ce ok_power]}  { lappend miss power }
        lassign [dict get $ce worst_chance] wcc wch
        lassign [dict get $ce worst_high]   wfc wfh
        lassign [dict get $ce worst_power]  wpc wpp
        lassign [dict get $ce worst_fix] wxc wxf
        lappend out [format "  %-16s %5.2f %5.2f %3d %5.2f %6.2f %5d %7.2f %7.1f %-8s %6.3f %7.1f %-8s %6.1f %s" \
            $name [dict get $cand w] [dict get $cand l] [dict get $cand nf] [dict get $cand bias] \
            [expr {[dict get $cand sigma] * 100}] [dict get $cand samples] \
            [expr {$wch * 100}] [expr {$wfh * 1e-6}] $wfc [expr {$wxf * 1e12}] \
            [expr {$wpp * 1e6}] $wpc [expr {[dict get $ce ib] * 1e6}] \
            [expr {$met ? "all three" : "misses [join $miss {, }]"}]]
    }
    lappend out ""
}

# 12 Bench tank of the core bench
proc sizing::report_bench_tank {ctx out_name} {
    upvar 1 $out_name out
    dict with ctx {}

    set bt [bench_tank $ev $plan]
    lappend out "12 Bench tank of the core bench (architecture 3.1)"
    lappend out ""
    lappend out "  What the tank holds besides the core and the pads at each coarse end, as one capacitor and one"
    if {$bank eq ""} {
        lappend out "  resistor across LP and LN: the coarse bank of section 4 (section 8's off state at code 255),"
        lappend out "  the fixed lines of section 3 without the core's, and the loss of section 6 without the"
    } else {
        lappend out "  resistor across LP and LN: the drawn bank of section 4.2 (section 8's off state at code 255),"
        lappend out "  the fine bank's line of section 3, and the loss of section 6 with the hand loop, without the"
    }
    lappend out "  inductor's own [fmt [dict get $plan tank rp_ohm] 1e-3 2] kOhm. Leakage is section 9's. sizing/bench_tank_gen.tcl writes"
    lappend out "  these figures to sizing/bench_tank.tcl for the core bench."
    lappend out ""
    lappend out [format "  %-8s %9s %9s %9s %9s %9s" corner "C at 0" "R at 0" "C at 255" "R at 255" leak]
    lappend out [format "  %-8s %9s %9s %9s %9s %9s" "" pF kOhm pF kOhm uA]
    foreach c $corners {
        set b [dict get $bt $c]
        lappend out [format "  %-8s %9.4f %9.3f %9.4f %9.3f %9.3f" $c \
            [expr {[dict get $b c0_f] * 1e12}] [expr {[dict get $b r0_ohm] * 1e-3}] \
            [expr {[dict get $b c255_f] * 1e12}] [expr {[dict get $b r255_ohm] * 1e-3}] \
            [expr {[dict get $b leak_a] * 1e6}]]
    }
    lappend out ""
}
