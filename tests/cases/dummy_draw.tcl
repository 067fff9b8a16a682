# ============================================================
# dummy_draw.tcl  Dummy cases drawn and extracted for the tests
# ============================================================
#
# Run in Magic from the project root after make all. Draws the
# dummy cases into build/test/dummy (DUMMY lines: the generator's
# result or its error), then extracts the built dummy_coarse and
# coarse_unit of build/mag flat, without parasitics, into
# build/test/dummy/ext/CELL.spice.

set outdir [file join [pwd] build test dummy]
source [file join [pwd] layout common.tcl]
addpath [file join [pwd] build mag]

foreach {name generator params} {
    dummy_w300    dummy        {unit coarse_unit w 3.0}
    unit_w300     coarse_unit  {w 3.0}
    dummy_two     coarse_unit  {dummy 2}
    dummy_text    coarse_unit  {dummy yes}
    dummy_logic   dummy        {unit unit_logic}
    dummy_none    dummy        {unit nosuch}
} {
    if {[catch {boavar_make $name $generator $params} result]} {
        puts "DUMMY $name error [list $result]"
        continue
    }
    puts "DUMMY $name result [list $result]"
}

set extdir [file join $outdir ext]
file mkdir $extdir
foreach cell {dummy_coarse coarse_unit} {
    load $cell
    extract path $extdir
    extract all
    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice hierarchy off
    ext2spice -p $extdir -o [file join $extdir $cell.spice]
}
quit -noprompt
