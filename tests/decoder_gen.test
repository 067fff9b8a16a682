# ============================================================
# decoder_gen.test  Decoder generators: pitch and output places
# ============================================================
#
# Draws the cases of tests/cases/decoder_draw.tcl in one Magic
# session. Hand values: the slice is as wide as its pitch, its
# output sits m2_s / 2 + 0.15 um = 0.22 um in from its right edge
# (the coarse unit's column line), the 16 outputs of a decoder
# repeat at the pitch, and a pitch under the unit logic's 5.54 um
# well plus 1.27 um is refused.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
catch {exec {*}$magic [file join $root tests cases decoder_draw.tcl] \
    < /dev/null 2>@1} out

set dec [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^DEC (\S+) (result|error) (.*)$} $line -> name kind value]} {
        dict set dec $name $kind [lindex $value 0]
    }
}

proc res {name args} {
    return [dict get $::dec $name result {*}$args]
}

test dec-draws {every good case draws and writes its GDS} -body {
    set missing {}
    foreach name {dec_slice_col dec_slice_row dec_col dec_row} {
        if {![dict exists $dec $name result]
                || ![file exists [file join $root build test decoder gds $name.gds]]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test dec-slice-width {the slice is as wide as its pitch, along and across the straps} -body {
    list [res dec_slice_col width] [res dec_slice_row width]
} -result {8.850 14.160}

test dec-slice-out {the output line sits 0.22 um in from the slice's right edge} -body {
    list [res dec_slice_col out_x] [res dec_slice_row out_x]
} -result {8.630 13.940}

test dec-pitch {a decoder's slices repeat at its pitch} -body {
    list [res dec_col pitch] [res dec_row pitch]
} -result {8.850 14.160}

test dec-wider {16 slices at 14.16 um make the decoder 16 x 5.31 um wider} -body {
    format %.3f [expr {[res dec_row width] - [res dec_col width]}]
} -result 84.960

test dec-mixed {a slice cell of another pitch fails} -body {
    dict get $dec dec_mixed error
} -match glob -result {*slice cell dec_slice_row is 14.16 x *}

test dec-tiny {a pitch under the unit logic's well plus a well space fails} -body {
    dict get $dec dec_slice_tiny error
} -match glob -result {*pitch '5.0' is below*}

cleanupTests
