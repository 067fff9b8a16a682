# ============================================================
# guard_ring_draw.tcl  Guard rings drawn and extracted for tests
# ============================================================
#
# Run in Magic from the project root after make all. Draws each
# case into build/test/guard_ring and prints one RING line per
# case: the generator's result or its error. Then prints the
# array ring's arithmetic (ARRAY lines) and, for each built ring
# cell of build/mag and for a ring with its mcon rows erased, its
# size and what extraction finds in it (EXT lines: nodes, ports
# and devices of its .ext file).

set outdir [file join [pwd] build test guard_ring]
source [file join [pwd] layout common.tcl]
addpath [file join [pwd] build mag]
set wmin [boavar::guard_ring_min_width]

foreach {name params} [list \
    ring_min      [list inner_w [boavar::guard_ring_min_inner $wmin] \
                        inner_h [boavar::guard_ring_min_inner $wmin] ring_w $wmin] \
    ring_wide     {inner_w 20.0 inner_h 12.0 ring_w 1.0} \
    ring_thin     [list inner_w 5.0 inner_h 5.0 ring_w [expr {$wmin - 0.005}]] \
    ring_narrow   {inner_w 0.265 inner_h 5.0 ring_w 1.0} \
    ring_short    [list inner_w 5.0 inner_h [expr {[boavar::guard_ring_min_inner $wmin] - 0.005}] ring_w $wmin] \
    ring_text     {inner_w 5.0 inner_h abc ring_w 0.3} \
    ring_empty    {inner_w "" inner_h 5.0 ring_w 0.3} \
    ring_offgrid  {inner_w 5.001 inner_h 5.0 ring_w 0.3} \
] {
    if {[catch {boavar_make $name guard_ring $params} result]} {
        puts "RING $name error [list $result]"
        continue
    }
    puts "RING $name result [list $result]"
}

# Array ring: pitch from the coarse unit generator
lassign [boavar::unit_pitch coarse_unit] px py
puts "ARRAY pitch [list [list $px $py]]"
puts "ARRAY gap [boavar::guard_ring_array_gap]"
puts "ARRAY inner [list [boavar::guard_ring_array_inner $px $py 18]]"
foreach {name args} {pitch_text {abc 14.16 18} units_zero {8.85 14.16 0}} {
    catch {boavar::guard_ring_array_inner {*}$args} result
    puts "ARRAY $name [list $result]"
}

# Size and extraction of one cell: its node and substrate records,
# ports and devices in the .ext file
proc ext_report {cell extdir} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "EXT %s size {%.3f %.3f}" $cell [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    extract path $extdir
    extract all
    set fh [open [file join $extdir $cell.ext]]
    set nodes {}
    set ports {}
    set devices 0
    foreach line [split [read $fh] "\n"] {
        switch -- [lindex $line 0] {
            node - substrate { lappend nodes [lindex $line 1] }
            port             { lappend ports [lindex $line 1] }
            device - fet     { incr devices }
        }
    }
    close $fh
    puts "EXT $cell nodes [list $nodes]"
    puts "EXT $cell ports [list $ports]"
    puts "EXT $cell devices $devices"
}

set extdir [file join $outdir ext]
file mkdir $extdir
foreach cell {guard_ring_array guard_ring_small} {
    ext_report $cell $extdir
}

# Planted fault: a ring with its mcon rows erased
boavar_make ring_nomcon guard_ring {inner_w 20.0 inner_h 12.0 ring_w 0.3}
box -10um -10um 30um 30um
erase mcon
save
ext_report ring_nomcon $extdir
quit -noprompt
