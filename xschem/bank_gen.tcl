# ============================================================
# bank_gen.tcl  Writes the coarse and fine bank schematics
# ============================================================
#
# Usage: tclsh xschem/bank_gen.tcl coarse > xschem/coarse_bank.sch
#        tclsh xschem/bank_gen.tcl fine   > xschem/fine_bank.sch
#
# One instance a unit and a dummy, named by place, each pin tied by
# a net label: 255 units xuR_C on row R and column C, 69 dummies
# xdJ_I at frame row J and column I (the ring and the last matrix
# place, lib/boavar/tiler.tcl), the row and column decoders, the two
# series capacitors and the bias resistors. Sizes come from
# layout/sizes.tcl.

set here [file dirname [file normalize [info script]]]
namespace eval boavar::size {}
source [file join $here .. layout sizes.tcl]

# Pin offsets of a symbol: dict of pin name to {x y}
proc sym_pins {name} {
    global here
    set path [file join $here $name.sym]
    if {![file readable $path]} { error "bank_gen: symbol $path not found" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set pins [dict create]
    foreach {all x1 y1 x2 y2 pin} [regexp -all -inline {B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $text] {
        dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {![dict size $pins]} { error "bank_gen: symbol $path has no pins" }
    return $pins
}

if {$argc != 1 || [lindex $argv 0] ni {coarse fine}} {
    puts stderr "usage: tclsh xschem/bank_gen.tcl coarse|fine"
    exit 1
}
set bank [lindex $argv 0]

set out {}
set n_lab 0

# One symbol at (x, y) with each pin labelled by its net
proc inst {sym name x y nets {attrs ""}} {
    global out n_lab
    set pins [sym_pins $sym]
    if {[lsort [dict keys $nets]] ne [lsort [dict keys $pins]]} {
        error "bank_gen: $name ties [lsort [dict keys $nets]], $sym has [lsort [dict keys $pins]]"
    }
    lappend out "C {$sym.sym} $x $y 0 0 {name=$name$attrs}"
    dict for {pin net} $nets {
        lassign [dict get $pins $pin] px py
        set flip [expr {$px > 0 ? 1 : 0}]
        lappend out "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 $flip {name=l[incr n_lab] sig_type=std_logic lab=$net}"
    }
}

# Kit resistor chain of n units from net a to net b, bodies on VSS
proc chain {name n a b x y} {
    global out n_lab
    set l [format %.1f $boavar::size::bank_res_l]
    if {$n == 1} {
        set top $a
        set bot $b
        set inst $name
    } else {
        set k [expr {$n - 2}]
        set mid [string tolower $name]
        set top "$a,$mid\[$k:0\]"
        set bot "$mid\[$k:0\],$b"
        set inst "$name\[[expr {$n - 1}]:0\]"
    }
    lappend out "C {sky130_fd_pr/res_xhigh_po_0p35.sym} $x $y 0 0 {name=$inst\nL=$l\nmodel=res_xhigh_po_0p35\nspiceprefix=X\nmult=1\n}"
    lappend out "C {lab_pin.sym} $x [expr {$y - 30}] 0 1 {name=l[incr n_lab] sig_type=std_logic lab=$top}"
    lappend out "C {lab_pin.sym} $x [expr {$y + 30}] 0 1 {name=l[incr n_lab] sig_type=std_logic lab=$bot}"
    lappend out "C {lab_pin.sym} [expr {$x - 20}] $y 0 0 {name=l[incr n_lab] sig_type=std_logic lab=VSS}"
}

# Bank: code letter, unit, dummy, series capacitor
if {$bank eq "coarse"} {
    lassign {C coarse_unit dummy_coarse mim_cs} code unit dummy mim
} else {
    lassign {F fine_unit dummy_fine mim_fine} code unit dummy mim
}

# Ports
set y 0
foreach {port kind} [list VDD iopin VSS iopin LP iopin LN iopin ${code}7 ipin ${code}6 ipin ${code}5 ipin ${code}4 ipin \
                          ${code}3 ipin ${code}2 ipin ${code}1 ipin ${code}0 ipin] {
    lappend out "C {$kind.sym} -400 $y 0 0 {name=p[incr n_lab] lab=$port}"
    incr y 40
}

# Decoders: X[7:4] the rows, X[3:0] the columns
set dec [dict create D3 ${code}7 D2 ${code}6 D1 ${code}5 D0 ${code}4 VDD VDD VSS VSS]
for {set k 0} {$k < 16} {incr k} { dict set dec QN$k qr$k }
inst decoder xrow -100 0 $dec
set dec [dict create D3 ${code}3 D2 ${code}2 D1 ${code}1 D0 ${code}0 VDD VDD VSS VSS]
for {set k 0} {$k < 16} {incr k} { dict set dec QN$k qc$k }
inst decoder xcol -100 600 $dec

# Series capacitors, bottom plates on the bank nodes
inst $mim xcp 200 0 [dict create TOP LP BOT P VSS VSS]
inst $mim xcn 200 200 [dict create TOP LN BOT N VSS VSS]

# Bias. Coarse: divider VDD to VG to VSS, a feed chain from VG to
# each node. Fine: a feed chain from VDD to each node
if {$bank eq "coarse"} {
    set top $boavar::size::bank_div_top
    set bot $boavar::size::bank_div_bot
    set feed $boavar::size::bank_feed
    chain RT $top VDD VG 500 0
    chain RB $bot VG VSS 600 0
    chain RFP $feed VG P 700 0
    chain RFN $feed VG N 800 0
} else {
    set feed $boavar::size::fine_feed
    chain RFP $feed VDD P 700 0
    chain RFN $feed VDD N 800 0
}

# Units and dummies on the 18 x 18 frame: AN of row r is QN[r-1]
# of the row decoder (VSS on row 0), BN is QN[r], CN of column c
# is QN[c] of the column decoder. A dummy's P, N, AN, BN and CN
# reach no device; each is tied to the net it meets in the layout.
# Where that is a floating strap, the strap goes on a net of its
# own (the coarse dummy rows' outer P straps, both straps of a fine
# dummy row); a floating line, on VSS, since xschem counts an input
# on no driven net as a netlist error.
for {set j 0} {$j < 18} {incr j} {
    for {set i 0} {$i < 18} {incr i} {
        set r [expr {$j - 1}]
        set c [expr {$i - 1}]
        set x [expr {1000 + $i * 300}]
        set y [expr {$j * 300}]
        set live [expr {$r >= 0 && $r < 16 && $c >= 0 && $c < 16 && !($r == 15 && $c == 15)}]
        set an [expr {$r <= 0 ? "VSS" : "qr[expr {$r - 1}]"}]
        if {$live} {
            inst $unit xu${r}_$c $x $y [dict create P P N N AN $an BN qr$r CN qc$c VDD VDD VSS VSS]
            continue
        }
        set in_row [expr {$r >= 0 && $r < 16}]
        set in_col [expr {$c >= 0 && $c < 16}]
        set nets [dict create \
            P  [expr {$in_row ? "P" : "dp$j"}] \
            N  [expr {$in_row || $bank eq "coarse" ? "N" : "dn$j"}] \
            AN [expr {$in_row ? $an : "VSS"}] \
            BN [expr {$in_row ? "qr$r" : "VSS"}] \
            CN [expr {$in_col ? "qc$c" : "VSS"}] \
            VDD VDD VSS VSS]
        inst $dummy xd${j}_$i $x $y $nets
    }
}

if {$bank eq "coarse"} {
    set title "Coarse bank: 255 coarse units and 69 dummies on an 18 x 18 frame, two 4-to-16 decoders, two series capacitors, bias"
    set bias  "Divider RT:RB sets VG at the gate bias; RFP and RFN feed the bank nodes P and N from VG"
} else {
    set title "Fine bank: 255 fine units and 69 dummies on an 18 x 18 frame, two 4-to-16 decoders, two series capacitors, bias"
    set bias  "RFP and RFN feed the bank nodes P and N from VDD, the fine gate bias"
}
puts "v {xschem version=3.4.5 file_version=1.2
* ============================================================
* ${bank}_bank.sch  [string totitle $bank] bank schematic, written by bank_gen.tcl
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {$title} 0 -260 0 0 0.4 0.4 {}
T {Written by xschem/bank_gen.tcl from layout/sizes.tcl; unit 16 r + c is xur_c, off when 16 r + c is below the code} 0 -220 0 0 0.3 0.3 {}
T {$bias} 0 -190 0 0 0.3 0.3 {}"
puts [join $out "\n"]
