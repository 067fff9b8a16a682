# ============================================================
# coarse_plot.test  Datasheet tables and plot of the coarse bench
# ============================================================
#
# doc/coarse_plot.py on small runs written here: the sample table
# by hand, and a corner, a figure, a code or the samples missing,
# or a record garbled, each of which must fail.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set py      [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set base    [file join $root build test coarse_plot]
set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}
set figs    {dnl_max_code 7 dnl_min_code 9 monotonic 1 lsb_ff 6.0 step_min_ff 5.0 step_min_code 9
             step_max_ff 7.0 step_max_code 7 switch_errors 0 ctrl_undecided 0 ac_dev_pct 0.01 ac_dev_code 128}

# One run folder: C falls 6 fF a code from 3 pF, DNL max and min as given
proc folder {dir hi lo {drop ""}} {
    file mkdir $dir
    set lines [list "dnl_max_lsb = $hi" "dnl_min_lsb = $lo"]
    foreach {k v} $::figs {
        if {$k eq $drop} continue
        lappend lines "$k = $v"
    }
    set fh [open [file join $dir command.log] w]
    puts $fh [join $lines "\n"]
    close $fh
    set fh [open [file join $dir coarse_c.txt] w]
    for {set k 0} {$k < 256} {incr k} {
        set c [expr {3e-12 - 6e-15 * $k}]
        if {$drop eq "garbled" && $k == 100} { set c 3.x }
        if {$drop eq "code" && $k == 255} break
        puts $fh [format "%d %s" $k $c]
    }
    close $fh
}

proc run_of {name {drop ""}} {
    set dir [file join $::base $name]
    file delete -force $dir
    foreach c $::corners {
        if {$drop eq "corner" && $c eq "ss_hot"} continue
        folder [file join $dir coarse $c] 0.10 -0.09 [expr {$c eq "ff_hot" ? $drop : ""}]
    }
    if {$drop ne "samples"} {
        foreach c {tt_cold tt_room tt_hot} {
            set i 0
            foreach {hi lo} {0.30 -0.25 0.36 -0.31 0.22 -0.40} {
                folder [file join $dir coarse ${c}_sample_[incr i]] $hi $lo
            }
        }
    }
    return $dir
}

proc plot {dir} {
    set out [file join $::base [file tail $dir]_out]
    set code [catch {exec $::py [file join $::root doc coarse_plot.py] $dir $out} msg]
    return [list $code $out $msg]
}

test coarse-plot-good {a whole run gives both tables and the plot; the sample row by hand} -body {
    lassign [plot [run_of good]] code out
    set fh [open $out.rst]
    set text [read $fh]
    close $fh
    # DNL max 0.36, median 0.30, least 0.22; DNL min -0.40, median -0.31, greatest -0.25
    list $code [file exists $out.svg] \
        [regexp {\* - tt_room\n     - 3\n     - \+0\.3600, \+0\.3000, \+0\.2200\n     - -0\.4000, -0\.3100, -0\.2500} $text] \
        [regexp {\* - ff_hot\n     - 6\.0000\n     - \+0\.1000 \(7\)} $text]
} -result {0 1 1 1}

foreach {kind what} {corner "a corner missing" samples "no samples" ac_dev_pct "a figure missing"
                     garbled "a garbled capacitance" code "a code missing"} {
    test coarse-plot-$kind "$what fails" -body {
        lindex [plot [run_of $kind $kind]] 0
    } -result 1
}

test coarse-plot-no-run {a missing run folder fails} -body {
    lindex [plot [file join $base none]] 0
} -result 1

file delete -force $base
cleanupTests
