# ============================================================
# common.tcl  Start-up shared by the per-cell layout scripts
# ============================================================
#
# Run from the project root inside Magic with the sky130A rc
# file. Cells go to OUT/mag and GDS to OUT/gds, where OUT is
# build/ unless the calling script set outdir first.

set root [pwd]
lappend auto_path [file join $root lib]
package require boavar
boavar::load_sizes [file join $root layout sizes.tcl]

if {![info exists outdir]} { set outdir [file join $root build] }
file mkdir [file join $outdir mag] [file join $outdir gds]
addpath [file join $outdir mag]
set boavar::magdir [file join $outdir mag]

# Draw one cell with a generator (by default the cell's own name)
# and parameters, save it and write its GDS. Prints the drawn size
# and, for generators that return one, the abutment pitch.
proc boavar_make {cell {generator ""} {params {}}} {
    global outdir
    if {$generator eq ""} { set generator $cell }
    boavar::edit $cell
    set result [boavar::${generator}_draw $params]
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    cellname filepath $cell [file join $outdir mag]
    save
    gds write [file join $outdir gds $cell]
    set line [format "boavar: %s %.3f x %.3f um" $cell \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    if {[dict exists $result width]} {
        append line [format ", pitch %.3f x %.3f um" \
            [dict get $result width] [dict get $result height]]
    }
    puts $line
    return $result
}
