# ============================================================
# core_data.test  Tests of the core data writer and its intake
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}
set figs {
    tran   {amp_c0_v 0.45 amp_c255_v 0.72 ccore_c0_pf 0.27 ccore_c255_pf 0.32
            startup_c0_ns 110 startup_c255_ns 40 vtail_c0_v 0.63 vtail_c255_v 0.69}
    supply {power_c0_uw 186.5 power_c255_uw 184.0}
}

# Bench tank resistors of the tran bench's deck at both ends
set deck {
rtank_c0     lp_c0      ln_c0      4750.0
rbank_c0     lp_c0      ln_c0      2127.5
rtank_c255   lp_c255    ln_c255    4750.0
rbank_c255   lp_c255    ln_c255    34023.5
}

# A fake run folder ROOT/build/signoff/dco; drop removes one figure
# from ss_hot, bad replaces one value there
proc fake_run {name {drop {}} {bad {}}} {
    set base [makeDirectory $name]
    set run  [file join $base build signoff dco]
    file mkdir $run
    set fh [open [file join $run report.json] w]
    puts $fh "{\"version\": \"test\", \"inputs\": {}}"
    close $fh
    dict for {b kv} $::figs {
        foreach c $::corners {
            file mkdir [file join $run spec $b $c]
            set fh [open [file join $run spec $b $c command.log] w]
            dict for {k v} $kv {
                if {$c eq "ss_hot" && $k eq $drop} continue
                if {$c eq "ss_hot" && $k eq [lindex $bad 0]} { set v [lindex $bad 1] }
                puts $fh "$k = $v"
            }
            close $fh
        }
    }
    foreach c $::corners {
        set fh [open [file join $run spec tran $c core.sp] w]
        puts $fh "* core bench at $c\n$::deck.end"
        close $fh
    }
    return $run
}

proc gen {run} {
    set code [catch {exec [info nameofexecutable] \
        [file join $::root sizing core_data_gen.tcl] $run 2>@1} out]
    return [list $code $out]
}

test gen-complete {a complete run gives data the sizing script reads} -body {
    lassign [gen [fake_run ok]] code out
    set f [file join [temporaryDirectory] ok.tcl]
    set fh [open $f w]; puts $fh $out; close $fh
    set d [sizing::load_core $f]
    file delete $f
    list $code [dict size [dict get $d corners]] [dict get $d corners ss_hot power_c0_uw] \
        [dict get $d corners ff_cold ccore_c255_pf] [dict get $d corners tt_room rbench_c0_ohm] \
        [format %.1f [expr {1.0 / (1.0 / 4750.0 + 1.0 / 34023.5)}]] \
        [format %.1f [dict get $d corners tt_room rbench_c255_ohm]]
} -cleanup { removeDirectory ok } -result {0 9 186.5 0.32 1469.37 4168.1 4168.1}

test gen-missing-deck {a corner whose deck lacks the bank resistor fails} -body {
    set run [fake_run nodeck]
    set fh [open [file join $run spec tran ss_cold core.sp] w]
    puts $fh [string map {rbank_c0 rother_c0} $deck]
    close $fh
    lassign [gen $run] code out
    list $code [string match "*ss_cold*no single rbank_c0 resistor*" $out]
} -cleanup { removeDirectory nodeck } -result {1 1}

test gen-missing-figure {a corner without its code-255 amplitude fails} -body {
    lassign [gen [fake_run drop amp_c255_v]] code out
    list $code [string match "*no amp_c255_v*" $out]
} -cleanup { removeDirectory drop } -result {1 1}

test gen-garbled-figure {a figure that is not a number fails} -body {
    lassign [gen [fake_run bad {} {power_c255_uw 18x}]] code out
    list $code [string match "*not a number*" $out]
} -cleanup { removeDirectory bad } -result {1 1}

test gen-missing-log {a corner whose supply bench did not run fails} -body {
    set run [fake_run nolog]
    file delete -force [file join $run spec supply tt_hot]
    lassign [gen $run] code out
    list $code [string match "*supply bench did not run at tt_hot*" $out]
} -cleanup { removeDirectory nolog } -result {1 1}

test gen-missing-report {a run folder without report.json fails} -body {
    set run [fake_run norep]
    file delete [file join $run report.json]
    lassign [gen $run] code out
    list $code [string match "*report.json not found*" $out]
} -cleanup { removeDirectory norep } -result {1 1}

# Intake by the sizing script on the committed inputs

set plan   [sizing::load_planning [file join $root sizing planning.tcl]]
set units  [sizing::load_units [file join $root sizing unit_data.tcl]]
set blocks [sizing::load_blocks [file join $root sizing block_data.tcl]]

proc core_of {kv} {
    set c [dict create]
    foreach k $::corners { dict set c $k $kv }
    return [dict create source test corners $c]
}

