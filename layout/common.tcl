# ============================================================
# common.tcl  Start-up shared by the per-cell layout scripts
# ============================================================
#
# Run from the project root inside Magic with the sky130A rc
# file. Cells go to build/mag, GDS to build/gds.

set root [pwd]
lappend auto_path [file join $root lib]
package require boavar
boavar::load_sizes [file join $root layout sizes.tcl]

file mkdir [file join $root build mag] [file join $root build gds]
addpath [file join $root build mag]
set boavar::magdir [file join $root build mag]

# Draw one cell from its generator, save it and write its GDS
proc boavar_make {cell args} {
    global root
    boavar::edit $cell
    set result [boavar::${cell}_draw {*}$args]
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    cellname filepath $cell [file join $root build mag]
    save
    gds write [file join $root build gds $cell]
    puts [format "boavar: %s %.3f x %.3f um" $cell \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    return $result
}
