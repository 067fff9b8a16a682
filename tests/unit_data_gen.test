# ============================================================
# unit_data_gen.test  Tests of the unit data writer on fake runs
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}
set figs {c_on_ff 15.66 c_off_ff 7.64 q_on 59.7 q_off 539.3
          ileak_low_na 0.004 ileak_high_na 0.003 ileak_row_na 0.01}

# A fake run folder ROOT/build/signoff/dco; drop removes one figure
# from one corner, bad replaces one value
proc fake_run {name {drop {}} {bad {}}} {
    set base [makeDirectory $name]
    set run  [file join $base build signoff dco]
    file mkdir $run
    set fh [open [file join $run report.json] w]
    puts $fh {{"version": "test", "inputs": {"benches/unit_ac.sp": "0"}}}
    close $fh
    foreach c $::corners {
        file mkdir [file join $run spec unit_ac $c]
        set fh [open [file join $run spec unit_ac $c run.log] w]
        puts $fh "Doing analysis at TEMP = 27.000000"
        dict for {k v} $::figs {
            if {$c eq "ss_hot" && $k eq $drop} continue
            if {$c eq "ss_hot" && $k eq [lindex $bad 0]} { set v [lindex $bad 1] }
            puts $fh "$k = $v"
        }
        close $fh
    }
    return $run
}

proc gen {run} {
    set code [catch {exec [info nameofexecutable] \
        [file join $::root sizing unit_data_gen.tcl] $run 2>@1} out]
    return [list $code $out]
}

test gen-complete {a complete run gives data the sizing script reads} -body {
    lassign [gen [fake_run ok]] code out
    set f [file join [temporaryDirectory] ok.tcl]
    set fh [open $f w]; puts $fh $out; close $fh
    set u [sizing::load_units $f]
    file delete $f
    list $code [dict size [dict get $u corners]] [dict get $u corners ss_hot q_on]
} -cleanup { removeDirectory ok } -result {0 9 59.7}

test gen-missing-figure {a corner without Q off fails} -body {
    lassign [gen [fake_run drop q_off]] code out
    list $code [string match "*lacks q_off*" $out]
} -cleanup { removeDirectory drop } -result {1 1}

test gen-garbled-figure {a figure that is not a number fails} -body {
    lassign [gen [fake_run bad {} {q_on nan}]] code out
    list $code [string match "*not a number*" $out]
} -cleanup { removeDirectory bad } -result {1 1}

test gen-missing-report {a run folder without report.json fails} -body {
    set run [fake_run norep]
    file delete [file join $run report.json]
    lassign [gen $run] code out
    list $code [string match "*report.json not found*" $out]
} -cleanup { removeDirectory norep } -result {1 1}

test gen-missing-corner {a run folder without one corner's log fails} -body {
    set run [fake_run nolog]
    file delete -force [file join $run spec unit_ac ff_cold]
    lassign [gen $run] code out
    list $code [string match "*ff_cold*not found*" $out]
} -cleanup { removeDirectory nolog } -result {1 1}

cleanupTests
