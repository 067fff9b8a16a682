# ============================================================
# coarse.tcl  Coarse or fine bank composed at all 256 codes
# ============================================================
#
# Usage: tclsh benches/coarse.tcl [coarse_bank | fine_bank]
#        (a signoff command bench; coarse_bank when none is named)
#
# Composes the extracted bank at every code from three decks cut
# from its netlist (architecture 3.1, 3.5 items 4 to 6), each one
# ngspice process in $SIGNOFF_DIR with $SIGNOFF_HEADER:
#   ac     varactors, series capacitors, bias and wiring, every
#          unit's labelled control on a source of its own: AC at
#          915 MHz driven from LP alone and from LN alone, with all
#          controls low, then all high. Each control's current gives
#          that unit's admittance to P and to N in both states.
#   dec    the decoders with their lines as drawn, one operating
#          point a code: 16 codes with the row bits equal to the
#          column bits when no net joins the row and column
#          decoders, else all 256
#   gates  every unit gate with its own sources on its lines, one
#          operating point for each distinct set of line levels
#          (to 1 mV) that the unit sees over the 256 codes; all
#          units at once
# The composition (benches/coarse_math.tcl) takes each unit's state
# at every code from its labelled control in the gates deck, high
# above VDD/2, and builds the bank's capacitance at every code, so
# a unit that never switches gives a zero step and two units that
# switch together a double step.
#
# Banks:
#   coarse_bank  code C[7:0]; the varactors are the cap_var_lvt.
#                Without a mismatch seed (a nominal corner) a
#                fourth deck runs benches/bank_ac.sp with
#                all_codes = 1 on the whole netlist and the
#                composition is held against its 17 codes.
#   fine_bank    code F[7:0]; the varactors are the nfets gated by
#                bank node P or N, taken out before the gates are
#                grouped. In the ac deck each unit's varactor bodies
#                leave VSS for a node of their own on a 0 V source,
#                and the unit's current is its control's plus its
#                body's: the gate couples to the p-well as well
#                (design review DR29). benches/fine_ac.sp holds the
#                composition at every corner.
#
# Each control net gets 1 TOhm to VSS in the DC decks, and every
# other net of a deck 1 TOhm too, so that an opened control or a
# floating line reads a defined level. Transistors whose terminals
# all sit on supplies, and those not reached from the code inputs
# outside the unit gates (the dummies' gates), are dropped; the
# varactors sit in the ac deck alone.
#
# Prints:
#   dnl_max_lsb, dnl_min_lsb   greatest and least step DNL
#   monotonic                  1 when every step exceeds 1e-3 LSB
#   step_max_ff, step_max_code, step_min_ff, step_min_code
#                              greatest and least step, code k for
#                              the step from k-1 to k
#   lsb_ff                     mean of the 255 steps
#   c_comp0_pf, c_comp255_pf   composed ends
#   switch_errors              codes whose high units are not the
#                              previous code's plus one
#   ctrl_undecided             unit-codes with a control between
#                              10% and 90% of VDD
#   dropped_devices, ungated_units
# for fine_bank also, after c_comp255_pf
#   step_min_af, step_max_af   least and greatest step in aF
#   lsb_af                     mean step in aF
#   span_ff                    composed C(0) - C(255)
#   c_comp128_pf               composed mid code
# and with the 17-code deck also what that deck prints, with
#   ac_dev_pct, ac_dev_code    greatest deviation of the
#                              composition from the 17-code AC
# The composed capacitance at every code goes to coarse_c.txt or
# fine_c.txt in $SIGNOFF_DIR.
# Each deck's wall time goes to stderr as "coarse: time DECK S".
# Exits 1 on an unknown bank, a missing input, a netlist that lacks
# the 255 labelled controls or its ports, an ngspice error, or a
# result line that does not parse.

set coarse_dir [file dirname [file normalize [info script]]]
source [file join $coarse_dir coarse_math.tcl]
source [file join $coarse_dir core.tcl]

namespace eval coarse {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable freq  915e6
    variable tera  1e12
    variable rows  16
    variable cols  16

    # Banks: code word, 17-code deck, capacitance table, and 1 for
    # nfet varactors whose bodies split in the ac deck
    variable banks {
        coarse_bank {word C deck bank_ac.sp table coarse_c.txt fine 0}
        fine_bank   {word F deck fine_ac.sp table fine_c.txt   fine 1}
    }
}

