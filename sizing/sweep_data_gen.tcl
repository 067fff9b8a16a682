# ============================================================
# sweep_data_gen.tcl  Writes sweep_data.tcl from the unit study runs
# ============================================================
#
# Usage: tclsh sizing/sweep_data_gen.tcl build/sweep > sizing/sweep_data.tcl
# Reads every run.log that `make sweep` left under RUN_DIR and the
# stamp that names the run by signoff's version and the commit.
# Exits 1 with a message on a missing stamp, corner, run folder or
# figure, a figure that is not a number, an ngspice error in a log,
# a log run at another temperature than its corner's, or a bank
# node more than 20 mV off its bias.

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval sweep {
    variable all   {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}
    variable three {tt_room ss_hot ff_cold}
    variable widths  {1.0 1.5 2.0 2.5 3.0}
    variable lengths {0.25 0.35 0.5}
    variable biases  {0.6 0.7 0.75 0.8 0.9 1.0}
    variable vgw_mv  {0 100 200 300 400 500}
    variable off_mv  {10 50 100 150 200 250 300 360 400 450 500 550 600}
    variable on_mv   {10 50 100 155 200}
    variable ideal_ib 145

    # Candidates of the core runs: nf w l
    variable cands     {{3 2.0 0.35} {3 2.5 0.35} {2 3.0 0.35}}
    variable core_bias {0.7 0.75 0.8 0.9}
    variable core_ib   {110 125 140}

    variable bank_dc_tol 0.02

    # ngspice's failures: errors, aborted analyses
    variable error_re {(?i)^\s*(fatal error|error)\y|timestep too small|simulation\(s\) aborted|simulation interrupted}
}

proc sweep::fail {msg} {
    puts stderr "sweep_data_gen: $msg"
    exit 1
}

# Folder name of one run, as signoff sim writes it: corner, then
# each swept parameter in name order with its value as a float
proc sweep::folder {corner params} {
    set name $corner
    foreach k [lsort [dict keys $params]] {
        append name _ $k _ [expr {double([dict get $params $k])}]
    }
    return $name
}

# Figures of one run.log; fails on an error or a wrong temperature
proc sweep::read_log {dir corner names} {
    variable error_re
    set log [file join $dir run.log]
    if {![file isdirectory $dir]} { fail "run folder $dir not found" }
    if {![file readable $log]} { fail "$log not found" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set temp [dict get $::sizing::corner_temp $corner]
    set temps {}
    set figs [dict create]
    foreach line [split $text "\n"] {
        if {[regexp $error_re $line]} {
            fail "$log: ngspice error: [string trim $line]"
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> t]} {
            lappend temps $t
        }
        if {[regexp {^(\w+) = (\S*)$} $line -> k v] && $k in $names} {
            if {[catch {sizing::number $v "$log $k"} msg]} { fail $msg }
            dict set figs $k $v
        }
    }
    if {[llength $temps] == 0} { fail "$log: no analysis ran" }
    foreach t $temps {
        if {abs($t - $temp) > 0.01} {
            fail "$log: ran at $t C, corner $corner is at $temp C"
        }
    }
    foreach k $names {
        if {![dict exists $figs $k]} { fail "$log lacks $k" }
    }
    return $figs
}

# Run folders of one bench: every corner must have one
proc sweep::bench_dir {run sub bench corners} {
    set dir [file join $run $sub spec $bench]
    if {![file isdirectory $dir]} { fail "run folder $dir not found" }
    foreach c $corners {
        if {[llength [glob -nocomplain -types d -directory $dir ${c}_*]] == 0} {
            fail "$bench has no run at corner $c in $dir"
        }
    }
    return $dir
}

proc sweep::g {v} { return [format %.6g $v] }

# ------------------------------------------------------------
# Stamp
# ------------------------------------------------------------

