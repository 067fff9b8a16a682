# ============================================================
# wiring.test  Tests of the unit wiring bench on fixture netlists
# ============================================================
#
# tests/cases/wiring_hand.spice, summed by reading each line:
#   P: vss 2.0 + 0.5 = 2.5, ctrl 1.5, n 0.4, an 0.3, np 0.01 fF,
#      bn, cn, vdd, nn 0, total 4.71 fF
#   N: vss 3.0, ctrl 1.8, p 0.4, bn 0.15 fF, an, cn, vdd, np, nn 0,
#      total 5.35 fF
# Its unit_logic capacitor (9 fF) and the BN capacitor to an
# unnamed net touch neither node and must not count. The other
# wiring_*.spice cases break one line of it.
#
# tests/cases/wiring_fine_hand.spice, the fine unit, summed the same way:
#   P: n 0.15, vss 0.30, sub 0.30, ctrl 0.25 fF, total 1.00 fF
#   N: p 0.15, sub 0.31, vdd 0.13, nn 0.002 fF, total 0.592 fF
# Its AN capacitor touches neither node. wiring_fine_missing.spice
# has no N, wiring_fine_garbled.spice one capacitor line cut short.

package require tcltest
namespace import ::tcltest::*
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches unit_wiring.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

proc table_of {name node} {
    lassign [wiring::read_subckt [file join $::cases $name] coarse_unit] ports body
    wiring::table [wiring::caps $body] $node
}

proc fine_table_of {name node} {
    wiring::use fine_unit
    lassign [wiring::read_subckt [file join $::cases $name] fine_unit] ports body
    set t [wiring::table [wiring::caps $body] $node]
    wiring::use coarse_unit
    return $t
}

# Exit code and output of the bench run as signoff runs it
proc bench {netlist args} {
    set dir [makeDirectory wiring_run]
    close [open [file join $dir .spiceinit] w]
    set code [catch {exec env SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=[file join $::cases wiring_hand.spice] SPICE_USERINIT_DIR=$dir \
        [info nameofexecutable] [file join $::root benches unit_wiring.tcl] {*}$args 2>@1} out]
    removeDirectory wiring_run
    return [list $code $out]
}

test hand-p {P by neighbouring net, as summed by hand} -body {
    set t [table_of wiring_hand.spice p]
    set ok {}
    foreach {k v} {vss 2.5 ctrl 1.5 n 0.4 an 0.3 np 0.01 total 4.71} {
        lappend ok [near [dict get $t $k] $v 1e-9]
    }
    foreach k {bn cn vdd nn} { lappend ok [expr {[dict get $t $k] == 0}] }
    set ok
} -result {1 1 1 1 1 1 1 1 1 1}

test hand-n {N by neighbouring net, as summed by hand} -body {
    set t [table_of wiring_hand.spice n]
    set ok {}
    foreach {k v} {vss 3.0 ctrl 1.8 p 0.4 bn 0.15 total 5.35} {
        lappend ok [near [dict get $t $k] $v 1e-9]
    }
    foreach k {an cn vdd np nn} { lappend ok [expr {[dict get $t $k] == 0}] }
    set ok
} -result {1 1 1 1 1 1 1 1 1 1}

test figure-names {a fixed set of figures, zero ones printed} -body {
    set names {}
    foreach line [wiring::figures [table_of wiring_hand.spice p] p] {
        lappend names [lindex $line 0]
    }
    set names
} -result {p_vss_ff p_ctrl_ff p_n_ff p_an_ff p_bn_ff p_cn_ff p_vdd_ff p_np_ff p_nn_ff p_total_ff}

test fingers-p {bare fingers of P are the varactors with their gate on P} -body {
    lassign [wiring::read_subckt [file join $cases wiring_hand.spice] coarse_unit] ports body
    list $ports [wiring::fingers $body p]
} -result {{p n an bn cn vdd vss} {{X0 P ctrl VSS sky130_fd_pr__cap_var_lvt w=1.07 l=0.35}}}

test value-scale {capacitor values with and without a scale letter} -body {
    list [wiring::value 2.5e-15] [near [wiring::value 2.5f] 2.5e-15 1e-12] \
        [near [wiring::value 2.5fF] 2.5e-15 1e-12] [near [wiring::value 0.1p] 1e-13 1e-12]
} -result {2.5e-15 1 1 1}

test missing-file {a missing netlist fails} -body {
    lassign [bench [file join $cases no_such.spice]] code out
    list $code [string match "*missing or unreadable*" $out]
} -result {1 1}

test missing-env-run {the bench run without SIGNOFF_NETLIST fails} -body {
    set code [catch {exec env -u SIGNOFF_NETLIST [info nameofexecutable] \
        [file join $root benches unit_wiring.tcl] 2>@1} out]
    list $code [string match "*SIGNOFF_NETLIST is not set*" $out]
} -result {1 1}

test garbled-value {a capacitor value that is not a number fails} -body {
    lassign [bench [file join $cases wiring_garbled.spice]] code out
    list $code [string match "*'4.0e-16x' is not a number*" $out]
} -result {1 1}

test short-line {a capacitor line with one node fails} -body {
    lassign [bench [file join $cases wiring_short.spice]] code out
    list $code [string match "*cannot parse capacitor line*" $out]
} -result {1 1}

