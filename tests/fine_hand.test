# ============================================================
# fine_hand.test  Fine unit step against a hand oxide calculation
# ============================================================
#
# Hand value from the kit's nfet_01v8_lvt model at tt: the gate
# oxide capacitance of the channel, Cox Weff Leff, with
# Cox = 3.9 eps0 / toxe (toxe 4.148 nm), Leff = L - 2 dlc
# (dlc 13.469 nm less 1.362 nm at tt) and Weff = W - 2 dwc
# (dwc 26 nm). Overlap and fringe terms are the same in both
# states and drop out of the step. A device steps this much only
# with its whole oxide capacitance in inversion and none left in
# depletion, so the bench's step lies below it: the inversion
# layer's depth and the depletion capacitance left in the off
# state take about a quarter. The pair in series steps half of
# one device, differentially.
#
# The measured step comes from tests/cases/fine_unit_ac_run.txt,
# the unit_ac bench at tt_room. It must lie within 0.6 to 1.0 of
# the hand value, which a factor of 2 either way leaves.

package require tcltest
namespace import ::tcltest::*
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizing sizing.tcl]
source [file join $root layout sizes.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

# Oxide capacitance of one channel in fF
proc cox_channel {w l} {
    set toxe 4.148e-9
    set dlc  [expr {1.3469e-8 - 1.3619e-9}]
    set dwc  2.6e-8
    set cox  [expr {3.9 * 8.854e-12 / $toxe}]
    return [expr {$cox * ($w * 1e-6 - 2 * $dwc) * ($l * 1e-6 - 2 * $dlc) * 1e15}]
}

# Differential step of the pair in aF
proc hand_step {} {
    set c [cox_channel $::boavar::size::fine_w $::boavar::size::fine_l]
    return [expr {$c / 2.0 * 1000.0}]
}

# Figures of a run.log: name = value lines
proc run_figures {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} {
            dict set out $k [sizing::number $v "$path $k"]
        }
    }
    return $out
}

proc measured {key} {
    set f [run_figures [file join $::cases fine_unit_ac_run.txt]]
    if {![dict exists $f $key]} {
        error "fine_unit_ac_run.txt has no $key"
    }
    return [dict get $f $key]
}

test hand-step-value {hand step of the pair, 0.42/0.35 um} -body {
    format %.1f [hand_step]
} -result 499.0

test fine-step-tt {measured tt_room step within 0.6 to 1.0 of the hand value} -body {
    set r [expr {[measured fine_step_af] / [hand_step]}]
    expr {$r >= 0.6 && $r <= 1.0}
} -result 1

test fine-step-double {a step twice the measured one falls outside the window} -body {
    set r [expr {2 * [measured fine_step_af] / [hand_step]}]
    expr {$r >= 0.6 && $r <= 1.0}
} -result 0

test fine-step-half {a step half the measured one falls outside the window} -body {
    set r [expr {0.5 * [measured fine_step_af] / [hand_step]}]
    expr {$r >= 0.6 && $r <= 1.0}
} -result 0

test fine-sense-tt {on state above off state, as the hand calculation has it} -body {
    expr {[measured fine_c_on_af] > [measured fine_c_off_af] && [hand_step] > 0}
} -result 1

test fine-step-sum {the printed step is on minus off} -body {
    expr {abs([measured fine_c_on_af] - [measured fine_c_off_af] - [measured fine_step_af]) < 1e-3}
} -result 1

test fine-missing-figure {a run.log without the step fails} -body {
    set f [makeFile "fine_c_on_af = 1200\n" fine_short.txt]
    set d [run_figures $f]
    removeFile fine_short.txt
    dict exists $d fine_step_af
} -result 0

test fine-garbled-figure {a garbled figure fails} -body {
    set f [makeFile "fine_step_af = 3.6e+0x2\n" fine_garbled.txt]
    set code [catch {run_figures $f} msg]
    removeFile fine_garbled.txt
    set code
} -result 1

test fine-bench-bias {the unit bench biases the fine bank nodes at fine_bias} -body {
    set fh [open [file join $root benches unit_ac.sp]]
    set deck [read $fh]
    close $fh
    regexp -line {^\.param fine_bias = (\S+)$} $deck -> vb
    expr {$vb == $::boavar::size::fine_bias}
} -result 1

cleanupTests
