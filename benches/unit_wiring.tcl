# ============================================================
# unit_wiring.tcl  Extracted wiring capacitance at the bank nodes
# ============================================================
#
# Usage: tclsh benches/unit_wiring.tcl ?CELL?   (a signoff command bench)
#
# Reads the extracted unit CELL, coarse_unit or fine_unit (default
# coarse_unit), from $SIGNOFF_NETLIST and sums its capacitors from
# the bank node P, and from N, to each neighbouring net. Prints one
# figure per listed net in fF, 0 where the net has no capacitor,
# and the node's total.
#
# Second simulation of each total, in $SIGNOFF_DIR: AC at 915 MHz of
# the extracted unit driven at that node, every other net at AC
# ground and the control node held by a source in the off state,
# minus the same node's bare devices (varactor fingers or nfets) at
# the unit's gate bias.
# Printed as p_ac_ff and n_ac_ff, with ac_err_pct, the larger
# difference of a total from its AC value, which a row of
# signoff/dco.toml bounds.
#
# Exits 1 on a missing input, a net it does not know, a line it
# cannot parse, or an ngspice error or missing figure. Needs
# SPICE_USERINIT_DIR with signoff's .spiceinit, as signoff sets it.

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing sizing.tcl]

namespace eval wiring {
    variable cell   coarse_unit
    variable ports  {p n an bn cn vdd vss}
    variable nets   {vss ctrl p n an bn cn vdd np nn}

    # Per unit: bare device model, position of its gate on the
    # device line, gate bias in the size file, nets past the common
    # list. The fine unit's deep n-well leaves the substrate under it
    # a net of its own.
    variable units {
        coarse_unit {model cap_var       gate 1 bias var_bias  nets {}}
        fine_unit   {model nfet_01v8_lvt gate 2 bias fine_bias nets {sub}}
    }

    # Logic inner nets and the substrate as the extraction names them
    variable alias {xlogic_np np xlogic_nn nn untied_substrate sub}

    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
}

# Make NAME the unit that the bench reads
proc wiring::use {name} {
    variable cell
    variable nets
    variable units
    if {![dict exists $units $name]} {
        error "unit_wiring: no unit '$name', only [join [dict keys $units] {, }]"
    }
    set cell $name
    set nets [concat {vss ctrl p n an bn cn vdd np nn} [dict get $units $name nets]]
    return $name
}

proc wiring::unit {key} {
    variable cell
    variable units
    return [dict get $units $cell $key]
}

# ------------------------------------------------------------
# Netlist
# ------------------------------------------------------------

# Ports and body lines of one subcircuit, continuations joined
proc wiring::read_subckt {path cell} {
    if {![file readable $path]} {
        error "unit_wiring: netlist $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "unit_wiring: $path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach line $lines {
        set low [string tolower $line]
        if {!$inside} {
            if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $low -> name rest] && $name eq $cell} {
                set ports $rest
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp {^\.ends} $low]} {
            set inside 0
            continue
        }
        lappend body $line
    }
    if {!$found} {
        error "unit_wiring: $path holds no subcircuit $cell"
    }
    if {$inside} {
        error "unit_wiring: $path subcircuit $cell has no .ends"
    }
    return [list $ports $body]
}

# A capacitor value in F: a plain number, or one with a scale letter
proc wiring::value {v} {
    variable scale
    if {![regexp -nocase {^(.*[0-9.])([afpnu]?)f?$} $v -> n s]
            || [catch {sizing::number $n $v}]} {
        error "unit_wiring: capacitor value '$v' is not a number"
    }
    if {$s eq ""} { return [expr {double($n)}] }
    return [expr {$n * [dict get $scale [string tolower $s]]}]
}

