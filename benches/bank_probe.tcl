# ============================================================
# bank_probe.tcl  Times the parts of one coarse bench sample
# ============================================================
#
# Usage: tclsh benches/bank_probe.tcl NETLIST DIR
# Splits the extracted coarse_bank NETLIST as the coarse bench's
# two decks would (architecture 3.5 item 4) and times each at
# tt_room with the kit header of benches/core_standin.tcl, one
# ngspice process a deck, in DIR:
#   load   the whole netlist read and expanded, from ngspice's
#          account of a run with one operating point (whole_op, the
#          rest of that run, is one code of bank_ac)
#   ac     varactors, series capacitors, bias and wiring, each unit's
#          control net on a source of its own: operating point and
#          AC at 915 MHz driven from LP alone, then from LN alone,
#          with every control low, then every control high
#   dec    the decoders with their lines: one operating point at
#          each of the 16 codes of a decoder, both decoders at once
#          (C[7:4] = C[3:0]); the two share no net, so their 16 line
#          states each give the lines at all 256 bank codes
#   gates  the 255 unit gates with their row and column lines on
#          sources: one operating point for each of the four level
#          pairs of row and column lines, as the split deck solves
#          each gate once for each triplet its lines present
# Operating points start as bank_ac's do: controls low, the bank
# nodes and VG at the gate bias (benches/bank_ac.sp). Transistors
# outside the unit gates and the decoders are dropped: the dummies'
# gates, whose inputs sit on VSS and whose outputs reach no live
# net. Nets that only capacitors touch get a teraohm to VSS. The decks
# hold the bank's lines flat, VSS on ground.
# Prints one "probe PART SECONDS" line a deck and the sample time
# they imply; exits 1 when a deck fails or prints no result.

source [file join [file dirname [file normalize [info script]]] core_standin.tcl]

namespace eval probe {}

# Lines of the coarse_bank subcircuit
proc probe::body {path} {
    if {![file readable $path]} { error "probe: netlist $path not found" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]
    set in 0
    set ports {}
    set body {}
    foreach line [split $text "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq ".subckt" && [lindex $w 1] eq "coarse_bank"} {
            set in 1
            set ports [lrange $w 2 end]
            continue
        }
        if {$in && [lindex $w 0] eq ".ends"} { break }
        if {$in && [llength $w]} { lappend body $w }
    }
    if {![llength $body]} { error "probe: no .subckt coarse_bank in $path" }
    return [list $ports $body]
}

# Terminals and model of a device line
proc probe::terms {w} {
    set t {}
    foreach x [lrange $w 1 end] {
        if {[string match sky130_fd_pr__* $x]} { return [list $t $x] }
        lappend t $x
    }
    return [list $t ""]
}

# Flat deck text from kept lines, with teraohms on nets that only
# capacitors touch, extra lines, and VSS on ground
proc probe::flat {ports lines extra} {
    set wired [dict create VSS 1 VDD 1]
    foreach p $ports { dict set wired $p 1 }
    foreach e $extra { foreach n [lrange $e 1 2] { dict set wired $n 1 } }
    set caps {}
    foreach w $lines {
        switch -glob -- [lindex $w 0] {
            C* { lappend caps {*}[lrange $w 1 2] }
            R* { foreach n [lrange $w 1 2] { dict set wired $n 1 } }
            default { foreach n [lindex [terms $w] 0] { dict set wired $n 1 } }
        }
    }
    set k 0
    foreach n [lsort -unique $caps] {
        if {![dict exists $wired $n]} { lappend extra [list Rtera[incr k] $n VSS 1e12] }
    }
    set out [list "vgnd VSS 0 0"]
    foreach w [concat $lines $extra] { lappend out [join $w " "] }
    return [join $out "\n"]
}

# Write a deck and time ngspice on it; a result line must print
proc probe::run {dir name deck want} {
    set path [file normalize [file join $dir $name.sp]]
    set fh [open $path w]
    puts $fh $deck
    close $fh
    set t0 [clock milliseconds]
    set code [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $dir $path 2>@1} out]
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fh [open [file join $dir $name.log] w]
    puts $fh $out
    close $fh
    if {$code || ![regexp -line "^$want = " $out] || [regexp -line {^Error} $out]} {
        error "probe: deck $name failed, see [file join $dir $name.log]"
    }
    return $s
}

