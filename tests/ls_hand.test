# ============================================================
# ls_hand.test  Large-signal finger capacitance against the model
# ============================================================
#
# The sweep's large-signal C of one finger is the fundamental of
# its gate current over omega A. For a gate swing V = Vb + A sin t
# the same figure follows from the model's charge q(V) alone:
#   C(A) = 1/(pi A) * integral over one period of q(V(t)) sin t dt,
# plus the model's fixed 0.15 fF from gate to substrate. The charge
# of cap_var_lvt, per vm, with V gate minus well:
#   q = (cmax + cmin)/2 V + (cmax - cmin)/(2 * 1.9)
#       * (s1 ln cosh((V - vt1)/s1) + 0.9 s2 ln cosh((V - vt2)/s2))
# cmax and cmin from the model's geometry terms and each corner's
# tox, vt1, vt2, multipliers and size offsets. The gate resistance
# is left out: at Q above 90 it moves C by less than 0.02%.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
set sweep [sizing::load_sweep [file join $root sizing sweep_data.tcl]]

# Corner parameters of the varactor (libs.tech combined corners)
set par(tt) {tox 42.6499 cdep 1.0 cint 1.0 vt1 0.3333 vt2 0.2380952 dwc 0.0 dlc 0.0 dld 0.0}
set par(ff) {tox 40.6027 cdep 1.1 cint 1.05 vt1 0.2213 vt2 0.1260952 dwc 0.02 dlc 0.01 dld 0.0008}

proc lncosh {x} {
    set a [expr {abs($x)}]
    return [expr {$a + log((1.0 + exp(-2.0 * $a)) / 2.0)}]
}

proc charge {v w l p} {
    dict with p {}
    set wd   [expr {$w + 2 * $dwc}]
    set ld   [expr {$l + 2 * $dlc}]
    set ldd  [expr {0.018 + 2 * $dld}]
    set cx3  [expr {8.854e-14 * 3.9 / $tox}]
    set cmax [expr {6.261e-16 + 5.75e-16 * $ld + 1.712e-16 * $wd + $cx3 * $wd * $ld}]
    set cmin [expr {5.571e-16 * $cint + 4.775e-16 * $ld + 2.019e-16 * $wd \
                    + 6.529e-16 * $cdep * $wd * ($ld - $ldd) + $cx3 * $wd * $ldd}]
    set s1 0.21875
    set s2 0.125
    return [expr {($cmax + $cmin) / 2.0 * $v + ($cmax - $cmin) / 3.8 \
        * ($s1 * [lncosh [expr {($v - $vt1) / $s1}]] + 0.9 * $s2 * [lncosh [expr {($v - $vt2) / $s2}]])}]
}

# Fundamental capacitance in fF of the off state (well 1.0 V)
proc c_hand {amp w l bias p} {
    set n 4000
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {2 * 3.14159265358979 * ($k + 0.5) / $n}]
        set sum [expr {$sum + [charge [expr {$bias - 1.0 + $amp * sin($t)}] $w $l $p] * sin($t)}]
    }
    return [expr {($sum * 2 * 3.14159265358979 / $n / (3.14159265358979 * $amp) + 0.15e-15) * 1e15}]
}

proc c_data {corner w l bias amp} {
    foreach r [sizing::sweep_records [dict get $::sweep large] $corner $w $l $bias {state off}] {
        if {[sizing::same [dict get $r amp_v] $amp]} { return [dict get $r c_ff] }
    }
    error "no record"
}

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

test ls-hand-small {tt_room, 2.0 x 0.35 at 0.9 V, 0.01 V against the model} -body {
    near [c_data tt_room 2.0 0.35 0.9 0.01] [c_hand 0.01 2.0 0.35 0.9 $par(tt)] 0.01
} -result 1

test ls-hand-knee {tt_room, 2.0 x 0.35 at 0.9 V, 0.36 V into the knee} -body {
    near [c_data tt_room 2.0 0.35 0.9 0.36] [c_hand 0.36 2.0 0.35 0.9 $par(tt)] 0.01
} -result 1

test ls-hand-ff {ff_cold, 2.5 x 0.35 at 0.8 V, 0.45 V against the model} -body {
    near [c_data ff_cold 2.5 0.35 0.8 0.45] [c_hand 0.45 2.5 0.35 0.8 $par(ff)] 0.01
} -result 1

# Growth, not only C: the hand growth at 0.36 V within a tenth of
# itself, so that a doubled or halved growth is caught
test ls-hand-growth {tt_room growth at 0.36 V against the model's} -body {
    set gd [expr {[c_data tt_room 2.0 0.35 0.9 0.36] / [c_data tt_room 2.0 0.35 0.9 0.01] - 1}]
    set gh [expr {[c_hand 0.36 2.0 0.35 0.9 $par(tt)] / [c_hand 0.01 2.0 0.35 0.9 $par(tt)] - 1}]
    list [expr {$gh > 0.05}] [near $gd $gh 0.1]
} -result {1 1}

cleanupTests
