# ============================================================
# study.test  Unit study figures of the sizing script by hand
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
set plan  [sizing::load_planning [file join $root sizing planning.tcl]]
set cases [file join $root tests cases]
set sweep [sizing::load_sweep [file join $cases sweep_small.tcl]]
set targ  [dict get $plan targets]
set mm    [dict create step_sigma 0.09 samples 2000 q_on_mean 45.0]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# Unit figures for a corner, C in fF
proc unit {con coff qon qoff} {
    return [dict create c_on_ff $con c_off_ff $coff q_on $qon q_off $qoff \
        ileak_low_na 1 ileak_high_na 1 ileak_row_na 1]
}

set geom {w 2.0 l 0.35 nf 3 bias 0.8}

# DNL-fail chance

# The fitted erfc against tcllib's at six points of both tails; the
# two agree within 5e-7 of the tail (the exact Phi(-6) = 9.86588e-10
# lies between them)
test phi-tcllib {normal distribution against tcllib's erfc} -body {
    package require math::special
    set ok 1
    foreach x {-6.0 -3.0 -0.5 0.0 2.0 4.5} {
        set ref [expr {0.5 * [::math::special::erfc [expr {-$x / sqrt(2.0)}]]}]
        set mine [sizing::phi $x]
        set tail [expr {min($ref, 1.0 - $ref)}]
        set mt   [expr {$x < 0 ? $mine : 1.0 - $mine}]
        if {$tail > 0 && abs($mt - $tail) > 5e-7 * $tail} { set ok 0 }
    }
    set ok
} -result 1

# Equal steps at 10%: each step fails with erfc(5/sqrt(2)) =
# 5.733e-7, a run of 30 x 255 steps with 1 - (1 - 5.733e-7)^7650
# = 4.376e-3
test chance-equal-hand {equal steps at 10% sigma against the hand value} -body {
    set st [lrepeat 255 6e-15]
    near [sizing::dnl_fail_chance $st 0.10 30 0.5] 4.376e-3 0.001
} -result 1

test chance-samples {one sample fails less often than thirty} -body {
    set st [lrepeat 255 6e-15]
    expr {[sizing::dnl_fail_chance $st 0.10 1 0.5] < [sizing::dnl_fail_chance $st 0.10 30 0.5]}
} -result 1

test chance-systematic {a systematic DNL raises the chance} -body {
    lassign [sizing::bank_curve 12e-15 5e-15 255 20e-12] raw eff
    set st [sizing::steps $eff]
    expr {[sizing::dnl_fail_chance $st 0.10 30 0.5] > 4.376e-3 * 2}
} -result 1

test chance-sigma-zero {a zero sigma is refused} -body {
    sizing::dnl_fail_chance {1 1} 0 30 0.5
} -returnCodes error -match glob -result {*positive*}

# Second simulation: 400 drawn samples of the 255 steps of a bank
# of 12 fF on and 5 fF off behind 20 pF at 16% sigma, each DNL
# taken against the sample's own mean step as the bench does; the
# share of failed samples against the formula for one sample within
# 3 standard errors. A factor of 2 in sigma moves the chance from
# near 0.5 to near 0 or 1. Thirty samples only raise the power.
test chance-monte-carlo {the formula against drawn samples} -body {
    lassign [sizing::bank_curve 12e-15 5e-15 255 20e-12] raw eff
    set st [sizing::steps $eff]
    set sigma 0.16
    set p [sizing::dnl_fail_chance $st $sigma 1 0.5]
    expr {srand(1)}
    set runs 400
    set fails 0
    for {set r 0} {$r < $runs} {incr r} {
        set drawn {}
        set sum 0.0
        foreach x $st {
            set g [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2 * 3.14159265358979 * rand())}]
            set v [expr {$x * (1.0 + $sigma * $g)}]
            lappend drawn $v
            set sum [expr {$sum + $v}]
        }
        set lsb [expr {$sum / [llength $drawn]}]
        foreach v $drawn {
            if {abs($v / $lsb - 1.0) > 0.5} { incr fails; break }
        }
    }
    set q  [expr {double($fails) / $runs}]
    set se [expr {sqrt($p * (1 - $p) / $runs)}]
    list [expr {$p > 0.3 && $p < 0.7}] [expr {abs($q - $p) <= 3 * $se}]
} -result {1 1}

# Sigma bound: 0.1 (1 + 1.645 / sqrt(4000)) = 0.1026010
test bound-hand {95% bound of a 10% sigma from 2000 samples} -body {
    near [sizing::sigma_bound 0.10 2000] 0.1026010 1e-6
} -result 1

