# ============================================================
# candidates_gen.test  Tests of the candidate writer on fake runs
# ============================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set corners {tt_cold tt_room tt_hot ss_cold ss_room ss_hot ff_cold ff_room ff_hot}

# A fake nominal run at 0.8 and 0.9 V; Q on is 40 at 0.8 V and 50 at
# 0.9 V. hole drops one figure or writes an error line at ss_hot 0.8 V.
proc fake_nominal {name {hole {}}} {
    set base [file join [makeDirectory $name] spec unit_ac]
    foreach b {0.8 0.9} q {40 50} {
        foreach c $::corners {
            set dir [file join $base ${c}_vbias_$b]
            file mkdir $dir
            set fh [open [file join $dir run.log] w]
            set figs [dict create c_on_ff 12 c_off_ff 5 q_on $q q_off 400 \
                ileak_low_na 0.01 ileak_high_na 0.01 ileak_row_na 0.02]
            if {$c eq "ss_hot" && $b eq "0.8"} {
                if {$hole eq "drop"}  { dict unset figs q_off }
                if {$hole eq "error"} { puts $fh "Error: 1031.55 out of range for cosh" }
            }
            dict for {k v} $figs { puts $fh "$k = $v" }
            close $fh
        }
    }
    return [file dirname [file dirname $base]]
}

# A mismatch data file at 0.9 V with a mean Q on of 45
proc fake_mm {name {voided 0}} {
    set f [makeFile [subst {
set source {test case}
set geometry {P {fingers 3 w/l_um 2.0/0.35} N {fingers 3 w/l_um 2.0/0.35} bias_v 0.9}
set samples 2000
set seeds {first 1 last 2000}
set voided $voided
set figures {
    step_ff  { mean 7 sigma 0.7 sigma_pct 10.0 bound_pct 10.26 }
    q_on     { mean 45 sigma 4 sigma_pct 8.9 bound_pct 9.1 }
}
}] $name.tcl]
    return $f
}

proc gen {args} {
    set code [catch {exec [info nameofexecutable] \
        [file join $::root sizing candidates_gen.tcl] {*}$args 2>@1} out]
    return [list $code $out]
}

# Q on under mismatch is 45 of 50 at 0.9 V, so 36 of 40 at 0.8 V
test gen-complete {two biases give two candidates the sizing script reads} -body {
    lassign [gen w200l035n3 [fake_nominal ok] [fake_mm mm]] code out
    set f [makeFile $out cand.tcl]
    set d [sizing::load_candidates $f]
    set c [dict get $d candidates]
    list $code [lsort [dict keys $c]] [dict get $c w200l035n3_b080 q_on_mean] \
         [dict get $c w200l035n3_b090 sigma] [dict get $c w200l035n3_b080 nf]
} -cleanup { removeDirectory ok } -result {0 {w200l035n3_b080 w200l035n3_b090} 36 0.10000 3}

test gen-missing-figure {a log without Q off fails} -body {
    lassign [gen w200 [fake_nominal drop drop] [fake_mm mm]] code out
    list $code [string match "*: no q_off*" $out]
} -cleanup { removeDirectory drop } -result {1 1}

test gen-error-line {a log with an ngspice error fails} -body {
    lassign [gen w200 [fake_nominal err error] [fake_mm mm]] code out
    list $code [string match "*ngspice error*" $out]
} -cleanup { removeDirectory err } -result {1 1}

test gen-voided {a mismatch run with voided samples fails} -body {
    lassign [gen w200 [fake_nominal vd] [fake_mm mmv 2]] code out
    list $code [string match "*voided*" $out]
} -cleanup { removeDirectory vd } -result {1 1}

test gen-missing-folder {a missing nominal folder fails} -body {
    lassign [gen w200 [file join [temporaryDirectory] none] [fake_mm mm]] code out
    list $code [string match "*not found*" $out]
} -result {1 1}

test gen-no-bias {a nominal run without the mismatch bias fails} -body {
    set run [fake_nominal nob]
    file delete -force {*}[glob [file join $run spec unit_ac *_vbias_0.9]]
    lassign [gen w200 $run [fake_mm mm]] code out
    list $code [string match "*no run at the mismatch bias*" $out]
} -cleanup { removeDirectory nob } -result {1 1}

test gen-arguments {arguments not in threes fail} -body {
    lindex [gen w200 x] 0
} -result 1

cleanupTests
