# ============================================================
# bank_data.test  Drawn coarse bank data: writer, intake, hand checks
# ============================================================
#
# The bank data writer on fake runs, the sizing script's bank part
# against bank_ac (design review DR28), the code-0 bank and loop loss
# against a hand calculation, and the worst-corner picks of the bank
# sections in both orders.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}
set figs {c_c0_pf 3.2164 c_c255_pf 1.36034 g_c0_us 450.942 g_c255_us 17.2403
          ileak_c0_ua 0.970845 vp_v 0.750066}

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# ------------------------------------------------------------
# Writer on fake runs
# ------------------------------------------------------------

# A fake run folder BASE/build/signoff/dco under base, or under a
# folder of the test's; drop removes one figure from ss_hot, bad
# replaces one value there, bench 0 leaves the coarse bench out
proc fake_run {name {drop {}} {bad {}} {bench 1} {base ""}} {
    if {$base eq ""} { set base [makeDirectory $name] }
    set run [file join $base build signoff dco]
    file mkdir $run
    set fh [open [file join $run report.json] w]
    puts $fh "{\"version\": \"test\", \"inputs\": {\"benches/coarse.tcl\": \"0\"}}"
    close $fh
    foreach c $::corners {
        if {!$bench} break
        file mkdir [file join $run spec coarse $c]
        set fh [open [file join $run spec coarse $c whole.log] w]
        puts $fh "Doing analysis at TEMP = 27.000000"
        dict for {k v} $::figs {
            if {$c eq "ss_hot" && $k eq $drop} continue
            if {$c eq "ss_hot" && $k eq [lindex $bad 0]} { set v [lindex $bad 1] }
            puts $fh "$k = $v"
        }
        close $fh
    }
    return $run
}

proc gen {args} {
    set code [catch {exec [info nameofexecutable] \
        [file join $::root sizing bank_data_gen.tcl] {*}$args 2>@1} out]
    return [list $code $out]
}

proc load_text {text} {
    set f [file join [temporaryDirectory] bank_out.tcl]
    set fh [open $f w]; puts $fh $text; close $fh
    set d [sizing::load_bank $f]
    file delete $f
    return $d
}

test gen-complete {a complete run gives data the sizing script reads} -body {
    lassign [gen [fake_run ok]] code out
    set d [load_text $out]
    list $code [dict size [dict get $d corners]] [dict get $d corners ss_hot g_c0_us] \
        [dict get $d corners ff_cold c_c255_pf] [dict get $d corners tt_room vp_v]
} -cleanup { removeDirectory ok } -result {0 9 450.942 1.36034 0.750066}

test gen-names-run {the source names the version and the checkout's commit} -body {
    lassign [gen [fake_run name]] code out
    set head [exec git -C $root rev-parse --short HEAD]
    list $code [string match "*signoff test run of the coarse bench's bank_ac deck on the extracted coarse_bank, commit $head, *" $out]
} -cleanup { removeDirectory name } -result {0 1}

test gen-missing-run {a run folder that does not exist fails} -body {
    lassign [gen [file join [temporaryDirectory] none build signoff dco]] code out
    list $code [string match "*run folder * not found*" $out]
} -result {1 1}

test gen-no-bench {a run that did not run the coarse bench fails} -body {
    lassign [gen [fake_run nobench {} {} 0]] code out
    list $code [string match "*did not run the coarse bench*" $out]
} -cleanup { removeDirectory nobench } -result {1 1}

test gen-garbled-figure {a figure that is not a number fails} -body {
    lassign [gen [fake_run bad {} {g_c0_us 66l.5}]] code out
    list $code [string match "*ss_hot*g_c0_us is not a number*" $out]
} -cleanup { removeDirectory bad } -result {1 1}

test gen-nan-figure {a figure read as nan fails} -body {
    lassign [gen [fake_run nan {} {c_c0_pf nan}]] code out
    list $code [string match "*c_c0_pf is not a number*" $out]
} -cleanup { removeDirectory nan } -result {1 1}

test gen-missing-figure {a corner without its code-255 capacitance fails} -body {
    lassign [gen [fake_run drop c_c255_pf]] code out
    list $code [string match "*ss_hot*no c_c255_pf*" $out]
} -cleanup { removeDirectory drop } -result {1 1}

