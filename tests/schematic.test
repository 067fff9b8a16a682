# ============================================================
# schematic.test  Coarse unit schematics carry the size file
# ============================================================
#
# LVS holds each drawn unit to its schematic; these tests hold
# the schematics to layout/sizes.tcl, so that the size file
# stays the one place where a unit's geometry is written.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval boavar::size {}
source [file join $root layout sizes.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

# Varactor arrays of an xschem schematic: {CP {nf N w W l L} CN ...}
proc sch_varactors {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set found [dict create]
    foreach {all body} [regexp -all -inline {C \{sky130_fd_pr/cap_var_lvt\.sym\}[^\{]*\{([^\}]*)\}} $text] {
        if {![regexp -line {^name=(C[PN])(?:\[(\d+):0\])?$} $body -> side hi]} {
            error "varactor without a CP or CN name in $path"
        }
        foreach key {W L} {
            if {![regexp -line "^$key=(\\S+)$" $body -> $key]} {
                error "varactor $side without $key in $path"
            }
        }
        set nf [expr {$hi eq "" ? 1 : $hi + 1}]
        dict set found $side [dict create nf $nf w $W l $L]
    }
    if {[lsort [dict keys $found]] ne {CN CP}} {
        error "$path holds varactors [dict keys $found], not CP and CN"
    }
    return $found
}

proc same {a b} {
    foreach key {nf w l} {
        if {[dict get $a $key] != [dict get $b $key]} { return 0 }
    }
    return 1
}

test sch-product {coarse_unit.sch carries var_w, var_l and var_nf on both sides} -body {
    set size [dict create nf $boavar::size::var_nf w $boavar::size::var_w l $boavar::size::var_l]
    set v [sch_varactors [file join $root xschem coarse_unit.sch]]
    list [same [dict get $v CP] $size] [same [dict get $v CN] $size]
} -result {1 1}

test sch-alt {coarse_unit_alt.sch carries alt_unit on both sides} -body {
    set v [sch_varactors [file join $root xschem coarse_unit_alt.sch]]
    list [same [dict get $v CP] $boavar::size::alt_unit] [same [dict get $v CN] $boavar::size::alt_unit]
} -result {1 1}

test sch-dummy {dummy_coarse.sch carries var_w, var_l and var_nf on both sides} -body {
    set size [dict create nf $boavar::size::var_nf w $boavar::size::var_w l $boavar::size::var_l]
    set v [sch_varactors [file join $root xschem dummy_coarse.sch]]
    list [same [dict get $v CP] $size] [same [dict get $v CN] $size]
} -result {1 1}

test sch-differ {the two units differ in the size file, in both orders} -body {
    set v [sch_varactors [file join $root xschem coarse_unit_alt.sch]]
    set size [dict create nf $boavar::size::var_nf w $boavar::size::var_w l $boavar::size::var_l]
    list [same [dict get $v CP] $size] [same $size [dict get $v CP]]
} -result {0 0}

test sch-no-width {a varactor without W fails} -body {
    sch_varactors [file join $root tests cases sch_no_width.sch]
} -returnCodes error -match glob -result {varactor CP without W*}

test sch-one-side {a schematic with one varactor row fails} -body {
    set fh [open [file join $root xschem coarse_unit_alt.sch]]
    set text [read $fh]
    close $fh
    set path [makeFile [string map {name=CN\[ name=CP\[} $text] one_side.sch]
    set code [catch {sch_varactors $path} msg]
    removeFile one_side.sch
    list $code [string match "*not CP and CN" $msg]
} -result {1 1}

test sch-missing {a missing schematic fails} -body {
    sch_varactors [file join $root xschem none.sch]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
