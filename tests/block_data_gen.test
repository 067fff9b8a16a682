# ============================================================
# block_data_gen.test  Tests of the block data writer on fake runs
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}
set figs {
    unit_ac    {fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300
                fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02
                c_on_ff 13.9}
    mim_ac     {mim_cs_c_pf 40.1 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20
                mim_fine_c_pf 2.01 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1}
    decoder_dc {decoder_ileak_na 120 decoder_wrong 0}
}

# A fake run folder ROOT/build/signoff/dco; drop removes one figure
# from ss_hot, bad replaces one value there, skip leaves a bench out
proc fake_run {name {drop {}} {bad {}} {skip {}}} {
    set base [makeDirectory $name]
    set run  [file join $base build signoff dco]
    file mkdir $run
    set in {}
    foreach b [dict keys $::figs] {
        if {$b ne $skip} { lappend in "\"benches/$b.sp\": \"0\"" }
    }
    set fh [open [file join $run report.json] w]
    puts $fh "{\"version\": \"test\", \"inputs\": {[join $in {, }]}}"
    close $fh
    dict for {b kv} $::figs {
        foreach c $::corners {
            file mkdir [file join $run spec $b $c]
            set fh [open [file join $run spec $b $c run.log] w]
            puts $fh "Doing analysis at TEMP = 27.000000"
            dict for {k v} $kv {
                if {$c eq "ss_hot" && $k eq $drop} continue
                if {$c eq "ss_hot" && $k eq [lindex $bad 0]} { set v [lindex $bad 1] }
                puts $fh "$k = $v"
            }
            close $fh
        }
    }
    return $run
}

proc gen {run} {
    set code [catch {exec [info nameofexecutable] \
        [file join $::root sizing block_data_gen.tcl] $run 2>@1} out]
    return [list $code $out]
}

test gen-complete {a complete run gives data the sizing script reads} -body {
    lassign [gen [fake_run ok]] code out
    set f [file join [temporaryDirectory] ok.tcl]
    set fh [open $f w]; puts $fh $out; close $fh
    set b [sizing::load_blocks $f]
    file delete $f
    list $code [dict size [dict get $b corners]] [dict get $b corners ss_hot mim_cs_c_pf] \
        [dict get $b corners ff_cold decoder_ileak_na]
} -cleanup { removeDirectory ok } -result {0 9 40.1 120}

test gen-missing-figure {a corner without the fine bottom plate fails} -body {
    lassign [gen [fake_run drop mim_fine_cbot_ff]] code out
    list $code [string match "*no mim_fine_cbot_ff*" $out]
} -cleanup { removeDirectory drop } -result {1 1}

test gen-garbled-figure {a figure that is not a number fails} -body {
    lassign [gen [fake_run bad {} {fine_c_on_af nan}]] code out
    list $code [string match "*not a number*" $out]
} -cleanup { removeDirectory bad } -result {1 1}

test gen-missing-bench {a run that did not run the decoder bench fails} -body {
    lassign [gen [fake_run skip {} {} decoder_dc]] code out
    list $code [string match "*did not run the decoder_dc bench*" $out]
} -cleanup { removeDirectory skip } -result {1 1}

test gen-missing-log {a run folder without one corner's log fails} -body {
    set run [fake_run nolog]
    file delete -force [file join $run spec mim_ac ff_cold]
    lassign [gen $run] code out
    list $code [string match "*ff_cold*missing run.log*" $out]
} -cleanup { removeDirectory nolog } -result {1 1}

test gen-missing-report {a run folder without report.json fails} -body {
    set run [fake_run norep]
    file delete [file join $run report.json]
    lassign [gen $run] code out
    list $code [string match "*report.json not found*" $out]
} -cleanup { removeDirectory norep } -result {1 1}

cleanupTests
