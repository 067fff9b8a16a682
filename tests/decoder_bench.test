# ============================================================
# decoder_bench.test  Decoder bench: counting and worst levels
# ============================================================
#
# Runs benches/decoder_dc.sp in ngspice on the behavioural
# decoder of tests/cases/decoder_stub.sp, whose levels, sense
# and supply current are set by hand, and holds the printed
# figures to hand values. Then plants tests/faults/
# decoder_h_swapped.patch in a copy of the schematic and runs
# signoff sim at tt_room on it: 64 outputs wrong, as by hand.
#
# Hand values over 16 codes: 120 outputs meant low (code X
# pulls X outputs low), 136 meant high, so 256 in all. Outputs
# shifted one place are wrong at X = j, 16 times; a whole row
# of four off is wrong at j - 4 < X <= j, 1 + 2 + 3 + 13 x 4 = 58.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir [file join $root build test decoder_bench]
tcltest::configure -tmpdir [file join $root build test]

set bench [file join $root benches decoder_dc.sp]
set stub  [file join $root tests cases decoder_stub.sp]
set figs  {decoder_wrong decoder_low_v decoder_high_v decoder_ileak_na decoder_n_low decoder_n_high}

# Run the bench on the stub with these parameters; return the six
# figures, or fail when ngspice fails or a figure is missing
proc stub_run {params {include 1}} {
    global root bench stub figs
    set p [dict merge {vdd 1.0 lo 0.004 hi 0.996 slope 0 rev 0 inv 0 shift 0 ia 5 ib 1} $params]
    set fh [open $bench]
    set body [lrange [split [read $fh] "\n"] 1 end]
    close $fh
    set deck "* decoder_dc on the behavioural stub\n.param"
    dict for {k v} $p { append deck " $k=$v" }
    append deck "\n"
    if {$include} { append deck ".include $stub\n" }
    append deck [join $body "\n"]
    set path [file join $root build test decoder_bench deck.sp]
    set fh [open $path w]
    puts $fh $deck
    close $fh
    if {[catch {exec ngspice -b $path 2>@1} out]} {
        if {![regexp {decoder_wrong = } $out]} { error "ngspice failed: [lindex [split $out \n] end]" }
    }
    set r {}
    foreach f $figs {
        if {![regexp "\n$f = (\\S+)" $out -> v]} { error "figure $f missing" }
        lappend r [format %.6g $v]
    }
    return $r
}

test bench-hand {clean levels: 0 wrong, 4 mV, 996 mV, 5 + 15 nA at code 15, 120 and 136} -body {
    stub_run {}
} -result {0 0.004 0.996 20 120 136}

test bench-leak-order {largest current at code 0 in the other order: 20 nA} -body {
    lindex [stub_run {ia 20 ib -1}] 3
} -result 20

test bench-leak-unequal {a smaller current at code 15 than at 0 is not taken} -body {
    lindex [stub_run {ia 20 ib -0.5}] 3
} -result 20

test bench-levels-up {slope up the outputs: worst low at QN14, worst high at QN15} -body {
    lrange [stub_run {slope 0.001}] 1 2
} -result {0.018 0.981}

test bench-levels-down {slope down the outputs: worst low at QN0, worst high at QN0} -body {
    lrange [stub_run {slope 0.001 rev 1}] 1 2
} -result {0.019 0.981}

test bench-active-high {active-high outputs: all 256 wrong} -body {
    lindex [stub_run {inv 1}] 0
} -result 256

test bench-shift-one {outputs one place off: 16 wrong} -body {
    lindex [stub_run {shift 1}] 0
} -result 16

test bench-rows-off {outputs a row of four off: 58 wrong} -body {
    lindex [stub_run {shift 4}] 0
} -result 58

test bench-low-threshold {a low level just under VDD/2 counts right, just over it wrong} -body {
    list [lindex [stub_run {lo 0.49}] 0] [lindex [stub_run {lo 0.51}] 0]
} -result {0 120}

test bench-high-threshold {a high level just over VDD/2 counts right, just under it wrong} -body {
    list [lindex [stub_run {hi 0.51}] 0] [lindex [stub_run {hi 0.49}] 0]
} -result {0 136}

test bench-no-decoder {no decoder to simulate fails} -body {
    stub_run {} 0
} -returnCodes error -match glob -result {ngspice failed*}

# Planted bug in a copy of the schematic, through signoff sim
test bench-swapped-signoff {row inverters exchanged in a copy: signoff sim reads 64 wrong at tt_room} -body {
    set copy [file join $root build test decoder_bench copy]
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach d {signoff benches xschem} { file copy [file join $root $d] $copy }
    file copy [file join $root build spice] [file join $copy build spice]
    cd $copy
    exec patch -p1 -s < [file join $root tests faults decoder_h_swapped.patch]
    exec xschem -n -s -q -x --rcfile xschem/xschemrc \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o build/spice --netlist_filename decoder.spice xschem/decoder.sch < /dev/null >& /dev/null
    catch {exec signoff sim signoff/dco.toml decoder_dc --corner tt_room --schematic \
        --out build/run 2>@1} out
    cd $root
    if {![regexp {decoder_dc tt_room: decoder_wrong=(\d+)} $out -> n]} {
        error "no decoder_wrong from signoff sim: [lindex [split $out \n] 0]"
    }
    set n
} -result 64

cleanupTests
