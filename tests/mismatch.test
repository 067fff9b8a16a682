# ============================================================
# mismatch.test  Tests of the mismatch post script on fixture runs
# ============================================================
#
# Fixture runs in tests/cases/mismatch_*: three samples each, with
# step 7, 8, 9 fF, C on 14.5, 16, 17.5 fF, C off 7.5, 8, 8.5 fF,
# Q on 40, 50, 60 and Q off 450, 500, 550. Each other case breaks
# one sample of that set.

package require tcltest
namespace import ::tcltest::*
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizing mismatch.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# Exit code and output of one run of the script
proc post {args} {
    set code [catch {exec [info nameofexecutable] \
        [file join $::root sizing mismatch.tcl] {*}$args 2>@1} out]
    return [list $code $out]
}

# Figures of a generated data file, read as sizing reads data
proc figures {text} {
    set f [file join [temporaryDirectory] mismatch_out.tcl]
    set fh [open $f w]
    puts $fh $text
    close $fh
    set d [sizing::read_vars $f {samples seeds voided figures geometry}]
    file delete $f
    return $d
}

# Hand values for three samples: mean 8, deviations -1, 0, +1,
# sample sigma sqrt(2 / 2) = 1, so 12.5% of the mean. Bound factor
# 1 + 1.645 / sqrt(6) = 1 + 0.67157 = 1.67157, bound 20.895%.
# C on: sigma 1.5, 9.375%, bound 15.671%. C off: sigma 0.5, 6.25%,
# bound 10.447%. Q on: sigma 10, 20%, bound 33.431%. Q off: sigma
# 50, 10%, bound 16.716%.

test post-three {three samples give the hand sigma and bound} -body {
    lassign [post [file join $cases mismatch_three] 3] code out
    set d [figures $out]
    set ok [list $code [dict get $d samples] [dict get $d voided] [dict get $d seeds]]
    foreach {k mean sigma pct bound} {
        step_ff   8   1   12.5  20.895
        c_on_ff   16  1.5 9.375 15.671
        c_off_ff  8   0.5 6.25  10.447
        q_on      50  10  20    33.431
        q_off     500 50  10    16.716
    } {
        set f [dict get $d figures $k]
        lappend ok [expr {[near [dict get $f mean] $mean 1e-6]
                          && [near [dict get $f sigma] $sigma 1e-3]
                          && [near [dict get $f sigma_pct] $pct 1e-3]
                          && [near [dict get $f bound_pct] $bound 1e-3]}]
    }
    set ok
} -result {0 3 0 {first 1 last 3} 1 1 1 1 1}

test post-geometry {geometry is read from the netlist that ran} -body {
    lassign [post [file join $cases mismatch_three] 3] code out
    dict get [figures $out] geometry
} -result {P {fingers 2 w/l_um 1.07/0.35} N {fingers 2 w/l_um 1.07/0.35} bias_v 0.9}

test post-voided {a sample with an ngspice error fails, named} -body {
    lassign [post [file join $cases mismatch_voided] 3] code out
    list $code [string match "*sample 2: ngspice error*" $out]
} -result {1 1}

test post-no-figures {a sample without figures fails, named} -body {
    lassign [post [file join $cases mismatch_nofigs] 3] code out
    list $code [string match "*sample 2: no step_ff*" $out]
} -result {1 1}

test post-missing {a missing sample fails, named} -body {
    lassign [post [file join $cases mismatch_missing] 3] code out
    list $code [string match "*sample 2: missing*" $out]
} -result {1 1}

test post-garbled {a garbled figure fails, named} -body {
    lassign [post [file join $cases mismatch_garbled] 3] code out
    list $code [string match "*sample 3: step_ff is not a number*" $out]
} -result {1 1}

test post-count-high {more samples asked than ran fails} -body {
    lassign [post [file join $cases mismatch_three] 4] code out
    list $code [string match "*sample 4: missing*" $out]
} -result {1 1}

test post-count-low {a sample beyond the count asked fails} -body {
    lassign [post [file join $cases mismatch_three] 2] code out
    list $code [string match "*tt_room_sample_3: outside 1..2*" $out]
} -result {1 1}

test post-no-run {a folder with no run fails} -body {
    lassign [post [file join $cases no_such_run] 3] code out
    list $code [string match "*not found*" $out]
} -result {1 1}

test post-usage {a count that is not a number fails} -body {
    lassign [post [file join $cases mismatch_three] three] code out
    list $code [string match "usage:*" $out]
} -result {1 1}

test stats-order {the statistics do not depend on sample order} -body {
    expr {[mismatch::stats {7 8 9.5}] eq [mismatch::stats {9.5 8 7}]}
} -result 1

# Bound at 2,000 samples: 1.645 / sqrt(4000) = 0.026010, so a
# sigma of 10% bounds at 10.260%
test stats-bound-2000 {bound factor at the architecture's count} -body {
    set v {}
    for {set i 0} {$i < 1000} {incr i} { lappend v 9 11 }
    set s [mismatch::stats $v]
    set pct [dict get $s sigma_pct]
    near [dict get $s bound_pct] [expr {$pct * 1.026010}] 1e-5
} -result 1

cleanupTests
