# ============================================================
# coarse.test  Coarse bench composition against hand cases
# ============================================================
#
# benches/coarse_math.tcl on small networks worked by hand, its
# step figures and state counts on short code lists, and the
# netlist reading of benches/coarse.tcl on generated, missing and
# garbled netlists. The fine bank's parts: tests/fine.test.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches coarse.tcl]
set dir [file join $root build test coarse]
file mkdir $dir

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol * max(abs($a), abs($b), 1e-30)} }

# ------------------------------------------------------------
# Hand network: LP - Cs - P - Cg to ground, the same on N, no
# coupling. From LP the admittance is jw Cs Cg / (Cs + Cg) and the
# transfer to P is Cs / (Cs + Cg); the differential capacitance is
# (C_LP + C_LN) / 4 with C_x = Cs Cg_x / (Cs + Cg_x).
# ------------------------------------------------------------

set w   [expr {2 * acos(-1) * 915e6}]
set cs  20e-12
set cgp 6.0e-12
set cgn 5.5e-12
# Three units: change of each node's shunt from low to high
set dcp {-1.0e-12 -1.2e-12 -0.9e-12}
set dcn {-0.8e-12 -1.1e-12 -1.0e-12}

proc hand_ports {cgp cgn} {
    global w cs
    set yp [expr {$w * $cs * $cgp / ($cs + $cgp)}]
    set yn [expr {$w * $cs * $cgn / ($cs + $cgn)}]
    set tp [expr {$cs / ($cs + $cgp)}]
    set tn [expr {$cs / ($cs + $cgn)}]
    list [list [list 0 $yp] {0 0} {0 0} [list 0 $yn]] [list [list $tp 0] {0 0} {0 0} [list $tn 0]]
}

proc hand_c {cgp cgn} {
    global cs
    expr {($cs * $cgp / ($cs + $cgp) + $cs * $cgn / ($cs + $cgn)) / 4.0}
}

proc hand_net {} {
    global cgp cgn dcp dcn w
    lassign [hand_ports $cgp $cgn] y0 t0
    set sp 0.0
    set sn 0.0
    foreach a $dcp b $dcn { set sp [expr {$sp + $a}]; set sn [expr {$sn + $b}] }
    lassign [hand_ports [expr {$cgp + $sp}] [expr {$cgn + $sn}]] y1 t1
    set d [cmath::diag [list 0 [expr {$w * $sp}]] [list 0 [expr {$w * $sn}]]]
    cmath::network $y0 $t0 $y1 $t1 $d
}

proc hand_dy {} {
    global dcp dcn w
    lmap a $dcp b $dcn { list [list 0 [expr {$w * $a}]] [list 0 [expr {$w * $b}]] }
}

test coarse-compose-1 {composition at every code matches the hand network} -body {
    set c [cmath::compose [hand_net] [hand_dy] {{} {0} {0 1} {0 1 2}} $w]
    set want [list [hand_c $cgp $cgn] \
        [hand_c [expr {$cgp - 1.0e-12}] [expr {$cgn - 0.8e-12}]] \
        [hand_c [expr {$cgp - 2.2e-12}] [expr {$cgn - 1.9e-12}]] \
        [hand_c [expr {$cgp - 3.1e-12}] [expr {$cgn - 2.9e-12}]]]
    lmap a $c b $want { near $a $b }
} -result {1 1 1 1}

test coarse-compose-2 {code 1 of the hand network worked by hand: 1.1860 pF} -body {
    # Cs Cg/(Cs + Cg): P 20*5/25 = 4.0 pF, N 20*4.7/24.7 = 3.80567 pF
    set c [cmath::compose [hand_net] [hand_dy] {{0}} $w]
    format %.4f [expr {[lindex $c 0] * 1e12 / 0.1 * 0.1}]
} -result [format %.4f [expr {(4.0 + 20 * 4.7 / 24.7) / 4.0}]]

test coarse-compose-3 {a code that switches no unit gives a zero step, two units a double step} -body {
    set c [cmath::compose [hand_net] [hand_dy] {{} {0} {0} {0 1 2}} $w]
    list [expr {[lindex $c 1] == [lindex $c 2]}] [near [lindex $c 3] \
        [hand_c [expr {$cgp - 3.1e-12}] [expr {$cgn - 2.9e-12}]]]
} -result {1 1}

