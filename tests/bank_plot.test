# ============================================================
# bank_plot.test  Datasheet table and plot of the coarse bank
# ============================================================
#
# doc/bank_plot.py on small runs written here: Q by hand at one
# code, and a corner, a code or a figure missing or garbled, and an
# ngspice error in a log, each of which must fail.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set py   [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set base [file join $root build test bank_plot]
set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}
set codes {0 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255}

# A run with C falling 0.1 pF a carry from 3.0 pF and G = 100 uS;
# drop takes out one corner, one code's line, or garbles a value
proc run_of {name {drop ""}} {
    set dir [file join $::base $name]
    file delete -force $dir
    foreach c $::corners {
        if {$drop eq "corner" && $c eq "ss_hot"} continue
        set d [file join $dir coarse $c]
        file mkdir $d
        set lines {}
        set i 0
        foreach k $::codes {
            set cv [format %.4f [expr {3.0 - 0.1 * $i}]]
            if {$drop eq "garbled" && $k == 128} { set cv "3.x" }
            if {!($drop eq "code" && $k == 64)} { lappend lines "c_c${k}_pf = $cv" }
            lappend lines "g_c${k}_us = 100"
            incr i
        }
        if {$drop eq "error"} { lappend lines "Error: 1763.17 out of range for cosh" }
        set fh [open [file join $d whole.log] w]
        puts $fh [join $lines "\n"]
        close $fh
    }
    return $dir
}

proc plot {dir} {
    set out [file join $::base [file tail $dir]_out]
    set code [catch {exec $::py [file join $::root doc bank_plot.py] $dir $out} msg]
    return [list $code $out $msg]
}

test plot-good {a whole run gives the table and the plot; Q by hand at code 0} -body {
    lassign [plot [run_of good]] code out
    set fh [open $out.rst]
    set text [read $fh]
    close $fh
    # 2 pi 915e6 * 3.0e-12 / 100e-6 = 172.5
    list $code [file exists $out.svg] [regexp {\* - 0\n     - 3\.0000, 172\.5} $text]
} -result {0 1 1}

foreach {kind what} {corner "a corner missing" code "one code missing" garbled "a garbled value" error "an ngspice error"} {
    test plot-$kind "$what fails" -body {
        lindex [plot [run_of $kind $kind]] 0
    } -result 1
}

test plot-corners {a list of corners plots those; one not in the run fails} -body {
    set dir [run_of part corner]
    set out [file join $base part_out]
    set ok  [catch {exec $py [file join $root doc bank_plot.py] $dir $out tt_room,ff_hot}]
    set bad [catch {exec $py [file join $root doc bank_plot.py] $dir $out tt_room,ss_hot}]
    list $ok $bad
} -result {0 1}

test plot-no-run {a missing run folder fails} -body {
    lindex [plot [file join $base none]] 0
} -result 1

file delete -force $base
cleanupTests