# Set the bank that the procedures below read: bank, word, ports,
# deck, table and fine
proc coarse::use {name} {
    variable banks
    variable bank
    variable word
    variable ports
    variable deck
    variable table
    variable fine
    if {![dict exists $banks $name]} {
        error "coarse: no bank '$name', only [join [dict keys $banks] { or }]"
    }
    set bank $name
    dict with banks $name {}
    set ports [list VDD VSS LP LN {*}[lmap b {7 6 5 4 3 2 1 0} { string cat $word $b }]]
}
coarse::use coarse_bank

# ------------------------------------------------------------
# Netlist
# ------------------------------------------------------------

# Ports and device lines (word lists) of the bank's subcircuit
proc coarse::read_bank {path} {
    variable bank
    if {![file readable $path]} { error "coarse: netlist $path not found" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]
    set in 0
    set ports {}
    set body {}
    foreach line [split $text "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $bank} {
            set in 1
            set ports [lrange $w 2 end]
            continue
        }
        if {!$in || ![llength $w] || [string match {\**} [lindex $w 0]]} { continue }
        if {[string tolower [lindex $w 0]] eq ".ends"} {
            case_clash $ports $body
            return [list $ports $body]
        }
        if {![regexp {^[XxCcRr]} [lindex $w 0]]} {
            error "coarse: unexpected line in $bank: [join $w]"
        }
        lappend body $w
    }
    error "coarse: no complete .subckt $bank in $path"
}

# ngspice folds case, so two nets whose names differ only in case
# would be joined in every deck: refuse them
proc coarse::case_clash {ports body} {
    set seen [dict create]
    foreach n $ports { dict set seen [string tolower $n] $n }
    foreach w $body {
        foreach n [lindex [terms $w] 0] {
            set k [string tolower $n]
            if {[dict exists $seen $k] && [dict get $seen $k] ne $n} {
                error "coarse: nets [dict get $seen $k] and $n differ only in case"
            }
            dict set seen $k $n
        }
    }
}

# Terminals and model of a device line
proc coarse::terms {w} {
    if {[regexp {^[CcRrVv]} [lindex $w 0]]} {
        if {[llength $w] < 4} { error "coarse: short line: [join $w]" }
        return [list [lrange $w 1 2] ""]
    }
    set t {}
    foreach x [lrange $w 1 end] {
        if {[string match sky130_fd_pr__* $x]} { return [list $t $x] }
        lappend t $x
    }
    error "coarse: no kit model on line: [join $w]"
}

proc coarse::supply {n} { expr {$n in {VDD VSS}} }

# A finite real number
proc coarse::number {x} { expr {[string is double -strict $x] && $x == $x && abs($x) != Inf} }

