# ============================================================
# core.tcl  Core transient on the bench tank, both coarse ends
# ============================================================
#
# Usage: tclsh benches/core.tcl tran|supply   (a signoff command bench)
#
# Until the top cell exists the tran and supply benches run on the
# core cell (architecture 3.1). For the corner in SIGNOFF_CORNER the
# bench reads the bench tank of sizing/bench_tank.tcl and writes one
# deck, core.sp in $SIGNOFF_DIR, holding both coarse ends in one
# transient. Each end has its own VDD source and:
#   iref     10 uA sink from the IREF pin to ground
#   ileak    the banks' and decoders' leakage, leak_a, VDD to VSS
#            (design review DR16)
#   ltank    12 nH across LP and LN, with rtank its 4.75 kOhm loss
#   cpads    0.12 pF of pads and bond wires (second review SR2)
#   cbank    the banks at that coarse end, with rbank their loss
#   ikick    20 uA for 0.2 ns at 1 ns, LN to LP
# The transient starts from the operating point with no initial
# condition (DR7) and runs 300 ns. Both ends in one transient took
# 13.1 s on the stand-in at tt_room, two runs in one process 16.2 s.
# The deck includes the extracted core with its parallel fingers
# merged (merge_netlist): at tt_room on the core of c88d391 the
# merged run printed every figure as the unmerged one did, in 105 s
# against 211 s. The kit's poly resistors take most of what is left,
# about 2.5 s of run time each.
# benches/core_meas.tcl takes the figures from the waveform file
# that ngspice writes (startup times count from the run's start):
#
#   tran     amp_min_v, the least of amp_c0_v and amp_c255_v;
#            startup_ns, the greater of startup_c0_ns and
#            startup_c255_ns, only when both are printed;
#            vtail_c0_v, vtail_c255_v, vb_c0_v, vb_c255_v; and
#            under the 20-cycle rule f_c0_mhz, f_c255_mhz,
#            ccore_c0_pf, ccore_c255_pf
#   supply   power_uw, the greater of power_c0_uw and power_c255_uw,
#            each VDD times the mean VDD current over whole cycles
#            of the last 40 ns (architecture 4.3, SR3), taken as the
#            mean of V(VDD) times the source current, only under the
#            20-cycle rule, and power_uw only with both
#
# Exits 1 on a missing input (tank file, corner, header, netlist),
# an ngspice error, or a figure it cannot make other than by those
# rules. Needs SPICE_USERINIT_DIR with signoff's .spiceinit.

source [file join [file dirname [file normalize [info script]]] core_meas.tcl]

namespace eval core {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable ends  {c0 c255}
    variable ports {vdd vss lp ln iref}

    # Longest step 10 ps: on the stand-in at tt_room the 40 ns
    # frequency read 0.016% (code 0) and 0.029% (code 255) below a
    # 2.5 ps run, against the 0.1% it must hold
    variable tstep  10e-12
    variable tstop  300e-9
    variable iref_a 10u
    variable kick   {pulse(0 20u 1n 20p 20p 0.2n)}

    variable tank_keys  {c0_f r0_ohm c255_f r255_ohm leak_a}
    variable fixed_keys {l_h rp_ohm pad_f}
}

# ------------------------------------------------------------
# Inputs
# ------------------------------------------------------------

# Bench tank of one corner: the fixed elements and that corner's
# bank and leakage, as one dict
proc core::tank_data {path corner} {
    variable tank_keys
    variable fixed_keys
    if {![file readable $path]} {
        error "core: bench tank file $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set i [interp create -safe]
    set code [catch {$i eval $text} msg]
    if {!$code} {
        foreach v {bench_tank bench_tank_fixed} {
            if {![$i eval [list info exists $v]]} {
                set code 1
                set msg "no $v"
                break
            }
        }
    }
    if {$code} {
        interp delete $i
        error "core: cannot read $path: $msg"
    }
    set tank  [$i eval {set bench_tank}]
    set fixed [$i eval {set bench_tank_fixed}]
    interp delete $i

    if {[catch {dict size $tank}] || [catch {dict size $fixed}]} {
        error "core: $path is not a dictionary of corners"
    }
    if {![dict exists $tank $corner]} {
        error "core: $path has no corner '$corner'"
    }
    set out [dict create]
    foreach {src keys} [list $fixed $fixed_keys [dict get $tank $corner] $tank_keys] {
        if {[catch {dict size $src}]} {
            error "core: $path corner $corner is not a dictionary"
        }
        foreach k $keys {
            if {![dict exists $src $k]} {
                error "core: $path has no $k for $corner"
            }
            set v [dict get $src $k]
            if {![string is double -strict $v] || $v < 0} {
                error "core: $path $k of $corner is not a number: '$v'"
            }
            dict set out $k $v
        }
    }
    return $out
}

# Ports of subcircuit core in a netlist, continuations joined
proc core::netlist_ports {path} {
    if {![file readable $path]} {
        error "core: netlist $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set toks [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $toks 0] eq ".subckt" && [lindex $toks 1] eq "core"} {
            return [lrange $toks 2 end]
        }
    }
    error "core: $path holds no subcircuit core"
}

