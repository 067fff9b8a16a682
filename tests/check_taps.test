# ============================================================
# check_taps.test  Tests of the tap-contact stand-in for licon.16
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set py   [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]
set tmp  [makeDirectory taps_cases]
exec $py [file join $root tests cases tap_cases.py] $tmp

# Exit code and output of one run
proc taps {gds cell} {
    set code [catch {exec $::py [file join $::root tests check_taps.py] $gds $cell} out opts]
    if {$code} {
        set err [lindex [dict get $opts -errorcode] 0]
        if {$err ne "CHILDSTATUS"} { return [list crash $out] }
        return [list [lindex [dict get $opts -errorcode] 2] $out]
    }
    return [list 0 $out]
}

set gds [file join $tmp taps.gds]

test taps-contacted {a tap with a licon inside passes} -body {
    lindex [taps $gds contacted] 0
} -result 0

test taps-bare {a tap without licon fails} -body {
    lindex [taps $gds bare] 0
} -result 1

test taps-outside {a licon touching the tap from outside does not count} -body {
    lindex [taps $gds outside] 0
} -result 1

test taps-one-of-two {one bare tap among two fails} -body {
    lassign [taps $gds two_taps] code out
    list $code [string match "*2 tap shapes, 1 without licon*" $out]
} -result {1 1}

test taps-missing-file {a missing GDS fails} -body {
    lindex [taps [file join $tmp none.gds] contacted] 0
} -result 2

test taps-missing-cell {a missing cell fails} -body {
    lindex [taps $gds nocell] 0
} -result 2

test taps-coarse-unit {the built coarse unit has every tap contacted} -body {
    lindex [taps [file join $root build gds coarse_unit.gds] coarse_unit] 0
} -result 0

test taps-coarse-unit-alt {the built second coarse unit has every tap contacted} -body {
    lindex [taps [file join $root build gds coarse_unit_alt.gds] coarse_unit_alt] 0
} -result 0

test taps-unit-logic {the built unit logic has every tap contacted} -body {
    lindex [taps [file join $root build gds unit_logic.gds] unit_logic] 0
} -result 0

test taps-dummy-coarse {the built coarse unit dummy has every tap contacted} -body {
    lindex [taps [file join $root build gds dummy_coarse.gds] dummy_coarse] 0
} -result 0

test taps-coarse-bank {the built coarse bank has every tap contacted} -body {
    lindex [taps [file join $root build gds coarse_bank.gds] coarse_bank] 0
} -result 0

removeDirectory taps_cases
cleanupTests
