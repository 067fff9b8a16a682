# ============================================================
# sizing.test  Tests of the sizing script against hand values
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
set plan [sizing::load_planning [file join $root sizing planning.tcl]]
set cases [file join $root tests cases]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# Unit figures for a corner, C in fF
proc unit {con coff qon qoff} {
    return [dict create c_on_ff $con c_off_ff $coff q_on $qon q_off $qoff \
        ileak_low_na 1 ileak_high_na 1 ileak_row_na 1]
}

# Tank

test tank-915 {915 MHz tank capacitance against the hand value 2.521 pF} -body {
    near [sizing::tank_c 915e6 12e-9] 2.521e-12 0.001
} -result 1

test tank-freq-inverse {frequency of the 915 MHz tank capacitance} -body {
    near [sizing::freq [sizing::tank_c 915e6 12e-9] 12e-9] 915e6 1e-9
} -result 1

# Compression: hand values (20/23.06)^2 = 0.75221 and (20/21.02)^2 = 0.90530

test compression-code0 {compression with 255 units of 12 fF on 20 pF} -body {
    near [sizing::compression [expr {255 * 12e-15}] 20e-12] 0.75221 0.0001
} -result 1

test compression-code255 {compression with 255 units of 4 fF on 20 pF} -body {
    near [sizing::compression [expr {255 * 4e-15}] 20e-12] 0.90530 0.0001
} -result 1

test compression-curve {bank curve ends match the compression formula} -body {
    lassign [sizing::bank_curve 12e-15 4e-15 255 20e-12] raw eff
    list [near [lindex $raw 0] 3.06e-12 1e-9] [near [lindex $eff 0] [expr {20e-12 * 3.06e-12 / 23.06e-12}] 1e-9] \
         [llength $eff]
} -result {1 1 256}

test dnl-uniform {equal steps give zero DNL} -body {
    set d [sizing::dnl {2.0 2.0 2.0}]
    list [dict get $d lsb] [dict get $d max] [dict get $d min]
} -result {2.0 0.0 0.0}

test dnl-unequal {steps 1 and 3 give DNL -0.5 and +0.5} -body {
    set d [sizing::dnl {1.0 3.0}]
    list [dict get $d max] [dict get $d min]
} -result {0.5 -0.5}

# Coverage: a low end that misses 902 MHz by 0.1 MHz and one that meets it

proc c_on_for_low {f plan} {
    set l    [dict get $plan tank l_h]
    set cs   [dict get $plan bank cs_f]
    set cfix [dict get $plan tank pad_f]
    dict for {k v} [dict get $plan fixed] { set cfix [expr {$cfix + $v}] }
    set ceff [expr {[sizing::tank_c $f $l] - $cfix}]
    set cb   [expr {$cs * $ceff / ($cs - $ceff)}]
    return [expr {$cb / 255.0 * 1e15}]
}

test coverage-low-miss {low end 0.1 MHz above 902 MHz fails} -body {
    set con [c_on_for_low 902.1e6 $plan]
    set res [sizing::analyse [dict create corners [dict create tt_room [unit $con 2.0 50 400]]] $plan]
    set r [dict get $res corners tt_room]
    list [near [dict get $r f_low] 902.1e6 1e-7] [dict get $r cover low_ok]
} -result {1 0}

test coverage-low-meet {low end 0.1 MHz below 902 MHz passes} -body {
    set con [c_on_for_low 901.9e6 $plan]
    set res [sizing::analyse [dict create corners [dict create tt_room [unit $con 2.0 50 400]]] $plan]
    set r [dict get $res corners tt_room]
    list [near [dict get $r f_low] 901.9e6 1e-7] [dict get $r cover low_ok]
} -result {1 1}

test coverage-high-edges {high end 0.1 MHz each side of 928 MHz} -body {
    list [dict get [sizing::coverage 800e6 927.9e6] high_ok] \
         [dict get [sizing::coverage 800e6 928.1e6] high_ok]
} -result {0 1}

# Fine window: hand values 159.6 aF and 336.6 aF for the plan's candidate ends

set win [sizing::fine_window 3.7e-12 755e6 2.05e-12 1015e6 1.73e6 255 [dict get $plan fine]]

test fine-window-hand {window ends against the hand values} -body {
    lassign $win lo hi
    list [near $lo 159.59e-18 0.002] [near $hi 336.62e-18 0.002]
} -result {1 1}

test fine-below-floor {a fine step 1 aF under the floor fails} -body {
    sizing::fine_ok [expr {[lindex $win 0] - 1e-18}] $win
} -result 0

test fine-above-ceiling {a fine step 1 aF over the ceiling fails} -body {
    sizing::fine_ok [expr {[lindex $win 1] + 1e-18}] $win
} -result 0

test fine-inside {fine steps 1 aF inside each end pass} -body {
    list [sizing::fine_ok [expr {[lindex $win 0] + 1e-18}] $win] \
         [sizing::fine_ok [expr {[lindex $win 1] - 1e-18}] $win]
} -result {1 1}

# Loss and tail: hand value Reff = 1847.2 Ohm for 255 x 12 fF at Q 40, 915 MHz

set plan0 [dict replace $plan wiring_r_ohm 0.0]

test reff-hand {Reff at code 0 against the hand value} -body {
    set r [sizing::reff [unit 12 4 40 400] 0 255 915e6 20e-12 $plan0]
    near [dict get $r reff] 1847.2 0.001
} -result 1

test reff-wire {0.3 Ohm of bank wiring lowers Reff (second review, case 1)} -body {
    set a [dict get [sizing::reff [unit 12 4 40 400] 0 255 915e6 20e-12 $plan0] reff]
    set b [dict get [sizing::reff [unit 12 4 40 400] 0 255 915e6 20e-12 [dict replace $plan wiring_r_ohm 0.3]] reff]
    expr {$b < $a}
} -result 1

