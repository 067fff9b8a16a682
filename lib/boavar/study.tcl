# ============================================================
# study.tcl  Unit study variants: tags and schematic netlists
# ============================================================
#
# Plain Tcl, for tclsh and Magic alike. A variant's tag is
# wWWWlLLLnN: finger width and length in hundredths of a um,
# three digits each, and the fingers a side, 1 to 99. Its
# netlist is the coarse_unit subcircuit that the xschem
# schematic gives at that geometry, one kit varactor a finger.

namespace eval boavar::study {}

# Tag to a parameter dictionary {w W l L nf N}, in um
proc boavar::study::parse_tag {tag} {
    if {![regexp {^w([0-9]{3})l([0-9]{3})n([1-9][0-9]?)$} $tag -> w l nf]} {
        error "boavar: variant tag '$tag' is not wWWWlLLLnN"
    }
    scan $w  %d w
    scan $l  %d l
    scan $nf %d nf
    if {$w == 0 || $l == 0} {
        error "boavar: variant tag '$tag' has a zero width or length"
    }
    return [dict create w [format %g [expr {$w / 100.0}]] \
                        l [format %g [expr {$l / 100.0}]] nf $nf]
}

# Parameter dictionary to its tag
proc boavar::study::tag {params} {
    return [format w%03dl%03dn%d \
        [expr {round([dict get $params w] * 100)}] \
        [expr {round([dict get $params l] * 100)}] [dict get $params nf]]
}

# Schematic netlist of coarse_unit at one geometry, followed by the
# unit_logic subcircuit text that xschem wrote
proc boavar::study::netlist {params logic_spice} {
    set w  [dict get $params w]
    set l  [dict get $params l]
    set nf [dict get $params nf]
    if {![regexp -line {^\.subckt unit_logic } $logic_spice]} {
        error "boavar: the unit_logic netlist holds no .subckt unit_logic"
    }
    set out "** coarse_unit study variant [tag $params], written by lib/boavar/study.tcl\n"
    append out ".subckt coarse_unit P N AN BN CN VDD VSS\n"
    append out "*.PININFO P:B N:B AN:I BN:I CN:I VDD:B VSS:B\n"
    foreach {side node} {P P N N} {
        for {set i [expr {$nf - 1}]} {$i >= 0} {incr i -1} {
            append out "XC${side}\[$i\] $node CTRL VSS sky130_fd_pr__cap_var_lvt W=$w L=$l VM=1 m=1\n"
        }
    }
    append out "xlogic AN BN CN CTRL VDD VSS unit_logic\n"
    append out ".ends\n\n"
    append out [string trimright $logic_spice]\n
    return $out
}