test coarse-unit-y-1 {unit admittances come back from control currents through T} -body {
    set t {{0.8 0.01} {0.02 0} {0.03 0} {0.78 -0.01}}
    set yp {0.001 0.05}
    set yn {0.002 0.04}
    # i for drive LP: yP T11 + yN T21, drive LN: yP T12 + yN T22
    lassign $t t11 t12 t21 t22
    set i [list [cmath::add [cmath::mul $yp $t11] [cmath::mul $yn $t21]] \
                [cmath::add [cmath::mul $yp $t12] [cmath::mul $yn $t22]]]
    lassign [cmath::unit_y $i $t] gp gn
    list [near [lindex $gp 0] 0.001] [near [lindex $gp 1] 0.05] [near [lindex $gn 0] 0.002] [near [lindex $gn 1] 0.04]
} -result {1 1 1 1}

test coarse-network-1 {two equal states give no network} -body {
    lassign [hand_ports $cgp $cgn] y0 t0
    cmath::network $y0 $t0 $y0 $t0 [cmath::diag {0 0} {0 0}]
} -returnCodes error -match glob -result {*singular*}

# ------------------------------------------------------------
# Step figures
# ------------------------------------------------------------

test coarse-figures-1 {DNL by hand: steps 1, 1.1, 0.9 of LSB 1} -body {
    set f [cmath::figures {10 9 7.9 7}]
    list [format %.6f [dict get $f lsb]] [format %.6f [dict get $f dnl_max]] [dict get $f dnl_max_code] \
        [format %.6f [dict get $f dnl_min]] [dict get $f dnl_min_code] [dict get $f monotonic]
} -result {1.000000 0.100000 2 -0.100000 3 1}

test coarse-figures-2 {greatest and least step picked in the other order} -body {
    set f [cmath::figures {10 9.1 8 7}]
    list [format %.3f [dict get $f step_max]] [dict get $f step_max_code] \
         [format %.3f [dict get $f step_min]] [dict get $f step_min_code]
} -result {1.100 2 0.900 1}

test coarse-figures-3 {greatest and least step picked in the first order} -body {
    set f [cmath::figures {10 8.9 8 7}]
    list [dict get $f step_max_code] [dict get $f step_min_code] [dict get $f dnl_max_code] [dict get $f dnl_min_code]
} -result {1 2 1 2}

test coarse-figures-4 {a zero step is not monotonic} -body {
    dict get [cmath::figures {10 9 9 7}] monotonic
} -result 0

test coarse-figures-5 {a negative step is not monotonic} -body {
    dict get [cmath::figures {10 9 9.2 7}] monotonic
} -result 0

test coarse-figures-6 {a step just past +0.5 LSB reads above 0.5} -body {
    # Steps 1.5002, 0.7499, 0.7499: LSB 1, DNL +0.5002 and -0.2501
    set f [cmath::figures {10 8.4998 7.7499 7}]
    list [expr {[dict get $f dnl_max] > 0.5}] [format %.4f [dict get $f dnl_max]]
} -result {1 0.5002}

test coarse-figures-7 {a step just past -0.5 LSB reads below -0.5} -body {
    # Steps 0.4998, 1.2501, 1.2501: LSB 1, DNL -0.5002
    set f [cmath::figures {10 9.5002 8.2501 7}]
    list [expr {[dict get $f dnl_min] < -0.5}] [format %.4f [dict get $f dnl_min]]
} -result {1 -0.5002}

test coarse-figures-8 {a step of 2e-3 LSB is monotonic, 5e-4 LSB is not} -body {
    list [dict get [cmath::figures {10 9.998 9 7}] monotonic] [dict get [cmath::figures {10 9.9995 9 7}] monotonic]
} -result {1 0}

test coarse-figures-9 {a garbled capacitance fails} -body {
    cmath::figures {10 nan 7}
} -returnCodes error -match glob -result {*not a number*}

test coarse-figures-10 {equal ends fail} -body {
    cmath::figures {10 9 10}
} -returnCodes error -match glob -result {*one capacitance*}

