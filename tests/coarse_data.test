# ============================================================
# coarse_data.test  Coarse bench data and the samples' model
# ============================================================
#
# The sizing script's distribution of a sample's greatest and least
# step DNL by hand, sizing/coarse_data_gen.tcl on fake runs, and
# the loader on missing and garbled data.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root sizing sizing.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}

# ------------------------------------------------------------
# Model by hand: four equal steps at sigma 0.1 give a greatest DNL
# at or below x with chance Phi(x / 0.1)^4, and a least at or below
# x with 1 - (1 - Phi(x / 0.1))^4; Phi(1) = 0.8413447, whose fourth
# power is 0.5010672
# ------------------------------------------------------------

test model-max-hand {greatest of four equal steps at +1 sigma: 0.5010672} -body {
    format %.5f [sizing::dnl_cdf {1 1 1 1} 0.1 max 0.1]
} -result 0.50107

test model-min-hand {least of four equal steps at -1 sigma: 1 - 0.5010672 = 0.4989328} -body {
    format %.5f [sizing::dnl_cdf {1 1 1 1} 0.1 min -0.1]
} -result 0.49893

test model-quantile-hand {one step: 95% point of the greatest at 1.645 sigma} -body {
    format %.4f [sizing::dnl_quantile {1} 0.1 max 0.95]
} -result 0.1645

test model-larger-step {a larger systematic step moves the greatest up} -body {
    set a [sizing::dnl_quantile {1 1 1 1} 0.05 max 0.5]
    set b [sizing::dnl_quantile {0.9 1 1 1.1} 0.05 max 0.5]
    expr {$b > $a + 0.05}
} -result 1

test model-bad-side {a side other than max or min fails} -body {
    sizing::dnl_cdf {1 1} 0.1 mid 0
} -returnCodes error -match glob -result {*max or min*}

# ------------------------------------------------------------
# Loader
# ------------------------------------------------------------

proc data_file {name text} {
    set f [file join [temporaryDirectory] $name]
    set fh [open $f w]
    puts $fh $text
    close $fh
    return $f
}

proc data_cleanup {} {
    foreach n {good.tcl one.tcl garbled.tcl nokey.tcl} { file delete [file join [temporaryDirectory] $n] }
}

test load-good {a nominal corner and two samples load} -body {
    set d [sizing::load_coarse [data_file good.tcl {set source {test}
set nominal { tt_room { dnl_max_lsb 0.1 dnl_min_lsb -0.09 } }
set samples { tt_room { {0.3 -0.2} {0.25 -0.3} } }}]]
    llength [dict get $d samples tt_room]
} -result 2

test load-one-sample {a corner with one sample fails} -body {
    sizing::load_coarse [data_file one.tcl {set source {test}
set nominal { tt_room { dnl_max_lsb 0.1 dnl_min_lsb -0.09 } }
set samples { tt_room { {0.3 -0.2} } }}]
} -returnCodes error -match glob -result {*1 samples of tt_room*}

test load-garbled {a garbled sample fails} -body {
    sizing::load_coarse [data_file garbled.tcl {set source {test}
set nominal { tt_room { dnl_max_lsb 0.1 dnl_min_lsb -0.09 } }
set samples { tt_room { {0.3 -0.2} {0.x -0.3} } }}]
} -returnCodes error -match glob -result {*not a number*}

test load-missing-key {a nominal corner without its DNL min fails} -body {
    sizing::load_coarse [data_file nokey.tcl {set source {test}
set nominal { tt_room { dnl_max_lsb 0.1 } }
set samples { tt_room { {0.3 -0.2} {0.25 -0.3} } }}]
} -returnCodes error -match glob -result {*lacks dnl_min_lsb*}

test load-missing-file {a missing file fails} -setup data_cleanup -body {
    sizing::load_coarse [file join [temporaryDirectory] none.tcl]
} -returnCodes error -match glob -result {*missing or unreadable*}

# ------------------------------------------------------------
# Writer on fake runs: nominal figures at every corner, three
# samples at each typical corner
# ------------------------------------------------------------

proc fake_run {name {drop ""}} {
    set base [makeDirectory $name]
    set run [file join $base build signoff dco]
    file mkdir $run
    set fh [open [file join $run report.json] w]
    puts $fh "{\"version\": \"test\", \"inputs\": {\"benches/coarse.tcl\": \"0\"}}"
    close $fh
    foreach c $::corners {
        set d [file join $run spec coarse $c]
        file mkdir $d
        set fh [open [file join $d command.log] w]
        foreach line {"dnl_max_lsb = 0.10" "dnl_min_lsb = -0.09" "lsb_ff = 7.28" "ac_dev_pct = 0.002"} {
            if {$drop eq "figure" && $c eq "ff_hot" && [string match ac_dev* $line]} continue
            puts $fh $line
        }
        close $fh
    }
    foreach c {tt_cold tt_room tt_hot} {
        if {$drop eq "samples" && $c eq "tt_hot"} continue
        foreach k {1 2 10} hi {0.30 0.36 0.22} {
            set d [file join $run spec coarse ${c}_sample_$k]
            file mkdir $d
            set fh [open [file join $d command.log] w]
            puts $fh "dnl_max_lsb = $hi"
            puts $fh "dnl_min_lsb = [expr {$drop eq "garbled" && $k == 2 ? "-0.x" : "-0.25"}]"
            close $fh
        }
    }
    return $run
}

proc gen {run} {
    list [catch {exec [info nameofexecutable] [file join $::root sizing coarse_data_gen.tcl] $run $::root 2>@1} out] $out
}

test gen-good {a whole run writes samples in seed order} -body {
    lassign [gen [fake_run good]] code out
    list $code [regexp {tt_hot \{ \{0\.3 -0\.25\} \{0\.36 -0\.25\} \{0\.22 -0\.25\} \}} $out]
} -cleanup { removeDirectory good } -result {0 1}

foreach {kind what} {figure "a nominal figure missing" samples "a typical corner without samples"
                     garbled "a garbled sample"} {
    test gen-$kind "$what fails" -body {
        lindex [gen [fake_run $kind $kind]] 0
    } -cleanup { removeDirectory $kind } -result 1
}

test gen-no-run {a missing run folder fails} -body {
    lindex [gen [file join [temporaryDirectory] none]] 0
} -result 1

cleanupTests
