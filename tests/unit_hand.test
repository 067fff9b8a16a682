# ============================================================
# unit_hand.test  Coarse unit step against a hand C-V calculation
# ============================================================
#
# Hand value from the kit's cap_var_lvt model equations at tt:
# C(V) = (cmax + cmin)/2 + (cmax - cmin)/(2 * 1.9)
#        * (tanh((V - vt1)/s1) + 0.9 * tanh((V - vt2)/s2)),
# V gate minus well, with cmax and cmin from the model's
# geometry terms and the tt values of tox, vt1 and vt2.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root layout sizes.tcl]

proc cv {v w l} {
    set tox   [expr {41.6503 * 1.024}]
    set cx3   [expr {8.854e-14 * 3.9 / $tox}]
    set cmax  [expr {6.261e-16 + 5.75e-16 * $l + 1.712e-16 * $w + $cx3 * $w * $l}]
    set ldd   0.018
    set cmin  [expr {5.571e-16 + 4.775e-16 * $l + 2.019e-16 * $w \
                     + 6.529e-16 * $w * ($l - $ldd) + $cx3 * $w * $ldd}]
    set t [expr {tanh(($v - 0.3333) / 0.21875) + 0.9 * tanh(($v - 0.2380952) / 0.125)}]
    return [expr {($cmax + $cmin) / 2.0 + ($cmax - $cmin) / (2 * 1.9) * $t}]
}

# Differential step of the unit: nf fingers a side, two sides in series
proc hand_step {} {
    set w  $::boavar::size::var_w
    set l  $::boavar::size::var_l
    set nf $::boavar::size::var_nf
    set vb $::boavar::size::var_bias
    set on  [cv $vb $w $l]
    set off [cv [expr {$vb - 1.0}] $w $l]
    return [expr {$nf * ($on - $off) / 2.0 * 1e15}]
}

test hand-step-value {hand step of the unit, 3 x 2.5/0.35 at 0.75 V} -body {
    format %.2f [hand_step]
} -result 9.17

test unit-step-tt {measured tt_room step within 2% of the hand value} -body {
    set u [sizing::load_units [file join $root sizing unit_data.tcl]]
    set f [dict get $u corners tt_room]
    set meas [expr {[dict get $f c_on_ff] - [dict get $f c_off_ff]}]
    expr {abs($meas - [hand_step]) / [hand_step] < 0.02}
} -result 1

test unit-sense-tt {on state above off state, as the hand calculation has it} -body {
    set u [sizing::load_units [file join $root sizing unit_data.tcl]]
    set f [dict get $u corners tt_room]
    expr {[dict get $f c_on_ff] > [dict get $f c_off_ff] && [hand_step] > 0}
} -result 1

test bench-bias {the unit bench biases the bank nodes at var_bias} -body {
    set fh [open [file join $root benches unit_ac.sp]]
    set deck [read $fh]
    close $fh
    regexp -line {^\.param vbias = (\S+)$} $deck -> vb
    expr {$vb == $::boavar::size::var_bias}
} -result 1

cleanupTests
