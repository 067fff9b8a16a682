# ============================================================
# fine_bank.test  Fine bank, fine window and block figures
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
set cases  [file join $root tests cases]
set plan   [sizing::load_planning [file join $root sizing planning.tcl]]
set blocks [sizing::load_blocks [file join $cases blocks_small.tcl]]
set fine   [dict get $plan fine]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# Fine bank at the tank. Hand value at F = 128 with the small
# inputs' tt_room figures: Cb = 127 x 1000 + 128 x 640 + 6250 aF
# = 0.215170 pF behind 1 pF, 0.177069 pF, plus 0.5 fF of top plate

test fine-mid-hand {F = 128 against the hand value 0.177569 pF} -body {
    set fb [sizing::fine_of [dict get $blocks corners tt_room] 255]
    near [lindex [dict get $fb tank] 128] 0.177569e-12 1e-5
} -result 1

test fine-ends-hand {F = 0 and 255 without plates against Cs Cb / (Cs + Cb)} -body {
    set fb [sizing::fine_bank 1e-15 0.6e-15 255 1e-12 0 0]
    list [near [lindex [dict get $fb tank] 0] [expr {1e-12 * 255e-15 / 1.255e-12}] 1e-9] \
         [near [lindex [dict get $fb tank] 255] [expr {1e-12 * 153e-15 / 1.153e-12}] 1e-9]
} -result {1 1}

test fine-span-mean {the mean step is the span over 255} -body {
    set fb [sizing::fine_bank 1e-15 0.6e-15 255 1e-12 0 0]
    near [dict get $fb mean] [expr {(1e-12 * 255e-15 / 1.255e-12 - 1e-12 * 153e-15 / 1.153e-12) / 255}] 1e-9
} -result 1

test fine-largest-at-top {the least compressed step is the last, F = 255} -body {
    dict get [sizing::fine_bank 1e-15 0.6e-15 255 1e-12 0 0] step_at
} -result 255

test fine-step-sense {a larger series capacitor gives a larger mean step} -body {
    expr {[dict get [sizing::fine_bank 1e-15 0.6e-15 255 2e-12 0 0] mean] >
          [dict get [sizing::fine_bank 1e-15 0.6e-15 255 1e-12 0 0] mean]}
} -result 1

# Window edges: the window of a corner, then banks 1 aF either side

set win [sizing::fine_window 3.7e-12 755e6 2.05e-12 1015e6 1.73e6 255 $fine]
lassign $win wlo whi

proc bank {mean big} { dict create mean $mean step_max $big }
proc check {mean big} {
    sizing::fine_check 3.7e-12 755e6 2.05e-12 1015e6 1.73e6 255 $::fine [bank $mean $big]
}

test fine-check-below-floor {a mean step 1 aF under the floor fails at the floor} -body {
    set r [check [expr {$wlo - 1e-18}] [expr {$wlo + 10e-18}]]
    list [dict get $r ok] [dict get $r edge] [expr {[dict get $r margin] < 0}]
} -result {0 floor 1}

test fine-check-above-floor {a mean step 1 aF over the floor passes} -body {
    dict get [check [expr {$wlo + 1e-18}] [expr {$wlo + 10e-18}]] ok
} -result 1

test fine-check-above-ceiling {a largest step 1 aF over the ceiling fails at the ceiling} -body {
    set r [check [expr {$whi - 50e-18}] [expr {$whi + 1e-18}]]
    list [dict get $r ok] [dict get $r edge] [expr {[dict get $r margin] < 0}]
} -result {0 ceiling 1}

test fine-check-below-ceiling {a largest step 1 aF under the ceiling passes} -body {
    dict get [check [expr {$whi - 50e-18}] [expr {$whi - 1e-18}]] ok
} -result 1

test fine-check-margin {margin is the smaller of the two ends' ratios} -body {
    set r [check [expr {1.1 * $wlo}] [expr {$whi / 1.3}]]
    list [near [dict get $r margin] 0.1 1e-9] [dict get $r edge]
} -result {1 floor}

# Least margin and its corner, from unequal values in both orders

test fine-least-margin-orders {the least margin's corner, whatever the order} -body {
    set a [dict create ff_cold 0.12 ss_hot 0.30]
    set b [dict create ss_hot 0.30 ff_cold 0.12]
    list [sizing::worst $a min] [sizing::worst $b min]
} -result {{ff_cold 0.12} {ff_cold 0.12}}

# Evaluation of the small inputs, for the corner and choice tests
set units [sizing::load_units [file join $root sizing unit_data.tcl]]
set geom  [sizing::load_geometry [file join $cases sizes_small.tcl]]
set sweep [sizing::load_sweep [file join $cases sweep_small.tcl]]
set mm    [sizing::load_mismatch [file join $cases mismatch_small.tcl]]
set ev    [sizing::evaluate $units $plan $geom $sweep $mm $blocks]

test fine-corners-own-window {each corner is held against its own window} -body {
    set fc [sizing::fine_corners $ev $blocks $plan]
    set r  [dict get $ev res corners]
    list [dict size $fc] \
         [expr {[dict get $fc ff_cold floor] > [dict get $fc ss_hot floor]}] \
         [expr {[dict get $r ff_cold df_coarse] > [dict get $r ss_hot df_coarse]}]
} -result {9 1 1}

