# ============================================================
# mim_hand.test  Series capacitor C against a hand calculation
# ============================================================
#
# Runs the mim_ac bench at tt_room through signoff sim and holds
# mim_cs's top-to-bottom capacitance to a hand value:
#
#   unit   30 x 30 um drawn, 29.975 um after m3_dw = -0.025 um
#          2.00 fF/um2 x 29.975^2 + 0.19 fF/um x 4 x 29.975
#          = 1797.00 + 22.78 = 1819.78 fF   (kit's ngspice model)
#   count  40 pF / 1.81978 pF = 21.98, so 22 units
#   device 22 x 1819.78 fF = 40.035 pF
#   overlap  the extraction's met4 over met3 across each top
#          plate, 84.03 aF/um2 x 29.61^2 um2 = 73.67 fF a unit,
#          22 x 73.67 fF = 1.621 pF
#   hand   40.035 + 1.621 = 41.656 pF
#
# The overlap term stands in the hand value because the extracted
# netlist holds it (the bench's hazard note); in silicon the MIM's
# top plate shields it. Tolerance 1.5%: a unit more or fewer moves
# the figure by 4.4% and a factor of 2 by 50%, while the hand value
# leaves out the met4 edges' fringe (about 0.4%) and signoff's
# simulation model, area-only with a 0.15 um width change, differs
# from the ngspice model above by 0.1%.
#
# The bottom plate's figure is held to the extracted netlist's own
# capacitor from BOT to VSS, which catches a swapped plate or a
# sign error in the bench's three-case solve.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set out [file join $root build test mim_ac]
file delete -force $out
set code [catch {exec signoff sim signoff/dco.toml mim_ac --corner tt_room \
    --out $out 2>@1} simlog]
set runlog [file join $out spec mim_ac tt_room run.log]
set cells  [file join $out spec mim_ac tt_room cells.spice]

# Figures printed as "name = value" in the run's log
proc figures {path} {
    if {![file readable $path]} { error "no run log $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set f [dict create]
    foreach {all name value} [regexp -all -line -inline {^(mim_\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} { error "unparsed figure $name = $value" }
        dict set f $name $value
    }
    return $f
}

# Body of one subcircuit of a netlist
proc subckt {path cell} {
    if {![file readable $path]} { error "no netlist $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set a [string first ".subckt $cell " $text]
    set b [string first ".ends" $text $a]
    if {$a < 0 || $b < 0} { error "no subcircuit $cell in $path" }
    return [string range $text $a $b]
}

# Capacitors of one subcircuit between two nets (F)
proc netlist_cap {path cell a b} {
    set body [subckt $path $cell]
    set c 0.0
    set n 0
    foreach line [split $body "\n"] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> n1 n2 v]
                && [lsort [list $n1 $n2]] eq [lsort [list $a $b]]} {
            set c [expr {$c + $v}]
            incr n
        }
    }
    if {$n == 0} { error "no capacitor from $a to $b in $cell" }
    return $c
}

# MIM devices of one subcircuit: {count w l}
proc netlist_mims {path cell} {
    set body [subckt $path $cell]
    set n 0
    set sizes {}
    foreach {all w l} [regexp -all -inline -line {^X\S+ TOP BOT sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)$} $body] {
        incr n
        lappend sizes "$w $l"
    }
    return [list $n [lsort -unique $sizes]]
}

set hand_unit_ff [expr {2.00 * 29.975 * 29.975 + 0.19 * 4 * 29.975}]
set hand_pf      [expr {22 * ($hand_unit_ff + 0.08403 * 29.61 * 29.61) / 1000.0}]

test hand-value {hand value of mim_cs, 41.656 pF} -body {
    format %.3f $hand_pf
} -result 41.656

test hand-sim-ran {signoff sim ran the bench at tt_room} -body {
    list $code [file readable $runlog]
} -result {0 1}

test hand-drawn {the extraction holds 22 units of 30 x 30 um} -body {
    netlist_mims $cells mim_cs
} -result {22 {{30 30}}}

test hand-cs-c {mim_cs top-to-bottom C at tt_room within 1.5% of the hand value} -body {
    set c [dict get [figures $runlog] mim_cs_c_pf]
    set err [expr {abs($c - $hand_pf) / $hand_pf}]
    expr {$err < 0.015 ? 1 : "off by [format %.2f [expr {$err * 100}]]%: $c pF"}
} -result 1

test hand-cs-cbot {mim_cs bottom plate C within 0.1% of the netlist's BOT-VSS capacitor} -body {
    set c   [dict get [figures $runlog] mim_cs_cbot_ff]
    set ref [expr {[netlist_cap $cells mim_cs BOT VSS] * 1e15}]
    expr {abs($c - $ref) / $ref < 0.001 ? 1 : "$c fF against $ref fF"}
} -result 1

test hand-cs-sense {the bottom plate, on met3, sits nearer the substrate than the top plate} -body {
    set f [figures $runlog]
    expr {[dict get $f mim_cs_cbot_ff] > 2 * [dict get $f mim_cs_ctop_ff]}
} -result 1

test hand-garbled-log {a run log with a garbled figure fails} -body {
    figures [file join $root tests cases mim_ac_garbled.log]
} -returnCodes error -match glob -result {unparsed figure mim_cs_c_pf*}

test hand-missing-log {a missing run log fails} -body {
    figures [file join $root tests cases mim_ac_missing.log]
} -returnCodes error -match glob -result {no run log*}

cleanupTests