# Sort the devices: dict passive (the ac deck's devices), gates
# (unit -> lines), decoder, lines (unit -> its line nets), ctrl
# (unit -> net), bodies (unit -> its varactors whose bodies split,
# fine bank only), dropped (a count) and ungated (units whose
# control no transistor drives)
proc coarse::sort_bank {body} {
    variable rows
    variable cols
    variable word
    variable fine
    set passive {}
    set fets    {}
    set idle    0
    foreach w $body {
        lassign [terms $w] t model
        if {[llength [lmap n $t { expr {[supply $n] ? [continue] : $n} }]] == 0} {
            incr idle
        } elseif {[string match *fet* $model]} {
            if {[llength $t] != 4} { error "coarse: transistor without four terminals: [join $w]" }
            if {$fine && [varactor $w]} {
                # Out before the grouping, which would join it to
                # its unit's gate through the control net
                lappend passive $w
            } else {
                lappend fets $w
            }
        } else {
            lappend passive $w
        }
    }

    # Labelled controls of the 255 live units
    set ctrl [dict create]
    foreach w $passive {
        foreach n [lindex [terms $w] 0] {
            if {[regexp {^xu(\d+)_(\d+)_ctrl$} $n -> r c]} { dict set ctrl $r,$c $n }
        }
    }
    set want {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {$r < $rows - 1 || $c < $cols - 1} { lappend want $r,$c }
        }
    }
    set missing [lmap u $want { expr {[dict exists $ctrl $u] ? [continue] : $u} }]
    if {[llength $missing]} {
        error "coarse: [llength $missing] unit controls have no label on a varactor, first xu[string map {, _} [lindex $missing 0]]_ctrl"
    }
    if {[dict size $ctrl] != [llength $want]} {
        error "coarse: [dict size $ctrl] labelled controls, not [llength $want]"
    }
    set bodies [dict create]
    if {$fine} { set bodies [split_bodies $body $passive $ctrl] }

    # Channel-connected groups: transistors joined through drain and
    # source nets off the supplies. Only the top cell's labels survive
    # a faulted layout's extraction, so groups are found by structure
    set parent [dict create]
    set groups [dict create]
    set idle_fet 0
    foreach w $fets {
        lassign [lindex [terms $w] 0] d g src
        set ch [lmap n [list $d $src] { expr {[supply $n] ? [continue] : $n} }]
        if {![llength $ch]} { incr idle_fet; continue }
        foreach n $ch { if {![dict exists $parent $n]} { dict set parent $n $n } }
        set r0 [root parent [lindex $ch 0]]
        foreach n [lrange $ch 1 end] {
            set r [root parent $n]
            if {$r ne $r0} { dict set parent $r $r0 }
        }
        dict lappend groups [lindex $ch 0] $w
    }
    set group [dict create]
    dict for {n ws} $groups { dict lappend group [root parent $n] {*}$ws }

    # Unit gates: the group that drives a labelled control
    set owner [dict create]
    dict for {u n} $ctrl {
        if {[dict exists $parent $n]} { dict lappend owner [root parent $n] $u }
    }
    set gates [dict create]
    set other [dict create]
    dict for {r ws} $group {
        if {[dict exists $owner $r]} {
            set us [dict get $owner $r]
            if {[llength $us] > 1} { error "coarse: one gate drives the controls of units [join $us {, }]" }
            dict set gates [lindex $us 0] $ws
        } else {
            dict set other $r $ws
        }
    }

    # Line nets of each unit: its gates' gate terminals off the supplies
    set lines [dict create]
    set inputs [dict create]
    foreach u $want {
        set ln {}
        if {[dict exists $gates $u]} {
            foreach w [dict get $gates $u] {
                set g [lindex [terms $w] 0 1]
                if {![supply $g]} { lappend ln $g; dict set inputs $g 1 }
            }
        }
        dict set lines $u [lsort -unique $ln]
    }

    # Decoders: groups reached from the code inputs through gate
    # inputs that lead on to a unit's line; the rest (the dummies'
    # gates, a gate cut off its control) are dropped
    set gin  [dict create]
    set gout [dict create]
    dict for {r ws} $other {
        set i {}
        set o {}
        foreach w $ws {
            lassign [lindex [terms $w] 0] d g src
            if {![supply $g]} { lappend i $g }
            foreach n [list $d $src] { if {![supply $n]} { lappend o $n } }
        }
        dict set gin $r [lsort -unique $i]
        dict set gout $r [lsort -unique $o]
    }
    set start [dict create]
    foreach b {0 1 2 3 4 5 6 7} { dict set start $word$b 1 }
    set fwd  [spread $gin $gout $start [dict keys $gin]]
    set back [spread $gout $gin $inputs [dict keys $fwd]]
    set decoder {}
    set dropped $idle_fet
    dict for {r ws} $other {
        if {[dict exists $back $r]} { lappend decoder {*}$ws } else { incr dropped [llength $ws] }
    }
    set ungated [lmap u $want { expr {[dict exists $gates $u] ? [continue] : $u} }]
    dict create passive $passive gates $gates decoder $decoder lines $lines ctrl $ctrl \
        bodies $bodies dropped [expr {$idle + $dropped}] ungated $ungated
}

# A fine varactor: an nfet gated by bank node P or N
proc coarse::varactor {w} {
    lassign [terms $w] t model
    expr {[string match *nfet* $model] && [string tolower [lindex $t 1]] in {p n}}
}

# Body node of a unit's split varactors, by its control net; its
# source in the ac deck is the node's name after a v
proc coarse::body_net {n} { return b_$n }

# Fine varactors of each unit (unit -> device names): those whose
# channel lies on the unit's labelled control. Fails on a varactor
# whose drain and source differ, a DC path that no deck holds, on
# a unit varactor's body off VSS, and on a body name in use
proc coarse::split_bodies {body passive ctrl} {
    set unit [dict create]
    dict for {u n} $ctrl { dict set unit $n $u }
    set nets [dict create]
    foreach w $body {
        foreach n [lindex [terms $w] 0] { dict set nets [string tolower $n] 1 }
    }
    foreach n [dict values $ctrl] {
        if {[dict exists $nets [string tolower [body_net $n]]]} {
            error "coarse: net [body_net $n] of a split body is already in the netlist"
        }
    }
    set bodies [dict create]
    foreach w $passive {
        if {![varactor $w]} continue
        lassign [lindex [terms $w] 0] d g src b
        if {$d ne $src} {
            error "coarse: varactor [lindex $w 0] has drain $d and source $src; its channel is a DC path no deck holds"
        }
        if {![dict exists $unit $d]} continue
        if {$b ne "VSS"} { error "coarse: varactor [lindex $w 0] of $d has its body on $b, not VSS" }
        dict lappend bodies [dict get $unit $d] [lindex $w 0]
    }
    return $bodies
}