test tail-hand {tail for 0.33 V at factor 1.1 and 1847.2 Ohm is 162.4 uA} -body {
    set p [dict replace $plan0 amp_factor {ff_hot 1.1}]
    set res [sizing::analyse [dict create corners [dict create ff_hot [unit 12 4 40 400]]] $p]
    set f [dict get $res corners ff_hot f_low]
    set rr [dict get [sizing::reff [unit 12 4 40 400] 0 255 $f 20e-12 $p] reff]
    lassign [sizing::tail $res $p] need pick
    near [lindex $pick 1] [expr {0.33 / (1.1 * $rr)}] 1e-9
} -result 1

test startup-hand {100 uA, tt_room, n 1.3, 2 kOhm gives a margin of 2.974} -body {
    near [sizing::startup 100e-6 tt_room 2000.0 [dict replace $plan slope_n 1.3]] 2.974 0.001
} -result 1

test power-hand {100 uA tail with 2 nA units gives 116.37 uW} -body {
    set u [dict create c_on_ff 12 c_off_ff 4 q_on 40 q_off 400 \
        ileak_low_na 2 ileak_high_na 1 ileak_row_na 1]
    set res [sizing::analyse [dict create corners [dict create tt_room $u]] $plan]
    set p [dict get [sizing::power $res $plan 100e-6] tt_room total]
    near $p [expr {1.0 * (100e-6 + 10e-6 + 3e-6 + 2 * 255 * 2e-9 + 2.35e-6)}] 1e-9
} -result 1

# Worst-corner picking, with the corners in both orders

test worst-max-orders {greatest value picked in both orders} -body {
    list [sizing::worst {ss_hot 2.0 tt_room 1.0} max] [sizing::worst {tt_room 1.0 ss_hot 2.0} max]
} -result {{ss_hot 2.0} {ss_hot 2.0}}

test worst-min-orders {least value picked in both orders} -body {
    list [sizing::worst {ss_hot 2.0 tt_room 1.0} min] [sizing::worst {tt_room 1.0 ss_hot 2.0} min]
} -result {{tt_room 1.0} {tt_room 1.0}}

test tail-orders {tail set by the corner of least Reff, corners in both orders} -body {
    set a [dict create ff_hot [unit 12 4 40 400] tt_room [unit 12 4 80 400]]
    set b [dict create tt_room [unit 12 4 80 400] ff_hot [unit 12 4 40 400]]
    set p [dict replace $plan amp_factor {ff_hot 1.1 tt_room 1.1}]
    list [lindex [lindex [sizing::tail [sizing::analyse [dict create corners $a] $p] $p] 1] 0] \
         [lindex [lindex [sizing::tail [sizing::analyse [dict create corners $b] $p] $p] 1] 0]
} -result {ff_hot ff_hot}

test leak-worst-state {unit leakage is the worst of its three states} -body {
    set f [dict create c_on_ff 12 c_off_ff 4 q_on 40 q_off 400 \
        ileak_low_na 0.5 ileak_high_na 2.0 ileak_row_na 1.0]
    expr {[sizing::unit_leak $f] * 1e9}
} -result 2.0

# Inputs: missing and garbled files must fail

test input-missing {a missing unit data file fails} -body {
    sizing::load_units [file join $cases no_such_file.tcl]
} -returnCodes error -match glob -result {*missing*}

test input-garbled {a unit data file that is not Tcl fails} -body {
    sizing::load_units [file join $cases units_garbled.tcl]
} -returnCodes error -match glob -result {*garbled*}

test input-not-number {a figure that is not a number fails} -body {
    sizing::load_units [file join $cases units_not_number.tcl]
} -returnCodes error -match glob -result {*not a number*}

test input-nan {a figure read as nan fails} -body {
    sizing::number nan "test figure"
} -returnCodes error -match glob -result {*not a number*}

test input-missing-key {a corner without Q off fails} -body {
    sizing::load_units [file join $cases units_missing_key.tcl]
} -returnCodes error -match glob -result {*lacks q_off*}

test input-planning-garbled {a planning file without its tank fails} -body {
    sizing::load_planning [file join $cases units_garbled.tcl]
} -returnCodes error -match glob -result {*garbled*}

test main-exit {the script exits 1 with a message on a missing file} -body {
    set code [catch {exec [info nameofexecutable] [file join $root sizing sizing.tcl] \
        -units [file join $cases no_such_file.tcl]} msg]
    list $code [string match "*missing*" $msg]
} -result {1 1}

test main-options {the script refuses an unknown option} -body {
    set code [catch {exec [info nameofexecutable] [file join $root sizing sizing.tcl] \
        -unit [file join $root sizing unit_data.tcl]} msg]
    list $code [string match "*unknown option*" $msg]
} -result {1 1}

test main-report {the committed inputs give a report with every section} -body {
    set in [dict create \
        units      [file join $root sizing unit_data.tcl] \
        planning   [file join $root sizing planning.tcl] \
        sizes      [file join $root layout sizes.tcl] \
        sweep      [file join $root sizing sweep_data.tcl] \
        mismatch   [file join $root sizing mismatch_data.tcl] \
        candidates [file join $root sizing candidates.tcl] \
        blocks     [file join $root sizing block_data.tcl] \
        core       [file join $root sizing core_data.tcl] \
        bank       [file join $root sizing bank_data.tcl] \
        geometry   [file join $root sizing bank_geometry.tcl] \
        tech       [dict get [sizing::default_inputs [file join $root sizing]] tech]]
    lassign [sizing::report $in] text unmet
    regexp -all {\n\d+ } "\n$text"
} -result 13

cleanupTests
