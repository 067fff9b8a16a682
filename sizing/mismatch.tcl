# ============================================================
# mismatch.tcl  Unit step sigma from signoff's mismatch samples
# ============================================================
#
# Usage: tclsh sizing/mismatch.tcl RUN_DIR SAMPLES > mismatch_data.tcl
#
# RUN_DIR is the folder of a `signoff sim CONFIG unit_ac --corner
# tt_room --samples SAMPLES` run, e.g. build/signoff/dco.sim.unit_ac.
# Reads every sample's run.log and prints a data file: count, seeds,
# and for the step, C on, C off and both Q the mean, the sample
# sigma relative to the mean and its one-sided 95% upper bound
# sigma (1 + 1.645 / sqrt(2 N)), as architecture section 1.3 sets it.
#
# Exits 1, naming the samples, when any sample is missing or voided
# (an ngspice error in its log, or a figure absent or garbled), or
# when its seed is not its number. No sample is dropped.

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval mismatch {
    variable corner tt_room
    variable keys   {step_ff c_on_ff c_off_ff q_on q_off}
    variable z95    1.645
}

# Figures of one sample's log; error on a void, naming why
proc mismatch::read_log {path} {
    variable keys
    return [sizing::log_figures $path $keys]
}

# Seed of one sample's deck
proc mismatch::read_seed {path} {
    if {![file readable $path]} {
        error "missing run.sp"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[regexp -all {(?n)^\.option\s+seed\s*=\s*\d+} $text] != 1} {
        error "run.sp sets no single seed"
    }
    regexp {(?n)^\.option\s+seed\s*=\s*(\d+)} $text -> seed
    return $seed
}

# Mean, sample sigma, sigma over mean and its upper bound, in %
proc mismatch::stats {values} {
    variable z95
    set n [llength $values]
    if {$n < 2} {
        error "mismatch: a sigma needs at least two samples, not $n"
    }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    set sigma [expr {sqrt($ss / ($n - 1))}]
    if {$mean == 0} {
        error "mismatch: mean of zero, no relative sigma"
    }
    set rel [expr {100.0 * $sigma / abs($mean)}]
    set bound [expr {$rel * (1 + $z95 / sqrt(2.0 * $n))}]
    return [dict create mean $mean sigma $sigma sigma_pct $rel bound_pct $bound]
}

# Fingers a side, their sizes, from the netlist that ran
proc mismatch::geometry {path} {
    if {![file readable $path]} {
        error "mismatch: netlist $path not found"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set sides [dict create P {} N {}]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+\S+\s+\S+\s+(\S*cap_var\S*)\s+(.*)$} $line -> gate model params]} continue
        set gate [string toupper $gate]
        if {![dict exists $sides $gate]} continue
        if {![regexp {\mw=(\S+)} $params -> w] || ![regexp {\ml=(\S+)} $params -> l]} {
            error "mismatch: $path varactor without w and l: '$line'"
        }
        if {[regexp {\m(m|nf|vm)=} $params]} {
            error "mismatch: $path varactor with a multiplier: '$line'"
        }
        dict lappend sides $gate "$w/$l"
    }
    set out {}
    foreach gate {P N} {
        set f [dict get $sides $gate]
        if {[llength $f] == 0} {
            error "mismatch: $path has no varactor with its gate on $gate"
        }
        set sizes [lsort -unique $f]
        lappend out $gate [list fingers [llength $f] w/l_um $sizes]
    }
    return $out
}

# Gate bias of the deck that ran
proc mismatch::bias {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set v {}
    foreach {- x} [regexp -all -inline {(?n)^\.param\s+vbias\s*=\s*(\S+)} $text] { set v $x }
    if {$v eq ""} {
        error "mismatch: $path sets no vbias"
    }
    return [sizing::number $v "$path vbias"]
}

proc mismatch::main {argv} {
    variable corner
    variable keys
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]
            || [lindex $argv 1] < 2} {
        error "usage: tclsh sizing/mismatch.tcl RUN_DIR SAMPLES (SAMPLES at least 2)"
    }
    lassign $argv run n
    set base [file join $run spec unit_ac]
    if {![file isdirectory $base]} {
        error "mismatch: $base not found; run signoff sim first"
    }

    # Samples 1..N, and no other
    set bad {}
    set values [dict create]
    foreach k $keys { dict set values $k {} }
    for {set s 1} {$s <= $n} {incr s} {
        set dir [file join $base ${corner}_sample_$s]
        if {![file isdirectory $dir]} {
            lappend bad "sample $s: missing"
            continue
        }
        if {[catch {read_seed [file join $dir run.sp]} seed]} {
            lappend bad "sample $s: $seed"
            continue
        }
        if {$seed != $s} {
            lappend bad "sample $s: seed $seed"
            continue
        }
        if {[catch {read_log [file join $dir run.log]} figs]} {
            lappend bad "sample $s: $figs"
            continue
        }
        foreach k $keys { dict lappend values $k [dict get $figs $k] }
    }
    foreach dir [glob -nocomplain -directory $base ${corner}_sample_*] {
        if {![regexp {_sample_(\d+)$} $dir -> s] || $s < 1 || $s > $n} {
            lappend bad "[file tail $dir]: outside 1..$n"
        }
    }
    if {[llength $bad] > 0} {
        error "mismatch: [llength $bad] of $n samples voided or missing:\n  [join $bad "\n  "]"
    }

    set first [file join $base ${corner}_sample_1]
    set geom [geometry [file join $first cells.spice]]
    set vb [bias [file join $first run.sp]]

    # Run named by signoff's version and the checkout's commit
    if {[catch {exec signoff --version} version]} {
        error "mismatch: signoff --version failed: $version"
    }
    if {[catch {sizing::checkout $run} state]} {
        error "mismatch: $state"
    }

    puts "# ============================================================"
    puts "# mismatch_data.tcl  Coarse unit mismatch figures at tt_room"
    puts "# ============================================================"
    puts "#"
    puts "# Generated by sizing/mismatch.tcl from a signoff sim run of the"
    puts "# unit_ac bench with mismatch; edit the generator, not this file."
    puts "# sigma_pct is the sample sigma over the mean, bound_pct its"
    puts "# one-sided 95% upper bound."
    puts ""
    puts [format "set source {%s sim of unit_ac on the extracted coarse_unit, %s, %s}" \
        $version $corner $state]
    puts [format "set geometry {%s bias_v %s}" $geom $vb]
    puts "set samples $n"
    puts "set seeds   {first 1 last $n}"
    puts "set voided  0"
    puts ""
    puts "set figures \{"
    foreach k $keys {
        set st [stats [dict get $values $k]]
        set row [format "    %-8s \{ mean %-9s sigma %-9s sigma_pct %-7s bound_pct %s \}" $k \
            [format %.6g [dict get $st mean]] [format %.4g [dict get $st sigma]] \
            [format %.4g [dict get $st sigma_pct]] [format %.4g [dict get $st bound_pct]]]
        puts $row
    }
    puts "\}"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