proc sweep::read_stamp {run} {
    set f [file join $run stamp]
    if {![file readable $f]} { fail "$f not found" }
    set fh [open $f]
    set st [dict create seconds {}]
    foreach line [split [read $fh] "\n"] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^(signoff|commit|tree|jobs) (\S+)$} $line -> k v]} {
            dict set st $k $v
        } elseif {[regexp {^seconds (\S+) ([0-9]+)$} $line -> k v]} {
            dict set st seconds $k $v
        } else {
            close $fh
            fail "$f: unread line '$line'"
        }
    }
    close $fh
    foreach k {signoff commit tree jobs} {
        if {![dict exists $st $k]} { fail "$f does not name the $k" }
    }
    return $st
}

# ------------------------------------------------------------
# Benches
# ------------------------------------------------------------

proc sweep::fingers {run} {
    variable all
    variable widths
    variable lengths
    variable biases
    variable vgw_mv
    set dir [bench_dir $run ac sweep_ac $all]
    set names {}
    foreach f {780 915} {
        foreach s {on off} {
            foreach b $biases {
                set mv [expr {round($b * 1000)}]
                lappend names c_${s}_b${mv}_f$f q_${s}_b${mv}_f$f
            }
        }
    }
    foreach v $vgw_mv { lappend names cv_v$v }
    set fingers {}
    set cv {}
    foreach c $all {
        foreach w $widths {
            foreach l $lengths {
                set figs [read_log [file join $dir [folder $c [dict create wf $w lf $l]]] $c $names]
                foreach f {780 915} {
                    foreach b $biases {
                        set mv [expr {round($b * 1000)}]
                        lappend fingers [list corner $c w $w l $l bias $b f_mhz $f \
                            c_on_ff  [g [dict get $figs c_on_b${mv}_f$f]] \
                            q_on     [g [dict get $figs q_on_b${mv}_f$f]] \
                            c_off_ff [g [dict get $figs c_off_b${mv}_f$f]] \
                            q_off    [g [dict get $figs q_off_b${mv}_f$f]]]
                    }
                }
                foreach v $vgw_mv {
                    lappend cv [list corner $c w $w l $l vgw [g [expr {$v / 1000.0}]] \
                        c_ff [g [dict get $figs cv_v$v]]]
                }
            }
        }
    }
    return [list $fingers $cv]
}

proc sweep::large {run} {
    variable three
    variable widths
    variable lengths
    variable biases
    variable off_mv
    variable on_mv
    set dir [bench_dir $run ls sweep_ls $three]
    set names {}
    foreach a $off_mv { lappend names c_off_a$a q_off_a$a }
    foreach a $on_mv  { lappend names c_on_a$a q_on_a$a }
    set large {}
    foreach c $three {
        foreach w $widths {
            foreach l $lengths {
                foreach b $biases {
                    set figs [read_log [file join $dir \
                        [folder $c [dict create wf $w lf $l vbias $b]]] $c $names]
                    foreach {s f amps} [list off 915 $off_mv on 780 $on_mv] {
                        foreach a $amps {
                            lappend large [list corner $c w $w l $l bias $b state $s \
                                f_mhz $f amp_v [g [expr {$a / 1000.0}]] \
                                c_ff [g [dict get $figs c_${s}_a$a]] \
                                q    [g [dict get $figs q_${s}_a$a]]]
                        }
                    }
                }
            }
        }
    }
    return $large
}