test bound-one-sample {a sigma from one sample is refused} -body {
    sizing::sigma_bound 0.1 1
} -returnCodes error -match glob -result {*two samples*}

# Large-signal growth: tt_room table 2.00, 2.10, 2.40 fF at 0.01,
# 0.20, 0.40 V, listed out of order in the file

test growth-point {growth at a table point} -body {
    near [sizing::off_growth $sweep tt_room 2.0 0.35 0.8 0.20] 0.05 1e-9
} -result 1

test growth-between {growth halfway between 0.20 and 0.40 V is 12.5%} -body {
    near [sizing::off_growth $sweep tt_room 2.0 0.35 0.8 0.30] 0.125 1e-9
} -result 1

test growth-small {no growth below the smallest swing} -body {
    sizing::off_growth $sweep tt_room 2.0 0.35 0.8 0.005
} -result 0.0

test growth-beyond {a swing past the table is refused} -body {
    sizing::off_growth $sweep tt_room 2.0 0.35 0.8 0.5
} -returnCodes error -match glob -result {*beyond*}

test growth-by-process {tt_hot takes the tt_room table} -body {
    near [sizing::off_growth $sweep tt_hot 2.0 0.35 0.8 0.30] 0.125 1e-9
} -result 1

test growth-missing-geometry {a width not in the sweep is refused} -body {
    sizing::off_growth $sweep tt_room 2.5 0.35 0.8 0.30
} -returnCodes error -match glob -result {*no*record*}

test onq-ratio {on-state Q ratio halfway to 0.20 V} -body {
    near [sizing::on_q_ratio $sweep tt_room 2.0 0.35 0.8 0.105] [expr {28.5 / 30.0}] 1e-9
} -result 1

# High end at tt_room with 145 uA: 0.74 V peak, 0.3478 V a side
# behind 20 pF and 1.275 pF, growth 16.09%, 0.4826 fF more off
# state, 1.3067 pF of bank behind Cs, 2.3267 pF in all, 952.48 MHz
test high-end-hand {large-signal high end at one corner by hand} -body {
    set units [dict create corners [dict create tt_room [unit 12 5 45 400]]]
    set res [sizing::analyse $units $plan]
    set he  [sizing::high_end $res $units $plan $geom $sweep 145e-6]
    set h   [dict get $he tt_room]
    list [near [dict get $h side] 0.347826 1e-5] [near [dict get $h growth] 0.160870 1e-5] \
         [near [dict get $h f_high] 952.483e6 1e-6]
} -result {1 1 1}

# Fixed part at 935 MHz: 2.41450 pF of tank less 1.30672 pF of bank
# and 0.12 pF of pads leaves 0.98778 pF for the block
test high-end-fixed {the fixed part that puts tt_room at 935 MHz, by hand} -body {
    set units [dict create corners [dict create tt_room [unit 12 5 45 400]]]
    set res [sizing::analyse $units $plan]
    set he  [sizing::high_end $res $units $plan $geom $sweep 145e-6]
    near [dict get $he tt_room fix_at_target] 0.98778e-12 1e-4
} -result 1

test high-end-sense {a larger tail lowers the high end} -body {
    set units [dict create corners [dict create tt_room [unit 12 5 45 400]]]
    set res [sizing::analyse $units $plan]
    set a [dict get [sizing::high_end $res $units $plan $geom $sweep 100e-6] tt_room f_high]
    set b [dict get [sizing::high_end $res $units $plan $geom $sweep 145e-6] tt_room f_high]
    expr {$b < $a}
} -result 1

# The three targets, a case just past each

test judge-chance {a chance of 4.99% meets the target, 5.01% misses} -body {
    list [dict get [sizing::judge 0.0499 950e6 150e-6 $targ] ok_chance] \
         [dict get [sizing::judge 0.0501 950e6 150e-6 $targ] ok_chance]
} -result {1 0}

test judge-high {a high end of 935.1 MHz meets the target, 934.9 MHz misses} -body {
    list [dict get [sizing::judge 0.01 935.1e6 150e-6 $targ] ok_high] \
         [dict get [sizing::judge 0.01 934.9e6 150e-6 $targ] ok_high]
} -result {1 0}

test judge-power {179.9 uW meets the target, 180.1 uW misses} -body {
    list [dict get [sizing::judge 0.01 950e6 179.9e-6 $targ] ok_power] \
         [dict get [sizing::judge 0.01 950e6 180.1e-6 $targ] ok_power]
} -result {1 0}

