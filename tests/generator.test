# ============================================================
# generator.test  Coarse unit generator: places from the geometry
# ============================================================
#
# Draws the cases of tests/cases/generator_draw.tcl in one Magic
# session and checks the generator's results against hand values:
# a finger well is 1.68 um wide at L = 0.35 um, fingers sit 1.27 um
# apart (nwell.2a), the unit logic's well is 5.54 um wide, and a
# wider finger raises both rows and everything between them.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
catch {exec {*}$magic [file join $root tests cases generator_draw.tcl] \
    < /dev/null 2>@1} out

set gen [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^GEN (\S+) (result|children|error) (.*)$} $line -> name kind value]} {
        dict set gen $name $kind [lindex $value 0]
    }
}

proc res {name args} {
    return [dict get $::gen $name result {*}$args]
}

test gen-draws {every good case draws and writes its GDS} -body {
    set missing {}
    foreach name {gen_w100 gen_w300 gen_n6 gen_n1} {
        if {![dict exists $gen $name result]
                || ![file exists [file join $root build test generator gds $name.gds]]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test gen-width-rows {a row wider than the logic sets the width: 5 x 2.95 + 1.68 + 1.27 um} -body {
    list [res gen_n6 row_width] [res gen_n6 width]
} -result {16.430 17.700}

test gen-width-logic {a row narrower than the logic: the logic's 5.54 um well + 1.27 um} -body {
    list [res gen_n1 row_width] [res gen_n1 width]
} -result {1.680 6.810}

test gen-width-same {the finger width leaves the cell width alone} -body {
    expr {[res gen_w100 width] == [res gen_w300 width]}
} -result 1

test gen-height {2 um more finger width makes the cell 4 um taller (two rows)} -body {
    format %.3f [expr {[res gen_w300 height] - [res gen_w100 height]}]
} -result 4.000

test gen-rails {rails, row lines and logic move up with the N row's width} -body {
    set d {}
    foreach key {{rails VSS} {rails VDD} AN BN} {
        set k [lindex $key end]
        set a [expr {[llength $key] > 1 ? [res gen_w100 rails $k] : [res gen_w100 pins $k]}]
        set b [expr {[llength $key] > 1 ? [res gen_w300 rails $k] : [res gen_w300 pins $k]}]
        lappend d [format %.3f [expr {$b - $a}]]
    }
    lappend d [format %.3f [expr {[lindex [res gen_w300 logic] 1] - [lindex [res gen_w100 logic] 1]}]]
} -result {2.000 2.000 2.000 2.000 2.000}

test gen-band {the logic's rails lie between the two rows} -body {
    lassign [res gen_w300 rows] yn yp
    set vss [res gen_w300 rails VSS]
    set vdd [res gen_w300 rails VDD]
    expr {$yn < $vss && $vss < $vdd && $vdd < $yp}
} -result 1

test gen-straps {the bank straps lie at the cell's outer sides, N below P} -body {
    lassign [res gen_w300 pins N] n1 n2
    lassign [res gen_w300 pins P] p1 p2
    lassign [res gen_w300 rows] yn yp
    expr {$n2 < $yn && $p1 > $yp && $p2 < [res gen_w300 height] && $n1 > 0}
} -result 1

test gen-subcells {device subcells are named after their cell} -body {
    list [dict get $gen gen_w100 children] [dict get $gen gen_w300 children]
} -result {{gen_w100_ring gen_w100_varn gen_w100_varp unit_logic} {gen_w300_ring gen_w300_varn gen_w300_varp unit_logic}}

test gen-nf-zero {no fingers fails} -body {
    string match "*nf of 1 or more*" [dict get $gen gen_nf0 error]
} -result 1

test gen-w-garbled {a width that is not a number fails} -body {
    string match "*not w 'abc'*" [dict get $gen gen_wtext error]
} -result 1

cleanupTests
