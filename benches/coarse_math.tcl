# ============================================================
# coarse_math.tcl  Composition of a bank from unit admittances
# ============================================================
#
# Pure procedures of the coarse bench (benches/coarse.tcl), apart
# so that tests/coarse.test can drive them with small cases.
#
# A complex number is a list {re im}. A 2x2 complex matrix is a
# list of four complex numbers in row order {m11 m12 m21 m22}.
#
# Network (architecture 3.5 item 5). Ports e = (LP, LN), bank nodes
# i = (P, N). Every unit hangs from P and from N to its control,
# which the AC deck holds at AC ground, so a unit adds yP to node P
# and yN to node N and nothing else. With all controls low the
# deck gives the port admittance Y0 and the transfer T0 (v_i = T0
# v_e); with all high, Y1 and T1. D, the diagonal sum of every
# unit's change from low to high, is the only difference between
# the two. Then the reduced network follows exactly:
#   Yii = D T1 (T0 - T1)^-1      Yie = -Yii T0
#   Yei = (Y0 - Y1) (T0 - T1)^-1 Yee = Y0 - Yei T0
# and at any set of high units with diagonal Dk:
#   Yk  = Yee - Yei (Yii + Dk)^-1 Yie
# The differential capacitance is Im((Y11 + Y22 - Y12 - Y21) / 4)
# over omega, as benches/bank_ac.sp defines it.

namespace eval cmath {
    # Resolution of the monotonic test: a step under 1e-3 LSB is
    # zero. The composition is exact in the unit admittances, and
    # 8-digit AC data put its noise near 1e-5 LSB
    variable resolution 1e-3
}

proc cmath::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cmath::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }

proc cmath::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cmath::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "cmath: division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc cmath::mat_add {a b} { lmap x $a y $b { add $x $y } }
proc cmath::mat_sub {a b} { lmap x $a y $b { sub $x $y } }

proc cmath::mat_mul {a b} {
    lassign $a a11 a12 a21 a22
    lassign $b b11 b12 b21 b22
    list [add [mul $a11 $b11] [mul $a12 $b21]] [add [mul $a11 $b12] [mul $a12 $b22]] \
         [add [mul $a21 $b11] [mul $a22 $b21]] [add [mul $a21 $b12] [mul $a22 $b22]]
}

# Inverse; fails on a singular matrix, relative to its entries
proc cmath::mat_inv {a} {
    lassign $a a11 a12 a21 a22
    set det [sub [mul $a11 $a22] [mul $a12 $a21]]
    set scale 0.0
    foreach x $a { set scale [expr {max($scale, hypot([lindex $x 0], [lindex $x 1]))}] }
    if {$scale == 0 || hypot([lindex $det 0], [lindex $det 1]) < 1e-12 * $scale * $scale} {
        error "cmath: singular 2x2 matrix"
    }
    list [div $a22 $det] [div [sub {0 0} $a12] $det] [div [sub {0 0} $a21] $det] [div $a11 $det]
}

proc cmath::diag {p n} { list $p {0 0} {0 0} $n }

# Unit admittances {yP yN} from its control current in the two
# drives, i = {i_LP i_LN}, with the bank-node transfer T
proc cmath::unit_y {i t} {
    lassign [mat_inv $t] u11 u12 u21 u22
    lassign $i ilp iln
    list [add [mul $ilp $u11] [mul $iln $u21]] [add [mul $ilp $u12] [mul $iln $u22]]
}

# Reduced network from the two states: dict yee yei yii yie
proc cmath::network {y0 t0 y1 t1 d} {
    set dt  [mat_inv [mat_sub $t0 $t1]]
    set yii [mat_mul [mat_mul $d $t1] $dt]
    set yie [mat_mul [lmap x $yii { sub {0 0} $x }] $t0]
    set yei [mat_mul [mat_sub $y0 $y1] $dt]
    set yee [mat_sub $y0 [mat_mul $yei $t0]]
    dict create yee $yee yei $yei yii $yii yie $yie
}