test gen-missing-log {a corner without its whole.log fails} -body {
    set run [fake_run nolog]
    file delete -force [file join $run spec coarse ff_hot]
    lassign [gen $run] code out
    list $code [string match "*ff_hot*missing run.log*" $out]
} -cleanup { removeDirectory nolog } -result {1 1}

test gen-error-line {a log with an ngspice error fails} -body {
    set run [fake_run errline]
    set fh [open [file join $run spec coarse tt_cold whole.log] a]
    puts $fh "Error: out of range for cosh"
    close $fh
    lassign [gen $run] code out
    list $code [string match "*tt_cold*ngspice error*" $out]
} -cleanup { removeDirectory errline } -result {1 1}

test gen-missing-report {a run folder without report.json fails} -body {
    set run [fake_run norep]
    file delete [file join $run report.json]
    lassign [gen $run] code out
    list $code [string match "*report.json not found*" $out]
} -cleanup { removeDirectory norep } -result {1 1}

# A run folder copied out of its checkout: no commit to name unless
# the checkout is given
test gen-outside-checkout {a run outside a checkout fails, and names a given one} -setup {
    set out_dir [exec mktemp -d]
    set run [fake_run {} {} {} 1 $out_dir]
} -body {
    lassign [gen $run] c1 o1
    lassign [gen $run $root] c2 o2
    lassign [gen $run [file join $out_dir none]] c3 o3
    set head [exec git -C $root rev-parse --short HEAD]
    list $c1 [string match "*is not in a git checkout*" $o1] \
         $c2 [string match "*commit $head, *" $o2] \
         $c3 [string match "*checkout * not found*" $o3]
} -cleanup { file delete -force $out_dir } -result {1 1 0 1 1 1}

# ------------------------------------------------------------
# Intake
# ------------------------------------------------------------

proc bank_file {name corners_text} {
    set f [file join [temporaryDirectory] $name]
    set fh [open $f w]
    puts $fh "set source test\nset corners {$corners_text}"
    close $fh
    return $f
}

test intake-inverted {a bank with less C at code 0 than at 255 fails} -body {
    set c {}
    foreach k $corners { lappend c $k [dict replace $figs c_c0_pf 1.2] }
    sizing::load_bank [bank_file inverted.tcl $c]
} -cleanup { file delete [file join [temporaryDirectory] inverted.tcl] } \
  -returnCodes error -match glob -result {*C at code 0 at or below code 255*}

test intake-missing-corner {bank data without a corner fails} -body {
    sizing::load_bank [bank_file short.tcl [list tt_room $figs]]
} -cleanup { file delete [file join [temporaryDirectory] short.tcl] } \
  -returnCodes error -match glob -result {*lacks corner*}

test intake-no-tech {bank data without the loop's technology file fails} -body {
    set in [dict replace [sizing::default_inputs [file join $root sizing]] tech ""]
    sizing::report $in
} -returnCodes error -match glob -result {*needs its -tech input*}

test intake-missing-tech {a technology file that is not there fails} -body {
    set in [dict replace [sizing::default_inputs [file join $root sizing]] \
        tech [file join [temporaryDirectory] none.tech]]
    sizing::report $in
} -returnCodes error -match glob -result {*not found*}

# ------------------------------------------------------------
# The committed inputs against bank_ac (DR28) and by hand
# ------------------------------------------------------------

set inputs [sizing::default_inputs [file join $root sizing]]
lassign [sizing::report $inputs] text unmet ev
set res  [dict get $ev res]
set plan [sizing::load_planning [dict get $inputs planning]]
set bank [sizing::load_bank [dict get $inputs bank]]

# The bank part at the tank, what goes into c_low and c_high before
# the large-signal growth, is bank_ac's own figure: no unit sum,
# plate or wiring line beside it. Hand sum of the tank at tt_room:
# core 0.3579 pF (greater end), fine line 0.25 pF (F = 128 under
# it), pads 0.12 pF, bank_ac 3.2164 and 1.36034 pF
test dr28-tt-room {bank part at codes 0 and 255 is bank_ac's within 0.5% at tt_room} -body {
    set r  [dict get $res corners tt_room]
    set b  [dict get $bank corners tt_room]
    set rest [expr {(0.3579 + 0.25 + 0.12) * 1e-12}]
    list [near [dict get $r bank0] [expr {[dict get $b c_c0_pf] * 1e-12}] 0.005] \
         [near [dict get $r bank255] [expr {[dict get $b c_c255_pf] * 1e-12}] 0.005] \
         [near [dict get $r c_low] [expr {$rest + 3.2164e-12}] 0.005] \
         [near [dict get $r c_high] [expr {$rest + 1.36034e-12}] 0.005]
} -result {1 1 1 1}

