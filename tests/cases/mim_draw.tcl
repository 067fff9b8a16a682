# ============================================================
# mim_draw.tcl  MIM arrays drawn for the generator tests
# ============================================================
#
# Run in Magic from the project root. Draws each case into
# build/test/mim and prints one MIM line per case: the
# generator's result, or the error of a garbled case.

set outdir [file join [pwd] build test mim]
source [file join [pwd] layout common.tcl]

foreach {name params} {
    mim_small   {target_pf 0.5 unit {w 10.0 l 10.0}}
    mim_one     {target_pf 0.1 unit {w 10.0 l 10.0}}
    mim_none    {unit {w 10.0 l 10.0}}
    mim_text    {target_pf 4O.0 unit {w 10.0 l 10.0}}
    mim_nounit  {target_pf 0.5 unit {w 10.0}}
} {
    if {[catch {boavar_make $name mim_decap $params} result]} {
        puts "MIM $name error [list $result]"
        continue
    }
    puts "MIM $name result [list $result]"
}
quit -noprompt