# ------------------------------------------------------------
# State counts and AC agreement
# ------------------------------------------------------------

test coarse-switch-1 {one more unit a code: no error} -body {
    cmath::switch_errors {{} {3} {3 0} {0 3 1}}
} -result 0

test coarse-switch-2 {a code that switches no unit and one that switches two} -body {
    list [cmath::switch_errors {{} {0} {0} {0 1}}] [cmath::switch_errors {{} {0 1} {0 1 2}}]
} -result {1 1}

test coarse-switch-3 {a unit that falls back and a high unit at code 0} -body {
    list [cmath::switch_errors {{} {0} {1}}] [cmath::switch_errors {{2} {2 0}}]
} -result {1 1}

test coarse-deviation-1 {worst deviation picked in both orders} -body {
    list [cmath::deviation {100 90 80} {0 100.2 2 80.1}] [cmath::deviation {100 90 80} {0 100.1 2 80.2}]
} -match glob -result {{0.199* 0} {0.249* 2}}

test coarse-deviation-2 {an AC code outside the composition fails} -body {
    cmath::deviation {100 90 80} {3 70}
} -returnCodes error -match glob -result {*outside*}

# ------------------------------------------------------------
# Netlist reading on generated banks: 255 units, each a varactor
# pair on its labelled control and one gate on row and column
# lines, two decoder transistors and a dummy on supplies
# ------------------------------------------------------------

proc bank_netlist {path {skip ""} {extra {}}} {
    set fh [open $path w]
    puts $fh "* generated test bank"
    puts $fh ".subckt coarse_bank VDD VSS LP LN C7 C6 C5 C4 C3 C2 C1 C0"
    set k 0
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            if {$r == 15 && $c == 15} continue
            set n xu${r}_${c}_ctrl
            if {$n eq $skip} { set n net_$r$c }
            puts $fh "X[incr k] p $n VSS sky130_fd_pr__cap_var_lvt w=2.5 l=0.35"
            puts $fh "X[incr k] n $n VSS sky130_fd_pr__cap_var_lvt w=2.5 l=0.35"
            puts $fh "X[incr k] $n qr$r xu${r}_${c}_xlogic_nn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35"
            puts $fh "X[incr k] xu${r}_${c}_xlogic_nn qc$c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35"
        }
    }
    puts $fh "X[incr k] qr0 C7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"
    puts $fh "X[incr k] qc0 C3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"
    puts $fh "X[incr k] VSS VDD VSS sky130_fd_pr__cap_var_lvt w=2.5 l=0.35"
    puts $fh "X[incr k] net_d VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"
    puts $fh "C0 p n 1f"
    foreach line $extra { puts $fh $line }
    puts $fh ".ends"
    close $fh
    return $path
}

test coarse-read-1 {a generated bank sorts into 255 units, decoders and dropped devices} -body {
    lassign [coarse::read_bank [bank_netlist [file join $dir good.spice]]] ports body
    set s [coarse::sort_bank $body]
    list $ports [dict size [dict get $s ctrl]] [dict size [dict get $s gates]] \
        [llength [dict get $s decoder]] [dict get $s dropped] [dict get $s lines 3,5] \
        [coarse::decoders_joined [dict get $s decoder]]
} -result {{VDD VSS LP LN C7 C6 C5 C4 C3 C2 C1 C0} 255 255 2 2 {qc5 qr3} 0}

test coarse-read-2 {a missing control label fails} -body {
    lassign [coarse::read_bank [bank_netlist [file join $dir nolabel.spice] xu7_9_ctrl]] ports body
    coarse::sort_bank $body
} -returnCodes error -match glob -result {*no label*xu7_9_ctrl*}

test coarse-read-3 {a missing netlist fails} -body {
    coarse::read_bank [file join $dir none.spice]
} -returnCodes error -match glob -result {*not found*}

test coarse-read-4 {a netlist without .ends fails} -body {
    set path [file join $dir cut.spice]
    set fh [open $path w]
    puts $fh ".subckt coarse_bank VDD VSS LP LN C7 C6 C5 C4 C3 C2 C1 C0\nC0 p n 1f"
    close $fh
    coarse::read_bank $path
} -returnCodes error -match glob -result {*no complete*}