set base {amp_c0_v 0.40 amp_c255_v 0.70 ccore_c0_pf 0.27 ccore_c255_pf 0.32
          power_c0_uw 186.0 power_c255_uw 184.0 rbench_c0_ohm 1900.0 rbench_c255_ohm 4200.0}

test intake-core-larger-end {the core part in use is the larger end, both orders} -body {
    set a [core_of [dict replace $base ccore_c0_pf 0.27 ccore_c255_pf 0.32]]
    set b [core_of [dict replace $base ccore_c0_pf 0.32 ccore_c255_pf 0.27]]
    set fa [dict get [sizing::corner_parts $plan $blocks tt_room [dict get $units corners tt_room] $a] core_in]
    set fb [dict get [sizing::corner_parts $plan $blocks tt_room [dict get $units corners tt_room] $b] core_in]
    list [format %.3g [expr {$fa * 1e12}]] [format %.3g [expr {$fb * 1e12}]]
} -result {0.32 0.32}

test intake-core-replaces-line {the block total moves by the core's change from its line} -body {
    set u  [dict get $units corners tt_room]
    set p0 [sizing::corner_parts $plan $blocks tt_room $u]
    set p1 [sizing::corner_parts $plan $blocks tt_room $u [core_of $base]]
    format %.4f [expr {([dict get $p1 cfix] - [dict get $p0 cfix]) * 1e12}]
} -result 0.0200

test intake-power-larger-end {power takes the larger supply end, both orders} -body {
    set res [sizing::analyse $units $plan $blocks [core_of $base]]
    set a [sizing::power $res $plan 0 [core_of [dict replace $base power_c0_uw 186.0 power_c255_uw 184.0]]]
    set b [sizing::power $res $plan 0 [core_of [dict replace $base power_c0_uw 184.0 power_c255_uw 186.0]]]
    list [format %.1f [expr {[dict get $a tt_room total] * 1e6}]] \
         [format %.1f [expr {[dict get $b tt_room total] * 1e6}]]
} -result {189.0 189.0}

# Hand check of the amplitude factor at tt_room: tail 186 uW / 1 V
# less 10 uA and the leakage, times the 1.9 kOhm of the bench tank
# the core ran on
test intake-factor-hand {the amplitude factor agrees with a hand calculation} -body {
    set core [core_of $base]
    set res  [sizing::analyse $units $plan $blocks $core]
    set r    [dict get $res corners tt_room]
    set leak [sizing::bank_leak $r $plan]
    set hand [expr {0.40 / ((186e-6 - 10e-6 - $leak) * 1900.0)}]
    set cf   [sizing::core_factors $res $plan $core]
    expr {abs([dict get $cf tt_room factor] / $hand - 1) < 1e-9}
} -result 1

# The factor holds the bench tank's Reff, so a tank here with less
# Reff than the bench's needs more tail: 0.33 V at factor k on R
test intake-tail-moves {the tail for 0.33 V follows this tank's Reff, not the bench's} -body {
    set core [core_of $base]
    set res  [sizing::analyse $units $plan $blocks $core]
    set r    [dict get $res corners tt_room]
    set k    [dict get [sizing::core_factors $res $plan $core] tt_room factor]
    set rmin [expr {min([dict get $r r0 reff], [dict get $r r255 reff])}]
    set fac  [dict create]
    foreach c $corners { dict set fac $c $k }
    lassign [sizing::tail $res $plan $fac] need
    list [expr {abs([dict get $need tt_room] / (0.33 / ($k * $rmin)) - 1) < 1e-9}] \
         [expr {abs($rmin - 1900.0) > 1.0}]
} -result {1 1}

test intake-no-tail {a supply figure at or below the reference fails} -body {
    set core [core_of [dict replace $base power_c0_uw 9.5]]
    set res  [sizing::analyse $units $plan $blocks $core]
    sizing::core_factors $res $plan $core
} -returnCodes error -match glob -result {*draws no tail current*}

test intake-missing-corner {core data without a corner fails} -body {
    set f [file join [temporaryDirectory] short.tcl]
    set fh [open $f w]
    puts $fh "set source test\nset corners {tt_room {$base}}"
    close $fh
    sizing::load_core $f
} -cleanup { file delete $f } -returnCodes error -match glob -result {*lacks corner*}

test intake-not-number {a core figure that is not a number fails} -body {
    set f [file join [temporaryDirectory] bad.tcl]
    set fh [open $f w]
    set c {}
    foreach k $corners { lappend c $k [dict replace $base amp_c0_v 0.4x] }
    puts $fh "set source test\nset corners {$c}"
    close $fh
    sizing::load_core $f
} -cleanup { file delete $f } -returnCodes error -match glob -result {*amp_c0_v*}

cleanupTests
