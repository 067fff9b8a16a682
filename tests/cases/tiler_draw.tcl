# ============================================================
# tiler_draw.tcl  Bad tiler parameters drawn for the tests
# ============================================================
#
# Run in Magic from the project root after make all. Reads the
# built cells from build/mag and draws into build/test/tiler; prints
# one TILER line per case: the generator's result, or its error.

set outdir [file join [pwd] build test tiler]
source [file join [pwd] layout common.tcl]
addpath [file join [pwd] build mag]

foreach {name params} {
    rows_8     {rows 8}
    cols_x     {cols x}
    no_ctrl    {generator decoder_slice}
    off_pitch  {unit coarse_unit_alt}
    no_ring    {ring mim_cs}
    straps_x   {straps x}
    fan_2      {col_fan 2}
    row_miss   {straps rows mim_p mim_fine mim_n mim_fine}
} {
    if {[catch {boavar_make tiler_$name tiler $params} result]} {
        puts "TILER $name error [list $result]"
        continue
    }
    puts "TILER $name result [list [dict remove $result live]]"
}
quit -noprompt