test coarse-read-5 {a garbled device line fails} -body {
    coarse::read_bank [bank_netlist [file join $dir garbled.spice] "" {{Q1 a b c npn}}]
} -returnCodes error -match glob -result {*unexpected line*}

test coarse-read-6 {nets that differ only in case fail} -body {
    coarse::read_bank [bank_netlist [file join $dir case.spice] "" {{C9 XU0_0_CTRL n 1f}}]
} -returnCodes error -match glob -result {*differ only in case*}

test coarse-read-7 {a net joining row and column decoders is seen} -body {
    lassign [coarse::read_bank [bank_netlist [file join $dir joined.spice] "" \
        {{X9001 qr0 qc0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15}}]] ports body
    coarse::decoders_joined [dict get [coarse::sort_bank $body] decoder]
} -result 1

test coarse-read-8 {gates are found by structure, with no name on their inner nets} -body {
    set path [bank_netlist [file join $dir noname.spice]]
    set fh [open $path]
    set text [regsub -all {xu(\d+)_(\d+)_xlogic_nn} [read $fh] {net_\1_\2_7}]
    close $fh
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    lassign [coarse::read_bank $path] ports body
    set s [coarse::sort_bank $body]
    list [dict size [dict get $s gates]] [llength [dict get $s decoder]] [dict get $s lines 3,5]
} -result {255 2 {qc5 qr3}}

test coarse-read-9 {a gate cut off its labelled control is dropped and its unit ungated} -body {
    set path [bank_netlist [file join $dir cut.spice] xu7_9_ctrl \
        {{X9001 p xu7_9_ctrl VSS sky130_fd_pr__cap_var_lvt w=2.5 l=0.35}}]
    lassign [coarse::read_bank $path] ports body
    set s [coarse::sort_bank $body]
    list [dict get $s ungated] [dict exists [dict get $s gates] 7,9] [llength [dict get $s decoder]] \
        [dict get $s dropped] [dict get $s lines 7,9]
} -result {7,9 0 2 4 {}}

test coarse-read-10 {one gate on two units' controls fails} -body {
    lassign [coarse::read_bank [bank_netlist [file join $dir two.spice] "" \
        {{X9001 xu0_0_ctrl qr0 xu0_1_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15}}]] ports body
    coarse::sort_bank $body
} -returnCodes error -match glob -result {*drives the controls of units*}

test coarse-read-11 {the coarse bank splits no body: its ac deck holds no body source} -body {
    lassign [coarse::read_bank [bank_netlist [file join $dir good.spice]]] ports body
    set s [coarse::sort_bank $body]
    set fh [open [coarse::ac_deck $dir hdr.spice $s 1.0]]
    set text [read $fh]
    close $fh
    list [dict get $s bodies] [regexp {\mvb_} $text] [regexp -line {^\.nodeset v\(p\)=0.75 v\(n\)=0.75 v\(vg\)=0.75$} $text] \
        [regexp -line {^vc7 C7 0 0$} $text] [regexp -line {^X1 p xu0_0_ctrl VSS } $text]
} -result {{} 0 1 1 1}

test coarse-use-1 {an unknown bank fails and leaves the coarse bank set} -body {
    list [catch {coarse::use fine} msg] $msg $coarse::bank $coarse::ports
} -result {1 {coarse: no bank 'fine', only coarse_bank or fine_bank} coarse_bank {VDD VSS LP LN C7 C6 C5 C4 C3 C2 C1 C0}}

test coarse-levels-1 {operating points read from a log, and a short log fails} -body {
    set log "@op 1\nv(qr0) = 1.0e+00\nv(qc0) = 2.0e-03\n@op 2\nv(qr0) = 0.0e+00\nv(qc0) = 1.0e+00\n"
    set a [coarse::op_levels $log {qr0 qc0} 2]
    list [dict get [lindex $a 1] qc0] [catch {coarse::op_levels $log {qr0 qc0} 3}] \
        [catch {coarse::op_levels "@op 1\nv(qr0) = x\n" {qr0} 1}]
} -result {1.0e+00 1 1}

cleanupTests
