# ============================================================
# candidates_gen.tcl  Writes candidates.tcl from the study runs
# ============================================================
#
# Usage: tclsh sizing/candidates_gen.tcl TAG NOMINAL MISMATCH ... > candidates.tcl
#
# For each drawn candidate TAG: NOMINAL is the folder of a signoff
# sim of unit_ac at every corner with --at vbias=..., MISMATCH the
# data file that sizing/mismatch.tcl wrote from its mismatch run at
# tt_room. One candidate is written for each gate bias run.
#
# The step sigma and the mean Q on under mismatch are measured at
# the mismatch run's bias. The relative step sigma does not depend
# on the bias to first order (the kit's mismatch terms scale cmax
# and cmin, whose difference sets the step at every bias), and the
# ratio of mean to nominal Q on is carried to the other biases.

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval candidates {
    variable keys {c_on_ff c_off_ff q_on q_off ileak_low_na ileak_high_na ileak_row_na}
    variable order {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}
}

# Figures of one run.log; error, naming the log, on a gap
proc candidates::read_log {path} {
    variable keys
    if {[catch {sizing::log_figures $path $keys} figs]} {
        error "candidates: $path: $figs"
    }
    return $figs
}

# Gate biases of a nominal run, from its folder names: a list of
# the bias and its folder suffix as signoff wrote it
proc candidates::biases {base} {
    set out {}
    foreach dir [glob -nocomplain -directory $base -type d tt_room_vbias_*] {
        if {![regexp {_vbias_([0-9.]+)$} $dir -> b]} {
            error "candidates: cannot read the bias of $dir"
        }
        lappend out [list [sizing::number $b "$dir bias"] $b]
    }
    if {[llength $out] == 0} { error "candidates: $base holds no tt_room_vbias_* run" }
    return [lsort -real -index 0 $out]
}

proc candidates::one {tag nominal mmfile} {
    variable order
    set base [file join $nominal spec unit_ac]
    if {![file isdirectory $base]} { error "candidates: $base not found" }
    set mm [sizing::read_vars $mmfile {source samples voided geometry figures}]
    if {[dict get $mm voided] != 0} { error "candidates: $mmfile has voided samples" }
    set g  [dict get $mm geometry]
    foreach side {P N} {
        if {![dict exists $g $side fingers] || ![dict exists $g $side w/l_um]} {
            error "candidates: $mmfile geometry lacks side $side"
        }
    }
    if {[dict get $g P] ne [dict get $g N]} { error "candidates: $mmfile sides differ" }
    set wl [dict get $g P w/l_um]
    if {[llength $wl] != 1 || ![regexp {^([0-9.]+)/([0-9.]+)$} $wl -> w l]} {
        error "candidates: $mmfile has fingers of more than one size: $wl"
    }
    set nf   [dict get $g P fingers]
    set bmm  [sizing::number [dict get $g bias_v] "$mmfile bias_v"]
    set sig  [expr {[dict get $mm figures step_ff sigma_pct] / 100.0}]
    set qmm  [dict get $mm figures q_on mean]

    # Nominal Q on at the mismatch run's bias, to carry its ratio
    set qnom ""
    foreach pair [biases $base] {
        lassign $pair bv suffix
        if {abs($bv - $bmm) < 1e-6} {
            set qnom [dict get [read_log [file join $base tt_room_vbias_$suffix run.log]] q_on]
        }
    }
    if {$qnom eq ""} { error "candidates: $base has no run at the mismatch bias $bmm V" }
    set ratio [expr {double($qmm) / $qnom}]

    set out {}
    foreach pair [biases $base] {
        lassign $pair bv b
        set corners {}
        foreach c $order {
            set log [file join $base [format "%s_vbias_%s" $c $b] run.log]
            set f [read_log $log]
            set row "            $c \{"
            foreach k $::candidates::keys { append row [format " %s %.6g" $k [dict get $f $k]] }
            append row " \}"
            lappend corners $row
        }
        set qt [dict get [read_log [file join $base tt_room_vbias_$b run.log]] q_on]
        set name [format "%s_b%03d" $tag [expr {round($bv * 100)}]]
        lappend out [format "    %s \{\n        w %s l %s nf %s bias %s sigma %.5f samples %d q_on_mean %.5g\n        corners \{\n%s\n        \}\n    \}" \
            $name $w $l $nf $bv $sig [dict get $mm samples] [expr {$qt * $ratio}] [join $corners "\n"]]
    }
    return $out
}

proc candidates::main {argv} {
    if {[llength $argv] == 0 || [llength $argv] % 3} {
        error "usage: tclsh sizing/candidates_gen.tcl TAG NOMINAL_DIR MISMATCH_FILE ..."
    }
    set all {}
    set sources {}
    foreach {tag nominal mmfile} $argv {
        lappend all {*}[one $tag $nominal $mmfile]
        lappend sources "$tag: [dict get [sizing::read_vars $mmfile source] source]"
    }
    if {[catch {exec signoff --version} version]} { error "candidates: signoff --version failed" }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {sizing::checkout $root} state]} { error "candidates: $state" }

    puts "# ============================================================"
    puts "# candidates.tcl  Measured candidate units of the unit study"
    puts "# ============================================================"
    puts "#"
    puts "# Generated by sizing/candidates_gen.tcl from signoff sim runs of"
    puts "# unit_ac on drawn, extracted candidates (make study); edit the"
    puts "# generator, not this file. Nominal figures at every corner and"
    puts "# bias; step sigma and mean Q on from a mismatch run at tt_room."
    puts ""
    puts "set source {$version sims of unit_ac, $state}"
    puts ""
    puts "set mismatch_runs \{"
    foreach s $sources { puts "    \{$s\}" }
    puts "\}"
    puts ""
    puts "set candidates \{"
    puts [join $all "\n"]
    puts "\}"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {candidates::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
