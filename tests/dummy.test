# ============================================================
# dummy.test  Coarse unit dummy: tie-offs, pass-through lines, size
# ============================================================
#
# Draws the cases of tests/cases/dummy_draw.tcl in one Magic session
# and reads the flat netlists it extracts from the built dummy_coarse
# and coarse_unit. In the dummy no device terminal may sit on P, N,
# AN, BN or CN; the live unit, read by the same parser, has all five.
# Varactors: gate VSS, well VDD, substrate VSS. Logic: every gate on
# VSS, so the NMOS are off, the PMOS on, and the output is VDD.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set extdir [file join $root build test dummy ext]
file delete -force $extdir
catch {exec {*}$magic [file join $root tests cases dummy_draw.tcl] \
    < /dev/null 2>@1} out

set cases [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^DUMMY (\S+) (result|error) (.*)$} $line -> name kind value]} {
        dict set cases $name $kind [lindex $value 0]
    }
}

# Devices of a flat netlist: {model {terminals}} each; a device
# line without a kit model fails
proc devices {cell} {
    set fh [open [file join $::extdir $cell.spice]]
    set text [read $fh]
    close $fh
    set devs {}
    foreach line [split $text "\n"] {
        if {![regexp {^X} $line]} continue
        set terms {}
        set model ""
        foreach tok [lrange $line 1 end] {
            if {[string match sky130_fd_pr__* $tok]} { set model $tok; break }
            lappend terms $tok
        }
        if {$model eq ""} { error "no kit model in '$line'" }
        lappend devs [list $model $terms]
    }
    return $devs
}

proc on_lines {cell} {
    set hit {}
    foreach d [devices $cell] {
        foreach t [lindex $d 1] {
            if {$t in {P N AN BN CN}} { lappend hit $t }
        }
    }
    return [lsort -unique $hit]
}

proc err {name} {
    if {![dict exists $::cases $name error]} { return "no error" }
    return [dict get $::cases $name error]
}

test dummy-lines-free {no device terminal of the dummy on P, N, AN, BN or CN} -body {
    on_lines dummy_coarse
} -result {}

test unit-lines-used {the live unit's devices reach all five lines} -body {
    on_lines coarse_unit
} -result {AN BN CN N P}

test dummy-varactors {six varactors, gate VSS, well VDD, substrate VSS} -body {
    set r {}
    foreach d [devices dummy_coarse] {
        if {[lindex $d 0] eq "sky130_fd_pr__cap_var_lvt"} { lappend r [lindex $d 1] }
    }
    list [llength $r] [lsort -unique $r]
} -result {6 {{VSS VDD VSS}}}

test dummy-logic {logic gates all on VSS, no logic net outside VDD, VSS and its own nodes} -body {
    set gates {}
    set nets  {}
    set n 0
    foreach d [devices dummy_coarse] {
        if {![string match *fet_01v8_lvt [lindex $d 0]]} continue
        incr n
        lassign [lindex $d 1] dr g s b
        lappend gates $g
        foreach t [list $dr $s $b] {
            if {$t ni {VDD VSS} && ![string match unit_logic_0/* $t]} { lappend nets $t }
        }
    }
    list $n [lsort -unique $gates] $nets
} -result {6 VSS {}}

test dummy-output-high {the NMOS output device holds VDD on its drain, gate VSS} -body {
    set out {}
    foreach d [devices dummy_coarse] {
        lassign [lindex $d 1] dr g s b
        if {[lindex $d 0] eq "sky130_fd_pr__nfet_01v8_lvt" && $s eq "VSS" && $b eq "VSS" && $dr eq "VDD"} {
            lappend out $g
        }
    }
    set out
} -result VSS

test dummy-ports {the dummy keeps all seven port labels} -body {
    set fh [open [file join $extdir dummy_coarse.ext]]
    set ports {}
    foreach line [split [read $fh] "\n"] {
        if {[lindex $line 0] eq "port"} { lappend ports [lindex $line 1] }
    }
    close $fh
    lsort $ports
} -result {AN BN CN N P VDD VSS}

test dummy-size {a dummy has the unit's size, rows, rails and pins} -body {
    set a [dict remove [dict get $cases dummy_w300 result] dummy]
    set b [dict remove [dict get $cases unit_w300 result] dummy]
    list [dict get $cases dummy_w300 result dummy] [expr {$a eq $b}]
} -result {1 1}

test dummy-garbled {dummy other than 0 or 1 fails} -body {
    list [string match "*dummy 0 or 1, not '2'*" [err dummy_two]] \
         [string match "*dummy 0 or 1, not 'yes'*" [err dummy_text]]
} -result {1 1}

test dummy-no-generator {a dummy of a unit without a dummy mode or generator fails} -body {
    list [string match "*unit_logic draws no dummy*" [err dummy_logic]] \
         [string match "*'nosuch', which has no generator*" [err dummy_none]]
} -result {1 1}

test dummy-missing-netlist {a missing netlist fails} -body {
    devices no_such_cell
} -returnCodes error -match glob -result {*no_such_cell.spice*}

cleanupTests
