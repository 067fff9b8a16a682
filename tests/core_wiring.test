# ============================================================
# core_wiring.test  Wiring capacitance of the extracted core at LP, LN
# ============================================================
#
# Sums the capacitors of build/extracted/core.spice from LP, and
# from LN, to each neighbouring net. The differential figure is
# C(LP,LN) plus a quarter of LP's and LN's capacitance to all other
# nets, which are at AC ground: each pin's share in series with the
# other's. Hand values of tests/cases/core_wiring_hand.spice: LP
# 2 + 6 fF, LN 2 + 5 fF, differential 2 + 11/4 = 4.75 fF, LP 1/7
# over LN.
#
# The built core is extracted first by signoff extract. Its bound
# is the figure of the layout of this commit, 36.1 fF, plus 5%;
# LP and LN within 2% of each other.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
cd $root

# Capacitors of subcircuit core, merged by net pair: {a b} -> fF,
# names in order
proc core_caps {path} {
    set fh [open $path]
    set lines [split [read $fh] "\n"]
    close $fh
    set scale {a 1e-3 f 1 p 1e3 n 1e6 u 1e9}
    set caps [dict create]
    set in 0
    foreach line $lines {
        if {[string match ".subckt core *" $line]} { set in 1; continue }
        if {[string match ".ends*" $line]} { set in 0 }
        if {!$in || ![string match -nocase c* $line]} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 4
                || ![regexp {^([0-9.eE+-]+)([afpnu]?)$} [lindex $f 3] -> v u]
                || ![string is double -strict $v]} {
            error "garbled capacitor line in $path: $line"
        }
        set ff [expr {$u eq "" ? $v * 1e15 : $v * [dict get $scale $u]}]
        set key [lsort [lrange $f 1 2]]
        dict set caps $key [expr {[dict exists $caps $key] ? [dict get $caps $key] + $ff : $ff}]
    }
    if {[dict size $caps] == 0} { error "no capacitors of core in $path" }
    return $caps
}

# LP and LN figures: lpln, lp_other, ln_other, diff, lp_total,
# ln_total and mismatch_pct, the larger total over the smaller
proc core_pins {caps} {
    set lpln 0.0
    set o [dict create LP 0.0 LN 0.0]
    dict for {key v} $caps {
        lassign $key a b
        if {$key eq {LN LP}} {
            set lpln [expr {$lpln + $v}]
            continue
        }
        foreach pin {LP LN} {
            if {$pin in $key} { dict set o $pin [expr {[dict get $o $pin] + $v}] }
        }
    }
    set tp [expr {$lpln + [dict get $o LP]}]
    set tn [expr {$lpln + [dict get $o LN]}]
    return [dict create lpln $lpln lp_other [dict get $o LP] ln_other [dict get $o LN] \
        diff     [expr {$lpln + ([dict get $o LP] + [dict get $o LN]) / 4.0}] \
        lp_total $tp ln_total $tn \
        mismatch_pct [expr {100.0 * abs($tp - $tn) / min($tp, $tn)}]]
}

proc near {a b} { expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))} }

test hand-figures {the hand fixture's figures} -body {
    set f [core_pins [core_caps [file join $cases core_wiring_hand.spice]]]
    lmap {k v} {lpln 2 lp_other 6 ln_other 5 diff 4.75 mismatch_pct 14.285714285714286} {
        near [dict get $f $k] $v
    }
} -result {1 1 1 1 1}

test hand-garbled {a capacitor line without its value fails} -body {
    core_caps [file join $cases core_wiring_garbled.spice]
} -returnCodes error -match glob -result {garbled capacitor line*Cw1 LP VSS}

test hand-missing {a missing netlist fails} -body {
    core_caps [file join $cases core_wiring_none.spice]
} -returnCodes error -match glob -result {couldn't open*}

# Built core
set extract_code [catch {exec signoff extract signoff/dco.toml core 2>@1} extract_out]

test core-extract {signoff extract writes the core's netlist} -body {
    list $extract_code [file exists [file join $root build extracted core.spice]]
} -result {0 1}

test core-diff {differential LP/LN wiring capacitance under 37.9 fF} -body {
    set f [core_pins [core_caps [file join $root build extracted core.spice]]]
    set d [dict get $f diff]
    expr {$d < 37.9 ? "ok" : [format "%.2f fF" $d]}
} -result ok

test core-symmetry {LP's wiring capacitance within 2% of LN's} -body {
    set f [core_pins [core_caps [file join $root build extracted core.spice]]]
    set m [dict get $f mismatch_pct]
    expr {$m <= 2.0 ? "ok" : [format "%.2f%%" $m]}
} -result ok

cleanupTests
