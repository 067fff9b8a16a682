# ============================================================
# fine.tcl  Fine unit step window (architecture 1.4, DR11, DR17)
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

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

# One corner's fine bank against its own window: the mean step at
# the tank against the floor (the span sets span_ratio) and the
# largest step against the ceiling. The margin is the smaller of
# mean/floor - 1 and ceiling/largest - 1, beyond the window's own
# 20%, and edge names the end that binds.
proc sizing::fine_check {c_low f_low c_high f_high df_coarse n fine fb} {
    lassign [fine_window $c_low $f_low $c_high $f_high $df_coarse $n $fine] floor ceil
    set mean [dict get $fb mean]
    set big  [dict get $fb step_max]
    set mf   [expr {$mean / $floor - 1.0}]
    set mc   [expr {$ceil / $big - 1.0}]
    return [dict create floor $floor ceil $ceil mean $mean step_max $big \
        margin [expr {min($mf, $mc)}] edge [expr {$mf <= $mc ? "floor" : "ceiling"}] \
        ok [expr {[fine_ok $mean [list $floor $ceil]] && [fine_ok $big [list $floor $ceil]]}]]
}

# Every corner's fine check, with the drawn series capacitor or a
# differential nominal csf in its place: the coarse ends of the
# evaluation (low end and largest coarse step from the small-signal
# curve, high end with the off state at its code-255 swing) and the
# corner's block figures
proc sizing::fine_corners {ev blocks plan {csf ""} {nominal ""}} {
    set n   [dict get $plan bank units]
    set out [dict create]
    dict for {c r} [dict get $ev res corners] {
        set h  [dict get $ev high $c]
        set fb [fine_of [dict get $blocks corners $c] $n $csf $nominal]
        set ck [fine_check [dict get $r c_low] [dict get $r f_low] \
            [dict get $h c_high] [dict get $h f_high] [dict get $r df_coarse] $n \
            [dict get $plan fine] $fb]
        dict set out $c [dict merge $ck [dict create bank $fb mid [dict get $fb mid]]]
    }
    return $out
}

# Series capacitor choice: for each differential nominal value, the
# least window margin and its corner and the greatest mid-code fine
# bank at the tank. Every fF of fine bank costs the high end, so the
# pick is the least value whose every corner meets its window (the
# window already holds 20%) and whose mid-code bank stays within its
# line.
proc sizing::fine_choice {ev blocks plan nominal} {
    set line [dict get $plan fixed fine_mid_f]
    set rows {}
    foreach csf [lsort -real [dict get $plan fine_cs_choices]] {
        set fc [fine_corners $ev $blocks $plan $csf $nominal]
        set m  [dict create]
        set md [dict create]
        dict for {c v} $fc {
            dict set m  $c [dict get $v margin]
            dict set md $c [dict get $v mid]
        }
        lassign [worst $m min] mc mv
        lassign [worst $md max] dc dv
        lappend rows [dict create csf $csf margin $mv margin_at $mc \
            edge [dict get $fc $mc edge] mid $dv mid_at $dc \
            within [expr {$dv <= $line}] meets [expr {$mv >= 0}]]
    }
    set pick ""
    foreach r $rows {
        if {[dict get $r within] && [dict get $r meets]} {
            set pick $r
            break
        }
    }
    return [list $rows $pick]
}
