# ============================================================
# fine.test  Fine bank bench: varactor split and body current
# ============================================================
#
# benches/coarse.tcl with fine_bank on small netlists in
# tests/cases: which devices the sort puts where, the ac deck with
# each unit's varactor bodies on a source of its own, a missing or
# garbled netlist, the fine print lines, and a hand case run in
# ngspice whose units step partly at their control and partly at
# their body. The cases are 2x2 banks of three live units, read
# with coarse::rows and coarse::cols at 2.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches coarse.tcl]
set cases [file join $root tests cases]
set dir   [file join $root build test fine]
file mkdir $dir

proc near {a b {tol 1e-6}} { expr {abs($a - $b) <= $tol * max(abs($a), abs($b), 1e-30)} }

coarse::use fine_bank
set coarse::rows 2
set coarse::cols 2

# A case with extra device lines before its .ends, in $dir
proc variant {case name lines} {
    global cases dir
    set fh [open [file join $cases $case]]
    set text [read $fh]
    close $fh
    set text [string map [list "\n.ends" "\n[join $lines \n]\n.ends"] $text]
    set path [file join $dir $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc names {ws} { lsort -dictionary [lmap w $ws { lindex $w 0 }] }

# ------------------------------------------------------------
# Varactor split
# ------------------------------------------------------------

test fine-split-1 {unit varactors and the nfet on P go to the ac deck, gates and decoders keep theirs} -body {
    set s [coarse::load [file join $cases fine_split.spice]]
    list [names [dict get $s passive]] [names [dict get $s gates 0,0]] [names [dict get $s gates 1,0]] \
        [names [dict get $s decoder]]
} -result {{C1 C2 Cw0 X1 X2 X6 X7 X11 X12 X30 X50 X51} {X3 X4 X5} {X13 X14 X15} {X40 X41 X42 X43}}

test fine-split-2 {bodies split for the unit varactors only, not for the nfet on P} -body {
    set s [coarse::load [file join $cases fine_split.spice]]
    dict get $s bodies
} -result {0,0 {X1 X2} 0,1 {X6 X7} 1,0 {X11 X12}}

test fine-split-3 {lines leave out P and N; the dummy and its gate are dropped} -body {
    set s [coarse::load [file join $cases fine_split.spice]]
    list [dict get $s lines 0,0] [dict get $s lines 1,0] [dict get $s dropped] [dict get $s ungated] \
        [coarse::decoders_joined [dict get $s decoder]]
} -result {{qc0 qr0} {qc0 qr1} 4 {} 0}

test fine-split-4 {a unit varactor with its source off its control fails} -body {
    coarse::load [variant fine_split.spice source.spice \
        {{X60 xu0_0_ctrl p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35}}]
} -returnCodes error -match glob -result {*X60 has drain xu0_0_ctrl and source VSS*}

test fine-split-5 {a unit varactor with its body off VSS fails} -body {
    coarse::load [variant fine_split.spice body.spice \
        {{X61 xu0_1_ctrl n xu0_1_ctrl pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35}}]
} -returnCodes error -match glob -result {*X61 of xu0_1_ctrl has its body on pw*}

test fine-split-6 {a netlist net with a split body's name fails} -body {
    coarse::load [variant fine_split.spice clash.spice {{C9 b_xu1_0_ctrl VSS 1f}}]
} -returnCodes error -match glob -result {*b_xu1_0_ctrl*already in the netlist*}

# ------------------------------------------------------------
# The ac deck's text
# ------------------------------------------------------------

proc deck_lines {case} {
    global dir
    set s [coarse::load $case]
    set fh [open [coarse::ac_deck $dir hdr.spice $s 1.0]]
    set text [read $fh]
    close $fh
    split $text "\n"
}

test fine-deck-1 {unit varactor bodies move to their own nodes, the nfet on P keeps VSS} -body {
    set l [deck_lines [file join $cases fine_split.spice]]
    list [lsearch -inline $l {X1 *}] [lsearch -inline $l {X12 *}] [lsearch -inline $l {X30 *}]
} -result {{X1 xu0_0_ctrl p xu0_0_ctrl b_xu0_0_ctrl sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35} {X12 xu1_0_ctrl n xu1_0_ctrl b_xu1_0_ctrl sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35} {X30 net_stray p net_stray VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35}}

test fine-deck-2 {a 0 V source on each body and on each control} -body {
    set l [deck_lines [file join $cases fine_split.spice]]
    list [lsearch -all -inline $l {vb_*}] [llength [lsearch -all $l {v_xu*}]]
} -result {{{vb_xu0_0_ctrl b_xu0_0_ctrl VSS dc 0} {vb_xu0_1_ctrl b_xu0_1_ctrl VSS dc 0} {vb_xu1_0_ctrl b_xu1_0_ctrl VSS dc 0}} 3}

test fine-deck-3 {records hold the control currents, then the body currents, in unit order} -body {
    set l [deck_lines [file join $cases fine_split.spice]]
    lrange [lsearch -inline $l {wrdata ac_low_lp.txt *}] 2 end
} -result {i(vlp) i(vln) v(p) v(n) i(v_xu0_0_ctrl) i(v_xu0_1_ctrl) i(v_xu1_0_ctrl) i(vb_xu0_0_ctrl) i(vb_xu0_1_ctrl) i(vb_xu1_0_ctrl)}

test fine-deck-4 {F inputs, bank nodes guessed at VDD, no VG, no gate or dummy device} -body {
    set l [deck_lines [file join $cases fine_split.spice]]
    list [lindex $l 0] [lsearch -inline $l {vc7 *}] [lsearch -inline $l {.nodeset *}] \
        [lsearch -all $l {X[345] *}] [lsearch -all $l {X2[0-3] *}] [lsearch -all $l {X4[0-3] *}]
} -result {{* fine ac} {vc7 F7 0 0} {.nodeset v(p)=1.0 v(n)=1.0} {} {} {}}

# ------------------------------------------------------------
# Missing and garbled netlists
# ------------------------------------------------------------

test fine-read-1 {a missing fine netlist fails} -body {
    coarse::load [file join $dir none.spice]
} -returnCodes error -match glob -result {*not found*}

test fine-read-2 {a fine netlist cut short in a device line fails} -body {
    coarse::load [file join $cases fine_garbled.spice]
} -returnCodes error -match glob -result {*no kit model*X2 xu0_0_ctrl n xu0_0_ctrl*}

test fine-read-3 {a coarse netlist given for the fine bank fails} -body {
    set path [file join $dir coarse.spice]
    set fh [open $path w]
    puts $fh ".subckt coarse_bank VDD VSS LP LN C7 C6 C5 C4 C3 C2 C1 C0\nC0 p n 1f\n.ends"
    close $fh
    coarse::load $path
} -returnCodes error -match glob -result {*no complete .subckt fine_bank*}

test fine-read-4 {a fine bank with the coarse code ports fails} -body {
    set path [file join $dir cports.spice]
    set fh [open [file join $cases fine_split.spice]]
    set text [string map {"F7 F6 F5 F4 F3 F2 F1 F0" "C7 C6 C5 C4 C3 C2 C1 C0"} [read $fh]]
    close $fh
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    coarse::load $path
} -returnCodes error -match glob -result {*fine_bank ports are*}

# The bench as signoff runs it, on a bank with SIGNOFF_NETLIST at
# path: exit code and first line of its output
proc bench {bank path} {
    global dir cases
    set init [file join $dir init]
    file mkdir $init
    close [open [file join $init .spiceinit] w]
    set vars [list SIGNOFF_NETLIST $path SIGNOFF_DIR $dir SIGNOFF_VDD 1.0 SPICE_USERINIT_DIR $init \
        SIGNOFF_HEADER [file join $cases fine_standin.spice]]
    foreach {k v} $vars { set ::env($k) $v }
    set code [catch {exec [info nameofexecutable] benches/coarse.tcl $bank 2>@1} out]
    foreach {k v} $vars { unset ::env($k) }
    list $code [lindex [split $out "\n"] 0]
}

test fine-bench-1 {the bench on a missing fine netlist exits 1} -body {
    bench fine_bank [file join $dir none.spice]
} -match glob -result {1 {coarse: netlist * not found}}

test fine-bench-2 {the bench on a garbled fine netlist exits 1} -body {
    bench fine_bank [file join $cases fine_garbled.spice]
} -match glob -result {1 {coarse: no kit model on line*}}

test fine-bench-3 {an unknown bank exits 1} -body {
    bench fine [file join $cases fine_split.spice]
} -result {1 {coarse: no bank 'fine', only coarse_bank or fine_bank}}

# ------------------------------------------------------------
# Step print lines: 256 codes of 400 aF steps but one of 300 aF
# and one of 500 aF, in both orders
# ------------------------------------------------------------

proc ramp {low high} {
    set c [list 200e-15]
    for {set k 1} {$k < 256} {incr k} {
        set s [expr {$k == $low ? 300e-18 : ($k == $high ? 500e-18 : 400e-18)}]
        lappend c [expr {[lindex $c end] - $s}]
    }
    return $c
}

proc value {lines name} {
    foreach line $lines { if {[regexp "^$name = (\\S+)$" $line -> v]} { return $v } }
    error "no $name"
}

test fine-lines-1 {least step before the greatest} -body {
    set l [coarse::step_lines [ramp 10 200]]
    list [value $l step_min_af] [value $l step_min_code] [value $l step_max_af] [value $l step_max_code]
} -result {300.000 10 500.000 200}

test fine-lines-2 {greatest step before the least} -body {
    set l [coarse::step_lines [ramp 200 10]]
    list [value $l step_min_af] [value $l step_min_code] [value $l step_max_af] [value $l step_max_code]
} -result {300.000 200 500.000 10}

test fine-lines-3 {span, mean step and mid code by hand} -body {
    # Span 253 x 400 + 300 + 500 aF = 102 fF; C(128) = 200 fF less
    # 127 x 400 aF and the 300 aF step at code 10
    set l [coarse::step_lines [ramp 10 200]]
    list [value $l span_ff] [value $l lsb_af] [value $l c_comp128_pf]
} -result {102.000000 400.000 0.148900}

test fine-lines-4 {no name printed twice} -body {
    set l [coarse::step_lines [ramp 10 200]]
    list [llength $l] [llength [lsort -unique [lmap x $l { lindex $x 0 }]]]
} -result {17 17}

test fine-lines-5 {fewer than 256 codes fail} -body {
    coarse::step_lines [lrange [ramp 10 200] 0 254]
} -returnCodes error -match glob -result {*255 composed codes*}

# ------------------------------------------------------------
# Hand case in ngspice (tests/cases/fine_body.spice): each unit's
# step is w to its control plus l to its body; the control
# currents alone would give unit (0,1) 0.1 fF of its 0.7 fF
# ------------------------------------------------------------

set w  [expr {2 * acos(-1) * 915e6}]
set cs 2.2e-12
# Each node's shunt with every unit low: 100 or 80 fF, 1.3 fF a
# device fixed, and each unit's step
set step {0,0 0.8e-15 0,1 0.7e-15 1,0 0.9e-15}
set fixp [expr {100e-15 + 3 * 1.3e-15 + 2.4e-15}]
set fixn [expr {80e-15 + 3 * 1.3e-15 + 2.4e-15}]

proc hand_c {gone} {
    global cs fixp fixn
    set cp [expr {$fixp - $gone}]
    set cn [expr {$fixn - $gone}]
    expr {($cs * $cp / ($cs + $cp) + $cs * $cn / ($cs + $cn)) / 4.0}
}

proc hand_run {} {
    global dir cases
    set s [coarse::load [file join $cases fine_body.spice]]
    set run [file join $dir body]
    file mkdir $run
    list [dict keys [dict get $s ctrl]] {*}[coarse::ac_units $run [file join $cases fine_standin.spice] $s 1.0]
}

test fine-body-1 {each unit's change is its control and body steps together} -body {
    lassign [hand_run] units net dy
    lmap u $units d $dy {
        set want [expr {-$w * [dict get $step $u]}]
        list $u [near [lindex $d 0 1] $want] [near [lindex $d 1 1] $want]
    }
} -result {{0,0 1 1} {0,1 1 1} {1,0 1 1}}

test fine-body-2 {composed steps equal the hand steps of control plus body} -body {
    lassign [hand_run] units net dy
    set order [lmap u {0,1 0,0 1,0} { lsearch -exact $units $u }]
    set c [cmath::compose $net $dy [list {} [lrange $order 0 0] [lrange $order 0 1] $order] $w]
    set want [list [hand_c 0] [hand_c 0.7e-15] [hand_c 1.5e-15] [hand_c 2.4e-15]]
    lmap a $c b $want { near $a $b }
} -result {1 1 1 1}

cleanupTests
