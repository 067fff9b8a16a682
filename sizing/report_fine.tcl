# ============================================================
# report_fine.tcl  Report section 10: fine unit and fine bank
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

# 10 Fine unit and fine bank
proc sizing::report_fine {ctx out_name unmet_name} {
    upvar 1 $out_name out $unmet_name unmet
    dict with ctx {}

    lappend out "10 Fine unit and fine bank (architecture 1.4)"
    lappend out ""
    lappend out "10.1 Measured fine unit, differential at 915 MHz, at the fine gate bias"
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %10s" corner "C on" "C off" step "Q on" "leak (nA)"]
    lappend out [format "  %-8s %8s %8s %8s %8s %10s" "" aF aF aF "" ""]
    foreach c $corners {
        set b [dict get $blocks corners $c]
        lappend out [format "  %-8s %8.1f %8.1f %8.1f %8.1f %10.3f" $c \
            [dict get $b fine_c_on_af] [dict get $b fine_c_off_af] \
            [expr {[dict get $b fine_c_on_af] - [dict get $b fine_c_off_af]}] \
            [dict get $b fine_q_on] [expr {[fine_leak $b] * 1e9}]]
    }
    lappend out ""

    set fc [fine_corners $ev $blocks $plan]
    set line [dict get $plan fixed fine_mid_f]
    if {[dict exists $blocks fine_source]} {
        lappend out "10.2 Fine bank at the tank pins, composed on the extracted fine_bank"
        lappend out ""
        lappend out "  The fine bench's composition at every code from the extracted bank, which holds its units, its"
        lappend out "  wiring, both mim_fine arrays and the bias resistors. Cs is half of one mim_fine array's"
        lappend out "  measured capacitance, for reference. F = 128 is held against the [fmt $line 1e12 2] pF line of"
        lappend out "  architecture 4.1."
    } else {
        lappend out "10.2 Fine bank at the tank pins, behind the drawn mim_fine arrays"
        lappend out ""
        lappend out "  $n fine units behind half of one mim_fine array's measured capacitance, with half of its bottom"
        lappend out "  plate on the bank side and half of its top plate at the tank. F = 128 is held against the"
        lappend out "  [fmt $line 1e12 2] pF line of architecture 4.1."
    }
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %8s" corner Cs "F = 0" "F = 128" "F = 255" "to line"]
    lappend out [format "  %-8s %8s %8s %8s %8s %8s" "" pF pF pF pF pF]
    set mids [dict create]
    foreach c $corners {
        set v   [dict get $fc $c]
        dict set mids $c [dict get $v mid]
        lappend out [format "  %-8s %8.3f %8.4f %8.4f %8.4f %+8.4f" $c \
            [expr {[dict get $blocks corners $c mim_fine_c_pf] / 2.0}] \
            [expr {[dict get $v bank c0] * 1e12}] [expr {[dict get $v mid] * 1e12}] \
            [expr {[dict get $v bank c255] * 1e12}] [expr {($line - [dict get $v mid]) * 1e12}]]
    }
    lassign [worst $mids max] cm vm
    lappend out ""
    lappend out "  Greatest at F = 128: [fmt $vm 1e12 4] pF at $cm,\
 [expr {$vm <= $line ? "within" : "above"}] the [fmt $line 1e12 2] pF line."
    lappend out ""

    lappend out "10.3 Fine window at every corner (design review DR11, DR23)"
    lappend out ""
    lappend out "  Floor: span ratio [dict get $plan fine span_min] with 20% margin, from the corner's largest coarse step"
    lappend out "  (small-signal curve) and its low end, held against the mean fine step at the tank. Ceiling: a"
    lappend out "  100 kHz step with 20% margin at the corner's high end with the off state at its code-255 swing,"
    lappend out "  held against the largest fine step. Margin is beyond the window's own 20%."
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %9s %-8s" corner floor mean largest ceiling \
        "coarse" margin edge]
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %9s %-8s" "" aF aF aF aF MHz % ""]
    set margins [dict create]
    foreach c $corners {
        set v [dict get $fc $c]
        dict set margins $c [dict get $v margin]
        lappend out [format "  %-8s %8.1f %8.1f %8.1f %8.1f %8.3f %+9.1f %-8s" $c \
            [expr {[dict get $v floor] * 1e18}] [expr {[dict get $v mean] * 1e18}] \
            [expr {[dict get $v step_max] * 1e18}] [expr {[dict get $v ceil] * 1e18}] \
            [expr {[dict get $ev res corners $c df_coarse] * 1e-6}] \
            [expr {[dict get $v margin] * 100}] [dict get $v edge]]
        if {![dict get $v ok]} {
            lappend unmet "$c fine step outside its window: mean [fmt [dict get $v mean] 1e18 1] aF and largest\
 [fmt [dict get $v step_max] 1e18 1] aF against [fmt [dict get $v floor] 1e18 1] to [fmt [dict get $v ceil] 1e18 1] aF"
        }
    }
    lassign [worst $margins min] cw mw
    lappend out ""
    lappend out "  Least margin [format %+.1f [expr {$mw * 100}]]% at $cw, at the [dict get $fc $cw edge]."
    lappend out ""

    set drawn [expr {$fine_a / 2.0}]
    lassign [fine_choice $ev $blocks $plan $drawn] rows pick
    lappend out "10.4 Fine series capacitor"
    lappend out ""
    lappend out "  The window with the unit model of section 10.1 at each nominal differential series"
    lappend out "  capacitance, which keeps the drawn array's corner spread, its plates scaled with it. The"
    lappend out "  unit model leaves out the array's wiring that the composed bank of section 10.2 holds. Every fF"
    lappend out "  of fine bank costs the high end, so the pick is the least value that meets the window at every"
    lappend out "  corner with its F = 128 bank within the line."
    lappend out ""
    lappend out [format "  %-8s %9s %-8s %-8s %9s %-8s %s" Cs margin at edge "F = 128" at line]
    lappend out [format "  %-8s %9s %-8s %-8s %9s %-8s %s" pF % "" "" pF "" ""]
    foreach r $rows {
        lappend out [format "  %-8.2f %+9.1f %-8s %-8s %9.4f %-8s %s" [expr {[dict get $r csf] * 1e12}] \
            [expr {[dict get $r margin] * 100}] [dict get $r margin_at] [dict get $r edge] \
            [expr {[dict get $r mid] * 1e12}] [dict get $r mid_at] \
            [expr {[dict get $r within] ? "within" : "above"}]]
    }
    lappend out ""
    if {$pick eq ""} {
        lappend out "  No value meets the window at every corner with its F = 128 bank within the line."
        lappend unmet "no fine series capacitor meets the fine window at every corner within the [fmt $line 1e12 2] pF line"
    } else {
        lappend out "  Pick [fmt [dict get $pick csf] 1e12 2] pF differential. Drawn: mim_fine_pf of the size file,\
 [fmt $fine_a 1e12 2] pF a side, [fmt $drawn 1e12 2] pF differential."
        if {abs($drawn - [dict get $pick csf]) > 0.01 * [dict get $pick csf]} {
            lappend unmet "drawn fine series capacitor [fmt $drawn 1e12 2] pF differential is not the pick,\
 [fmt [dict get $pick csf] 1e12 2] pF"
        }
    }
    lappend out ""
}
