# ============================================================
# tiler.test  Tiler frame, fill order and both built banks
# ============================================================
#
# The frame model of lib/boavar/tiler.tcl on a unit with the coarse
# unit's strap positions, the fan channel's plan, both bank
# schematics' line maps against the decoder model at every code,
# the built banks' units, dummies and control labels
# (tests/bank_layout.py), and bad tiler parameters drawn in Magic
# (tests/cases/tiler_draw.tcl).

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

namespace eval boavar {}
proc boavar::size {name} { return 0 }
proc boavar::snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
source [file join $root lib boavar decoder.tcl]
source [file join $root lib boavar tiler.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Coarse unit as its generator returns it (doc/datasheet.rst 2.2)
set unit [dict create width 8.85 height 14.16 \
    pins [dict create P {12.905 13.505} N {0.650 1.250} AN 7.19 BN 6.49 CN {8.48 8.78}]]

# ------------------------------------------------------------
# Frame model
# ------------------------------------------------------------

test frame-size {an 18 x 18 frame on the unit's pitch} -body {
    set f [boavar::tiler_frame $unit 16 16]
    list [dict get $f nr] [dict get $f nc] [llength [dict get $f frows]] [llength [dict get $f bounds]]
} -result {18 18 18 17}

test frame-mirror {even frame rows mirrored, odd rows as drawn} -body {
    lmap r [lrange [dict get [boavar::tiler_frame $unit 16 16] frows] 0 3] {dict get $r mirror}
} -result {1 0 1 0}

test frame-bounds {boundaries alternate N and P, N at both outer live rows} -body {
    lmap b [dict get [boavar::tiler_frame $unit 16 16] bounds] {dict get $b net}
} -result {N P N P N P N P N P N P N P N P N}

test frame-merged {a merged strap spans both rows' straps, 2.51 um by hand} -body {
    set b [lindex [dict get [boavar::tiler_frame $unit 16 16] bounds] 1]
    list [dict get $b y1] [dict get $b y2] [format %.3f [expr {[dict get $b y2] - [dict get $b y1]}]]
} -result {27.065 29.575 2.510}

test frame-lines {lines of a mirrored and a plain row, by hand} -body {
    set rows [dict get [boavar::tiler_frame $unit 16 16] frows]
    list [dict get [lindex $rows 1] AN] [dict get [lindex $rows 1] BN] \
         [dict get [lindex $rows 2] AN] [dict get [lindex $rows 2] BN]
} -result {21.350 20.650 35.290 35.990}

test frame-swapped {a unit drawn with N on top pairs like straps the other way round} -body {
    set flip [dict replace $unit pins [dict replace [dict get $unit pins] P {0.650 1.250} N {12.905 13.505}]]
    lrange [lmap b [dict get [boavar::tiler_frame $flip 16 16] bounds] {dict get $b net}] 0 3
} -result {P N P N}

test live-count {255 live places, the last matrix place and the ring dummies} -body {
    set n 0
    for {set j 0} {$j < 18} {incr j} {
        for {set i 0} {$i < 18} {incr i} {
            if {[boavar::tiler_live $i $j 16 16] ne ""} { incr n }
        }
    }
    list $n [boavar::tiler_live 16 16 16 16] [boavar::tiler_live 0 0 16 16] \
        [boavar::tiler_live 17 17 16 16] [boavar::tiler_live 1 1 16 16] [boavar::tiler_live 16 15 16 16]
} -result {255 {} {} {} {0 0} {14 15}}

# ------------------------------------------------------------
# Fan channel plan
# ------------------------------------------------------------

# Column decoder stand-in: outputs QNc at x0 + p c, bbox from 0
proc fan_decoder {x0 p} {
    set cd [dict create bbox {0 0 150 20}]
    for {set c 0} {$c < 16} {incr c} {
        set x [expr {$x0 + $p * $c}]
        dict set cd QN$c [list [expr {$x - 0.15}] 19 [expr {$x + 0.15}] 20]
    }
    return $cd
}

test fan-centred {the decoder centres its outputs under the lines when the bus allows} -body {
    # lines at 5 (c + 1) + 2.5, mean 45; outputs 10 c, mean 75
    dict get [boavar::tiler_fan [fan_decoder 0 10] -100 5 2.5 16 1.0 10] xc
} -result -30.000

test fan-bounded {the decoder keeps gap right of the VDD bus edge} -body {
    dict get [boavar::tiler_fan [fan_decoder 0 10] -2.35 5 2.5 16 1.0 10.75] xc
} -result 8.400

test fan-order-hand {an output beside a line takes a lower track than that line} -body {
    # xc = 8.4: output 0 at 8.4, 0.1 from line 1 at 8.5 (5 x 1 + 3.5)
    set f [boavar::tiler_fan [fan_decoder 0 10] -2.35 5 3.5 16 1.0 10.75]
    set o [dict get $f order]
    list [llength $o] [lsort -integer $o] [expr {[lsearch $o 0] < [lsearch $o 1]}]
} -result {16 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 1}

test fan-order-both {every constraint holds, output left and right of its line} -body {
    set bad {}
    foreach {x0 cnx} {0 3.5 0.3 4.79 0 2.0} {
        set cd [fan_decoder $x0 8.85]
        set f  [boavar::tiler_fan $cd -2.35 5.01 $cnx 16 1.0 10.75]
        set o  [dict get $f order]
        for {set c 0} {$c < 16} {incr c} {
            for {set d 0} {$d < 16} {incr d} {
                set xq [expr {[dict get $f xc] + $x0 + 8.85 * $c}]
                if {$c != $d && abs($xq - (($d + 1) * 5.01 + $cnx)) < 1.0 && [lsearch $o $c] > [lsearch $o $d]} {
                    lappend bad [list $x0 $c $d]
                }
            }
        }
    }
    set bad
} -result {}

test fan-cycle {two outputs each beside the other's line have no order} -body {
    # outputs 0 and 1 at lines 1 and 0: 0 before 1 and 1 before 0
    set cd [dict create bbox {0 0 10 2} QN0 {9.85 1 10.15 2} QN1 {4.85 1 5.15 2}]
    boavar::tiler_fan $cd -100 5 0 2 1.0 0
} -returnCodes error -match glob -result {*no track order*}

# ------------------------------------------------------------
# Schematic fill order against the decoder model
# ------------------------------------------------------------

# Units of a bank netlist: dict of {r c} to {AN BN CN}
proc bank_units {path bank unit} {
    if {![file readable $path]} { error "no netlist $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set units [dict create]
    set in 0
    foreach line [split $text "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq ".subckt"} { set in [expr {[lindex $w 1] eq $bank}]; continue }
        if {[lindex $w 0] eq ".ends"} { set in 0; continue }
        if {!$in || [lindex $w end] ne $unit} continue
        if {![regexp {^xu(\d+)_(\d+)$} [lindex $w 0] -> r c]} { error "unit [lindex $w 0] not named xuR_C" }
        dict set units [list $r $c] [lrange $w 3 5]
    }
    return $units
}

# Level of a net for a code: qrJ and qcJ from the decoder model
proc level {net code} {
    if {$net eq "VSS"} { return 0 }
    if {[regexp {^qr(\d+)$} $net -> j]} { return [lindex [boavar::decoder_model [expr {$code >> 4}]] $j] }
    if {[regexp {^qc(\d+)$} $net -> j]} { return [lindex [boavar::decoder_model [expr {$code & 15}]] $j] }
    error "net $net is no line"
}

foreach {bank unit} {coarse coarse_unit fine fine_unit} {
    set units [bank_units [file join $root build spice ${bank}_bank.spice] ${bank}_bank $unit]

    test fill-count-$bank "the $bank schematic holds the 255 units xu0_0 .. xu15_14" -body {
        list [dict size $units] [dict exists $units {15 15}] [dict exists $units {15 14}]
    } -result {255 0 1}

    test fill-lines-$bank "$bank: unit r, c on AN = qr(r-1) or VSS, BN = qr(r), CN = qc(c)" -body {
        set bad {}
        dict for {rc nets} $units {
            lassign $rc r c
            set want [list [expr {$r ? "qr[expr {$r - 1}]" : "VSS"}] qr$r qc$c]
            if {$nets ne $want} { lappend bad $rc }
        }
        set bad
    } -result {}

    test fill-order-$bank "$bank: at every code exactly the units 16 r + c below the code are off" -body {
        set bad {}
        for {set code 0} {$code < 256} {incr code} {
            dict for {rc nets} $units {
                lassign $rc r c
                lassign [lmap n $nets {level $n $code}] an bn cn
                set off [boavar::aoi21 $an $bn $cn]
                set want [expr {16 * $r + $c < $code}]
                if {!$off != !$want} { lappend bad [list $code $rc] }
            }
        }
        lrange $bad 0 4
    } -result {}

    test fill-one-step-$bank "$bank: each code step switches one unit: the hand count at 0, 17 and 255" -body {
        set off {}
        foreach code {0 17 255} {
            set n 0
            dict for {rc nets} $units {
                lassign [lmap x $nets {level $x $code}] an bn cn
                if {[boavar::aoi21 $an $bn $cn]} { incr n }
            }
            lappend off $n
        }
        set off
    } -result {0 17 255}
}

foreach bank {coarse fine} {
    test schematic-current-$bank "xschem/${bank}_bank.sch is what its generator writes now" -body {
        set now [exec [info nameofexecutable] [file join $root xschem bank_gen.tcl] $bank]
        set fh [open [file join $root xschem ${bank}_bank.sch]]
        set committed [read $fh]
        close $fh
        expr {[string trimright $now] eq [string trimright $committed]}
    } -result 1
}

test schematic-usage {the generator refuses a bank it does not know} -body {
    exec [info nameofexecutable] [file join $root xschem bank_gen.tcl] nokit
} -returnCodes error -match glob -result {*usage*}

# ------------------------------------------------------------
# Built banks and small layouts
# ------------------------------------------------------------

# Summary lines of tests/bank_layout.py as a dict; the exit code as code
proc layout_of {gds cell unit dummy} {
    set code [catch {exec $::py [file join $::root tests bank_layout.py] $gds $cell $unit $dummy} out]
    set d [dict create code $code]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) (.*)$} $line -> key value]} { dict set d $key $value }
    }
    return $d
}