# Capacitors of a body as {a b farad}; other element lines pass
proc wiring::caps {body} {
    set out {}
    foreach line $body {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set first [string tolower [string index $line 0]]
        switch -- $first {
            c {
                set toks [regexp -all -inline {\S+} $line]
                if {[llength $toks] != 4} {
                    error "unit_wiring: cannot parse capacitor line '$line'"
                }
                lassign $toks name a b v
                set a [string tolower $a]
                set b [string tolower $b]
                if {$a eq $b} {
                    error "unit_wiring: capacitor with both ends on $a: '$line'"
                }
                set f [value $v]
                if {$f < 0} {
                    error "unit_wiring: negative capacitor in '$line'"
                }
                lappend out [list $a $b $f]
            }
            x - m - r - d { }
            default {
                error "unit_wiring: cannot parse line '$line'"
            }
        }
    }
    return $out
}

# Project name of an extracted net
proc wiring::net {n} {
    variable alias
    if {[dict exists $alias $n]} { return [dict get $alias $n] }
    return $n
}

# Capacitance in fF from one node to each listed net, and the total
proc wiring::table {caps node} {
    variable nets
    set t [dict create]
    foreach n $nets {
        if {$n ne $node} { dict set t $n 0.0 }
    }
    set total 0.0
    foreach c $caps {
        lassign $c a b f
        set a [net $a]
        set b [net $b]
        if {$a eq $node} {
            set other $b
        } elseif {$b eq $node} {
            set other $a
        } else {
            continue
        }
        if {![dict exists $t $other]} {
            error "unit_wiring: capacitor from [string toupper $node] to a net it does not know: $other"
        }
        dict set t $other [expr {[dict get $t $other] + $f * 1e15}]
        set total [expr {$total + $f * 1e15}]
    }
    dict set t total $total
    return $t
}

# Figure lines for one node, in the fixed order
proc wiring::figures {t node} {
    variable nets
    set out {}
    foreach n [concat $nets total] {
        if {$n eq $node} continue
        lappend out [format "%s_%s_ff = %.6g" $node $n [dict get $t $n]]
    }
    return $out
}

