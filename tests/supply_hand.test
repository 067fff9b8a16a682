# ============================================================
# supply_hand.test  Supply bench against a hand sum of currents
# ============================================================
#
# Runs the supply bench of benches/core.tcl on the stand-in core
# (tests/cases/core_standin.spice) at tt_room and holds power_uw,
# the greater of the two coarse ends, within 5% of VDD times the
# currents summed by hand (architecture 3.2: tight enough to catch
# a factor of 2, a missing reference or a swapped sign):
#   tail        core_mirror_n x 10 uA, layout/sizes.tcl
#   reference   10 uA, the IREF sink
#   leakage     leak_a of tt_room, sizing/bench_tank.tcl
#   divider     VDD over the two strings of res_xhigh_po_0p35,
#               (175 + 105) um / 0.35 um = 800 squares at
#               2 kOhm a square, 1.6 MOhm
# The test prints both numbers.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches core_standin.tcl]
source [file join $root benches core.tcl]
source [file join $root layout sizes.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

proc hand_uw {} {
    set vdd     1.0
    set tail    [expr {$::boavar::size::core_mirror_n * 10e-6}]
    set ref     10e-6
    set leak    [dict get [core::tank_data [file join $::root sizing bench_tank.tcl] tt_room] leak_a]
    set divider [expr {$vdd / (2000.0 * (175.0 + 105.0) / 0.35)}]
    return [expr {$vdd * ($tail + $ref + $leak + $divider) * 1e6}]
}

test hand-sum {hand sum at 18 mirror units: 190.63 uW} -body {
    format %.2f [hand_uw]
} -result 190.63

test supply-hand {stand-in at tt_room: power_uw within 5% of the hand sum} -body {
    set dir [makeDirectory supply_hand]
    lassign [standin::bench tt_room supply [file join $root tests cases core_standin.spice] $dir] code out s
    removeDirectory supply_hand
    set figs [standin::figures $out]
    if {$code || ![dict exists $figs power_uw]} {
        error "supply bench failed or printed no power_uw: $out"
    }
    set p [dict get $figs power_uw]
    set h [hand_uw]
    puts [format "supply_hand: power_uw %.2f uW measured, %.2f uW by hand, %+.2f%%, bench %.1f s" \
        $p $h [expr {100.0 * ($p - $h) / $h}] $s]
    list [expr {abs($p - $h) <= 0.05 * $h}] \
        [expr {$p == max([dict get $figs power_c0_uw], [dict get $figs power_c255_uw])}]
} -result {1 1}

cleanupTests