proc probe::main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh benches/bank_probe.tcl NETLIST DIR" }
    lassign $argv netlist dir
    file mkdir $dir
    standin::setup tt_room $netlist $dir
    set header ".include [file normalize [file join $dir header.spice]]"
    lassign [body $netlist] ports body
    if {$ports ne {VDD VSS LP LN C7 C6 C5 C4 C3 C2 C1 C0}} {
        error "probe: coarse_bank ports are '$ports'"
    }

    # Sort the devices: varactors and passives, unit gates, decoders
    set passive {}
    set gates   {}
    set decoder {}
    set ctrl    {}
    foreach w $body {
        lassign [terms $w] t model
        if {$model eq "" || ![string match *fet* $model]} {
            lappend passive $w
            foreach n $t { if {[regexp {^xu\d+_\d+_ctrl$} $n]} { lappend ctrl $n } }
            continue
        }
        if {[lsearch -regexp $t {^xu\d+_\d+_}] >= 0} {
            lappend gates $w
        } elseif {[lsearch -regexp $t {^(xrow|xcol|q[rc]\d+$|C\d$)}] >= 0} {
            lappend decoder $w
        }
    }
    set ctrl [lsort -unique $ctrl]
    if {[llength $ctrl] != 255} { error "probe: [llength $ctrl] control nets, not 255" }
    set times [dict create]

    # Whole bank: one operating point at code 0; its load read from
    # ngspice's own account (ngspice refuses a deck with no analysis)
    set deck "* probe load\n$header\n.include [file normalize $netlist]\n"
    append deck "xdut vdd 0 lp ln 0 0 0 0 0 0 0 0 coarse_bank\nvsup vdd 0 1\nvlp lp 0 0.5\nvln ln 0 0.5\n"
    append deck ".nodeset v(xdut.p)=0.75 v(xdut.n)=0.75 v(xdut.vg)=0.75\n"
    foreach n $ctrl { append deck ".nodeset v(xdut.$n)=0\n" }
    append deck ".option klu\n.control\nop\nrusage all\necho loaded = 1\n.endc\n.end"
    set whole [run $dir load $deck loaded]
    set fh [open [file join $dir load.log]]
    set log [read $fh]
    close $fh
    set load 0.0
    foreach key {{Netlist loading time} {Subckt and Param expansion time} {Netlist parsing time}} {
        if {![regexp -line "^$key = (\\S+)" $log -> v]} { error "probe: no '$key' in load.log" }
        set load [expr {$load + $v}]
    }
    dict set times load $load
    dict set times whole_op [expr {$whole - $load}]

    # AC deck: every control on its own source
    set extra {}
    foreach n $ctrl { lappend extra [list v_$n $n VSS dc 0] }
    set deck "* probe ac\n$header\n[flat $ports $passive $extra]\n"
    append deck "vsup VDD 0 1\nvlp LP 0 dc 0.5 ac 1\nvln LN 0 dc 0.5\n"
    foreach b {7 6 5 4 3 2 1 0} { append deck "vc$b C$b 0 0\n" }
    append deck ".nodeset v(P)=0.75 v(N)=0.75 v(VG)=0.75\n.option klu\n.control\n"
    foreach level {0 1} {
        if {$level} { foreach n $ctrl { append deck "alter v_$n dc = 1\n" } }
        foreach {on off} {vlp vln vln vlp} {
            append deck "alter $on ac = 1\nalter $off ac = 0\nac lin 1 915e6 915e6\n"
        }
    }
    append deck "let n_ac = 4\nprint n_ac\n.endc\n.end"
    dict set times ac [run $dir ac $deck n_ac]

    # Decoder deck: 16 codes on both decoders
    set deck "* probe dec\n$header\n[flat $ports $decoder {}]\n"
    append deck "vsup VDD 0 1\n"
    foreach b {7 6 5 4 3 2 1 0} { append deck "vc$b C$b 0 0\n" }
    append deck ".option klu\n.control\nlet n = 0\n"
    append deck "while n < 16\n"
    foreach b {7 6 5 4 3 2 1 0} {
        set k [expr {$b % 4}]
        append deck "  alter vc$b dc = floor(n / [expr {1 << $k}]) - 2 * floor(n / [expr {2 << $k}])\n"
    }
    append deck "  op\n  let n = n + 1\nend\nprint n\n.endc\n.end"
    dict set times dec [run $dir dec $deck n]

    # Gate deck: each gate's lines on sources, four triplets
    set nets {}
    foreach w $gates {
        foreach n [lindex [terms $w] 0] {
            if {[regexp {^q[rc]\d+$} $n]} { lappend nets $n }
        }
    }
    set nets [lsort -unique $nets]
    set extra {}
    foreach n $nets { lappend extra [list v_$n $n VSS dc 1] }
    set deck "* probe gates\n$header\n[flat $ports $gates $extra]\n"
    append deck "vsup VDD 0 1\n.option klu\n.control\n"
    foreach {r c} {0 0 0 1 1 1 1 0} {
        foreach n $nets {
            set v [expr {[string match qc* $n] ? $c : $r}]
            append deck "alter v_$n dc = $v\n"
        }
        append deck "op\n"
    }
    append deck "let n_op = 4\nprint n_op\n.endc\n.end"
    dict set times gates [run $dir gates $deck n_op]

    dict for {part s} $times {
        puts [format "probe %-8s %6.1f s" $part $s]
    }
    puts [format "probe sample   %6.1f s (ac + dec + gates, each with its own load)" \
        [expr {[dict get $times ac] + [dict get $times dec] + [dict get $times gates]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probe::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