# Largest difference of a sum from its AC value, in % of the latter
proc wiring::err_pct {pairs} {
    set worst 0.0
    foreach {sum ac} $pairs {
        if {$ac <= 0} {
            error "unit_wiring: AC capacitance $ac fF is not positive"
        }
        set e [expr {100.0 * abs($sum - $ac) / $ac}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

# ------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------

# Lines of the unit's bare device whose gate is the node, as written
proc wiring::fingers {body node} {
    set kind [unit model]
    set gate [unit gate]
    set out {}
    foreach line $body {
        if {[string tolower [string index $line 0]] ne "x"} continue
        set pos {}
        foreach tok [regexp -all -inline {\S+} $line] {
            if {[string first = $tok] < 0} { lappend pos $tok }
        }
        set model [string tolower [lindex $pos end]]
        if {![string match *${kind}* $model]} continue
        if {[string tolower [lindex $pos $gate]] eq $node} { lappend out $line }
    }
    return $out
}

# AC deck: unit with control as a port, and bare devices of P and N
proc wiring::ac_deck {header ports body bias} {
    variable cell
    if {$ports ne $wiring::ports} {
        error "unit_wiring: $cell has ports '$ports', not '$wiring::ports'"
    }
    set probe_ports "$ports ctrl"
    lappend d "* unit_wiring: $cell node capacitance by AC, minus bare devices"
    lappend d ".include $header"
    lappend d ".param vbias = $bias"
    lappend d ".subckt ${cell}_probe $probe_ports"
    foreach line $body { lappend d $line }
    lappend d ".ends"
    foreach node {p n} {
        set f [fingers $body $node]
        if {[llength $f] == 0} {
            error "unit_wiring: no [unit model] device has its gate on [string toupper $node]"
        }
        lappend d ".subckt bare_$node $probe_ports"
        foreach line $f { lappend d $line }
        lappend d ".ends"
    }

    # Off state: AN = BN = 0, CN = 1, control held high
    lappend d "vdd  vdd 0 {vdd}"
    foreach {tag drive} {p p n n} {
        foreach kind {unit bare} {
            set sub [expr {$kind eq "unit" ? "${cell}_probe" : "bare_$drive"}]
            set k "${kind}_$tag"
            set acp [expr {$drive eq "p" ? "ac 1" : ""}]
            set acn [expr {$drive eq "n" ? "ac 1" : ""}]
            lappend d "vp_$k p_$k 0 dc {vbias} $acp"
            lappend d "vn_$k n_$k 0 dc {vbias} $acn"
            lappend d "vc_$k c_$k 0 dc {vdd}"
            lappend d "x_$k p_$k n_$k 0 0 vdd vdd 0 c_$k $sub"
        }
    }

    lappend d ".control"
    lappend d "ac lin 1 915e6 915e6"
    lappend d "let w = 2 * pi * frequency"
    lappend d "let p_ac_ff = real(imag(-i(vp_unit_p) + i(vp_bare_p)) / w * 1e15)"
    lappend d "let n_ac_ff = real(imag(-i(vn_unit_n) + i(vn_bare_n)) / w * 1e15)"
    lappend d "print p_ac_ff n_ac_ff"
    lappend d ".endc"
    lappend d ".end"
    return [join $d "\n"]
}

# Figures of an ngspice log; an error line or a missing one fails
proc wiring::ac_figures {log} {
    set out [dict create]
    foreach line [split $log "\n"] {
        if {[regexp -nocase {\merror\M} $line]} {
            error "unit_wiring: ngspice: $line"
        }
        if {[regexp {^([pn]_ac_ff) = (\S+)$} $line -> k v]} {
            if {[catch {sizing::number $v $k}]} {
                error "unit_wiring: ngspice printed $k = $v"
            }
            dict set out $k $v
        }
    }
    foreach k {p_ac_ff n_ac_ff} {
        if {![dict exists $out $k]} {
            error "unit_wiring: ngspice printed no $k"
        }
    }
    return $out
}

# ------------------------------------------------------------
# Main
# ------------------------------------------------------------

proc wiring::main {argv} {
    global env
    variable cell
    if {[llength $argv] > 1} {
        error "unit_wiring: usage: tclsh benches/unit_wiring.tcl ?CELL?"
    }
    if {[llength $argv] == 1} { use [lindex $argv 0] }
    foreach v {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_HEADER SPICE_USERINIT_DIR} {
        if {![info exists env($v)] || $env($v) eq ""} {
            error "unit_wiring: $v is not set"
        }
    }
    foreach f [list $env(SIGNOFF_HEADER) [file join $env(SPICE_USERINIT_DIR) .spiceinit]] {
        if {![file readable $f]} {
            error "unit_wiring: $f is missing"
        }
    }
    uplevel #0 [list source [file join [pwd] layout sizes.tcl]]

    lassign [read_subckt $env(SIGNOFF_NETLIST) $cell] ports body
    set caps [caps $body]
    set tables [dict create]
    foreach node {p n} {
        dict set tables $node [table $caps $node]
        foreach line [figures [dict get $tables $node] $node] { puts $line }
    }

    set deck [file join $env(SIGNOFF_DIR) wiring_ac.sp]
    set fh [open $deck w]
    puts $fh [ac_deck $env(SIGNOFF_HEADER) $ports $body [set ::boavar::size::[unit bias]]]
    close $fh
    cd $env(SIGNOFF_DIR)
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        error "unit_wiring: ngspice failed on $deck: [lindex [split $log \n] end]"
    }
    set fh [open wiring_ac.log w]
    puts $fh $log
    close $fh

    set ac [ac_figures $log]
    set pairs {}
    foreach node {p n} {
        set v [dict get $ac ${node}_ac_ff]
        puts [format "%s_ac_ff = %.6g" $node $v]
        lappend pairs [dict get $tables $node total] $v
    }
    puts [format "ac_err_pct = %.4g" [err_pct $pairs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