test dr28-loss-once {bank_ac's code-0 conductance at 915 MHz is the whole bank term} -body {
    set r  [dict get $res corners tt_room]
    set g  [dict get [sizing::reff_bank [dict get $r bank] 0 915e6 $plan] g_bank]
    near $g 450.942e-6 0.005
} -result 1

# Hand check at ss_hot. Tank at code 0: core 0.3648 pF, fine line
# 0.25 pF, pads 0.12 pF and bank_ac's 2.97593 pF with 12 nH. Bank
# loss: 661.532 uS at 915 MHz times (f/915 MHz)^2, over the on
# state's Q ratio at its swing and the mismatch ratio (the script's
# own, section 6). Loop: R (w C)^2 with C = 2.97593 pF and the hand
# loop of 0.2103 Ohm (section 4.3).
test hand-ss-hot {code-0 bank loss and loop loss at ss_hot by hand} -body {
    set pi   3.141592653589793
    set r    [dict get $res corners ss_hot]
    set cl   [expr {(0.3648 + 0.25 + 0.12 + 2.97593) * 1e-12}]
    set f    [expr {1.0 / (2 * $pi * sqrt(12e-9 * $cl))}]
    set qs   [expr {[dict get $r qratio0] * [dict get $ev qmm]}]
    set gb   [expr {661.532e-6 * pow($f / 915e6, 2) / $qs}]
    set gw   [expr {0.2103 * pow(2 * $pi * $f * 2.97593e-12, 2)}]
    set reff [expr {1.0 / (1.0 / 4750.0 + $gb + $gw)}]
    set r0   [dict get $r r0]
    list [format %.1f [expr {$f * 1e-6}]] [format %.0f [expr {$gb * 1e6}]] \
         [format %.1f [expr {$gw * 1e6}]] [format %.3f [expr {$reff * 1e-3}]] \
         [near [dict get $r f_low] $f 0.001] [near [dict get $r0 g_bank] $gb 0.001] \
         [near [dict get $r0 g_wire] $gw 0.001] [near [dict get $r0 reff] $reff 0.001]
} -result {754.2 475 41.8 1.375 1 1 1 1}

# ------------------------------------------------------------
# Worst-corner picks of the bank sections, both orders
# ------------------------------------------------------------

proc fake_res {pairs} {
    set c [dict create]
    foreach {k w0 w255 r255} $pairs {
        dict set c $k [dict create bank [dict create wire0 $w0 wire255 $w255] r255 [dict create reff $r255]]
    }
    return [dict create corners $c]
}

test worst-wiring-orders {greatest wiring at each end picked in both orders} -body {
    set a [fake_res {ss_hot 53e-15 50e-15 4000.0 tt_room 50e-15 57e-15 4000.0}]
    set b [fake_res {tt_room 50e-15 57e-15 4000.0 ss_hot 53e-15 50e-15 4000.0}]
    list [sizing::bank_wiring_worst $a] [sizing::bank_wiring_worst $b]
} -result {{{ss_hot 53e-15} {tt_room 57e-15}} {{ss_hot 53e-15} {tt_room 57e-15}}}

test worst-bench-ratio-orders {least and greatest bench Reff ratio picked in both orders} -body {
    set core [dict create corners [dict create ss_cold {rbench_c255_ohm 4200.0} \
        ff_room {rbench_c255_ohm 4400.0}]]
    set a [fake_res {ss_cold 0 0 4000.0 ff_room 0 0 4000.0}]
    set b [fake_res {ff_room 0 0 4000.0 ss_cold 0 0 4000.0}]
    list [sizing::bench_r255_range $a $core] [sizing::bench_r255_range $b $core]
} -result {{{ss_cold 1.05} {ff_room 1.1}} {{ss_cold 1.05} {ff_room 1.1}}}

cleanupTests