test fine-choice-orders {the series capacitor pick, whatever the order of the values} -body {
    set p1 [lindex [sizing::fine_choice $ev $blocks $plan 1e-12] 1]
    set rp [dict replace $plan fine_cs_choices [lreverse [dict get $plan fine_cs_choices]]]
    set p2 [lindex [sizing::fine_choice $ev $blocks $rp 1e-12] 1]
    list [expr {[dict get $p1 csf] == [dict get $p2 csf]}] [dict get $p1 within] [dict get $p1 meets]
} -result {1 1 1}

test fine-choice-least {the pick is the least value that meets every corner's window} -body {
    lassign [sizing::fine_choice $ev $blocks $plan 1e-12] rows pick
    set ok 1
    foreach r $rows {
        if {[dict get $r csf] < [dict get $pick csf] && [dict get $r meets] && [dict get $r within]} {
            set ok 0
        }
    }
    set ok
} -result 1

test fine-choice-line {a value whose mid-code bank passes the line is never picked} -body {
    set tight [dict replace $plan fixed [dict replace [dict get $plan fixed] fine_mid_f 0.18e-12]]
    lassign [sizing::fine_choice $ev $blocks $tight 1e-12] rows pick
    set ok 1
    foreach r $rows {
        if {$pick ne "" && [dict get $r csf] == [dict get $pick csf] && [dict get $r mid] > 0.18e-12} {
            set ok 0
        }
    }
    set ok
} -result 1

test fine-choice-nominal {the drawn value in its own place gives the drawn bank} -body {
    set a [sizing::fine_of [dict get $blocks corners ff_cold] 255]
    set b [sizing::fine_of [dict get $blocks corners ff_cold] 255 1e-12 1e-12]
    expr {[dict get $a mean] == [dict get $b mean]}
} -result 1

# Fixed part: the fine line stands until the mid-code bank passes it

proc parts_with_mid {offset} {
    set b    [dict get $::blocks corners tt_room]
    set line [dict get $::plan fixed fine_mid_f]
    set fb   [sizing::fine_of [dict replace $b mim_fine_ctop_ff 0] 255]
    set mid  [lindex [dict get $fb tank] 128]
    set top  [expr {2.0 * ($line - $mid + $offset) * 1e15}]
    set bl   [dict create corners [dict create tt_room [dict replace $b mim_fine_ctop_ff $top]]]
    return [sizing::corner_parts $::plan $bl tt_room [dict get $::units corners tt_room]]
}

test fine-line-over {a mid-code bank 1 aF over the line takes the line's place} -body {
    set pt [parts_with_mid 1e-18]
    list [expr {[dict get $pt fine_mid] > [dict get $plan fixed fine_mid_f]}] \
         [expr {[dict get $pt fine_in] == [dict get $pt fine_mid]}]
} -result {1 1}

test fine-line-under {a mid-code bank 1 aF under the line leaves the line} -body {
    set pt [parts_with_mid -1e-18]
    list [expr {[dict get $pt fine_mid] < [dict get $plan fixed fine_mid_f]}] \
         [expr {[dict get $pt fine_in] == [dict get $plan fixed fine_mid_f]}]
} -result {1 1}

# Power with the block figures, by hand at tt_room: 255 x (0.010248
# coarse + 0.02 fine) nA + 4 x 100 nA = 407.713 nA

test power-blocks-hand {leakage of both banks and four decoders at tt_room} -body {
    set p [dict get $ev power tt_room leak]
    near $p 407.713e-9 1e-5
} -result 1

# Report limits on the small inputs, held at the typical corners:
# tt_room at 19.99 pF fails, tt_cold and tt_hot at 20.00 hold, and
# ff at 19.0 pF is not held

test report-cs-edge {a typical series capacitor 0.01 pF under 20 pF is listed, 20 pF is not} -body {
    set in [dict create \
        units      [file join $root sizing unit_data.tcl] \
        planning   [file join $root sizing planning.tcl] \
        sizes      [file join $cases sizes_small.tcl] \
        sweep      [file join $cases sweep_small.tcl] \
        mismatch   [file join $cases mismatch_small.tcl] \
        candidates [file join $cases candidates_small.tcl] \
        blocks     [file join $cases blocks_small.tcl]]
    lassign [sizing::report $in] text unmet
    list [llength [lsearch -all -glob $unmet "tt_room series capacitor 19.990 pF*"]] \
         [llength [lsearch -all -glob $unmet "tt_* series capacitor * differential, below *"]] \
         [llength [lsearch -all -glob $unmet "ff_* series capacitor * differential, below *"]]
} -result {1 1 0}

# Inputs that must fail

test blocks-missing-file {a missing block file fails} -body {
    sizing::load_blocks [file join $cases no_such_blocks.tcl]
} -returnCodes error -match glob -result {*missing or unreadable*}

test blocks-missing-key {a corner without the decoder's leakage fails} -body {
    sizing::load_blocks [file join $cases blocks_missing_key.tcl]
} -returnCodes error -match glob -result {*ss_hot lacks decoder_ileak_na*}

test blocks-garbled {an unbalanced brace fails} -body {
    sizing::load_blocks [file join $cases blocks_garbled.tcl]
} -returnCodes error -match glob -result {*garbled*}

test blocks-not-number {a figure that is nan fails} -body {
    sizing::load_blocks [file join $cases blocks_not_number.tcl]
} -returnCodes error -match glob -result {*not a number*}

test blocks-missing-corner {a block file without a corner fails} -body {
    sizing::load_blocks [file join $cases mismatch_small.tcl]
} -returnCodes error -match glob -result {*does not set corners*}

cleanupTests
