# ============================================================
# large_signal.tcl  Large signal: bare-finger sweep data
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

proc sizing::load_sweep {path} {
    set d [read_vars $path {source fingers large}]
    set keys(fingers) {corner w l bias f_mhz c_on_ff q_on c_off_ff q_off}
    set keys(large)   {corner w l bias state f_mhz amp_v c_ff q}
    foreach group {fingers large} {
        set recs [dict get $d $group]
        if {[llength $recs] == 0} { error "sizing: $path $group is empty" }
        foreach r $recs {
            if {[catch {dict size $r}]} {
                error "sizing: $path $group holds a record that is not a key-value list"
            }
            foreach k $keys($group) {
                if {![dict exists $r $k]} {
                    error "sizing: $path $group record lacks $k"
                }
                if {$k ni {corner state}} { number [dict get $r $k] "$path $group $k" }
            }
        }
    }
    return $d
}

proc sizing::same {a b} { expr {abs($a - $b) < 1e-6} }

# Records of one geometry and bias; the corner itself or, as the
# model's capacitance has no temperature term, one of its process
proc sizing::sweep_records {recs corner w l bias {extra {}}} {
    set proc [string range $corner 0 1]
    foreach pick [list $corner $proc] {
        set out {}
        foreach r $recs {
            set c [dict get $r corner]
            if {$pick eq $corner ? $c ne $corner : [string range $c 0 1] ne $proc} continue
            if {![same [dict get $r w] $w] || ![same [dict get $r l] $l]
                || ![same [dict get $r bias] $bias]} continue
            set ok 1
            dict for {k v} $extra {
                if {[dict get $r $k] ne $v} { set ok 0 }
            }
            if {$ok} { lappend out $r }
        }
        if {[llength $out]} {
            set first [dict get [lindex $out 0] corner]
            set keep {}
            foreach r $out { if {[dict get $r corner] eq $first} { lappend keep $r } }
            return $keep
        }
    }
    error "sizing: sweep data holds no $extra record for $corner w $w l $l bias $bias"
}

# One figure of a finger's large-signal records at a swing of amp
# a side over its value at the smallest swing, interpolated in amp;
# 1 below the smallest swing, no extrapolation past the largest
proc sizing::ls_ratio {sweep corner w l bias state key amp} {
    set recs [sweep_records [dict get $sweep large] $corner $w $l $bias [list state $state]]
    set pts {}
    foreach r $recs { lappend pts [list [dict get $r amp_v] [dict get $r $key]] }
    set pts [lsort -real -index 0 $pts]
    if {[llength $pts] < 2} { error "sizing: one large-signal point only for $corner w $w $state" }
    lassign [lindex $pts 0] a0 y0
    if {$amp <= $a0} { return 1.0 }
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] xa ya
        lassign [lindex $pts $i] xb yb
        if {$amp <= $xb} {
            return [expr {($ya + ($yb - $ya) * ($amp - $xa) / ($xb - $xa)) / double($y0)}]
        }
    }
    error "sizing: swing [format %.3f $amp] V beyond the large-signal table of the $state state at $corner (to [format %.2f $xb] V)"
}

# Off-state growth of C at a swing, and on-state Q ratio
proc sizing::off_growth {sweep corner w l bias amp} {
    return [expr {[ls_ratio $sweep $corner $w $l $bias off c_ff $amp] - 1.0}]
}

proc sizing::on_q_ratio {sweep corner w l bias amp} {
    return [ls_ratio $sweep $corner $w $l $bias on q $amp]
}

# Small-signal off-state capacitance of one bare finger at 915 MHz
proc sizing::finger_off {sweep corner w l bias} {
    foreach r [sweep_records [dict get $sweep fingers] $corner $w $l $bias] {
        if {[same [dict get $r f_mhz] 915]} { return [expr {[dict get $r c_off_ff] * 1e-15}] }
    }
    error "sizing: sweep data holds no 915 MHz finger at $corner w $w l $l bias $bias"
}
