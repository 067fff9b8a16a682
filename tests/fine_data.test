# ============================================================
# fine_data.test  Composed fine bank data in the sizing script
# ============================================================
#
# The loader of sizing/fine_data.tcl on good, missing and garbled
# data, the composed figures in place of the unit model by hand,
# the fine window on them, and sizing/fine_data_gen.tcl on fake runs.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root sizing sizing.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}

# A corner's figures: C 0.27, 0.24 and 0.21 pF, mean 240 aF, largest
# 256 aF at code 255
set good {c_comp0_pf 0.27 c_comp128_pf 0.24 c_comp255_pf 0.21 lsb_af 240 step_max_af 256 step_max_code 255}

# Data file with every corner, one corner's figures replaced
proc data_file {name {corner ""} {figs ""}} {
    set rows {}
    foreach c $::corners {
        lappend rows "    $c { [expr {$c eq $corner ? $figs : $::good}] }"
    }
    set f [file join [temporaryDirectory] $name]
    set fh [open $f w]
    puts $fh "set source {test}\nset corners {\n[join $rows \n]\n}"
    close $fh
    return $f
}

# ------------------------------------------------------------
# Loader
# ------------------------------------------------------------

test load-good {every corner loads} -body {
    dict get [sizing::load_fine_bank [data_file good.tcl]] corners ss_hot c_comp128_pf
} -result 0.24

test load-missing-key {a corner without its largest step fails} -body {
    sizing::load_fine_bank [data_file nokey.tcl ff_hot [dict remove $good step_max_af]]
} -returnCodes error -match glob -result {*ff_hot lacks step_max_af*}

test load-garbled {a figure that is no number fails} -body {
    sizing::load_fine_bank [data_file garbled.tcl tt_cold [dict replace $good lsb_af 2x0]]
} -returnCodes error -match glob -result {*not a number*}

test load-zero-step {a mean step of zero fails} -body {
    sizing::load_fine_bank [data_file zero.tcl tt_room [dict replace $good lsb_af 0]]
} -returnCodes error -match glob -result {*lsb_af <= 0*}

test load-rising {C rising from F = 128 to 255 fails} -body {
    sizing::load_fine_bank [data_file rising.tcl ss_cold [dict replace $good c_comp255_pf 0.25]]
} -returnCodes error -match glob -result {*does not fall*}

test load-missing-corner {a file without ff_room fails} -body {
    set f [file join [temporaryDirectory] nocorner.tcl]
    set fh [open $f w]
    puts $fh "set source {test}\nset corners { tt_room { $good } }"
    close $fh
    sizing::load_fine_bank $f
} -returnCodes error -match glob -result {*lacks corner*}

test load-missing-file {a missing file fails} -body {
    sizing::load_fine_bank [file join [temporaryDirectory] none.tcl]
} -returnCodes error -match glob -result {*missing or unreadable*}

# ------------------------------------------------------------
# Composed figures in place of the unit model
# ------------------------------------------------------------

# Unit figures of one corner: 255 x 1000 aF on and 600 aF off behind
# 1 pF would give 0.2032 pF at F = 0, far from the composed 0.27
set unit {fine_c_on_af 1000 fine_c_off_af 600 mim_fine_c_pf 2.0 mim_fine_cbot_ff 0 mim_fine_ctop_ff 0}

test of-composed {the merged figures stand for the fine bank, in F} -body {
    set blocks [sizing::merge_fine_bank [dict create corners [dict create tt_room $unit] source u] \
        [dict create source f corners [dict create tt_room $good]]]
    set fb [sizing::fine_of [dict get $blocks corners tt_room] 255]
    list [dict get $fb composed] [format %.4g [dict get $fb c0]] [format %.4g [dict get $fb mid]] \
         [format %.4g [dict get $fb c255]] [format %.4g [dict get $fb mean]] \
         [format %.4g [dict get $fb step_max]] [dict get $fb step_at] [dict get $blocks fine_source]
} -result {1 2.7e-13 2.4e-13 2.1e-13 2.4e-16 2.56e-16 255 f}

