# ============================================================
# core_meas.test  Core bench measurements on synthetic waveforms
# ============================================================
#
# Each test writes a waveform file in the format of ngspice's
# wrdata (wr_singlescale, wr_vecnames) from a known signal on a
# 10 ps grid and holds the figures of benches/core_meas.tcl to
# hand values:
#   sine 0.4 V at 734 MHz     amplitude 0.4 V, f 734 MHz, 0.1%
#   19.5 and 20.5 periods     in the 40 ns window, first rising
#                             crossing 0.25 period in: 19 and 20
#                             full cycles
#   growing sine              envelope 0.4 (1 - exp(-t / 30 ns)),
#                             90% at 30 ln 10 = 69.08 ns; |V| first
#                             reaches it within half a period
#   ripple                    1 + 0.5 sin(2 pi f t) with V at f:
#                             the plain 40 ns mean is 0.38% off
#   ccore                     12 nH at f of 4.0 pF, tank 3.7 pF:
#                             0.3 pF
#   VB at both ends           the bench's whole record, VB at code 0
#                             0.30 V with 50 mV at 1 GHz, 20 full
#                             periods in the 20 ns window, at code
#                             255 a 1 V/us ramp through 0.25 V at
#                             50 ns: 0.3000 and 0.2500 V printed

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches core.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set pi  [expr {acos(-1)}]
set tmp [makeDirectory core_meas]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# Waveform file NAME from 0 to T1 s on a 10 ps grid; COLS is a
# list of vector names and Tcl expressions in the variable t
proc wave {name t1 cols} {
    set path [file join $::tmp $name]
    set names {}
    set exprs {}
    foreach {n e} $cols {
        lappend names $n
        lappend exprs $e
    }
    set fh [open $path w]
    puts $fh " time [join $names]"
    set n [expr {round($t1 / 1e-11)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * 1e-11}]
        set row [format %.10e $t]
        foreach e $exprs { append row [format " %.10e" [expr $e]] }
        puts $fh $row
    }
    close $fh
    return $path
}

# Rising crossings 0.25 period into the 40 ns window ending at 60 ns
proc window_sine {periods} {
    set f [expr {$periods / 40e-9}]
    set tc [expr {20e-9 + 0.25 / $f}]
    return "sin(2 * $::pi * $f * (\$t - $tc))"
}

# ------------------------------------------------------------
# Settled sine, cycle count, dead tank
# ------------------------------------------------------------

test sine-734 {settled 0.4 V sine at 734 MHz: 0.4 V and 734 MHz within 0.1%} -body {
    set w [core::read_wave [wave s734.txt 60e-9 [list vd "0.4 * sin(2 * $pi * 734e6 * \$t + 0.3)"]] vd]
    set f [core::frequency [core::crossings $w vd]]
    list [near [core::amplitude $w vd] 0.4 0.001] [near $f 734e6 0.001]
} -result {1 1}

test cycles-19 {19 full cycles in the 40 ns window: no frequency} -body {
    set w [core::read_wave [wave c19.txt 60e-9 [list vd "0.4 * [window_sine 19.5]"]] vd]
    set x [core::crossings $w vd]
    list [llength $x] [core::frequency $x] [core::cycle_mean $w vd $x]
} -result {20 {} {}}

test cycles-20 {20 full cycles in the 40 ns window: a frequency} -body {
    set w [core::read_wave [wave c20.txt 60e-9 [list vd "0.4 * [window_sine 20.5]"]] vd]
    set x [core::crossings $w vd]
    list [llength $x] [near [core::frequency $x] 512.5e6 0.001]
} -result {21 1}

test dead-noise {microvolt noise reads 0 V, no frequency, no startup} -setup {
    expr {srand(7)}
} -body {
    set w [core::read_wave [wave noise.txt 60e-9 \
        [list vd "1e-6 * sin(2 * $pi * 734e6 * \$t) + 4e-6 * (rand() - 0.5)"]] vd]
    set a [core::amplitude $w vd]
    set x [core::crossings $w vd]
    list [core::line amp_c0_v %.4f $a] [llength $x] [core::frequency $x] [core::startup $w vd $a]
} -result {{{amp_c0_v = 0.0000}} 0 {} {}}

test hyst-below {a 4 mV sine stays inside the 5 mV band: no crossing} -body {
    set w [core::read_wave [wave h4.txt 60e-9 [list vd "0.004 * sin(2 * $pi * 734e6 * \$t)"]] vd]
    llength [core::crossings $w vd]
} -result 0