# Whole evaluation of a candidate whose off state puts the tt high
# end just past 935 MHz: solve for that C off at the tail the
# candidate sets, then move it 0.02 fF either way
proc eval_at {coff} {
    set corners [dict create]
    foreach c {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot} {
        dict set corners $c [unit 12 $coff 45 400]
    }
    sizing::evaluate [dict create corners $corners] $::plan $::geom $::sweep $::mm
}

test evaluate-high-edge {high end either side of 935 MHz flips the target} -body {
    set lo 5.0
    set hi 8.0
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex [dict get [eval_at $mid] worst_high] 1] > 935e6} { set lo $mid } else { set hi $mid }
    }
    set a [eval_at [expr {$lo - 0.02}]]
    set b [eval_at [expr {$lo + 0.02}]]
    list [dict get $a ok_high] [dict get $b ok_high] \
         [expr {abs([lindex [dict get $a worst_high] 1] - 935e6) < 1e6}]
} -result {1 0 1}

test mismatch-q-sense {a lower mean Q on under mismatch raises the tail} -body {
    set a [eval_at 5.0]
    set mm0 $::mm
    dict set ::mm q_on_mean 40.0
    set b [eval_at 5.0]
    set ::mm $mm0
    list [near [dict get $b qmm] [expr {40.0 / 45.0}] 1e-9] [expr {[dict get $b ib] > [dict get $a ib]}]
} -result {1 1}

# Worst corner from unequal values, corners in both orders

proc two_corners {order} {
    set a [unit 12 5 45 400]
    set b [unit 12 5.4 20 400]
    dict set b ileak_low_na 5000
    set corners [dict create]
    foreach c $order { dict set corners $c [expr {$c eq "ss_hot" ? $b : $a}] }
    foreach c {tt_cold tt_room tt_hot ss_cold ss_room ff_cold ff_room ff_hot} {
        if {![dict exists $corners $c]} { dict set corners $c $a }
    }
    sizing::evaluate [dict create corners $corners] $::plan $::geom $::sweep $::mm
}

test worst-orders {least high end, greatest power and tail corner in both orders} -body {
    set x [two_corners {ss_hot tt_room}]
    set y [two_corners {tt_room ss_hot}]
    list [lindex [dict get $x worst_high] 0] [lindex [dict get $y worst_high] 0] \
         [lindex [dict get $x worst_power] 0] [lindex [dict get $y worst_power] 0] \
         [dict get $x tail_corner] [dict get $y tail_corner]
} -result {ss_hot ss_hot ss_hot ss_hot ss_hot ss_hot}

test chance-typical-only {the chance is judged at a typical corner} -body {
    string match tt_* [lindex [dict get [two_corners {ss_hot tt_room}] worst_chance] 0]
} -result 1

# Inputs

test sweep-missing {a missing sweep file fails} -body {
    sizing::load_sweep [file join $cases no_such_file.tcl]
} -returnCodes error -match glob -result {*missing*}

test sweep-missing-key {a large-signal record without C fails} -body {
    sizing::load_sweep [file join $cases sweep_missing_key.tcl]
} -returnCodes error -match glob -result {*lacks c_ff*}

test mismatch-garbled {a sigma that is not a number fails} -body {
    sizing::load_mismatch [file join $cases mismatch_garbled.tcl]
} -returnCodes error -match glob -result {*not a number*}

test mismatch-voided {a run with a voided sample fails} -body {
    sizing::load_mismatch [file join $cases mismatch_voided.tcl]
} -returnCodes error -match glob -result {*voided*}

test mismatch-sigma {the step sigma is read as a fraction} -body {
    dict get [sizing::load_mismatch [file join $cases mismatch_small.tcl]] step_sigma
} -result 0.09

test candidates-missing-corner {a candidate without every corner fails} -body {
    sizing::load_candidates [file join $cases candidates_missing_corner.tcl]
} -returnCodes error -match glob -result {*lacks corner*}

test planning-factors {the planning file has a factor at every corner} -body {
    llength [dict keys [dict get $plan amp_factor]]
} -result 9

test report-small {a report from the small inputs holds every section} -body {
    set in [dict create \
        units      [file join $root sizing unit_data.tcl] \
        planning   [file join $root sizing planning.tcl] \
        sizes      [file join $cases sizes_small.tcl] \
        sweep      [file join $cases sweep_small.tcl] \
        mismatch   [file join $cases mismatch_small.tcl] \
        candidates [file join $cases candidates_small.tcl] \
        blocks     [file join $cases blocks_small.tcl]]
    lassign [sizing::report $in] text unmet
    list [regexp -all {\n\d+ } "\n$text"] [string match "*w200l035n3b080*" $text]
} -result {13 1}

cleanupTests
