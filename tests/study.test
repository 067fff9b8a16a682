# ============================================================
# study.test  Unit study variants: tags and schematic netlists
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib boavar study.tcl]

set logic ".subckt unit_logic AN BN CN Y VDD VSS\nXMNA Y AN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42\n.ends\n"

test tag-parse {a tag gives W and L in um and the fingers a side} -body {
    boavar::study::parse_tag w107l035n6
} -result {w 1.07 l 0.35 nf 6}

test tag-leading-zero {digits with leading zeros are decimal, not octal} -body {
    boavar::study::parse_tag w090l008n12
} -result {w 0.9 l 0.08 nf 12}

test tag-round-trip {a dictionary gives back its tag} -body {
    boavar::study::tag [boavar::study::parse_tag w300l035n2]
} -result w300l035n2

test tag-short {a two-digit width fails} -body {
    boavar::study::parse_tag w20l035n3
} -returnCodes error -match glob -result {*is not wWWWlLLLnN}

test tag-no-fingers {no finger count fails} -body {
    boavar::study::parse_tag w200l035n
} -returnCodes error -match glob -result {*is not wWWWlLLLnN}

test tag-zero-fingers {zero fingers fails} -body {
    boavar::study::parse_tag w200l035n0
} -returnCodes error -match glob -result {*is not wWWWlLLLnN}

test tag-zero-length {a zero length fails} -body {
    boavar::study::parse_tag w200l000n3
} -returnCodes error -match glob -result {*zero width or length}

test tag-garbled {a garbled tag fails} -body {
    boavar::study::parse_tag coarse_unit
} -returnCodes error -match glob -result {*is not wWWWlLLLnN}

test netlist-devices {one varactor a finger a side, at the tag's size} -body {
    set text [boavar::study::netlist [boavar::study::parse_tag w250l050n3] $logic]
    list [regexp -all -line {^XCP\[\d\] P CTRL VSS sky130_fd_pr__cap_var_lvt W=2.5 L=0.5 } $text] \
         [regexp -all -line {^XCN\[\d\] N CTRL VSS sky130_fd_pr__cap_var_lvt W=2.5 L=0.5 } $text] \
         [regexp -all -line {cap_var_lvt} $text]
} -result {3 3 6}

test netlist-ports {the subcircuit keeps the port order and the logic on CTRL} -body {
    set text [boavar::study::netlist [boavar::study::parse_tag w100l025n1] $logic]
    list [regexp -line {^\.subckt coarse_unit P N AN BN CN VDD VSS$} $text] \
         [regexp -line {^xlogic AN BN CN CTRL VDD VSS unit_logic$} $text] \
         [regexp -line {^\.subckt unit_logic } $text]
} -result {1 1 1}

test netlist-no-logic {a unit_logic netlist without its subcircuit fails} -body {
    boavar::study::netlist [boavar::study::parse_tag w100l025n1] "* empty\n"
} -returnCodes error -match glob -result {*holds no .subckt unit_logic}

cleanupTests
