# ============================================================
# core_study.tcl  Core topology and sizing study, bench tank
# ============================================================
#
# Usage: tclsh benches/core_study.tcl ?-j N? ?VARIANT ...?
#
# Outside CI (make core-study). Runs schematic-level variants of
# the active core, kit devices only, on the core bench's tank
# (sizing/bench_tank.tcl) at every corner and both coarse ends:
# 300 ns from the operating point after a 20 uA, 0.2 ns kick, the
# plain max and min of V(LP) - V(LN) over the last 20 ns, the tail
# node's mean, the frequency from 19 rising crossings in the last
# 40 ns, the mean VDD current over the last 40 ns and the first
# crossing of 90% of the final amplitude. The core's capacitance
# is 1 / ((2 pi f)^2 L) less the bank capacitor and the pads. The
# operating point before the kick gives the resting supply power
# and the small-signal start-up margin, (gmn + gmp)/2 of one NMOS
# and one PMOS of the pairs over the tank's conductance.
# These are study figures; the signed-off ones come from the tran
# and supply benches on the extracted core.
#
# Each variant sets the pairs' width (um, L 0.35), each pair's body
# (TAIL or VSS, or a voltage held by an ideal source, or VB from
# the poly divider of layout/sizes.tcl), the mirror unit (w, l) and
# its output count, the filter resistor (an ideal 100 kOhm, or the
# poly units of the size file) and the tail decoupler (pF, 0 for
# none). Decks and logs go to build/core_study/VARIANT/CORNER-END.
# Prints one table per variant. Exits 1 when a run fails.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches core_standin.tcl]

namespace eval study {
    variable corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}

    # name  {wn wp nbody pbody mw ml mn rf ct}; the plan's core first
    variable variants {
        plan150    {150 150 VSS  TAIL  8 1 16 ideal 0}
        wide200    {200 200 VSS  TAIL  8 1 16 ideal 0}
        wide300    {300 300 VSS  TAIL  8 1 16 ideal 0}
        pfbb150_04 {150 150 VSS  0.4   8 1 16 ideal 0}
        pfbb150_03 {150 150 VSS  0.3   8 1 16 ideal 0}
        pfbb100_02 {100 100 VSS  0.2  16 2 18 ideal 5}
        pfbb100_01 {100 100 VSS  0.1  16 2 18 ideal 5}
        nfbb150_03 {150 150 0.3  TAIL  8 1 16 ideal 0}
        nfbb150_04 {150 150 0.4  TAIL  8 1 16 ideal 0}
        both150_03 {150 150 0.3  0.3   8 1 16 ideal 0}
        both100_03 {100 100 0.3  0.3   8 1 16 ideal 0}
        pair080    { 80  80 0.35 0.35 16 2 18 ideal 5}
        pair090    { 90  90 0.35 0.35 16 2 18 ideal 5}
        pair100    {100 100 0.35 0.35 16 2 18 ideal 5}
        pair120    {120 120 0.35 0.35 16 2 18 ideal 5}
        mirror17   {100 100 0.35 0.35 16 2 17 ideal 5}
        mirror_l1  {100 100 0.35 0.35  8 1 18 ideal 5}
        tail0      {100 100 0.35 0.35 16 2 18 ideal 0}
        tail10     {100 100 0.35 0.35 16 2 18 ideal 10}
        chosen     {100 100 VB   VB   16 2 18 poly 5}
    }
}

proc study::read_data {path var} {
    if {![file readable $path]} { error "core_study: $path is missing" }
    set i [interp create -safe]
    set fh [open $path]
    $i eval [read $fh]
    close $fh
    set v [$i eval [list set $var]]
    interp delete $i
    return $v
}