set cases [file join $root build test bank_layout]
file delete -force $cases
file mkdir $cases
exec $py [file join $root tests cases bank_layout_cases.py] $cases

foreach {bank unit dummy} {coarse coarse_unit dummy_coarse fine fine_unit dummy_fine} {
    set gds [file join $root build gds ${bank}_bank.gds]

    test bank-counts-$bank "the built $bank bank places 255 units and 69 dummies on an 18 x 18 frame" -body {
        set d [layout_of $gds ${bank}_bank $unit $dummy]
        list [dict get $d code] [dict get $d units] [dict get $d dummies] [dict get $d frame]
    } -result {0 255 69 {18 18}}

    test bank-labels-$bank "$bank: 255 control labels, each unique, each on its own unit" -body {
        set d [layout_of $gds ${bank}_bank $unit $dummy]
        list [dict get $d labels] [dict get $d misplaced]
    } -result {{255 255} 0}

    test bank-corners-$bank "$bank: the frame corners and the last matrix place are dummies" -body {
        set d [layout_of $gds ${bank}_bank $unit $dummy]
        list [dict get $d corners] [dict get $d last]
    } -result {4 dummy}
}

test case-good {a small frame in the bank's fill passes} -body {
    set d [layout_of [file join $cases good.gds] bank u d]
    list [dict get $d units] [dict get $d labels] [dict get $d misplaced] [dict get $d last]
} -result {255 {255 255} 0 dummy}