test bad-line {an element line the bench does not know fails} -body {
    lassign [bench [file join $cases wiring_badline.spice]] code out
    list $code [string match "*cannot parse line 'V1 P VSS 0.9'*" $out]
} -result {1 1}

test unknown-net {a capacitor from P to an unknown net fails} -body {
    lassign [bench [file join $cases wiring_unknown.spice]] code out
    list $code [string match "*from P to a net it does not know: a_12_34#*" $out]
} -result {1 1}

test no-cell {a netlist without coarse_unit fails} -body {
    set f [makeFile ".subckt unit_logic A Y\n.ends" nocell.spice]
    catch {wiring::read_subckt $f coarse_unit} msg
    removeFile nocell.spice
    string match "*holds no subcircuit coarse_unit*" $msg
} -result 1

test err-p-worse {the larger difference is taken, P the worse} -body {
    format %.4f [wiring::err_pct {5.1 5.0 5.0 5.0}]
} -result 2.0000

test err-n-worse {the larger difference is taken, N the worse} -body {
    format %.4f [wiring::err_pct {5.0 5.0 5.1 5.0}]
} -result 2.0000

test err-sense {a sum below its AC value counts as much as one above} -body {
    format %.4f [wiring::err_pct {4.9 5.0 5.0 5.0}]
} -result 2.0000

test err-no-ac {an AC capacitance of zero fails} -body {
    wiring::err_pct {5.0 0 5.0 5.0}
} -returnCodes error -match glob -result "*not positive*"

test ac-figures-error {an ngspice error line fails} -body {
    wiring::ac_figures "Error: no such vector\np_ac_ff = 5.0\nn_ac_ff = 5.0"
} -returnCodes error -match glob -result "*ngspice: Error*"

test ac-figures-missing {a missing AC figure fails} -body {
    wiring::ac_figures "p_ac_ff = 5.0"
} -returnCodes error -match glob -result "*printed no n_ac_ff*"

test ac-figures-garbled {an AC figure that is not a number fails} -body {
    wiring::ac_figures "p_ac_ff = nan\nn_ac_ff = 5.0"
} -returnCodes error -match glob -result "*p_ac_ff = nan*"

test fine-hand-p {fine P by neighbouring net, as summed by hand} -body {
    set t [fine_table_of wiring_fine_hand.spice p]
    set ok {}
    foreach {k v} {n 0.15 vss 0.30 sub 0.30 ctrl 0.25 total 1.00} {
        lappend ok [near [dict get $t $k] $v 1e-9]
    }
    foreach k {an bn cn vdd np nn} { lappend ok [expr {[dict get $t $k] == 0}] }
    set ok
} -result {1 1 1 1 1 1 1 1 1 1 1}

test fine-hand-n {fine N by neighbouring net, as summed by hand} -body {
    set t [fine_table_of wiring_fine_hand.spice n]
    set ok {}
    foreach {k v} {p 0.15 sub 0.31 vdd 0.13 nn 0.002 total 0.592} {
        lappend ok [near [dict get $t $k] $v 1e-9]
    }
    foreach k {vss ctrl an bn cn np} { lappend ok [expr {[dict get $t $k] == 0}] }
    set ok
} -result {1 1 1 1 1 1 1 1 1 1 1}

test fine-figure-names {the fine unit adds the substrate to the fixed set} -body {
    set t [fine_table_of wiring_fine_hand.spice n]
    wiring::use fine_unit
    set names {}
    foreach line [wiring::figures $t n] { lappend names [lindex $line 0] }
    wiring::use coarse_unit
    set names
} -result {n_vss_ff n_ctrl_ff n_p_ff n_an_ff n_bn_ff n_cn_ff n_vdd_ff n_np_ff n_nn_ff n_sub_ff n_total_ff}

test fine-fingers {bare devices of the fine unit are the nfets with their gate on the node} -body {
    wiring::use fine_unit
    lassign [wiring::read_subckt [file join $cases wiring_fine_hand.spice] fine_unit] ports body
    set out [list [wiring::fingers $body p] [wiring::fingers $body n]]
    wiring::use coarse_unit
    set out
} -result {{{X2 ctrl P ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35}} {{X0 ctrl N ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35}}}

test fine-default {with no argument the bench reads coarse_unit, and a fine netlist fails} -body {
    lassign [bench [file join $cases wiring_fine_hand.spice]] code out
    list $code [string match "*holds no subcircuit coarse_unit*" $out]
} -result {1 1}

test fine-missing-net {a fine netlist without N fails} -body {
    lassign [bench [file join $cases wiring_fine_missing.spice] fine_unit] code out
    list $code [string match "*no nfet_01v8_lvt device has its gate on N*" $out]
} -result {1 1}

test fine-garbled {a fine capacitor line cut short fails} -body {
    lassign [bench [file join $cases wiring_fine_garbled.spice] fine_unit] code out
    list $code [string match "*cannot parse capacitor line 'Cw4 N untied_substrate'*" $out]
} -result {1 1}

test fine-unknown-unit {a unit the bench does not know fails} -body {
    lassign [bench [file join $cases wiring_fine_hand.spice] no_such_unit] code out
    list $code [string match "*no unit 'no_such_unit'*" $out]
} -result {1 1}

test fine-two-args {more than one argument fails} -body {
    lassign [bench [file join $cases wiring_fine_hand.spice] fine_unit coarse_unit] code out
    list $code [string match "*usage*" $out]
} -result {1 1}

cleanupTests