# Groups reached from the nets in seed: a group among those allowed
# joins when one of its nets in from is reached, and its nets in to
# are reached in turn (from and to: group -> nets)
proc coarse::spread {from to seed allowed} {
    set reach $seed
    set got [dict create]
    set grew 1
    while {$grew} {
        set grew 0
        foreach r $allowed {
            if {[dict exists $got $r]} continue
            foreach n [dict get $from $r] {
                if {[dict exists $reach $n]} {
                    dict set got $r 1
                    foreach m [dict get $to $r] { dict set reach $m 1 }
                    set grew 1
                    break
                }
            }
        }
    }
    return $got
}

# Root of a net in a union-find table held by the caller
proc coarse::root {parentVar n} {
    upvar 1 $parentVar p
    while {[dict get $p $n] ne $n} { set n [dict get $p $n] }
    return $n
}

# Components of the decoder deck's nets: 1 when a net joins a row
# input (bits 7 to 4) to a column input (bits 3 to 0)
proc coarse::decoders_joined {decoder} {
    variable word
    set parent [dict create]
    set find {apply {{parentVar n} {
        upvar 1 $parentVar p
        while {[dict exists $p $n] && [dict get $p $n] ne $n} { set n [dict get $p $n] }
        return $n
    }}}
    foreach w $decoder {
        set t [lmap n [lindex [terms $w] 0] { expr {[supply $n] ? [continue] : $n} }]
        foreach n $t { if {![dict exists $parent $n]} { dict set parent $n $n } }
        set r0 [{*}$find parent [lindex $t 0]]
        foreach n [lrange $t 1 end] {
            set r [{*}$find parent $n]
            if {$r ne $r0} { dict set parent $r $r0 }
        }
    }
    set high {}
    foreach b {7 6 5 4} { if {[dict exists $parent $word$b]} { lappend high [{*}$find parent $word$b] } }
    foreach b {3 2 1 0} {
        if {[dict exists $parent $word$b] && [{*}$find parent $word$b] in $high} { return 1 }
    }
    return 0
}

# ------------------------------------------------------------
# Decks
# ------------------------------------------------------------

# Deck lines from word lists, with 1 TOhm from every net not on a
# supply or in skip to VSS, and VSS on ground
proc coarse::flat {lines skip} {
    variable tera
    set nets [dict create]
    foreach w $lines {
        foreach n [lindex [terms $w] 0] {
            if {![supply $n] && $n ni $skip} { dict set nets $n 1 }
        }
    }
    set out [list "vgnd VSS 0 0"]
    foreach w $lines { lappend out [join $w " "] }
    set k 0
    foreach n [dict keys $nets] { lappend out "Rtera[incr k] $n VSS $tera" }
    join $out "\n"
}

# First word of the decks' title lines: coarse or fine
proc coarse::title {} {
    variable bank
    string map {_bank ""} $bank
}

proc coarse::write {dir name text} {
    set path [file join $dir $name.sp]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

# Run ngspice on a deck in dir, its output to NAME.log and its
# messages to NAME.err, kept apart because ngspice writes notes to
# stderr in the middle of printed lines; neither may hold an error
proc coarse::run {dir name} {
    set t0 [clock milliseconds]
    set code [catch {exec sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2> "$2.err"} sh $dir $name} msg]
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set log ""
    set err ""
    foreach part {log err} {
        set path [file join $dir $name.$part]
        if {![file readable $path]} { error "coarse: ngspice left no $path: $msg" }
        set fh [open $path]
        set $part [read $fh]
        close $fh
    }
    set bad [core::log_errors "$log\n$err"]
    if {[llength $bad]} { error "coarse: ngspice: [lindex $bad 0]; see [file join $dir $name].log and .err" }
    if {$code} { error "coarse: ngspice failed on deck $name; see [file join $dir $name].log and .err" }
    puts stderr [format "coarse: time %-6s %6.1f s" $name $s]
    return $log
}