test of-unit {without merged figures the unit model stands: F = 0 by hand} -body {
    # 255 fF behind 1 pF: 1 x 0.255 / 1.255 = 0.203187 pF
    set fb [sizing::fine_of $unit 255]
    list [dict exists $fb composed] [format %.6f [expr {[dict get $fb c0] * 1e12}]]
} -result {0 0.203187}

test of-choice {a series capacitor choice keeps the unit model} -body {
    set figs [dict merge $unit [dict create fine_bank_c_comp128_pf 0.24 fine_bank_c_comp0_pf 0.27 \
        fine_bank_c_comp255_pf 0.21 fine_bank_lsb_af 240 fine_bank_step_max_af 256 fine_bank_step_max_code 255]]
    set fb [sizing::fine_of $figs 255 1e-12 1e-12]
    list [dict exists $fb composed] [format %.6f [expr {[dict get $fb c0] * 1e12}]]
} -result {0 0.203187}

# Window on composed figures: floor 200 aF, ceiling 300 aF; the mean
# against the floor, the largest against the ceiling, both orders
test window-edge-both {the nearer edge binds, with the largest and mean exchanged} -body {
    # floor 2 span_min x 1 x 2 x c_low / (n f_low) = 200, ceiling 300
    set fine [dict create margin 1.0 span_min 1.0 step_max_hz 150.0]
    set a [sizing::fine_check 100.0 1.0 1.0 1.0 1.0 1 $fine [dict create mean 220 step_max 290]]
    set b [sizing::fine_check 100.0 1.0 1.0 1.0 1.0 1 $fine [dict create mean 290 step_max 220]]
    list [dict get $a edge] [format %.4f [dict get $a margin]] [dict get $b edge] [format %.4f [dict get $b margin]]
} -result {ceiling 0.0345 ceiling 0.3636}

test window-just-past {a mean 1% under the floor is outside the window} -body {
    set fine [dict create margin 1.0 span_min 1.0 step_max_hz 150.0]
    set ck [sizing::fine_check 100.0 1.0 1.0 1.0 1.0 1 $fine [dict create mean 198 step_max 250]]
    list [dict get $ck ok] [dict get $ck edge] [format %.3f [dict get $ck margin]]
} -result {0 floor -0.010}

# ------------------------------------------------------------
# Writer on fake runs
# ------------------------------------------------------------

proc fake_run {name {drop ""}} {
    set base [makeDirectory $name]
    set run [file join $base build signoff dco]
    file mkdir $run
    set fh [open [file join $run report.json] w]
    puts $fh "{\"version\": \"test\", \"inputs\": {\"benches/coarse.tcl\": \"0\"}}"
    close $fh
    foreach c $::corners {
        if {$drop eq "corner" && $c eq "ss_room"} continue
        set d [file join $run spec fine $c]
        file mkdir $d
        set fh [open [file join $d command.log] w]
        dict for {k v} $::good {
            if {$drop eq "figure" && $c eq "ff_hot" && $k eq "lsb_af"} continue
            if {$drop eq "garbled" && $c eq "tt_hot" && $k eq "c_comp0_pf"} { set v 0.2x }
            puts $fh "$k = $v"
        }
        close $fh
    }
    return $run
}

proc gen {run} {
    list [catch {exec [info nameofexecutable] [file join $::root sizing fine_data_gen.tcl] $run $::root 2>@1} out] $out
}

test gen-good {a whole run writes every corner, read back by the loader} -body {
    lassign [gen [fake_run good]] code out
    set f [file join [temporaryDirectory] written.tcl]
    set fh [open $f w]
    puts $fh $out
    close $fh
    list $code [dict get [sizing::load_fine_bank $f] corners ff_hot step_max_af]
} -cleanup { removeDirectory good } -result {0 256}

foreach {kind what} {figure "a figure missing at ff_hot" corner "a corner missing"
                     garbled "a garbled figure"} {
    test gen-$kind "$what fails" -body {
        lindex [gen [fake_run $kind $kind]] 0
    } -cleanup { removeDirectory $kind } -result 1
}

test gen-no-run {a missing run folder fails} -body {
    lindex [gen [file join [temporaryDirectory] none]] 0
} -result 1

foreach n {good.tcl nokey.tcl garbled.tcl zero.tcl rising.tcl nocorner.tcl written.tcl} {
    file delete [file join [temporaryDirectory] $n]
}
cleanupTests
