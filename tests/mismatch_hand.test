# ============================================================
# mismatch_hand.test  Unit mismatch sigma against the kit's formula
# ============================================================
#
# Hand value from the kit's cap_var_lvt model at tt, per finger of
# width w and length l (um), with ldd = 0.018:
#
#   cmax = cx0 + cx1 l + cx2 w + cx3 w l
#   cmin = cm0 + cm1 l + cm2 w + cm3 w (l - ldd) + cx3 w ldd
#   C(V) = (cmax + cmin)/2 + (cmax - cmin)/(2 * 1.9) t(V)
#   t(V) = tanh((V - 0.3333)/0.21875) + 0.9 tanh((V - 0.2380952)/0.125)
#
# V is gate minus well: 0.9 V on, -0.1 V off. The step of one
# finger is (cmax - cmin)(t(on) - t(off))/(2 * 1.9), and
#
#   cmax - cmin = cx0 - cm0 + (cx1 - cm1) l + (cx2 - cm2) w
#                 + (cx3 - cm3) w (l - ldd)
#
# Each of cx1..cx3 and cm1..cm3 carries its own AGAUSS(0,1,1), with
# the model's slopes over sqrt(2 l), sqrt(2 w) or sqrt(2 w l):
#
#   term               slope     sigma (aF), 1.07 x 0.35
#   cx1 l              7.0e-16   7.0e-16 sqrt(l/2)              292.8
#   cm1 l              1.1e-16   1.1e-16 sqrt(l/2)               46.0
#   cx2 w              7.0e-16   7.0e-16 sqrt(w/2)              512.0
#   cm2 w              1.5e-16   1.5e-16 sqrt(w/2)              109.7
#   cx3 w (l - ldd)    1.5e-15   1.5e-15 w (l - ldd)/sqrt(2wl)  615.7
#   cm3 w (l - ldd)    3.5e-16   3.5e-16 w (l - ldd)/sqrt(2wl)  143.7
#
# In quadrature 872.8 aF on cmax - cmin = 2714.5 aF, 32.15% a
# finger. NF fingers a side add in variance, and the two sides in
# series give a differential step of about (stepP + stepN)/4, so
# the unit's relative sigma is 32.15% / sqrt(2 NF) = 9.28% for six
# fingers a side, on a step of 8.02 fF.
#
# C on and C off alone: C(V) = a cmin + b cmax with b = 1/2 + t/3.8
# and a = 1/2 - t/3.8, so cx3 enters as w (b l + a ldd). The unit's
# sigma is sqrt(2 NF) sigma_finger / 4: 0.757 fF on, 0.164 fF off.
#
# The measured sigma comes from sizing/mismatch_data.tcl. A sigma
# from N samples has a relative standard error of 1/sqrt(2N), so the
# tolerance is three of those plus 3% for the hand approximations:
# 7.7% at 2,000 samples. A factor of 2, or of sqrt(2) from one side
# lost, falls well outside. Q's sigma is not held to a hand value.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root layout sizes.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

namespace eval hand {
    variable ldd 0.018
    variable tox [expr {41.6503 * 1.024}]
}

proc hand::t {v} {
    expr {tanh(($v - 0.3333) / 0.21875) + 0.9 * tanh(($v - 0.2380952) / 0.125)}
}

# Nominal cmax and cmin of one finger (F)
proc hand::cmaxmin {w l} {
    variable ldd
    variable tox
    set cx3  [expr {8.854e-14 * 3.9 / $tox}]
    set cmax [expr {6.261e-16 + 5.75e-16 * $l + 1.712e-16 * $w + $cx3 * $w * $l}]
    set cmin [expr {5.571e-16 + 4.775e-16 * $l + 2.019e-16 * $w \
                    + 6.529e-16 * $w * ($l - $ldd) + $cx3 * $w * $ldd}]
    return [list $cmax $cmin]
}

# Sigmas of the six random terms of one finger (F)
proc hand::terms {w l} {
    variable ldd
    return [list \
        [expr {7.0e-16 * $l / sqrt(2 * $l)}] \
        [expr {1.1e-16 * $l / sqrt(2 * $l)}] \
        [expr {7.0e-16 * $w / sqrt(2 * $w)}] \
        [expr {1.5e-16 * $w / sqrt(2 * $w)}] \
        [expr {1.5e-15 * $w * ($l - $ldd) / sqrt(2 * $w * $l)}] \
        [expr {3.5e-16 * $w * ($l - $ldd) / sqrt(2 * $w * $l)}]]
}