# Port admittance with the diagonal load dk on the bank nodes
proc cmath::port_y {net dk} {
    set inv [mat_inv [mat_add [dict get $net yii] $dk]]
    mat_sub [dict get $net yee] [mat_mul [mat_mul [dict get $net yei] $inv] [dict get $net yie]]
}

# Differential capacitance of a port admittance at omega
proc cmath::cdiff {y omega} {
    lassign $y y11 y12 y21 y22
    expr {([lindex $y11 1] + [lindex $y22 1] - [lindex $y12 1] - [lindex $y21 1]) / 4.0 / $omega}
}

# Capacitance at every code: dy is a list of each unit's change
# {dyP dyN} from low to high, high a list for each code of the
# units (indices into dy) that are high at that code
proc cmath::compose {net dy high omega} {
    set out {}
    foreach set $high {
        set p {0 0}
        set n {0 0}
        foreach u $set {
            lassign [lindex $dy $u] dp dn
            set p [add $p $dp]
            set n [add $n $dn]
        }
        lappend out [cdiff [port_y $net [diag $p $n]] $omega]
    }
    return $out
}

# Codes whose set of high units is not the one before plus exactly
# one more unit
proc cmath::switch_errors {high} {
    set errors 0
    set prev [lsort -integer -unique [lindex $high 0]]
    if {[llength $prev] != 0} { incr errors }
    foreach set [lrange $high 1 end] {
        set cur [lsort -integer -unique $set]
        set added   [lmap u $cur  { expr {$u in $prev ? [continue] : $u} }]
        set removed [lmap u $prev { expr {$u in $cur ? [continue] : $u} }]
        if {[llength $added] != 1 || [llength $removed] != 0} { incr errors }
        set prev $cur
    }
    return $errors
}

# Step figures of a capacitance list over codes 0 .. K: a dict of
# lsb, dnl_max, dnl_min with their codes, step_min and step_max
# with their codes, and monotonic. A step is C(k-1) - C(k), so a
# bank that falls with code has positive steps
proc cmath::figures {c} {
    variable resolution
    if {[llength $c] < 3} { error "cmath: [llength $c] codes, at least 3 needed" }
    foreach x $c {
        if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
            error "cmath: capacitance '$x' is not a number"
        }
    }
    set steps {}
    for {set k 1} {$k < [llength $c]} {incr k} {
        lappend steps [expr {[lindex $c [expr {$k - 1}]] - [lindex $c $k]}]
    }
    set lsb [expr {([lindex $c 0] - [lindex $c end]) / double([llength $steps])}]
    if {$lsb == 0} { error "cmath: the first and last codes give one capacitance" }
    set f [dict create lsb $lsb monotonic 1]
    set k 0
    foreach s $steps {
        incr k
        set dnl [expr {$s / $lsb - 1.0}]
        foreach {key v op} [list dnl_max $dnl > dnl_min $dnl < step_max $s > step_min $s <] {
            if {![dict exists $f $key] || [::tcl::mathop::$op $v [dict get $f $key]]} {
                dict set f $key $v
                dict set f ${key}_code $k
            }
        }
        if {$s / $lsb < $resolution} { dict set f monotonic 0 }
    }
    return $f
}

# Greatest deviation of the composition from AC, in percent of the
# AC value, over the codes that AC gives: {pct code}
proc cmath::deviation {c ac} {
    if {![dict size $ac]} { error "cmath: no AC codes to compare" }
    set worst -1.0
    set at ""
    foreach code [lsort -integer [dict keys $ac]] {
        if {$code < 0 || $code >= [llength $c]} { error "cmath: AC code $code outside the composition" }
        set a [dict get $ac $code]
        set d [expr {abs([lindex $c $code] - $a) / abs($a) * 100.0}]
        if {$d > $worst} {
            set worst $d
            set at $code
        }
    }
    list $worst $at
}
