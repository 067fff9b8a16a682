# ============================================================
# mim_decap.test  MIM array generator: count, shape and drawing
# ============================================================
#
# The count and shape arithmetic run here in tclsh on the kit's
# model files and on the round values of tests/cases/mim_kit_good
# (1 fF/um2, 0.25 fF/um, no width change: a 10 um unit is 110 fF).
# The drawing cases of tests/cases/mim_draw.tcl run in one Magic
# session. The schematics are held to the generator's count.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
namespace eval boavar {}
source [file join $root lib boavar mim_decap.tcl]
namespace eval boavar::size {}
source [file join $root layout sizes.tcl]
set cases [file join $root tests cases]
set good  [boavar::mim_model [file join $cases mim_kit_good]]

# Model files
test mim-model-kit {the kit's typical MIM values: 2 fF/um2, 0.19 fF/um, -0.025 um} -body {
    set m [boavar::mim_model]
    format "%.4f %.4f %.4f" [dict get $m carea] [dict get $m cperi] [dict get $m dw]
} -result {2.0000 0.1900 -0.0250}

test mim-model-good {round case values, m3_dw and tol_m3 summed} -body {
    format "%.4f %.4f %.4f" [dict get $good carea] [dict get $good cperi] [dict get $good dw]
} -result {1.0000 0.2500 0.0000}

test mim-model-garbled {a garbled camimc fails} -body {
    boavar::mim_model [file join $cases mim_kit_garbled]
} -returnCodes error -match glob -result {*no value of camimc*}

test mim-model-missing {a missing model file fails} -body {
    boavar::mim_model [file join $cases mim_kit_missing]
} -returnCodes error -match glob -result {*res_typical__cap_typical__lin.spice not found}

test mim-model-nokit {a kit folder that does not exist fails} -body {
    boavar::mim_model [file join $cases nokit]
} -returnCodes error -match glob -result {*not found}

# Unit capacitance
test mim-unit-good {10 um unit at the case values: 100 + 0.25 x 40 fF} -body {
    format %.3f [boavar::mim_unit_ff 10.0 10.0 $good]
} -result 110.000

test mim-unit-kit {30 um unit at the kit's values: 2 x 29.975^2 + 0.19 x 4 x 29.975} -body {
    format %.2f [boavar::mim_unit_ff 30.0 30.0 [boavar::mim_model]]
} -result 1819.78

# Count: least count that reaches the target
test mim-count-on {a target of exactly two units takes two} -body {
    boavar::mim_count 0.22 110.0
} -result 2

test mim-count-past {a target just past two units takes three} -body {
    boavar::mim_count 0.2201 110.0
} -result 3

test mim-count-under {a target just under two units takes two} -body {
    boavar::mim_count 0.2199 110.0
} -result 2

test mim-count-small {a target under one unit takes one} -body {
    boavar::mim_count 0.001 110.0
} -result 1

test mim-count-cs {the size file's series capacitor: 40 pF / 1.81978 pF = 21.98} -body {
    boavar::mim_count $boavar::size::mim_cs_pf [boavar::mim_unit_ff 30.0 30.0 [boavar::mim_model]]
} -result 22

test mim-count-missing {a missing target fails} -body {
    boavar::mim_count "" 110.0
} -returnCodes error -match glob -result {*target capacitance in pF*}

test mim-count-garbled {a garbled target fails} -body {
    boavar::mim_count 4O.0 110.0
} -returnCodes error -match glob -result {*target capacitance in pF*}

test mim-count-zero {a zero target fails} -body {
    boavar::mim_count 0 110.0
} -returnCodes error -match glob -result {*target capacitance in pF*}

test mim-count-negative {a negative target fails} -body {
    boavar::mim_count -2.0 110.0
} -returnCodes error -match glob -result {*target capacitance in pF*}

test mim-count-unit {a garbled unit capacitance fails} -body {
    boavar::mim_count 2.0 abc
} -returnCodes error -match glob -result {*unit capacitance in fF*}