test hyst-above {a 6 mV sine leaves the band: every cycle counts} -body {
    set w [core::read_wave [wave h6.txt 60e-9 [list vd "0.006 * sin(2 * $pi * 734e6 * \$t)"]] vd]
    set x [core::crossings $w vd]
    list [expr {[llength $x] >= 29}] [near [core::frequency $x] 734e6 0.001]
} -result {1 1}

# ------------------------------------------------------------
# Start-up
# ------------------------------------------------------------

test startup-envelope {growing sine: startup within half a period after 69.08 ns} -body {
    set w [core::read_wave [wave grow.txt 300e-9 \
        [list vd "0.4 * (1 - exp(-\$t / 30e-9)) * sin(2 * $pi * 734e6 * \$t)"]] vd]
    set a [core::amplitude $w vd]
    set s [core::startup $w vd $a]
    set tstar [expr {-30e-9 * log(1 - 0.9 * $a / 0.4)}]
    list [near $tstar 69.08e-9 0.001] [expr {$s >= $tstar && $s <= $tstar + 0.5 / 734e6}]
} -result {1 1}

test startup-below-10mv {final amplitude 9.9 mV: no startup} -body {
    set w [core::read_wave [wave s99.txt 60e-9 [list vd "0.0099 * sin(2 * $pi * 734e6 * \$t)"]] vd]
    core::startup $w vd [core::amplitude $w vd]
} -result {}

test startup-above-10mv {final amplitude 10.1 mV: a startup} -body {
    set w [core::read_wave [wave s101.txt 60e-9 [list vd "0.0101 * sin(2 * $pi * 734e6 * \$t)"]] vd]
    expr {[core::startup $w vd [core::amplitude $w vd]] ne ""}
} -result 1

# ------------------------------------------------------------
# Means and core capacitance
# ------------------------------------------------------------

test cycle-mean {DC plus ripple: whole cycles hold 0.1%, the plain window does not} -body {
    set w [core::read_wave [wave ripple.txt 60e-9 [list \
        vd "0.4 * sin(2 * $pi * 734e6 * \$t)" \
        p  "1.0 + 0.5 * sin(2 * $pi * 734e6 * \$t)"]] {vd p}]
    set x [core::crossings $w vd]
    list [near [core::cycle_mean $w p $x] 1.0 0.001] [near [core::window_mean $w p 40e-9] 1.0 0.001]
} -result {1 0}

test window-mean {last-20 ns mean of a ramp: its midpoint value} -body {
    set w [core::read_wave [wave ramp.txt 60e-9 [list v "0.5 + 1e6 * \$t"]] v]
    near [core::window_mean $w v] [expr {0.5 + 1e6 * 50e-9}] 1e-6
} -result 1

test ccore-hand {12 nH at the frequency of 4.0 pF, tank 3.7 pF: 0.3 pF} -body {
    set f [expr {1.0 / (2 * $pi * sqrt(12e-9 * 4.0e-12))}]
    list [near [core::ccore $f 12e-9 3.7e-12] 0.3 1e-6] [core::ccore "" 12e-9 3.7e-12]
} -result {1 {}}

# ------------------------------------------------------------
# Body bias VB
# ------------------------------------------------------------

# Columns of the bench's whole record but the vectors in DROP
proc bench_cols {{drop {}}} {
    set known [dict create \
        vd_c0      "0.4 * sin(2 * $::pi * 734e6 * \$t)" \
        vd_c255    "0.4 * sin(2 * $::pi * 1009e6 * \$t)" \
        pvdd_c0    1.8e-4 \
        pvdd_c255  1.8e-4 \
        vtail_c0   0.65 \
        vtail_c255 0.70 \
        vb_c0      "0.30 + 0.05 * sin(2 * $::pi * 1e9 * \$t)" \
        vb_c255    "0.20 + 1e6 * \$t" \
    ]
    set cols {}
    foreach n [core::wave_vectors] {
        if {$n in $drop} continue
        lappend cols $n [dict get $known $n]
    }
    return $cols
}

set tank [dict create l_h 12e-9 pad_f 0.12e-12 c0_f 3.66e-12 r0_ohm 3166 \
    c255_f 1.81e-12 r255_ohm 41372 leak_a 5e-9]

test vb-printed {VB of a known mean at both ends: 0.3000 and 0.2500 V printed} -body {
    set w [core::read_wave [wave vb.txt 60e-9 [bench_cols]] [core::wave_vectors]]
    set fig [dict create]
    foreach e {c0 c255} { dict set fig $e [core::measure_end $w $e $tank] }
    lsearch -all -inline [core::figure_lines tran $fig] vb_*
} -result {{vb_c0_v = 0.3000} {vb_c255_v = 0.2500}}