# Core subcircuit of one variant; ad, as, pd, ps estimated for
# fingers of 5 um with shared diffusion
proc study::core {v sizes} {
    lassign $v wn wp nbody pbody mw ml mn rf ct
    set lines {}
    set ext {}
    set nb [expr {$nbody in {VSS TAIL VB} ? $nbody : "NB"}]
    set pb [expr {$pbody in {VSS TAIL VB} ? $pbody : "PB"}]
    foreach {n d g s b w type} [list \
            xn1 LP LN VSS $nb $wn nfet xn2 LN LP VSS $nb $wn nfet \
            xp1 LP LN TAIL $pb $wp pfet xp2 LN LP TAIL $pb $wp pfet] {
        set j [expr {0.15 * $w}]
        lappend lines "$n $d $g $s $b sky130_fd_pr__${type}_01v8_lvt w=$w l=0.35 ad=$j as=$j pd=[expr {2 * $j}] ps=[expr {2 * $j}]"
    }
    if {$nb eq "NB"} { lappend lines "vnb NB VSS $nbody" }
    if {$pb eq "PB"} { lappend lines "vpb PB VSS $pbody" }
    lappend lines "xmr IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=$mw l=$ml"
    lappend lines "xmo TAIL MG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=[expr {$mw * $mn}] l=$ml"
    set rl [dict get $sizes core_res_l]
    if {$rf eq "poly"} {
        lappend lines "xrf IREF MG VSS sky130_fd_pr__res_xhigh_po_0p35 l=[expr {$rl * [dict get $sizes core_rf_units]}]"
    } else {
        lappend lines "rf IREF MG 100k"
    }
    if {"VB" in [list $nbody $pbody]} {
        lappend lines "xrt VDD VB VSS sky130_fd_pr__res_xhigh_po_0p35 l=[expr {$rl * [dict get $sizes core_vb_top]}]"
        lappend lines "xrb VB VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=[expr {$rl * [dict get $sizes core_vb_bot]}]"
    }
    lappend lines "cmg MG VDD 20p"
    if {$ct > 0} { lappend lines "ctl TAIL VDD ${ct}p" }
    return ".subckt core VDD VSS LP LN IREF\n[join $lines \n]\n.ends core"
}

proc study::deck {name v corner end tank fixed sizes} {
    set t [dict get $tank $corner]
    set cb [dict get $t c${end}_f]
    set rb [dict get $t r${end}_ohm]
    set lk [dict get $t leak_a]
    return "* core_study $name $corner code $end
[standin::header $corner]
.option klu
[core $v $sizes]
vdd    vdd 0 {vdd}
iref   iref 0 10u
ileak  vdd 0 $lk
xdut   vdd 0 lp ln iref core
lind   lp ln [dict get $fixed l_h]
rind   lp ln [dict get $fixed rp_ohm]
cpad   lp ln [dict get $fixed pad_f]
cbank  lp ln $cb
rbank  lp ln $rb
ikick  ln lp pulse(0 20u 1n 20p 20p 0.2n)
.control
op
let gmn = @m.xdut.xn1.msky130_fd_pr__nfet_01v8_lvt\[gm\]
let gmp = @m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt\[gm\]
let margin = (gmn + gmp) / 2 * (1 / (1 / [dict get $fixed rp_ohm] + 1 / $rb))
let rest_uw = -i(vdd) * 1e6
print margin rest_uw
tran 5p 300n 0 5p
let vd = v(lp) - v(ln)
meas tran mx max vd from=280n to=300n
meas tran mn min vd from=280n to=300n
meas tran vt avg v(xdut.tail) from=280n to=300n
meas tran idd avg i(vdd) from=260n to=300n
let amp = (mx - mn) / 2
let p_uw = -idd * 1e6
print amp vt p_uw
let thr = 0.9 * amp
meas tran tsu when vd=thr cross=1
print tsu
meas tran ta when vd=0 rise=1 from=260n
meas tran tb when vd=0 rise=20 from=260n
let f_mhz = 19 / (tb - ta) / 1e6
print f_mhz
.endc
.end"
}

proc study::figure {text key} {
    if {[regexp -line "^$key = (\\S+)" $text -> v] && [string is double -strict $v]} { return $v }
    return ""
}