# "v(NET) = VALUE" lines of a log after each "@op K" marker:
# list of dicts net -> volts, one per marker
proc coarse::op_levels {log nets count} {
    set out {}
    set open 0
    foreach line [split $log "\n"] {
        if {[regexp {^@op (\d+)$} $line -> k]} {
            if {$open} { lappend out $cur }
            set cur [dict create]
            set open 1
        } elseif {$open && [regexp {^v\(([^)]+)\) = (\S+)$} $line -> n v]} {
            if {![number $v]} { error "coarse: unreadable level '$line'" }
            dict set cur $n $v
        }
    }
    if {$open} { lappend out $cur }
    if {[llength $out] != $count} { error "coarse: [llength $out] operating points read, not $count" }
    foreach d $out {
        foreach n $nets {
            if {![dict exists $d [string tolower $n]]} { error "coarse: no level of $n in an operating point" }
        }
    }
    return $out
}

# Echo lines that print each net's level as "v(net) = value";
# ngspice's print of 255 names took 0.8 s an operating point, echo
# next to nothing
proc coarse::levels {nets} {
    join [lmap n $nets { string cat "echo v([string tolower $n]) = \$&v($n)" }] "\n"
}

# AC deck and its four records: i(vlp) i(vln) v(p) v(n), then each
# control source's current and in a fine bank each body source's,
# both in unit order
proc coarse::ac_deck {dir header sorted vdd} {
    variable freq
    variable word
    variable fine
    set ctrl  [dict get $sorted ctrl]
    set split [dict create]
    dict for {u names} [dict get $sorted bodies] {
        foreach x $names { dict set split $x [body_net [dict get $ctrl $u]] }
    }
    set devices [lmap w [dict get $sorted passive] {
        set x [lindex $w 0]
        expr {[dict exists $split $x] ? [lreplace $w 4 4 [dict get $split $x]] : $w}
    }]
    set src {}
    dict for {u n} $ctrl { lappend src [list v_$n $n VSS dc 0] }
    if {$fine} {
        dict for {u n} $ctrl { lappend src [list v[body_net $n] [body_net $n] VSS dc 0] }
    }
    set text "* [title] ac\n.include $header\n[flat [concat $devices $src] {}]\n"
    append text "vsup VDD 0 $vdd\nvlp LP 0 dc [expr {$vdd / 2.0}] ac 1\nvln LN 0 dc [expr {$vdd / 2.0}] ac 0\n"
    foreach b {7 6 5 4 3 2 1 0} { append text "vc$b $word$b 0 0\n" }
    if {$fine} {
        append text ".nodeset v(p)=$vdd v(n)=$vdd\n"
    } else {
        append text ".nodeset v(p)=0.75 v(n)=0.75 v(vg)=0.75\n"
    }
    append text ".option klu\n.control\n"
    set vecs "i(vlp) i(vln) v(p) v(n)"
    dict for {u n} $ctrl { append vecs " i(v_$n)" }
    if {$fine} {
        dict for {u n} $ctrl { append vecs " i(v[body_net $n])" }
    }
    foreach state {low high} {
        if {$state eq "high"} {
            dict for {u n} $ctrl { append text "alter v_$n dc = $vdd\n" }
        }
        foreach {drive on off} {lp vlp vln ln vln vlp} {
            append text "alter $on ac = 1\nalter $off ac = 0\nac lin 1 $freq $freq\n"
            append text "wrdata ac_${state}_$drive.txt $vecs\ndestroy all\n"
        }
    }
    append text ".endc\n.end\n"
    write $dir ac $text
}

# One wrdata record: complex values in vector order
proc coarse::read_record {path count} {
    if {![file readable $path]} { error "coarse: AC record $path missing" }
    set fh [open $path]
    set w [regexp -all -inline {\S+} [read $fh]]
    close $fh
    if {[llength $w] != 3 * $count} { error "coarse: $path holds [llength $w] numbers, not [expr {3 * $count}]" }
    set out {}
    foreach {f re im} $w {
        if {![number $re] || ![number $im]} { error "coarse: unreadable number in $path" }
        lappend out [list $re $im]
    }
    return $out
}

