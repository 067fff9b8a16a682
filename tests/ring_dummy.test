# ============================================================
# ring_dummy.test  Guard ring and dummy ring layout check
# ============================================================
#
# benches/ring_dummy.tcl on the small banks of
# tests/cases/ring_dummy_draw.tcl (a 4 x 4 matrix, 15 units), each
# fault just past its limit: no ring, a 0.2 um cut, one dummy row
# or column short, a corner dummy short, a dummy 0.02 um off its
# place. Then the inputs it cannot judge: a missing, a junk and a
# truncated GDS, no top cell, no unit, Magic missing, crashed or
# silent; its report parser on canned Magic output; its count of
# labelled controls in an extracted netlist; and both built banks,
# which need make all and the fine bank's netlist.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches ring_dummy.tcl]

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set dir [file join $root build test ring_dummy]
file delete -force $dir
file mkdir $dir
catch {exec {*}$magic [file join $root tests cases ring_dummy_draw.tcl] \
    < /dev/null 2>@1} drawn

# Exit code, figures and stderr of one run of the check
proc check {top args} {
    set errpath [file join $::dir stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root benches ring_dummy.tcl] \
        $top {*}$args 2> $errpath} out]
    set fh [open $errpath]
    set err [read $fh]
    close $fh
    set r [dict create code $code err $err]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set r $key $value }
    }
    return $r
}

# The small bank's check: exit code and the five figures
proc small {name} {
    set r [check $name rd_unit rd_dummy [file join $::dir $name.gds] 4]
    lmap key {code ring_whole ring_sides dummy_rows dummy_cols units} {
        expr {[dict exists $r $key] ? [dict get $r $key] : "none"}
    }
}

# The check with PATH led by a bin folder holding one fake magic
proc fake_magic {name script} {
    global env
    set bin [file join $::dir bin_$name]
    file mkdir $bin
    set fh [open [file join $bin magic] w]
    puts $fh "#!/bin/sh\n$script"
    close $fh
    file attributes [file join $bin magic] -permissions 0755
    set keep $env(PATH)
    set env(PATH) $bin:$keep
    set r [check good rd_unit rd_dummy [file join $::dir good.gds] 4]
    set env(PATH) $keep
    return $r
}

proc canned {name} {
    set fh [open [file join $::root tests cases ring_dummy_$name.txt]]
    set text [read $fh]
    close $fh
    return $text
}

# ------------------------------------------------------------
# Small banks
# ------------------------------------------------------------

test draw-cases {every small bank is drawn} -body {
    lmap name {good noring cut nobottom notop noleft corner offgrid} {
        file exists [file join $dir $name.gds]
    }
} -result {1 1 1 1 1 1 1 1}

test good {a whole ring, both dummy rows and columns, 15 units} -body {
    small good
} -result {0 1 4 2 2 15}

test good-bands {the band centre lines 0.65 um out, 1666 probes all on tap} -body {
    set err [dict get [check good rd_unit rd_dummy [file join $dir good.gds] 4] err]
    list [regexp {left band centre line at -0.650 um} $err] \
         [regexp {top band centre line at 24.650 um} $err] \
         [regexp {1666 probes every 0.05 um along the band, 0 without tap} $err]
} -result {1 1 1}

test noring {no ring: no side, not whole, and the tap 0.1 um past reach not taken} -body {
    small noring
} -result {0 0 0 2 2 15}

test cut {a 0.2 um cut across the right band: four sides, not whole} -body {
    small cut
} -result {0 0 4 2 2 15}

test cut-place {the first probe without tap lies in the cut, 6.1 to 6.3 um up the right band} -body {
    set err [dict get [check cut rd_unit rd_dummy [file join $dir cut.gds] 4] err]
    regexp {without tap, the first at (\S+) (\S+) um} $err -> x y
    list $x [expr {$y > 6.1 && $y < 6.3}]
} -result {15.650 1}

