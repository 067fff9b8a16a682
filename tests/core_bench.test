# ============================================================
# core_bench.test  Core bench in ngspice on test cores at tt_room
# ============================================================
#
# Runs benches/core.tcl as signoff runs a command bench, with the
# kit header of tt_room that benches/core_standin.tcl writes and the
# bench tank of sizing/bench_tank.tcl:
#   core_none.spice      the bench tank with no core: 0 V and no
#                        frequency (design review DR8, architecture 3.2)
#   core_limiter.spice   a behavioural negative-conductance limiter
#                        with a known 0.1372 pF; by hand with 12 nH
#                        and the tt_room tank (3.46640 or 1.62469 pF,
#                        plus 0.12 pF of pads) code 0 runs at 752.9
#                        MHz and code 255 at 1059.1 MHz, and the core
#                        capacitance is 0.1372 pF at both; the
#                        amplitude A solves I1(A) = A / Reff, where
#                        I1 is the fundamental of 166 uA tanh(v / 83
#                        mV) at v = A sin(theta) and Reff is 4.75 kOhm
#                        in parallel with the bank's loss and the
#                        limiter's 2 MOhm to VSS; the tail reads the
#                        0.5 V of its divider and VB the 0.375 V of
#                        its own
# Then inputs that must fail.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches core_standin.tcl]
source [file join $root benches core.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set cases [file join $root tests cases]
set pi    [expr {acos(-1)}]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# Exit code and figures of one bench on a case netlist at tt_room
proc run_case {bench netlist {corner tt_room}} {
    set dir [makeDirectory core_bench_$bench]
    lassign [standin::bench $corner $bench [file join $::cases $netlist] $dir] code out s
    removeDirectory core_bench_$bench
    return [list $code $out [standin::figures $out]]
}

# Hand frequency of the tt_room tank at one end with cx
proc hand_f {cbank cx} {
    expr {1.0 / (2 * $::pi * sqrt(12e-9 * ($cbank + 0.12e-12 + $cx)))}
}

# Fundamental of the limiter's current at amplitude A, 2000 points
proc limiter_i1 {a} {
    set n 2000
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set th [expr {2 * $::pi * ($k + 0.5) / $n}]
        set sum [expr {$sum + 166e-6 * tanh($a * sin($th) / 0.083) * sin($th)}]
    }
    return [expr {2.0 * $sum / $n}]
}

# Amplitude where the fundamental meets the tank's loss, by bisection
proc limiter_amp {rbank} {
    set reff [expr {1.0 / (1.0 / 4750 + 1.0 / $rbank + 1.0 / 2e6)}]
    set lo 0.01
    set hi 2.0
    for {set k 0} {$k < 50} {incr k} {
        set a [expr {($lo + $hi) / 2}]
        if {[limiter_i1 $a] > $a / $reff} { set lo $a } else { set hi $a }
    }
    return $a
}

# ------------------------------------------------------------
# Dead tank and limiter
# ------------------------------------------------------------

test dead-tran {no core: 0 V at both ends, no startup, frequency or capacitance} -body {
    lassign [run_case tran core_none.spice] code out figs
    list $code [dict get $figs amp_min_v] [dict get $figs amp_c0_v] [dict get $figs amp_c255_v] \
        [lsort [dict keys $figs]]
} -result {0 0.0000 0.0000 0.0000 {amp_c0_v amp_c255_v amp_min_v vb_c0_v vb_c255_v vtail_c0_v vtail_c255_v}}

test dead-supply {no core: no power figure} -body {
    lassign [run_case supply core_none.spice] code out figs
    list $code [dict keys $figs]
} -result {0 {}}

# One limiter run for the next two tests
set limiter [run_case tran core_limiter.spice]

test limiter-hand {limiter: f within 0.5% and core capacitance within 2% of the hand values} -body {
    lassign $limiter code out figs
    set f0   [expr {[hand_f 3.46640e-12 0.1372e-12] * 1e-6}]
    set f255 [expr {[hand_f 1.62469e-12 0.1372e-12] * 1e-6}]
    puts "core_bench: f_c0_mhz [dict get $figs f_c0_mhz] against [format %.3f $f0] by hand,\
        ccore_c0_pf [dict get $figs ccore_c0_pf] against 0.1372"
    puts "core_bench: f_c255_mhz [dict get $figs f_c255_mhz] against [format %.3f $f255] by hand,\
        ccore_c255_pf [dict get $figs ccore_c255_pf] against 0.1372"
    list $code [near $f0 752.9 0.001] \
        [near [dict get $figs f_c0_mhz] $f0 0.005] [near [dict get $figs f_c255_mhz] $f255 0.005] \
        [near [dict get $figs ccore_c0_pf] 0.1372 0.02] [near [dict get $figs ccore_c255_pf] 0.1372 0.02]
} -result {0 1 1 1 1 1}

test limiter-amp {limiter: amplitude at both ends within 2% of the describing function} -body {
    lassign $limiter code out figs
    set a0   [limiter_amp 2845.2]
    set a255 [limiter_amp 27515.5]
    puts [format "core_bench: amp_c0_v %s against %.4f, amp_c255_v %s against %.4f by hand" \
        [dict get $figs amp_c0_v] $a0 [dict get $figs amp_c255_v] $a255]
    list $code [near [dict get $figs amp_c0_v] $a0 0.02] [near [dict get $figs amp_c255_v] $a255 0.02] \
        [expr {[dict get $figs amp_min_v] == min([dict get $figs amp_c0_v], [dict get $figs amp_c255_v])}]
} -result {0 1 1 1}