proc study::main {argv} {
    variable variants
    variable corners
    global root
    set jobs 4
    set names {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-j"} {
            set jobs [lindex $argv [incr i]]
            if {![string is integer -strict $jobs] || $jobs < 1} { error "core_study: -j needs a count" }
        } elseif {[dict exists $variants $a]} {
            lappend names $a
        } else {
            error "core_study: no variant '$a'"
        }
    }
    if {$names eq ""} { set names [dict keys $variants] }

    set tank  [read_data [file join $root sizing bench_tank.tcl] bench_tank]
    set fixed [read_data [file join $root sizing bench_tank.tcl] bench_tank_fixed]
    namespace eval :: [list source [file join $root layout sizes.tcl]]
    set sizes [dict create]
    foreach k {core_res_l core_rf_units core_vb_top core_vb_bot} {
        dict set sizes $k [set ::boavar::size::$k]
    }

    # Decks
    set dirs {}
    foreach name $names {
        foreach c $corners {
            foreach end {0 255} {
                set d [file join $root build core_study $name $c-$end]
                file mkdir $d
                set fh [open [file join $d run.sp] w]
                puts $fh [deck $name [dict get $variants $name] $c $end $tank $fixed $sizes]
                close $fh
                lappend dirs $d
            }
        }
    }

    # Runs, jobs at a time
    set init [file join $root build core_study spiceinit]
    file mkdir $init
    set fh [open [file join $init .spiceinit] w]
    foreach {a b} $standin::init { puts $fh "$a $b" }
    close $fh
    set ::env(SPICE_USERINIT_DIR) $init
    set list [file join $root build core_study dirs.txt]
    set fh [open $list w]
    puts $fh [join $dirs \n]
    close $fh
    exec xargs -P $jobs -I{} sh -c {cd {} && ngspice -b run.sp > run.log 2>&1} < $list

    # Tables
    set pi 3.141592653589793
    set l  [dict get $fixed l_h]
    set pad [dict get $fixed pad_f]
    puts "Boavar core study: schematic-level variants on the core bench's tank"
    puts "Generated by benches/core_study.tcl; figures are study figures, not signed off."
    puts ""
    foreach name $names {
        lassign [dict get $variants $name] wn wp nbody pbody mw ml mn rf ct
        puts "$name: pairs $wn/$wp um, NMOS body $nbody, PMOS body $pbody, mirror $mn x $mw/$ml um,\
 filter $rf, tail decoupler $ct pF"
        puts [format "  %-8s %4s %7s %7s %7s %8s %8s %8s %7s %7s" corner code "amp V" "tail V" "P uW" \
            "start ns" "f MHz" "Ccore pF" "rest uW" margin]
        set least {}
        set dead  {}
        set slow  {}
        set most  {}
        set big   {}
        foreach c $corners {
            foreach end {0 255} {
                set d [file join $root build core_study $name $c-$end]
                set fh [open [file join $d run.log]]
                set text [read $fh]
                close $fh
                set amp [figure $text amp]
                if {$amp eq ""} { error "core_study: $name $c code $end gave no amplitude, see $d/run.log" }
                set su [figure $text tsu]
                set f  [figure $text f_mhz]
                set cb [dict get $tank $c c${end}_f]
                set su [expr {$amp >= 0.01 && $su ne "" ? [format %.0f [expr {$su * 1e9}]] : "-"}]
                if {$amp >= 0.01 && $f ne ""} {
                    set cc [format %.3f [expr {(1.0 / pow(2 * $pi * $f * 1e6, 2) / $l - $cb - $pad) * 1e12}]]
                    set f  [format %.1f $f]
                } else {
                    set cc "-"
                    set f  "-"
                }
                puts [format "  %-8s %4s %7.3f %7.3f %7.1f %8s %8s %8s %7.1f %7.2f" $c $end $amp \
                    [figure $text vt] [figure $text p_uw] $su $f $cc \
                    [figure $text rest_uw] [figure $text margin]]
                set at "$c code $end"
                if {$least eq "" || $amp < [lindex $least 0]} { set least [list $amp $at] }
                if {$su eq "-"} {
                    lappend dead $at
                } elseif {$slow eq "" || $su > [lindex $slow 0]} {
                    set slow [list $su $at]
                }
                set p [figure $text p_uw]
                if {$most eq "" || $p > [lindex $most 0]} { set most [list $p $at] }
                if {$cc ne "-" && ($big eq "" || $cc > [lindex $big 0])} { set big [list $cc $at] }
            }
        }
        puts [format "  least amplitude %.3f V at %s" {*}$least]
        if {$dead ne ""} {
            puts "  no start at [join $dead {, }]"
        }
        if {$slow ne ""} { puts "  slowest start [lindex $slow 0] ns at [lindex $slow 1]" }
        puts [format "  greatest power %.1f uW at %s" {*}$most]
        if {$big ne ""} { puts "  greatest core capacitance [lindex $big 0] pF at [lindex $big 1]" }
        puts ""
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} err]} {
        puts stderr $err
        exit 1
    }
}
