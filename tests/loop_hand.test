# ============================================================
# loop_hand.test  Coarse bank loop resistance by hand and ladder
# ============================================================
#
# sizing/bank_loop.tcl against an ngspice ladder (the fed-line
# rule r (a + b / 3)), against hand values of one strip, one unit
# and the series capacitor, its geometry against the generators,
# and its inputs missing or garbled.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

namespace eval sizing {}
source [file join $root sizing inputs.tcl]
source [file join $root sizing bank_loop.tcl]
namespace eval boavar {}
proc boavar::snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
source [file join $root lib boavar tiler.tcl]
file mkdir [file join $root build test loop_hand]
tcltest::configure -tmpdir [file join $root build test]

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set cases [file join $root tests cases]
set k [sizing::kit_resist $tech]
set g [sizing::load_bank_geometry [file join $root sizing bank_geometry.tcl]]

# Series resistance of a ladder: a um unloaded, then b um carrying
# n equal capacitors, r Ohm a um, 1 pF in all; Re Z at 915 MHz,
# where the line's own phase is far below a radian
proc ladder {r a b n} {
    set dir  [file join $::root build test loop_hand]
    set deck [file join $dir ladder.sp]
    set seg  [expr {$b / $n}]
    set fh [open $deck w]
    puts $fh "* ladder"
    puts $fh "vin in 0 dc 0 ac 1"
    puts $fh "r0 in n0 [expr {$r * $a + 1e-9}]"
    for {set i 1} {$i <= $n} {incr i} {
        set j [expr {$i - 1}]
        set rs [expr {$i == 1 ? $r * $seg / 2.0 : $r * $seg}]
        puts $fh "r$i n$j n$i $rs"
        puts $fh "c$i n$i 0 [expr {1e-12 / $n}]"
    }
    puts $fh ".control\nac lin 1 915e6 915e6\nlet z = -1 / i(vin)\nprint real(z)\n.endc\n.end"
    close $fh
    set out [exec ngspice -b $deck 2>@1]
    if {![regexp {real\(z\) = (\S+)} $out -> v]} { error "ladder: no Re Z in ngspice output" }
    return $v
}

# ------------------------------------------------------------
# The fed-line rule against a second simulation
# ------------------------------------------------------------

test ladder-spread {spread load: r b / 3 within 1%} -body {
    set sim  [ladder 0.01 0 141.6 200]
    set hand [sizing::line_feed 0.01 0 141.6]
    expr {abs($sim / $hand - 1) < 0.01}
} -result 1

test ladder-offset {unloaded stretch then spread load: r (a + b / 3) within 1%} -body {
    set sim  [ladder 0.00638 40.55 141.6 200]
    set hand [sizing::line_feed 0.00638 40.55 141.6]
    list [format %.4f $hand] [expr {abs($sim / $hand - 1) < 0.01}]
} -result {0.5598 1}

test ladder-not-half {the rule tells r b / 3 from r b / 2, the end-fed lump} -body {
    set sim [ladder 0.01 0 141.6 200]
    expr {abs($sim / (0.01 * 141.6 / 2.0) - 1) > 0.3}
} -result 1

test line-feed-bad {a negative length fails} -body {
    sizing::line_feed 0.01 -1 10
} -returnCodes error -match glob -result {*0 or more*}

# ------------------------------------------------------------
# Hand values
# ------------------------------------------------------------

test kit-values {the kit's met4, met5, mcon and via4 resistances} -body {
    list [dict get $k m4] [dict get $k m5] [dict get $k mcon] [dict get $k via4]
} -result {0.047 0.029 9.3 0.38}

test hand-strip {one P strip by hand: 1 / (2.51 / 0.047 + 3.0 / 0.029) Ohm a um over 31.7 + 8.85 + 141.6 / 3 um} -body {
    set r_um [expr {1.0 / (2.51 / 0.047 + 3.0 / 0.029)}]
    set one  [expr {$r_um * (31.7 + 8.85 + 141.6 / 3.0)}]
    set p    [sizing::loop_side $g $k p]
    list [format %.4f $one] [format %.4f [dict get $p strips]] [format %.4f [expr {$one / 8.0}]]
} -result {0.5594 0.0699 0.0699}

test hand-unit {unit term by hand: ((4.5 + 3.41 + 3.41 + 0.125 / 0.23 * 1.475 / 2) / 2 + 9.3 / 3) / 255} -body {
    set hand [expr {((4.5 + 3.41 + 3.41 + 0.125 / 0.23 * 1.475 / 2) / 2 + 9.3 / 3) / 255}]
    expr {abs([dict get [sizing::loop_side $g $k n] unit] - $hand) < 1e-9}
} -result 1

test hand-mim {series capacitor by hand: 0.047 / 29.6 * 93.8 / 3 / 8 + 0.047 / 263.28 * 93.6 / 3} -body {
    set hand [expr {0.047 / 29.6 * 93.8 / 3 / 8 + 0.047 / 263.28 * 93.6 / 3}]
    expr {abs([dict get [sizing::loop_side $g $k p] mim] - $hand) < 1e-9}
} -result 1

test loop-sum {the loop is the sum of both sides, P the larger} -body {
    set l [sizing::loop_hand $g $k]
    list [expr {abs([dict get $l loop] - [dict get $l p total] - [dict get $l n total]) < 1e-12}] \
         [expr {[dict get $l p total] > [dict get $l n total]}]
} -result {1 1}

# ------------------------------------------------------------
# Geometry against the generators
# ------------------------------------------------------------

test geometry-strap {the merged strap width is the tiler's} -body {
    set unit [dict create width 8.85 height 14.16 \
        pins [dict create P {12.905 13.505} N {0.650 1.250} AN 7.19 BN 6.49 CN {8.48 8.78}]]
    set b [lindex [dict get [boavar::tiler_frame $unit 16 16] bounds] 1]
    format %.2f [expr {[dict get $b y2] - [dict get $b y1]}]
} -result [dict get $g strap_w]

test geometry-strip {the strip width is the tiler's default} -body {
    dict get [boavar::tiler_defaults] strip_w
} -result [dict get $g strip_w]

test geometry-rows {strips feed every live row once on each side} -body {
    list [tcl::mathop::+ {*}[dict get $g strips_p]] [tcl::mathop::+ {*}[dict get $g strips_n]]
} -result {16 16}

# ------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------

test input-missing-key {a geometry without strip_w fails} -body {
    sizing::load_bank_geometry [file join $cases bank_geometry_missing.tcl]
} -returnCodes error -match glob -result {*does not set strip_w*}

test input-garbled {a word for a size fails} -body {
    sizing::load_bank_geometry [file join $cases bank_geometry_garbled.tcl]
} -returnCodes error -match glob -result {*ext_p * is not a number*}

test input-no-file {a missing geometry file fails} -body {
    sizing::load_bank_geometry [file join $cases none.tcl]
} -returnCodes error -match glob -result {*missing or unreadable*}

test tech-no-via4 {a technology file without via4 fails} -body {
    sizing::kit_resist [file join $cases tech_no_via4.tech]
} -returnCodes error -match glob -result {*no via4 resistance*}

test tech-missing {a missing technology file fails} -body {
    sizing::kit_resist [file join $cases none.tech]
} -returnCodes error -match glob -result {*not found*}

file delete -force [file join $root build test loop_hand]
cleanupTests