test limiter-tail {limiter: the tail probe reads the 0.5 V of its divider} -body {
    lassign $limiter code out figs
    list [dict get $figs vtail_c0_v] [dict get $figs vtail_c255_v]
} -result {0.5000 0.5000}

test limiter-vb {limiter: the VB probe reads the 0.375 V of its divider} -body {
    lassign $limiter code out figs
    list [dict get $figs vb_c0_v] [dict get $figs vb_c255_v]
} -result {0.3750 0.3750}

test limiter-startup {limiter: startup at both ends and the greater of the two} -body {
    lassign $limiter code out figs
    set s0   [dict get $figs startup_c0_ns]
    set s255 [dict get $figs startup_c255_ns]
    list $code [expr {$s0 > 1 && $s0 < 200}] [expr {$s255 > 1 && $s255 < 200}] \
        [expr {[dict get $figs startup_ns] == max($s0, $s255)}]
} -result {0 1 1 1}

# ------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------

test ngspice-error {a netlist that ngspice refuses fails the bench} -body {
    lassign [run_case tran core_badline.spice] code out figs
    list $code [string match "*core: ngspice*" $out] [dict size $figs]
} -result {1 1 0}

test missing-tail {a core whose extraction lost the TAIL net fails} -body {
    lassign [run_case tran core_notail.spice] code out figs
    list $code [string match "*xdut_c0.tail*" $out] [dict size $figs]
} -result {1 1 0}

test missing-vb {a core whose extraction lost the VB net fails} -body {
    lassign [run_case tran core_novb.spice] code out figs
    list $code [string match "*xdut_c0.vb*" $out] [dict size $figs]
} -result {1 1 0}

test wrong-ports {a core with LP and LN exchanged fails} -body {
    lassign [run_case tran core_ports.spice] code out figs
    list $code [string match "*ports 'vdd vss ln lp iref'*" $out]
} -result {1 1}

test missing-netlist {a missing netlist fails} -body {
    lassign [run_case tran no_such.spice] code out figs
    list $code [string match "*missing or unreadable*" $out]
} -result {1 1}

test unknown-corner {a corner that the tank file lacks fails} -body {
    set dir [makeDirectory core_bench_corner]
    set envs [standin::setup tt_room [file join $cases core_none.spice] $dir]
    set envs [lmap e $envs {expr {[string match SIGNOFF_CORNER=* $e] ? "SIGNOFF_CORNER=xx_none" : $e}}]
    set code [catch {exec env {*}$envs [info nameofexecutable] [file join $root benches core.tcl] tran 2>@1} out]
    removeDirectory core_bench_corner
    list $code [string match "*has no corner 'xx_none'*" $out]
} -result {1 1}

test missing-header {a missing header fails} -body {
    set dir [makeDirectory core_bench_header]
    set envs [standin::setup tt_room [file join $cases core_none.spice] $dir]
    file delete [file join $dir header.spice]
    set code [catch {exec env {*}$envs [info nameofexecutable] [file join $root benches core.tcl] tran 2>@1} out]
    removeDirectory core_bench_header
    list $code [string match "*header.spice is missing*" $out]
} -result {1 1}

test missing-env {the bench without SIGNOFF_CORNER fails} -body {
    set code [catch {exec env -u SIGNOFF_CORNER [info nameofexecutable] \
        [file join $root benches core.tcl] tran 2>@1} out]
    list $code [string match "*SIGNOFF_CORNER is not set*" $out]
} -result {1 1}

test bad-mode {a bench name other than tran or supply fails} -body {
    set code [catch {exec [info nameofexecutable] [file join $root benches core.tcl] noise 2>@1} out]
    list $code [string match "*usage*" $out]
} -result {1 1}

test tank-missing {a missing bench tank file fails} -body {
    core::tank_data [file join $cases no_such_tank.tcl] tt_room
} -returnCodes error -match glob -result {*missing or unreadable*}

test tank-garbled {a bench tank value that is not a number fails} -body {
    core::tank_data [file join $cases core_tank_garbled.tcl] tt_room
} -returnCodes error -match glob -result {*c0_f of tt_room is not a number*}

test tank-missing-key {a bench tank corner without leak_a fails} -body {
    core::tank_data [file join $cases core_tank_garbled.tcl] ss_hot
} -returnCodes error -match glob -result {*no leak_a for ss_hot*}

# The committed tank follows the sizing data, so the expected values
# are read from the file's own text by a second route
test tank-read {the committed bench tank at tt_room, as in its file} -body {
    set path [file join $root sizing bench_tank.tcl]
    set fh [open $path]
    set text [read $fh]
    close $fh
    regexp -line {^\s*tt_room\s+\{c0_f (\S+) r0_ohm \S+ c255_f \S+ r255_ohm (\S+) } $text -> c0 r255
    regexp -line {^\s*l_h\s+(\S+)} $text -> l
    regexp -line {^\s*pad_f\s+(\S+)} $text -> pad
    set t [core::tank_data $path tt_room]
    list [expr {[dict get $t c0_f] == $c0}] [expr {[dict get $t r255_ohm] == $r255}] \
         [expr {[dict get $t l_h] == $l}] [expr {[dict get $t pad_f] == $pad}]
} -result {1 1 1 1}

cleanupTests