test nobottom {the bottom row's four inner dummies left out: one row} -body {
    small nobottom
} -result {0 1 4 1 2 15}

test notop {the top row's four inner dummies left out: one row} -body {
    small notop
} -result {0 1 4 1 2 15}

test noleft {the left column's four inner dummies left out: one column} -body {
    small noleft
} -result {0 1 4 2 1 15}

test corner {one corner dummy left out: one row and one column} -body {
    small corner
} -result {0 1 4 1 1 15}

test offgrid {a dummy 0.02 um off its place does not count} -body {
    small offgrid
} -result {0 1 4 2 1 15}

# ------------------------------------------------------------
# Inputs the check cannot judge
# ------------------------------------------------------------

test gds-missing {a missing GDS exits 1} -body {
    set r [check good rd_unit rd_dummy [file join $dir nosuch.gds] 4]
    list [dict get $r code] [string match "*no readable GDS*nosuch.gds*" [dict get $r err]] [dict exists $r units]
} -result {1 1 0}

test gds-junk {a file that is no GDS exits 1} -body {
    set path [file join $dir junk.gds]
    set fh [open $path w]
    puts $fh "not a GDS stream"
    close $fh
    set r [check good rd_unit rd_dummy $path 4]
    list [dict get $r code] [string match "*Magic cannot read*" [dict get $r err]] [dict exists $r units]
} -result {1 1 0}

test gds-truncated {the good bank cut to half its bytes exits 1} -body {
    set fh [open [file join $dir good.gds] rb]
    set data [read $fh]
    close $fh
    set path [file join $dir half.gds]
    set fh [open $path wb]
    puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]
    close $fh
    set r [check good rd_unit rd_dummy $path 4]
    list [dict get $r code] [string match "*Magic cannot read*" [dict get $r err]] [dict exists $r units]
} -result {1 1 0}

test no-top {a top cell the GDS lacks exits 1} -body {
    set r [check nosuch rd_unit rd_dummy [file join $dir good.gds] 4]
    list [dict get $r code] [string match "*no cell nosuch in*" [dict get $r err]] [dict exists $r units]
} -result {1 1 0}

test no-unit {a unit cell the top cell does not place exits 1} -body {
    set r [check good rd_none rd_dummy [file join $dir good.gds] 4]
    list [dict get $r code] [string match "*good places no rd_none*" [dict get $r err]] [dict exists $r units]
} -result {1 1 0}

test magic-missing {no magic on PATH exits 1} -body {
    set keep $env(PATH)
    set env(PATH) [file join $dir bin_none]
    set r [check good rd_unit rd_dummy [file join $dir good.gds] 4]
    set env(PATH) $keep
    list [dict get $r code] [string match "*magic not found*" [dict get $r err]] [dict exists $r units]
} -result {1 1 0}

test magic-crash {a magic that dies on a signal exits 1} -body {
    set r [fake_magic crash {kill -SEGV $$}]
    list [dict get $r code] [string match "*Magic was killed by SIGSEGV*" [dict get $r err]] [dict exists $r units]
} -result {1 1 0}

test magic-silent {a magic that exits 0 and prints no report exits 1} -body {
    set r [fake_magic silent {echo "Magic 8.3"}]
    list [dict get $r code] [string match "*no section frame*" [dict get $r err]] [dict exists $r units]
} -result {1 1 0}

# ------------------------------------------------------------
# Report parser on canned Magic output
# ------------------------------------------------------------

test parse-good {every section of a passing bank's report is read} -body {
    set f [ring_dummy::parse [canned report]]
    lmap key {units pitch_x pitch_y dummy_rows dummy_cols ring_sides ring_whole ring_samples ring_misses} {
        dict get $f $key
    }
} -result {15 2.5000 4.0000 2 2 4 1 1666 0}