test case-swapped {two labels exchanged in both orders: two misplaced} -body {
    dict get [layout_of [file join $cases swapped.gds] bank u d] misplaced
} -result 2

test case-twice {one unit labelled twice, its neighbour not at all} -body {
    set d [layout_of [file join $cases twice.gds] bank u d]
    list [dict get $d labels] [dict get $d misplaced]
} -result {{255 254} 1}

test case-live-last {a unit at the last matrix place reads as one} -body {
    set d [layout_of [file join $cases live_last.gds] bank u d]
    list [dict get $d units] [dict get $d last]
} -result {256 unit}

test case-garbled {a file that is no GDS fails} -body {
    dict get [layout_of [file join $cases garbled.gds] bank u d] code
} -result 1

test case-missing {a missing GDS fails} -body {
    dict get [layout_of [file join $cases none.gds] bank u d] code
} -result 1

test case-no-cell {a GDS without the cell fails} -body {
    dict get [layout_of [file join $cases good.gds] nobank u d] code
} -result 1

# ------------------------------------------------------------
# Bad parameters in Magic
# ------------------------------------------------------------

set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
catch {exec {*}$magic [file join $root tests cases tiler_draw.tcl] < /dev/null 2>@1} out
set drawn [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^TILER (\S+) (result|error) (.*)$} $line -> name kind value]} {
        dict set drawn $name [list $kind [lindex $value 0]]
    }
}

foreach {name pattern} {
    rows_8    {*16 x 16 matrix*rows '8'*}
    cols_x    {*16 x 16 matrix*cols 'x'*}
    no_ctrl   {*needs a unit generator that returns pins*}
    off_pitch {*coarse_unit_alt does not sit on the * pitch*}
    no_ring   {*ring mim_cs is * not the frame's ring*}
    straps_x  {*straps must be merge or rows, not 'x'*}
    fan_2     {*col_fan must be 0 or 1, not '2'*}
    row_miss  {*strap misses a series capacitor's bus*}
} {
    test bad-$name "tiler case $name fails with its reason" -body {
        lassign [dict get $drawn $name] kind msg
        list $kind [string match $pattern $msg]
    } -result {error 1}
}

file delete -force $cases
cleanupTests
