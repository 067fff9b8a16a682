# ============================================================
# generator_draw.tcl  Coarse unit geometries drawn for the tests
# ============================================================
#
# Run in Magic from the project root. Draws each case into
# build/test/generator and prints one GEN line per case: the
# generator's result, or the error of a garbled case.

set outdir [file join [pwd] build test generator]
source [file join [pwd] layout common.tcl]
boavar_make unit_logic

foreach {name params} {
    gen_w100    {w 1.0 l 0.35 nf 3}
    gen_w300    {w 3.0 l 0.35 nf 3}
    gen_n6      {w 1.0 l 0.35 nf 6}
    gen_n1      {w 1.0 l 0.35 nf 1}
    gen_nf0     {w 1.0 l 0.35 nf 0}
    gen_wtext   {w abc l 0.35 nf 3}
} {
    if {[catch {boavar_make $name coarse_unit $params} result]} {
        puts "GEN $name error [list $result]"
        continue
    }
    puts "GEN $name result [list $result]"
    puts "GEN $name children [list [lsort [cellname list children $name]]]"
}
quit -noprompt