# Parallel instances of the extracted core merged into one with m,
# the netlist otherwise as it is. Magic extracts every finger as an
# instance, and the bench's time goes into device evaluation, so
# instances with the same nets and the same parameters become one
# instance with m = their count, which ngspice simulates as that
# many copies. A MOS whose drain and source are the other way round
# is turned first, its drain and source areas, perimeters and
# squares exchanged with them. This is exact only without mismatch,
# where every copy draws its own sample: a header that switches
# mismatch on is refused. Returns the count of instances before and
# after.
proc core::merge_netlist {in out header} {
    foreach f [list $in $header] {
        if {![file readable $f]} {
            error "core: $f is missing or unreadable"
        }
    }
    set fh [open $header]
    set htext [read $fh]
    close $fh
    if {[regexp -nocase {MC_MM_SWITCH\s*=\s*1} $htext]} {
        error "core: mismatch is on in $header; merged instances would share one sample"
    }
    set fh [open $in]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text

    set lines {}
    set inside 0
    set seen 0
    set order {}
    set groups [dict create]
    set count 0
    foreach line [split $text "\n"] {
        set toks [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $toks 0]]
        if {$head eq ".subckt" && [string tolower [lindex $toks 1]] eq "core"} {
            set inside 1
            set seen 1
            lappend lines $line
            continue
        }
        if {$inside && $head eq ".ends"} {
            foreach key $order {
                set g [dict get $groups $key]
                set m [dict get $g count]
                lappend lines [expr {$m > 1 ? "[dict get $g line] m=$m" : [dict get $g line]}]
            }
            set inside 0
            lappend lines $line
            continue
        }
        if {!$inside || ![string match -nocase x* $head]} {
            lappend lines $line
            continue
        }
        incr count
        set norm [instance_key $toks]
        if {[dict exists $groups $norm]} {
            dict set groups $norm count [expr {[dict get $groups $norm count] + 1}]
        } else {
            dict set groups $norm [dict create count 1 line [join [concat [lindex $toks 0] $norm]]]
            lappend order $norm
        }
    }
    if {!$seen} {
        error "core: $in holds no subcircuit core"
    }
    if {$inside} {
        error "core: subcircuit core in $in has no .ends"
    }
    set fh [open $out w]
    puts $fh "* core: $count instances of $in merged into [llength $order] by benches/core.tcl"
    puts $fh [join $lines "\n"]
    close $fh
    return [list $count [llength $order]]
}

# Nets and parameters of one instance line, a MOS turned so that
# its drain net sorts before its source net
proc core::instance_key {toks} {
    set name [lindex $toks 0]
    set rest [lrange $toks 1 end]
    set at [lsearch -regexp $rest {=}]
    set nodes  [expr {$at < 0 ? $rest : [lrange $rest 0 $at-1]}]
    set params [expr {$at < 0 ? {} : [lrange $rest $at end]}]
    if {[llength $nodes] < 2} {
        error "core: instance $name has no subcircuit to call"
    }
    set pd [dict create]
    foreach p $params {
        if {![regexp {^([^=]+)=(.+)$} $p -> k v]} {
            error "core: instance $name has a parameter it cannot read: '$p'"
        }
        set k [string tolower $k]
        if {$k eq "m" || $k eq "mult"} {
            error "core: instance $name already carries $k"
        }
        dict set pd $k $v
    }
    set model [lindex $nodes end]
    set nets  [lrange $nodes 0 end-1]
    if {[regexp -nocase {fet} $model]} {
        if {[llength $nets] != 4} {
            error "core: MOS instance $name has [llength $nets] nets, not 4"
        }
        lassign $nets d g s b
        if {[string compare $d $s] > 0} {
            set nets [list $s $g $d $b]
            foreach {x y} {ad as pd ps nrd nrs sa sb} {
                set vx [expr {[dict exists $pd $x] ? [dict get $pd $x] : ""}]
                set vy [expr {[dict exists $pd $y] ? [dict get $pd $y] : ""}]
                dict unset pd $x
                dict unset pd $y
                if {$vy ne ""} { dict set pd $x $vy }
                if {$vx ne ""} { dict set pd $y $vx }
            }
        }
    }
    set plist {}
    foreach k [lsort [dict keys $pd]] { lappend plist "$k=[dict get $pd $k]" }
    return [concat $nets [list $model] $plist]
}