proc sweep::core {run} {
    variable all
    variable three
    variable ideal_ib
    variable cands
    variable core_bias
    variable core_ib
    variable bank_dc_tol
    set core {}

    # Ideal tanks: no bank, so no finger, bias or bank swing
    set dir [bench_dir $run ideal core_tank_ideal $all]
    set names {}
    foreach k {ideal255 ideal0} {
        lappend names ${k}_amp_diff_v ${k}_amp_prev_v ${k}_f_mhz ${k}_tail_v
    }
    foreach c $all {
        set figs [read_log [file join $dir [folder $c [dict create ib_ua $ideal_ib]]] $c $names]
        foreach k {ideal255 ideal0} {
            lappend core [list corner $c nf - w - l - bias - ib_ua $ideal_ib tank $k \
                amp_diff_v [g [dict get $figs ${k}_amp_diff_v]] \
                amp_prev_v [g [dict get $figs ${k}_amp_prev_v]] \
                amp_bank_v - \
                f_mhz      [g [dict get $figs ${k}_f_mhz]]]
        }
    }

    # Code-255 tanks of kit varactors and of lossless capacitors
    set names {coff_ff}
    foreach k {varactor lossless} {
        lappend names ${k}_amp_diff_v ${k}_amp_prev_v ${k}_amp_bank_v ${k}_f_mhz ${k}_bank_dc_v
    }
    foreach cand $cands {
        lassign $cand nf w l
        set dir [bench_dir $run var_${nf}_${w}_$l core_tank_var $three]
        foreach c $three {
            foreach b $core_bias {
                foreach ib $core_ib {
                    set p [dict create nf $nf wf $w lf $l vbias $b ib_ua $ib]
                    set d [file join $dir [folder $c $p]]
                    set figs [read_log $d $c $names]
                    foreach k {varactor lossless} {
                        set dc [dict get $figs ${k}_bank_dc_v]
                        if {abs($dc - $b) > $bank_dc_tol} {
                            fail "$d: $k bank node at $dc V, bias $b V"
                        }
                        lappend core [list corner $c nf $nf w $w l $l bias $b ib_ua $ib tank $k \
                            amp_diff_v [g [dict get $figs ${k}_amp_diff_v]] \
                            amp_prev_v [g [dict get $figs ${k}_amp_prev_v]] \
                            amp_bank_v [g [dict get $figs ${k}_amp_bank_v]] \
                            f_mhz      [g [dict get $figs ${k}_f_mhz]]]
                    }
                }
            }
        }
    }
    return $core
}

proc sweep::emit {name records} {
    puts "set $name \{"
    foreach r $records { puts "    \{$r\}" }
    puts "\}"
    puts ""
}

# ------------------------------------------------------------
# Command line; the tests source the procedures without it
# ------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizing/sweep_data_gen.tcl RUN_DIR"
        exit 2
    }
    set run [lindex $argv 0]
    set st  [sweep::read_stamp $run]
    lassign [sweep::fingers $run] fingers cv
    set large [sweep::large $run]
    set core  [sweep::core $run]
    set total 0
    dict for {k v} [dict get $st seconds] { incr total $v }

    puts "# ============================================================"
    puts "# sweep_data.tcl  Unit study data: bare fingers, large signal, cores"
    puts "# ============================================================"
    puts "#"
    puts "# Generated by sizing/sweep_data_gen.tcl from the runs of make sweep"
    puts "# (signoff/sweep.toml); edit the benches or the generator, not this"
    puts "# file. Records are key-value lists; C in fF, f in MHz, V in volts."
    puts "#   fingers  one finger, small signal, on (well 0 V) and off (well 1.0 V)"
    puts "#   cv       one finger, small signal at 915 MHz, gate vgw above the well"
    puts "#   large    one finger, fundamental of a gate sine of peak amp_v"
    puts "#   core     bench core on a tank; ideal tanks hold no bank, so nf, w,"
    puts "#            l, bias and amp_bank_v are '-' there"
    puts ""
    puts [format "set source {signoff %s runs of signoff/sweep.toml, commit %s, %s tree}" \
        [dict get $st signoff] [dict get $st commit] [dict get $st tree]]
    puts ""
    puts "# Wall time of each step of make sweep in seconds, on [dict get $st jobs] cores"
    puts "set runtimes {[dict get $st seconds] total $total}"
    puts ""
    sweep::emit fingers $fingers
    sweep::emit cv $cv
    sweep::emit large $large
    sweep::emit core $core
}
