# ============================================================
# core_merge.test  Tests of the core bench's instance merge
# ============================================================
#
# benches/core.tcl merges parallel instances of the extracted core
# into one with m before it simulates. The merge is held to the
# case netlist's groups by reading, and to the unmerged netlist by
# a second simulation at tt_room: the operating point and 2 ns of
# transient from a kick must agree to the solver's tolerance.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches core_standin.tcl]
source [file join $root benches core.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set case [file join $root tests cases core_merge.spice]

proc header_file {dir {text ""}} {
    set h [file join $dir header.spice]
    set fh [open $h w]
    puts $fh [expr {$text eq "" ? [standin::header tt_room] : $text}]
    close $fh
    return $h
}

proc merged_lines {dir} {
    set out [file join $dir merged.spice]
    set n [core::merge_netlist $::case $out [header_file $dir]]
    set fh [open $out]
    set t [read $fh]
    close $fh
    return [list $n $t]
}

test merge-counts {18 instances become 12} -body {
    set d [makeDirectory merge_counts]
    lindex [merged_lines $d] 0
} -cleanup { removeDirectory merge_counts } -result {18 12}

test merge-turned {a MOS the other way round joins its group, areas exchanged} -body {
    set d [makeDirectory merge_turned]
    set t [lindex [merged_lines $d] 1]
    list [regexp -line {^X0 LP LN VSS VB sky130_fd_pr__nfet_01v8_lvt ad=0.725 as=1.45 l=0.35 pd=5.29 ps=10.58 w=5 m=3$} $t] \
         [regexp -line {^X5 LP LN TAIL VB sky130_fd_pr__pfet_01v8_lvt ad=0.725 as=1.45 l=0.35 pd=5.29 ps=10.58 w=5 m=2$} $t] \
         [regexp -line {^X10 TAIL MG VDD VDD .* m=2$} $t]
} -cleanup { removeDirectory merge_turned } -result {1 1 1}

test merge-apart {a narrower finger and a different gate stay apart} -body {
    set d [makeDirectory merge_apart]
    set t [lindex [merged_lines $d] 1]
    list [regexp -line {^X4 LN LP VSS VB .* w=0.5$} $t] [regexp -line {^X3 LN LP VSS VB .* w=5$} $t] \
         [regexp -line {^X12 IREF IREF VDD VDD .* w=8$} $t]
} -cleanup { removeDirectory merge_apart } -result {1 1 1}

test merge-passive {MIM units merge, resistors and wiring capacitors stay} -body {
    set d [makeDirectory merge_passive]
    set t [lindex [merged_lines $d] 1]
    list [regexp -line {^X13 MG VDD sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=2$} $t] \
         [llength [regexp -all -inline -line {^X1[567] } $t]] [llength [regexp -all -inline -line {^C\d } $t]]
} -cleanup { removeDirectory merge_passive } -result {1 3 4}

test merge-no-core {a netlist without subcircuit core fails} -body {
    set d [makeDirectory merge_nocore]
    set f [file join $d none.spice]
    set fh [open $f w]; puts $fh ".subckt other A B\nR1 A B 1k\n.ends other"; close $fh
    core::merge_netlist $f [file join $d out.spice] [header_file $d]
} -cleanup { removeDirectory merge_nocore } -returnCodes error -match glob -result {*holds no subcircuit core*}

test merge-has-m {an instance that already carries m fails} -body {
    set d [makeDirectory merge_hasm]
    set f [file join $d m.spice]
    set fh [open $f w]
    puts $fh ".subckt core VDD VSS LP LN IREF\nX0 LP LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2\n.ends core"
    close $fh
    core::merge_netlist $f [file join $d out.spice] [header_file $d]
} -cleanup { removeDirectory merge_hasm } -returnCodes error -match glob -result {*already carries m*}

test merge-short-mos {a MOS with three nets fails} -body {
    set d [makeDirectory merge_short]
    set f [file join $d s.spice]
    set fh [open $f w]
    puts $fh ".subckt core VDD VSS LP LN IREF\nX0 LP LN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35\n.ends core"
    close $fh
    core::merge_netlist $f [file join $d out.spice] [header_file $d]
} -cleanup { removeDirectory merge_short } -returnCodes error -match glob -result {*3 nets, not 4*}

test merge-no-ends {a subcircuit core without .ends fails} -body {
    set d [makeDirectory merge_noends]
    set f [file join $d e.spice]
    set fh [open $f w]
    puts $fh ".subckt core VDD VSS LP LN IREF\nC0 LP LN 1e-15"
    close $fh
    core::merge_netlist $f [file join $d out.spice] [header_file $d]
} -cleanup { removeDirectory merge_noends } -returnCodes error -match glob -result {*has no .ends*}

test merge-mismatch {a header with mismatch on is refused} -body {
    set d [makeDirectory merge_mm]
    set h [header_file $d [string map {MC_MM_SWITCH=0 MC_MM_SWITCH=1} [standin::header tt_room]]]
    core::merge_netlist $::case [file join $d out.spice] $h
} -cleanup { removeDirectory merge_mm } -returnCodes error -match glob -result {*mismatch is on*}

test merge-missing {a missing netlist fails} -body {
    set d [makeDirectory merge_missing]
    core::merge_netlist [file join $d none.spice] [file join $d out.spice] [header_file $d]
} -cleanup { removeDirectory merge_missing } -returnCodes error -match glob -result {*missing or unreadable*}

# Second simulation: both netlists in one deck, each on its own
# supplies and a kicked tank; the operating point and the transient
# must agree
test merge-same-circuit {merged and unmerged core agree at tt_room} -body {
    set d [makeDirectory merge_sim]
    set h [header_file $d]
    set m [file join $d merged.spice]
    core::merge_netlist $::case $m $h
    set fh [open $m]; set mt [read $fh]; close $fh
    set fh [open $::case]; set ut [read $fh]; close $fh
    set lines [list "* merge test" ".include $h" [string map {".subckt core " ".subckt core_u " ".ends core" ".ends core_u"} $ut] $mt]
    foreach {x sub} {u core_u m core} {
        lappend lines "vdd_$x vdd_$x 0 1.0" "iref_$x iref_$x 0 10u" \
            "x$x vdd_$x 0 lp_$x ln_$x iref_$x $sub" "l_$x lp_$x ln_$x 12n" "r_$x lp_$x ln_$x 2k" \
            "c_$x lp_$x ln_$x 3p" "ik_$x ln_$x lp_$x pulse(0 200u 0.1n 20p 20p 0.2n)"
    }
    lappend lines ".control" "op" "let ddc = abs(i(vdd_u) - i(vdd_m)) / abs(i(vdd_u))" "print ddc" \
        "tran 5p 2n" "let dv = vecmax(abs((v(lp_u) - v(ln_u)) - (v(lp_m) - v(ln_m))))" \
        "let vv = vecmax(abs(v(lp_u) - v(ln_u)))" "print dv vv" ".endc" ".end"
    set fh [open [file join $d t.sp] w]; puts $fh [join $lines \n]; close $fh
    set init [file join $d init]
    file mkdir $init
    set fh [open [file join $init .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $fh
    set ::env(SPICE_USERINIT_DIR) $init
    set log [exec sh -c {cd "$1" && ngspice -b t.sp 2>&1} sh $d]
    if {![regexp -line {^ddc = (\S+)} $log -> ddc] || ![regexp -line {^dv = (\S+)} $log -> dv]
            || ![regexp -line {^vv = (\S+)} $log -> vv]} {
        error "merge test: no figures in\n$log"
    }
    list [expr {$ddc < 1e-6}] [expr {$dv < 1e-4 * $vv}] [expr {$vv > 1e-3}]
} -cleanup { removeDirectory merge_sim } -result {1 1 1}

cleanupTests