# Tank capacitance and resistance of one coarse end
proc core::end_c {tank e} { return [dict get $tank [expr {$e eq "c0" ? "c0_f" : "c255_f"}]] }
proc core::end_r {tank e} { return [dict get $tank [expr {$e eq "c0" ? "r0_ohm" : "r255_ohm"}]] }

# ------------------------------------------------------------
# Deck
# ------------------------------------------------------------

proc core::deck {header netlist corner tank wave} {
    variable ends
    variable tstep
    variable tstop
    variable iref_a
    variable kick

    lappend d "* core bench at $corner: both coarse ends on the bench tank"
    lappend d ".include $header"
    lappend d ".include $netlist"
    lappend d ".option klu"
    lappend d "* trapezoidal: gear damps the tank"
    lappend d ".option method=trap"
    lappend d ""
    set saves {}
    foreach e $ends {
        lappend d "* coarse code [string range $e 1 end]"
        lappend d [format "%-12s %-10s %-10s %s" vsupply_$e vdd_$e 0 "{vdd}"]
        lappend d [format "%-12s %-10s %-10s %s" iref_$e iref_$e 0 $iref_a]
        lappend d [format "%-12s %-10s %-10s %s" ileak_$e vdd_$e 0 [dict get $tank leak_a]]
        lappend d "xdut_$e vdd_$e 0 lp_$e ln_$e iref_$e core"
        lappend d [format "%-12s %-10s %-10s %s" ltank_$e lp_$e ln_$e [dict get $tank l_h]]
        lappend d [format "%-12s %-10s %-10s %s" rtank_$e lp_$e ln_$e [dict get $tank rp_ohm]]
        lappend d [format "%-12s %-10s %-10s %s" cpads_$e lp_$e ln_$e [dict get $tank pad_f]]
        lappend d [format "%-12s %-10s %-10s %s" cbank_$e lp_$e ln_$e [end_c $tank $e]]
        lappend d [format "%-12s %-10s %-10s %s" rbank_$e lp_$e ln_$e [end_r $tank $e]]
        lappend d [format "%-12s %-10s %-10s %s" ikick_$e ln_$e lp_$e $kick]
        lappend d ""
        lappend saves v(lp_$e) v(ln_$e) v(vdd_$e) i(vsupply_$e) v(xdut_$e.tail) v(xdut_$e.vb)
    }
    lappend d ".save $saves"
    lappend d ""
    lappend d ".control"
    lappend d "tran $tstep $tstop 0 $tstep"
    set vecs {}
    foreach e $ends {
        lappend d "let vd_$e    = v(lp_$e) - v(ln_$e)"
        lappend d "let pvdd_$e  = v(vdd_$e) * -i(vsupply_$e)"
        lappend d "let vtail_$e = v(xdut_$e.tail)"
        lappend d "let vb_$e    = v(xdut_$e.vb)"
    }
    set vecs [wave_vectors]
    lappend d "set wr_singlescale"
    lappend d "set wr_vecnames"
    lappend d "wrdata $wave $vecs"
    lappend d ".endc"
    lappend d ".end"
    return [join $d "\n"]
}

# Vectors of the waveform file, every one needed
proc core::wave_vectors {} {
    variable ends
    set out {}
    foreach e $ends { lappend out vd_$e pvdd_$e vtail_$e vb_$e }
    return $out
}