# Shape: fewest empty places within the aspect bound, then squarest
test mim-shape-cs {22 units of 33.06 x 31.6 um: 6 rows of 4, two empty} -body {
    boavar::mim_shape 22 33.06 31.6
} -result {6 4}

test mim-shape-full {24 units: a full rectangle wins over a squarer one} -body {
    boavar::mim_shape 24 10.0 10.0
} -result {4 6}

test mim-shape-wide {6 units, pitch wider than tall: 3 rows of 2} -body {
    boavar::mim_shape 6 1.1 1.0
} -result {3 2}

test mim-shape-tall {6 units, pitch taller than wide: 2 rows of 3} -body {
    boavar::mim_shape 6 1.0 1.1
} -result {2 3}

test mim-shape-one {one unit} -body {
    boavar::mim_shape 1 13.06 11.6
} -result {1 1}

# Drawing in Magic
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
catch {exec {*}$magic [file join $cases mim_draw.tcl] < /dev/null 2>@1} out
set drawn [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^MIM (\S+) (result|error) (.*)$} $line -> name kind value]} {
        dict set drawn $name $kind [lindex $value 0]
    }
}

test mim-draw-small {0.5 pF of 206.58 fF units: three, in two rows of two} -body {
    set r [dict get $drawn mim_small result]
    list [dict get $r count] [dict get $r rows] [dict get $r cols] \
        [file exists [file join $root build test mim gds mim_small.gds]]
} -result {3 2 2 1}

test mim-draw-one {a target under one unit draws one} -body {
    set r [dict get $drawn mim_one result]
    list [dict get $r count] [dict get $r rows] [dict get $r cols]
} -result {1 1 1}

test mim-draw-missing {a missing target draws nothing} -body {
    list [dict exists $drawn mim_none result] [dict exists $drawn mim_none error]
} -result {0 1}

test mim-draw-garbled {a garbled target draws nothing} -body {
    list [dict exists $drawn mim_text result] [dict exists $drawn mim_text error]
} -result {0 1}

test mim-draw-nounit {a unit without l draws nothing} -body {
    list [dict exists $drawn mim_nounit result] [dict exists $drawn mim_nounit error]
} -result {0 1}

# Schematics against the generator's count and the size file's unit
proc sch_mim {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set n 0
    foreach {all body} [regexp -all -inline {C \{sky130_fd_pr/cap_mim_m3_1\.sym\}[^\{]*\{([^\}]*)\}} $text] {
        if {![regexp -line {^name=\S+\[(\d+):0\]$} $body -> hi]
                || ![regexp -line {^W=(\S+)$} $body -> w]
                || ![regexp -line {^L=(\S+)$} $body -> l]} {
            error "MIM array without a name range, W or L in $path"
        }
        incr n
    }
    if {$n != 1} { error "$path holds $n MIM arrays, not one" }
    return [list [expr {$hi + 1}] $w $l]
}

foreach {cell target unit} {
    mim_cs     mim_cs_pf     mim_unit
    mim_fine   mim_fine_pf   mim_fine_unit
    mim_mirror mim_mirror_pf mim_unit
    mim_tail   core_tail_pf  mim_unit
} {
    test sch-$cell "$cell schematic: the generator's count of the size file's unit" -body {
        set u [set boavar::size::$unit]
        set n [boavar::mim_count [set boavar::size::$target] \
            [boavar::mim_unit_ff [dict get $u w] [dict get $u l] [boavar::mim_model]]]
        lassign [sch_mim [file join $root xschem $cell.sch]] sn sw sl
        list [expr {$sn == $n}] [expr {$sw == [dict get $u w]}] [expr {$sl == [dict get $u l]}]
    } -result {1 1 1}
}

test sch-garbled {a MIM array without W fails} -body {
    sch_mim [file join $cases mim_no_width.sch]
} -returnCodes error -match glob -result {MIM array without a name range, W or L*}

test sch-missing {a schematic without a MIM array fails} -body {
    sch_mim [file join $root xschem unit_logic.sch]
} -returnCodes error -match glob -result {*holds 0 MIM arrays*}

cleanupTests