test vb-missing {a record without VB at code 255 fails} -body {
    core::read_wave [wave novb.txt 60e-9 [bench_cols vb_c255]] [core::wave_vectors]
} -returnCodes error -match glob -result {*holds no vector vb_c255}

# ------------------------------------------------------------
# Least and greatest of the two ends
# ------------------------------------------------------------

proc ends {c0 c255} {
    set d [dict create]
    foreach e {c0 c255} v [list $c0 $c255] {
        lassign $v amp startup power
        dict set d $e [dict create amp $amp startup $startup f 7e8 ccore 0.3 vtail 0.7 vb 0.3 power $power]
    }
    return $d
}

proc picked {lines} {
    set out {}
    foreach l $lines {
        if {[regexp {^(amp_min_v|startup_ns|power_uw) = (\S+)$} $l -> k v]} { lappend out $k $v }
    }
    return $out
}

test pick-order-a {least amplitude, greatest startup and power: code 0 holds them} -body {
    set d [ends {0.35 120e-9 190} {0.60 50e-9 170}]
    picked [concat [core::figure_lines tran $d] [core::figure_lines supply $d]]
} -result {amp_min_v 0.3500 startup_ns 120.00 power_uw 190.00}

test pick-order-b {the same values at the other ends: code 255 holds them} -body {
    set d [ends {0.60 50e-9 170} {0.35 120e-9 190}]
    picked [concat [core::figure_lines tran $d] [core::figure_lines supply $d]]
} -result {amp_min_v 0.3500 startup_ns 120.00 power_uw 190.00}

test pick-missing {one end without startup and power: no startup_ns or power_uw} -body {
    set d [ends {0.60 {} {}} {0.35 120e-9 190}]
    set lines [concat [core::figure_lines tran $d] [core::figure_lines supply $d]]
    list [picked $lines] [lsearch -inline $lines startup_c255_ns*] [lsearch -inline $lines power_c255_uw*]
} -result {{amp_min_v 0.3500} {startup_c255_ns = 120.00} {power_c255_uw = 190.00}}

# ------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------

proc raw {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test missing-file {a missing waveform file fails} -body {
    core::read_wave [file join $tmp no_such.txt] vd
} -returnCodes error -match glob -result {*missing or unreadable*}

test empty-file {an empty waveform file fails} -body {
    core::read_wave [raw empty.txt ""] vd
} -returnCodes error -match glob -result {*is empty*}

test garbled-number {a value that is not a number fails} -body {
    core::read_wave [raw g1.txt " time vd\n0 0.1\n1e-11 0.2x\n"] vd
} -returnCodes error -match glob -result {*'0.2x' is not a number*}

test garbled-nan {a nan fails} -body {
    core::read_wave [raw g2.txt " time vd\n0 0.1\n1e-11 nan\n"] vd
} -returnCodes error -match glob -result {*'nan' is not a number*}

test garbled-short {a row short of a value fails} -body {
    core::read_wave [raw g3.txt " time vd p\n0 0.1 1\n1e-11 0.2\n"] {vd p}
} -returnCodes error -match glob -result {*line 3 has 2 values, not 3*}

test garbled-header {a file without its header line fails} -body {
    core::read_wave [raw g4.txt "0 0.1\n1e-11 0.2\n"] vd
} -returnCodes error -match glob -result {*no header line*}

test missing-vector {a vector the bench needs is not there} -body {
    core::read_wave [raw g5.txt " time vd\n0 0.1\n1e-11 0.2\n"] {vd pvdd_c0}
} -returnCodes error -match glob -result {*holds no vector pvdd_c0*}

test time-backwards {time that runs backwards fails} -body {
    core::read_wave [raw g6.txt " time vd\n0 0.1\n2e-11 0.2\n1e-11 0.3\n"] vd
} -returnCodes error -match glob -result {*runs backwards*}

test cut-run {a record that stops before the run's 300 ns fails} -body {
    set w [core::read_wave [wave cut.txt 150e-9 [list vd "0.4 * sin(2 * $pi * 734e6 * \$t)"]] vd]
    core::full_run $w 300e-9
} -returnCodes error -match glob -result {*ends at 150 ns, not at the run's 300 ns*}

test short-record {a record shorter than the 40 ns window fails} -body {
    set w [core::read_wave [wave short.txt 30e-9 [list vd "0.4 * sin(2 * $pi * 734e6 * \$t)"]] vd]
    core::crossings $w vd
} -returnCodes error -match glob -result {*less than the 40 ns window*}

removeDirectory core_meas
cleanupTests