# Lines of an ngspice log that void the run
proc core::log_errors {log} {
    set bad {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)} $line]
                || [regexp {simulation\(s\) aborted|Timestep too small|no such command|Unable to open|Undefined parameter|Too (few|many) parameters|could not find a valid modelname} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# ------------------------------------------------------------
# Figures
# ------------------------------------------------------------

# The record must reach the end of the run, within a femtosecond
proc core::full_run {wave tstop} {
    set tend [lindex [dict get $wave time] end]
    if {abs($tend - $tstop) > 1e-15} {
        error [format "core: the record ends at %.4g ns, not at the run's %.4g ns" \
            [expr {$tend * 1e9}] [expr {$tstop * 1e9}]]
    }
    return $tend
}

# Figures of one coarse end from the waveform: amp, startup, f,
# ccore, vtail, vb, power; startup, f, ccore and power may be empty
proc core::measure_end {wave e tank} {
    set amp   [amplitude $wave vd_$e]
    set cross [crossings $wave vd_$e]
    set f     [frequency $cross]
    set ctank [expr {[end_c $tank $e] + [dict get $tank pad_f]}]
    set p     [cycle_mean $wave pvdd_$e $cross]
    return [dict create \
        amp     $amp \
        startup [startup $wave vd_$e $amp] \
        f       $f \
        ccore   [ccore $f [dict get $tank l_h] $ctank] \
        vtail   [window_mean $wave vtail_$e] \
        vb      [window_mean $wave vb_$e] \
        power   [scaled $p 1e6] \
    ]
}

# Least or greatest of the ends' KEY; empty when any end has none
proc core::pick {fig key how} {
    set vals {}
    dict for {e d} $fig {
        set v [dict get $d $key]
        if {$v eq ""} { return "" }
        lappend vals $v
    }
    if {[llength $vals] == 0} {
        error "core: no coarse end to pick $key from"
    }
    return [tcl::mathfunc::$how {*}$vals]
}

# One "name = value" line as a list, none for an empty value
proc core::line {name fmt v} {
    if {$v eq ""} { return {} }
    return [list [format "%s = $fmt" $name $v]]
}

# Value times SCALE, empty stays empty
proc core::scaled {v scale} {
    if {$v eq ""} { return "" }
    return [expr {$v * $scale}]
}

# "name = value" lines of one bench from the ends' figures
proc core::figure_lines {mode fig} {
    variable ends
    set out {}
    switch -- $mode {
        tran {
            lappend out {*}[line amp_min_v %.4f [pick $fig amp min]]
            foreach e $ends {
                lappend out {*}[line amp_${e}_v %.4f [dict get $fig $e amp]]
            }
            lappend out {*}[line startup_ns %.2f [scaled [pick $fig startup max] 1e9]]
            foreach e $ends {
                lappend out {*}[line startup_${e}_ns %.2f [scaled [dict get $fig $e startup] 1e9]]
            }
            foreach e $ends {
                lappend out {*}[line vtail_${e}_v %.4f [dict get $fig $e vtail]]
            }
            foreach e $ends {
                lappend out {*}[line vb_${e}_v %.4f [dict get $fig $e vb]]
            }
            foreach e $ends {
                lappend out {*}[line f_${e}_mhz %.3f [scaled [dict get $fig $e f] 1e-6]]
            }
            foreach e $ends {
                lappend out {*}[line ccore_${e}_pf %.4f [dict get $fig $e ccore]]
            }
        }
        supply {
            lappend out {*}[line power_uw %.2f [pick $fig power max]]
            foreach e $ends {
                lappend out {*}[line power_${e}_uw %.2f [dict get $fig $e power]]
            }
        }
        default {
            error "core: no bench '$mode', only tran and supply"
        }
    }
    return $out
}

# ------------------------------------------------------------
# Main
# ------------------------------------------------------------

proc core::main {argv} {
    global env
    variable root
    variable tstop
    variable ends
    variable ports
    if {[llength $argv] != 1 || [lindex $argv 0] ni {tran supply}} {
        error "core: usage: tclsh benches/core.tcl tran|supply"
    }
    set mode [lindex $argv 0]
    foreach v {SIGNOFF_CORNER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_HEADER SPICE_USERINIT_DIR} {
        if {![info exists env($v)] || $env($v) eq ""} {
            error "core: $v is not set"
        }
    }
    foreach f [list $env(SIGNOFF_HEADER) [file join $env(SPICE_USERINIT_DIR) .spiceinit]] {
        if {![file readable $f]} {
            error "core: $f is missing"
        }
    }
    set got [netlist_ports $env(SIGNOFF_NETLIST)]
    if {$got ne $ports} {
        error "core: subcircuit core has ports '$got', not '$ports'"
    }
    set tank [tank_data [file join $root sizing bench_tank.tcl] $env(SIGNOFF_CORNER)]

    set dir  [file normalize $env(SIGNOFF_DIR)]
    set deck [file join $dir core.sp]
    set wave [file join $dir core_wave.txt]
    set net  [file join $dir core_merged.spice]
    file delete $wave
    merge_netlist [file normalize $env(SIGNOFF_NETLIST)] $net [file normalize $env(SIGNOFF_HEADER)]
    set fh [open $deck w]
    puts $fh [deck [file normalize $env(SIGNOFF_HEADER)] $net $env(SIGNOFF_CORNER) $tank $wave]
    close $fh

    set code [catch {exec sh -c {cd "$1" && exec ngspice -b core.sp} sh $dir 2>@1} log]
    set fh [open [file join $dir core.log] w]
    puts $fh $log
    close $fh
    set bad [log_errors $log]
    if {[llength $bad] > 0} {
        error "core: ngspice: [lindex $bad 0]; see [file join $dir core.log]"
    }
    if {$code} {
        error "core: ngspice failed on $deck: [lindex [split $log \n] end]"
    }

    set w [read_wave $wave [wave_vectors]]
    full_run $w $tstop
    set fig [dict create]
    foreach e $ends { dict set fig $e [measure_end $w $e $tank] }
    foreach line [figure_lines $mode $fig] { puts $line }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {core::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