# Decoder deck: operating points at the given codes
proc coarse::dec_deck {dir header sorted vdd codes readnets} {
    variable tera
    variable word
    set bits [lmap b {0 1 2 3 4 5 6 7} { string cat $word $b }]
    set text "* [title] dec\n.include $header\n[flat [dict get $sorted decoder] $bits]\n"
    set k 0
    foreach n $readnets { append text "Rline[incr k] $n VSS $tera\n" }
    append text "vsup VDD 0 $vdd\n"
    foreach b {7 6 5 4 3 2 1 0} { append text "vc$b $word$b 0 0\n" }
    append text ".option klu\n.control\n"
    set probe [levels $readnets]
    set j 0
    foreach code $codes {
        foreach b {7 6 5 4 3 2 1 0} {
            append text "alter vc$b dc = [expr {($code >> $b) & 1 ? $vdd : 0}]\n"
        }
        append text "op\necho @op [incr j]\n$probe\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    write $dir dec $text
}

# Gate deck: each unit's line nets renamed to its own sources
proc coarse::gate_deck {dir header sorted vdd ops} {
    variable tera
    set lines {}
    set src   {}
    dict for {u ws} [dict get $sorted gates] {
        set tag [string map {, _} $u]
        set map {}
        foreach n [dict get $sorted lines $u] { lappend map $n "l${tag}_$n" }
        foreach w $ws {
            lassign [terms $w] t model
            set i [lsearch -exact $w $model]
            lappend lines [concat [lindex $w 0] [lmap n $t { expr {[dict exists $map $n] ? [dict get $map $n] : $n} }] [lrange $w $i end]]
        }
        foreach n [dict get $sorted lines $u] {
            lappend src [list vl${tag}_$n l${tag}_$n VSS dc [dict get [lindex $ops 0] vl${tag}_$n]]
        }
    }
    set text "* [title] gates\n.include $header\n[flat [concat $lines $src] {}]\n"
    set k 0
    dict for {u n} [dict get $sorted ctrl] { append text "Rctrl[incr k] $n VSS $tera\n" }
    append text "vsup VDD 0 $vdd\n.option klu\n.control\n"
    set probe [levels [dict values [dict get $sorted ctrl]]]
    set j 0
    set prev [lindex $ops 0]
    foreach op $ops {
        dict for {name v} $op {
            if {$v != [dict get $prev $name]} { append text "alter $name dc = $v\n" }
        }
        set prev $op
        append text "op\necho @op [incr j]\n$probe\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    write $dir gates $text
}

# ------------------------------------------------------------
# Bench
# ------------------------------------------------------------

# Netlist read, its ports checked and its devices sorted
proc coarse::load {path} {
    variable bank
    variable ports
    lassign [read_bank $path] got body
    if {$got ne $ports} { error "coarse: $bank ports are '$got', not '$ports'" }
    sort_bank $body
}

# Current of unit i in an AC record of nu units: its control
# source's, plus its body source's in a fine bank
proc coarse::unit_current {record i nu} {
    variable fine
    set x [lindex $record [expr {4 + $i}]]
    if {$fine} { set x [cmath::add $x [lindex $record [expr {4 + $nu + $i}]]] }
    return $x
}

# AC deck run and read: {net dy}, the reduced network and each
# unit's change {dyP dyN} from low to high in unit order
proc coarse::ac_units {dir header sorted vdd} {
    variable fine
    set nu [dict size [dict get $sorted ctrl]]
    ac_deck $dir $header $sorted $vdd
    run $dir ac
    set rec [dict create]
    foreach state {low high} {
        foreach drive {lp ln} {
            dict set rec $state $drive [read_record [file join $dir ac_${state}_$drive.txt] [expr {4 + ($fine ? 2 : 1) * $nu}]]
        }
    }
    set y [dict create]
    set t [dict create]
    foreach state {low high} {
        lassign [lrange [dict get $rec $state lp] 0 3] ilp_lp iln_lp vp_lp vn_lp
        lassign [lrange [dict get $rec $state ln] 0 3] ilp_ln iln_ln vp_ln vn_ln
        set neg {apply {{x} { list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}] }}}
        dict set y $state [list [{*}$neg $ilp_lp] [{*}$neg $ilp_ln] [{*}$neg $iln_lp] [{*}$neg $iln_ln]]
        dict set t $state [list $vp_lp $vp_ln $vn_lp $vn_ln]
    }
    set dy {}
    set dp {0 0}
    set dn {0 0}
    for {set i 0} {$i < $nu} {incr i} {
        set yl [cmath::unit_y [list [unit_current [dict get $rec low lp] $i $nu] [unit_current [dict get $rec low ln] $i $nu]] [dict get $t low]]
        set yh [cmath::unit_y [list [unit_current [dict get $rec high lp] $i $nu] [unit_current [dict get $rec high ln] $i $nu]] [dict get $t high]]
        set d [list [cmath::sub [lindex $yh 0] [lindex $yl 0]] [cmath::sub [lindex $yh 1] [lindex $yl 1]]]
        lappend dy $d
        set dp [cmath::add $dp [lindex $d 0]]
        set dn [cmath::add $dn [lindex $d 1]]
    }
    list [cmath::network [dict get $y low] [dict get $t low] [dict get $y high] [dict get $t high] [cmath::diag $dp $dn]] $dy
}

