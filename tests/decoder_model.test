# ============================================================
# decoder_model.test  Decoder truth table and bank code mapping
# ============================================================
#
# Holds the decoder's tap table, its schematic netlist and the
# bank mapping of architecture 1.5 to QN[j] = !(X > j) at all 16
# codes, and to one unit changing at each of the bank's 255 code
# steps. Hand rows: code 0 leaves every output high, code 5 pulls
# QN0 to QN4 low, code 15 all but QN15.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

namespace eval boavar {}
proc boavar::size {name} { return 0 }
source [file join $root lib boavar decoder.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set netlist [file join $root build spice decoder.spice]

# Outputs QN0 .. QN15 meant for a code
proc meant {code} {
    set q {}
    for {set j 0} {$j < 16} {incr j} { lappend q [expr {$code > $j ? 0 : 1}] }
    return $q
}

# Mismatches of a 16-code table against meant
proc table_misses {model} {
    set n 0
    for {set x 0} {$x < 16} {incr x} {
        foreach a [{*}$model $x] b [meant $x] { if {$a != $b} { incr n } }
    }
    return $n
}

# Bank of 256 units from two decoder tables: units off at a code
# (1 = control high), and the misfits of the mapping: units whose
# state is not 16 r + c < code, and steps that change other than
# exactly one unit, the unit k - 1
proc bank_misfits {model {mapping boavar::bank_unit_lines}} {
    set bad 0
    set prev {}
    for {set code 0} {$code < 256} {incr code} {
        set row [{*}$model [expr {$code >> 4}]]
        set col [{*}$model [expr {$code & 15}]]
        set off {}
        for {set r 0} {$r < 16} {incr r} {
            for {set c 0} {$c < 16} {incr c} {
                set y [boavar::aoi21 {*}[$mapping $r $c $row $col]]
                lappend off $y
                if {$y != (16 * $r + $c < $code)} { incr bad }
            }
        }
        if {$code > 0} {
            set changed {}
            foreach a $prev b $off i [lsearch -all $off *] {
                if {$a != $b} { lappend changed $i }
            }
            if {$changed ne [list [expr {$code - 1}]]} { incr bad }
        }
        set prev $off
    }
    return $bad
}

# Planted mappings: rows one off, and active-high outputs
proc rows_one_off {r c row col} {
    return [list [lindex $row $r] [lindex $row [expr {min($r + 1, 15)}]] [lindex $col $c]]
}
proc active_high {x} {
    return [lmap q [boavar::decoder_model $x] {expr {!$q}}]
}

test model-hand {hand rows: codes 0, 5 and 15} -body {
    list [boavar::decoder_model 0] [boavar::decoder_model 5] [boavar::decoder_model 15]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} {0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1}}

test model-table {the tap table gives QN[j] = !(X > j) at all 16 codes} -body {
    table_misses boavar::decoder_model
} -result 0

test model-taps {slice 0 ties BN high, slice 15 ties AN and CN low, slice 9 is h2 D3 D1} -body {
    list [boavar::decoder_taps 0] [boavar::decoder_taps 15] [boavar::decoder_taps 9]
} -result {{H0 VDD L0} {VSS H2 VSS} {H2 H1 L1}}

test model-bad-code {a code outside 0 to 15 fails} -body {
    boavar::decoder_model 16
} -returnCodes error -match glob -result {*not 0 to 15}

test model-sense {active-high outputs miss all 256 entries} -body {
    table_misses active_high
} -result 256

test bank-mapping {bank: off exactly below the code, one unit a step} -body {
    bank_misfits boavar::decoder_model
} -result 0

test bank-rows-off {bank: rows one off is caught} -body {
    expr {[bank_misfits boavar::decoder_model rows_one_off] > 0}
} -result 1

test bank-sense {bank: active-high decoders are caught} -body {
    expr {[bank_misfits active_high] > 0}
} -result 1

test netlist-table {schematic netlist: gate-level truth table at all 16 codes} -body {
    set g [boavar::decoder_netlist $netlist]
    list [llength $g] [table_misses [list boavar::decoder_eval $g]]
} -result {24 0}

test netlist-bank {schematic netlist: the bank mapping holds on it} -body {
    bank_misfits [list boavar::decoder_eval [boavar::decoder_netlist $netlist]]
} -result 0

test netlist-swapped {the row inverters exchanged: 64 wrong outputs, as by hand} -body {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set text [string map {"xinv_h0 h0n h0 " "xinv_h0 h0n h2 " "xinv_h2 h2n h2 " "xinv_h2 h2n h0 "} $text]
    set path [makeFile $text swapped.spice]
    set n [table_misses [list boavar::decoder_eval [boavar::decoder_netlist $path]]]
    removeFile swapped.spice
    set n
} -result 64

test netlist-missing {a missing netlist fails} -body {
    boavar::decoder_netlist [file join $root build test no_such.spice]
} -returnCodes error -match glob -result {*not found}

test netlist-garbled {a slice with a net missing fails} -body {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set path [makeFile [string map {"xs7 D3 h0 VSS QN7" "xs7 D3 h0 QN7"} $text] garbled.spice]
    set code [catch {boavar::decoder_netlist $path} msg]
    removeFile garbled.spice
    list $code [string match "*xs7 has 5 nets, not 6" $msg]
} -result {1 1}

test netlist-undriven {an output left undriven fails} -body {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set path [makeFile [regsub {\nxs12 [^\n]*} $text ""] undriven.spice]
    set code [catch {boavar::decoder_eval [boavar::decoder_netlist $path] 3} msg]
    removeFile undriven.spice
    list $code $msg
} -result {1 {boavar: decoder netlist drives no QN12}}

cleanupTests