test parse-garbled {a Magic message inside a section fails} -body {
    catch {ring_dummy::parse [canned garbled]} msg
    set msg
} -result {cannot parse line 'Cell good is currently loaded.' in section dummies of Magic's report}

test parse-nosection {a report without its dummies section fails} -body {
    catch {ring_dummy::parse [canned nosection]} msg
    set msg
} -result {Magic's report has no section dummies}

# ------------------------------------------------------------
# Labelled controls of a netlist
# ------------------------------------------------------------

# Netlist of two subcircuits: bank holds three controls, one twice,
# and other nets; other holds a fourth
proc netlist {name text} {
    set f [file join $::dir $name]
    set fh [open $f w]
    puts $fh $text
    close $fh
    return $f
}

set three [netlist three.spice {.subckt bank VDD VSS P
C1 xu0_0_ctrl P 1f
C2 xu0_1_ctrl
+ P 1f
C3 xu12_3_ctrl xu0_0_ctrl 1f
C4 xu0_0_ctrlx P 1f
.ends
.subckt other A
C1 xu1_1_ctrl A 1f
.ends}]

test netlist-count {three distinct controls in bank, none from the other cell} -body {
    ring_dummy::netlist_units $three bank
} -result 3

test netlist-no-subckt {a netlist without the cell fails} -body {
    ring_dummy::netlist_units $three nobank
} -returnCodes error -match glob -result {*has no .subckt nobank*}

test netlist-missing {a missing netlist fails} -body {
    ring_dummy::netlist_units [file join $::dir none.spice] bank
} -returnCodes error -match glob -result {*no readable netlist*}

test netlist-match {the small bank against a netlist of 15 and of 14 controls} -body {
    global env
    set out {}
    foreach n {15 14} {
        set lines [list ".subckt good VDD"]
        for {set k 0} {$k < $n} {incr k} { lappend lines "C$k xu0_${k}_ctrl VDD 1f" }
        lappend lines ".ends"
        set env(SIGNOFF_NETLIST) [netlist n$n.spice [join $lines "\n"]]
        set r [check good rd_unit rd_dummy [file join $::dir good.gds] 4]
        lappend out [dict get $r code] [dict get $r netlist_units] [dict get $r units_match]
    }
    unset env(SIGNOFF_NETLIST)
    set out
} -result {0 15 1 0 14 0}

test netlist-unreadable {a netlist named but missing exits 1} -body {
    global env
    set env(SIGNOFF_NETLIST) [file join $::dir none.spice]
    set r [check good rd_unit rd_dummy [file join $::dir good.gds] 4]
    unset env(SIGNOFF_NETLIST)
    dict get $r code
} -result 1

# ------------------------------------------------------------
# Built banks
# ------------------------------------------------------------

test coarse-bank {the built coarse bank: whole ring, both dummy rows and columns, 255 units} -body {
    set r [check coarse_bank coarse_unit dummy_coarse]
    lmap key {code ring_whole ring_sides dummy_rows dummy_cols units} { dict get $r $key }
} -result {0 1 4 2 2 255}

# The labelled controls that the built fine bank's schematic names,
# one capacitor each under .subckt fine_bank, in place of signoff's
# extraction, which make test does not run
proc schematic_controls {} {
    set fh [open [file join $::root build spice fine_bank.spice]]
    set text [read $fh]
    close $fh
    set lines [list ".subckt fine_bank VDD VSS"]
    foreach {all r c} [regexp -all -inline -line {^xu(\d+)_(\d+) } $text] {
        lappend lines "C${r}_$c xu${r}_${c}_ctrl VSS 1f"
    }
    lappend lines ".ends"
    netlist fine_controls.spice [join $lines "\n"]
}

test fine-bank {the built fine bank against the controls of its schematic} -body {
    global env
    set env(SIGNOFF_NETLIST) [schematic_controls]
    set r [check fine_bank fine_unit dummy_fine]
    unset env(SIGNOFF_NETLIST)
    lmap key {code ring_whole ring_sides dummy_rows dummy_cols units netlist_units units_match} { dict get $r $key }
} -result {0 1 4 2 2 255 255 1}

cleanupTests