# Print lines of the step figures; for a fine bank also the steps
# in aF, the span and the mid code, which need all 256 codes
proc coarse::step_lines {c} {
    variable fine
    set f [cmath::figures $c]
    set out [list \
        [format "dnl_max_lsb = %.6f" [dict get $f dnl_max]] \
        [format "dnl_min_lsb = %.6f" [dict get $f dnl_min]] \
        [format "dnl_max_code = %d" [dict get $f dnl_max_code]] \
        [format "dnl_min_code = %d" [dict get $f dnl_min_code]] \
        [format "monotonic = %d" [dict get $f monotonic]] \
        [format "step_max_ff = %.6f" [expr {[dict get $f step_max] * 1e15}]] \
        [format "step_max_code = %d" [dict get $f step_max_code]] \
        [format "step_min_ff = %.6f" [expr {[dict get $f step_min] * 1e15}]] \
        [format "step_min_code = %d" [dict get $f step_min_code]] \
        [format "lsb_ff = %.6f" [expr {[dict get $f lsb] * 1e15}]] \
        [format "c_comp0_pf = %.6f" [expr {[lindex $c 0] * 1e12}]] \
        [format "c_comp255_pf = %.6f" [expr {[lindex $c end] * 1e12}]]]
    if {$fine} {
        if {[llength $c] != 256} { error "coarse: [llength $c] composed codes, not 256" }
        lappend out \
            [format "step_min_af = %.3f" [expr {[dict get $f step_min] * 1e18}]] \
            [format "step_max_af = %.3f" [expr {[dict get $f step_max] * 1e18}]] \
            [format "lsb_af = %.3f" [expr {[dict get $f lsb] * 1e18}]] \
            [format "span_ff = %.6f" [expr {([lindex $c 0] - [lindex $c end]) * 1e15}]] \
            [format "c_comp128_pf = %.6f" [expr {[lindex $c 128] * 1e12}]]
    }
    return $out
}

