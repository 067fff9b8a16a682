# ============================================================
# variant_spice.tcl  Schematic netlist of one unit study variant
# ============================================================
#
# Usage: tclsh layout/variant_spice.tcl TAG UNIT_LOGIC_SPICE
# Writes the coarse_unit netlist of the tag's geometry to stdout,
# with the unit_logic subcircuit that xschem wrote.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib boavar study.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/variant_spice.tcl TAG UNIT_LOGIC_SPICE"
    exit 2
}
lassign $argv tag logic
set fh [open $logic]
set text [read $fh]
close $fh
puts -nonewline [boavar::study::netlist [boavar::study::parse_tag $tag] $text]
