# ============================================================
# tank.tcl  Tank and bank: capacitance, steps, DNL, coverage
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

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

# Raw and compressed bank capacitance at every code 0..n; cpar is
# the bank side's fixed part, such as the series capacitors' bottom
# plates
proc sizing::bank_curve {con coff n cs {cpar 0.0}} {
    set raw {}
    set eff {}
    for {set k 0} {$k <= $n} {incr k} {
        set cb [expr {($n - $k) * $con + $k * $coff + $cpar}]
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
