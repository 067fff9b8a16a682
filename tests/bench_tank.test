# ============================================================
# bench_tank.test  Tests of the core bench's tank data
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing bench_tank_gen.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set inputs [dict create \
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
    tech       [dict get [sizing::default_inputs [file join $root sizing]] tech] \
]

proc committed {} {
    set fh [open [file join $::root sizing bench_tank.tcl]]
    set t [read $fh]
    close $fh
    return $t
}

proc load_tank {text} {
    set i [interp create -safe]
    $i eval $text
    set d [$i eval {set bench_tank}]
    interp delete $i
    return $d
}

test tank-current {the committed file is what the generator writes now} -body {
    expr {[string trim [committed]] eq [string trim [bench_tank_file $inputs]]}
} -result 1

test tank-corners {every corner has all five figures} -body {
    set d [load_tank [committed]]
    set bad {}
    foreach c {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot} {
        foreach k {c0_f r0_ohm c255_f r255_ohm leak_a} {
            if {![dict exists $d $c $k] || ![string is double -strict [dict get $d $c $k]]} {
                lappend bad $c.$k
            }
        }
    }
    set bad
} -result {}

# Hand check at tt_room from the report's own printed figures: tank
# C at section 8's f low with 12 nH, less section 3's core and the
# 0.12 pF pads; R from section 6's Reff 0 beside the inductor's
# 4.75 kOhm. The report must hold each row.
proc report_row {section corner} {
    set fh [open [file join $::root sizing report.txt]]
    set text [read $fh]
    close $fh
    set in 0
    foreach line [split $text "\n"] {
        if {[regexp "^$section " $line]} { set in 1; continue }
        if {$in && [regexp {^\d+ } $line]} { break }
        if {$in && [lindex $line 0] eq $corner} { return $line }
    }
    error "report has no $corner row in section $section"
}

test tank-hand-tt-room {C and R at code 0 agree with a hand calculation} -body {
    set d    [load_tank [committed]]
    set pi   3.141592653589793
    set flow [lindex [report_row 8 tt_room] 5]
    set core [lindex [report_row 3 tt_room] 1]
    set reff [lindex [report_row 6 tt_room] 3]
    set c [expr {1.0 / pow(2 * $pi * $flow * 1e6, 2) / 12e-9 - $core * 1e-12 - 0.12e-12}]
    set r [expr {1.0 / (1.0 / ($reff * 1e3) - 1.0 / 4750.0)}]
    list [expr {abs([dict get $d tt_room c0_f] / $c - 1) < 0.001}] \
         [expr {abs([dict get $d tt_room r0_ohm] / $r - 1) < 0.002}]
} -result {1 1}

test tank-no-loss {a bank Reff at or above the inductor's alone fails} -body {
    set ev [dict create res [dict create corners [dict create tt_room [dict create \
        c_low 3.7e-12 r0 {reff 4750.0} r255 {reff 4300.0} parts {core_in 0.3e-12}]]] \
        high {tt_room {c_high 2.2e-12}} power {tt_room {leak 1e-9}}]
    set plan [sizing::load_planning [dict get $inputs planning]]
    sizing::bench_tank $ev $plan
} -returnCodes error -match glob -result {*leaves no bank loss*}

test tank-missing-input {a missing input file fails the generator} -body {
    set bad [dict replace $inputs blocks [file join [temporaryDirectory] none.tcl]]
    bench_tank_file $bad
} -returnCodes error -match glob -result {*}

cleanupTests
