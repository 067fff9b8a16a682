# ============================================================
# decoder_draw.tcl  Decoder geometries drawn for the tests
# ============================================================
#
# Run in Magic from the project root. Draws the slice at the
# coarse unit's pitch along its straps and across them, and a
# decoder of each, into build/test/decoder; prints one DEC line
# per case: the generator's result, or the error of a bad case.

set outdir [file join [pwd] build test decoder]
source [file join [pwd] layout common.tcl]
boavar_make unit_logic

foreach {name generator params} {
    dec_slice_col  decoder_slice {pitch 8.85}
    dec_slice_row  decoder_slice {pitch 14.16}
    dec_col        decoder       {pitch 8.85 slice dec_slice_col}
    dec_row        decoder       {pitch 14.16 slice dec_slice_row}
    dec_mixed      decoder       {pitch 8.85 slice dec_slice_row}
    dec_slice_tiny decoder_slice {pitch 5.0}
} {
    if {[catch {boavar_make $name $generator $params} result]} {
        puts "DEC $name error [list $result]"
        continue
    }
    puts "DEC $name result [list $result]"
}
quit -noprompt