# Relative step sigma of the unit, nf fingers a side
proc hand::step_rel {w l nf} {
    lassign [cmaxmin $w $l] cmax cmin
    set var 0.0
    foreach s [terms $w $l] { set var [expr {$var + $s * $s}] }
    return [expr {sqrt($var) / ($cmax - $cmin) / sqrt(2.0 * $nf)}]
}

# Unit step (fF): two sides in series
proc hand::step_ff {w l nf vb} {
    lassign [cmaxmin $w $l] cmax cmin
    set dt [expr {[t $vb] - [t [expr {$vb - 1.0}]]}]
    return [expr {2 * $nf * ($cmax - $cmin) * $dt / (2 * 1.9) / 4 * 1e15}]
}

# Unit sigma of C at gate-to-well voltage v (fF)
proc hand::c_sigma_ff {w l nf v} {
    variable ldd
    set t [t $v]
    set b [expr {0.5 + $t / 3.8}]
    set a [expr {0.5 - $t / 3.8}]
    lassign [terms $w $l] x1 m1 x2 m2 - m3
    set x3 [expr {1.5e-15 / sqrt(2 * $w * $l)}]
    set var [expr {$b * $b * ($x1 * $x1 + $x2 * $x2)
                   + pow($w * ($b * $l + $a * $ldd) * $x3, 2)
                   + $a * $a * ($m1 * $m1 + $m2 * $m2 + $m3 * $m3)}]
    return [expr {sqrt(2.0 * $nf) * sqrt($var) / 4 * 1e15}]
}

set w  $::boavar::size::var_w
set l  $::boavar::size::var_l
set nf $::boavar::size::var_nf
set vb $::boavar::size::var_bias
set data [sizing::read_vars [file join $root sizing mismatch_data.tcl] \
    {source geometry samples seeds voided figures}]
set n [dict get $data samples]
set tol [expr {3.0 / sqrt(2.0 * $n) + 0.03}]

proc measured {key field} {
    return [dict get $::data figures $key $field]
}

test hand-sigma-value {hand step sigma of six 1.07 x 0.35 fingers a side} -body {
    format %.2f [expr {100 * [hand::step_rel 1.07 0.35 6]}]
} -result 9.28

test hand-sigma-three {hand step sigma of three 2.0 x 0.35 fingers a side} -body {
    format %.2f [expr {100 * [hand::step_rel 2.0 0.35 3]}]
} -result 9.51

test data-geometry {the data file's run is the unit of layout/sizes.tcl} -body {
    set g [dict get $data geometry]
    set side [list fingers $nf w/l_um [list $w/$l]]
    list [expr {[dict get $g P] eq $side}] [expr {[dict get $g N] eq $side}] \
        [expr {[dict get $g bias_v] == $vb}]
} -result {1 1 1}

test data-count {at least 2,000 samples, seeds 1..N, none voided} -body {
    list [expr {$n >= 2000}] [dict get $data seeds] [dict get $data voided]
} -result [list 1 [list first 1 last $n] 0]

test step-sigma {measured step sigma within tolerance of the hand value} -body {
    set hand [expr {100 * [hand::step_rel $w $l $nf]}]
    near [measured step_ff sigma_pct] $hand $tol
} -result 1

test step-mean {mean step within 2% of the hand step} -body {
    near [measured step_ff mean] [hand::step_ff $w $l $nf $vb] 0.02
} -result 1

test c-on-sigma {measured C on sigma within tolerance of the hand value} -body {
    near [measured c_on_ff sigma] [hand::c_sigma_ff $w $l $nf $vb] $tol
} -result 1

test c-off-sigma {measured C off sigma within tolerance of the hand value} -body {
    near [measured c_off_ff sigma] [hand::c_sigma_ff $w $l $nf [expr {$vb - 1.0}]] $tol
} -result 1

test bound-formula {the bound is sigma (1 + 1.645 / sqrt(2N))} -body {
    set s [measured step_ff sigma_pct]
    near [measured step_ff bound_pct] [expr {$s * (1 + 1.645 / sqrt(2.0 * $n))}] 0.002
} -result 1

cleanupTests