proc coarse::main {args} {
    global env
    variable freq
    variable root
    variable deck
    variable table
    variable fine
    if {[llength $args] > 1} { error "coarse: usage: tclsh benches/coarse.tcl \[coarse_bank | fine_bank\]" }
    use [expr {[llength $args] ? [lindex $args 0] : "coarse_bank"}]
    foreach v {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDD SPICE_USERINIT_DIR} {
        if {![info exists env($v)] || $env($v) eq ""} { error "coarse: $v is not set" }
    }
    foreach f [list $env(SIGNOFF_HEADER) [file join $env(SPICE_USERINIT_DIR) .spiceinit]] {
        if {![file readable $f]} { error "coarse: $f is missing" }
    }
    set vdd    $env(SIGNOFF_VDD)
    set dir    [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set seed   [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]

    set sorted [load $env(SIGNOFF_NETLIST)]
    set units  [dict keys [dict get $sorted ctrl]]

    # AC deck: unit admittances in both states
    lassign [ac_units $dir $header $sorted $vdd] net dy

    # Decoder deck: line levels at every code
    set readnets {}
    dict for {u ln} [dict get $sorted lines] { lappend readnets {*}$ln }
    set readnets [lsort -unique $readnets]
    set joined [decoders_joined [dict get $sorted decoder]]
    set codes {}
    if {$joined} {
        for {set k 0} {$k < 256} {incr k} { lappend codes $k }
    } else {
        for {set k 0} {$k < 16} {incr k} { lappend codes [expr {$k * 17}] }
    }
    dec_deck $dir $header $sorted $vdd $codes $readnets
    set dec [op_levels [run $dir dec] $readnets [llength $codes]]
    set level [dict create]
    for {set k 0} {$k < 256} {incr k} {
        if {$joined} {
            dict set level $k [lindex $dec $k]
        } else {
            # Row nets from the op at the row code, the rest at the column code
            set row [lindex $dec [expr {$k >> 4}]]
            set col [lindex $dec [expr {$k & 15}]]
            set d [dict create]
            foreach n $readnets {
                set key [string tolower $n]
                set side [expr {[row_net $sorted $n] ? $row : $col}]
                dict set d $n [dict get $side $key]
            }
            dict set level $k $d
        }
    }

    # Gate deck: each unit's distinct line levels
    set pick [dict create]
    set nops 0
    foreach u $units {
        set seen [dict create]
        for {set k 0} {$k < 256} {incr k} {
            set key [lmap n [dict get $sorted lines $u] { expr {round([dict get $level $k $n] * 1000)} }]
            if {![dict exists $seen $key]} { dict set seen $key [dict size $seen] }
            dict set pick $u $k [dict get $seen $key]
        }
        dict set pick $u sets [dict keys $seen]
        set nops [expr {max($nops, [dict size $seen])}]
    }
    set ops {}
    for {set j 0} {$j < $nops} {incr j} {
        set op [dict create]
        foreach u $units {
            set sets [dict get $pick $u sets]
            set key  [lindex $sets [expr {min($j, [llength $sets] - 1)}]]
            set tag  [string map {, _} $u]
            foreach n [dict get $sorted lines $u] mv $key { dict set op vl${tag}_$n [expr {$mv / 1000.0}] }
        }
        lappend ops $op
    }
    gate_deck $dir $header $sorted $vdd $ops
    set gl [op_levels [run $dir gates] [dict values [dict get $sorted ctrl]] $nops]

    # States and composition
    set high {}
    set undecided 0
    for {set k 0} {$k < 256} {incr k} {
        set set {}
        set i 0
        foreach u $units {
            set j [expr {min([dict get $pick $u $k], [llength [dict get $pick $u sets]] - 1)}]
            set v [dict get [lindex $gl $j] [string tolower [dict get $sorted ctrl $u]]]
            if {$v > 0.5 * $vdd} { lappend set $i }
            if {$v > 0.1 * $vdd && $v < 0.9 * $vdd} { incr undecided }
            incr i
        }
        lappend high $set
    }
    set omega [expr {2 * acos(-1) * $freq}]
    set c [cmath::compose $net $dy $high $omega]
    puts [join [step_lines $c] "\n"]
    puts [format "switch_errors = %d" [cmath::switch_errors $high]]
    puts [format "ctrl_undecided = %d" $undecided]
    puts [format "dropped_devices = %d" [dict get $sorted dropped]]
    puts [format "ungated_units = %d" [llength [dict get $sorted ungated]]]

    # Composed capacitance at every code, for the datasheet
    set fh [open [file join $dir $table] w]
    set k 0
    foreach x $c { puts $fh [format "%d %.9e" $k $x]; incr k }
    close $fh

    # The 17 codes on the whole netlist: the coarse bank at nominal
    # corners, the fine bank (no samples) at every corner
    if {$fine || $seed eq ""} {
        set fh [open [file join $root benches $deck]]
        set whole [read $fh]
        close $fh
        if {![regsub -line {^\.param all_codes = 0$} $whole ".param all_codes = 1" whole]} {
            error "coarse: benches/$deck has no '.param all_codes = 0' line"
        }
        set text "* [title] whole\n.include $header\n.include [file normalize $env(SIGNOFF_NETLIST)]\n$whole"
        write $dir whole $text
        set log [run $dir whole]
        set ac [dict create]
        foreach line [split $log "\n"] {
            if {[regexp {^c_c(\d+)_pf = (\S+)$} $line -> code v]} { dict set ac $code [expr {$v * 1e-12}] }
            if {[regexp {^(\w+) = (\S+)$} $line -> name v]} { puts "$name = $v" }
        }
        if {[dict size $ac] != 17} { error "coarse: the whole deck printed [dict size $ac] codes, not 17" }
        lassign [cmath::deviation $c $ac] pct code
        puts [format "ac_dev_pct = %.4f" $pct]
        puts [format "ac_dev_code = %d" $code]
    }
}

# Row nets: those in the row decoder's component (reached from
# bits 7 to 4); computed once
proc coarse::row_net {sorted n} {
    variable row_nets
    variable word
    if {![info exists row_nets]} {
        set row_nets [dict create]
        foreach b {7 6 5 4} { dict set row_nets $word$b 1 }
        set grew 1
        while {$grew} {
            set grew 0
            foreach w [dict get $sorted decoder] {
                set t [lmap x [lindex [terms $w] 0] { expr {[supply $x] ? [continue] : $x} }]
                set hit 0
                foreach x $t { if {[dict exists $row_nets $x]} { set hit 1; break } }
                if {!$hit} { continue }
                foreach x $t {
                    if {![dict exists $row_nets $x]} { dict set row_nets $x 1; set grew 1 }
                }
            }
        }
    }
    dict exists $row_nets $n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coarse::main {*}$argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
