# ============================================================
# sweep.test  Unit study: data, extractions and the data writer
# ============================================================
#
# Hand values from the kit's cap_var_lvt model equations at tt
# (see unit_hand.test): C(V) = (cmax + cmin)/2 + (cmax - cmin)/(2 * 1.9)
# * (tanh((V - vt1)/s1) + 0.9 * tanh((V - vt2)/s2)) + 0.15 fF to the
# substrate, V gate minus well. The extraction tests run the study's
# own decks with the kit devices swapped for ideal elements, without
# signoff and the kit, a few seconds each.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root sizing sweep_data_gen.tcl]
source [file join $root sizing sweep_report.tcl]
set cases [file join $root tests cases]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test] {*}$argv

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

proc hand_cv {v w l} {
    set tox  [expr {41.6503 * 1.024}]
    set cx3  [expr {8.854e-14 * 3.9 / $tox}]
    set cmax [expr {6.261e-16 + 5.75e-16 * $l + 1.712e-16 * $w + $cx3 * $w * $l}]
    set ldd  0.018
    set cmin [expr {5.571e-16 + 4.775e-16 * $l + 2.019e-16 * $w \
                    + 6.529e-16 * $w * ($l - $ldd) + $cx3 * $w * $ldd}]
    set t [expr {tanh(($v - 0.3333) / 0.21875) + 0.9 * tanh(($v - 0.2380952) / 0.125)}]
    return [expr {(($cmax + $cmin) / 2.0 + ($cmax - $cmin) / (2 * 1.9) * $t + 0.15e-15) * 1e15}]
}

# First record whose keys hold the given values, compared as numbers
proc pick {records args} {
    foreach r $records {
        set ok 1
        foreach {k v} $args {
            set x [dict get $r $k]
            if {[string is double -strict $v] && [string is double -strict $x]} {
                if {$x != $v} { set ok 0; break }
            } elseif {$x ne $v} { set ok 0; break }
        }
        if {$ok} { return $r }
    }
    error "no record with $args"
}

set data [sizing::read_vars [file join $root sizing sweep_data.tcl] \
    {source runtimes fingers cv large core}]
foreach v {fingers cv large core} { set $v [dict get $data $v] }

# ------------------------------------------------------------
# Committed data
# ------------------------------------------------------------

test data-counts {the data file holds every run of the study} -body {
    list [llength $fingers] [llength $cv] [llength $large] [llength $core]
} -result {1620 810 4860 234}

test data-numbers {every figure is a plain number, '-' only where no bank is} -body {
    set bad {}
    foreach {name recs keys} [list \
            fingers $fingers {w l bias f_mhz c_on_ff q_on c_off_ff q_off} \
            cv $cv {w l vgw c_ff} \
            large $large {w l bias f_mhz amp_v c_ff q} \
            core $core {ib_ua amp_diff_v amp_prev_v f_mhz}] {
        foreach r $recs {
            foreach k $keys {
                if {[catch {sizing::number [dict get $r $k] $k}]} { lappend bad "$name $r" }
            }
        }
    }
    foreach r $core {
        set ideal [string match ideal* [dict get $r tank]]
        foreach k {nf w l bias amp_bank_v} {
            set v [dict get $r $k]
            if {$ideal ? $v ne "-" : [catch {sizing::number $v $k}]} { lappend bad "core $r" }
        }
    }
    llength $bad
} -result 0

test hand-off {tt_room 2.0 x 0.35 off state at 0.9 V bias against the hand C-V} -body {
    set r [pick $fingers corner tt_room w 2.0 l 0.35 bias 0.9 f_mhz 915]
    list [near [dict get $r c_off_ff] [hand_cv -0.1 2.0 0.35] 0.002] \
         [format %.3f [hand_cv -0.1 2.0 0.35]]
} -result {1 2.063}

test hand-on {tt_room 2.0 x 0.35 on state at 0.9 V bias against the hand C-V} -body {
    set r [pick $fingers corner tt_room w 2.0 l 0.35 bias 0.9 f_mhz 915]
    list [near [dict get $r c_on_ff] [hand_cv 0.9 2.0 0.35] 0.002] \
         [format %.3f [hand_cv 0.9 2.0 0.35]]
} -result {1 6.972}

test hand-cv {tt_room 1.0 x 0.5 C-V point at 0 V against the hand C-V} -body {
    set r [pick $cv corner tt_room w 1.0 l 0.5 vgw 0]
    list [near [dict get $r c_ff] [hand_cv 0.0 1.0 0.5] 0.002] \
         [format %.3f [hand_cv 0.0 1.0 0.5]]
} -result {1 1.734}

test cross-ls-ac {every 0.01 V large-signal C within 0.5% of the AC C} -body {
    set ac [dict create]
    foreach r $fingers {
        dict with r {
            dict set ac "$corner $w $l $bias $f_mhz off" $c_off_ff
            dict set ac "$corner $w $l $bias $f_mhz on"  $c_on_ff
        }
    }
    set bad {}
    set n 0
    foreach r $large {
        dict with r {
            if {$amp_v != 0.01} continue
            incr n
            set a [dict get $ac "$corner $w $l $bias $f_mhz $state"]
            if {![near $c_ff $a 0.005]} { lappend bad "$corner $w $l $bias $state $c_ff $a" }
        }
    }
    list $n $bad
} -result {540 {}}

test cross-ls-ac-q {every 0.01 V large-signal Q within 1% of the AC Q} -body {
    set ac [dict create]
    foreach r $fingers {
        dict with r {
            dict set ac "$corner $w $l $bias $f_mhz off" $q_off
            dict set ac "$corner $w $l $bias $f_mhz on"  $q_on
        }
    }
    set bad {}
    foreach r $large {
        dict with r {
            if {$amp_v != 0.01} continue
            set a [dict get $ac "$corner $w $l $bias $f_mhz $state"]
            if {![near $q $a 0.01]} { lappend bad "$corner $w $l $bias $state $q $a" }
        }
    }
    set bad
} -result {}

test cross-arch-9 {2.0 x 0.35 at ff_cold, 0.9 V, off: +10.6% at 0.25 V and +22% at 0.36 V} -body {
    set c0  [dict get [pick $large corner ff_cold w 2.0 l 0.35 bias 0.9 state off amp_v 0.01] c_ff]
    set c25 [dict get [pick $large corner ff_cold w 2.0 l 0.35 bias 0.9 state off amp_v 0.25] c_ff]
    set c36 [dict get [pick $large corner ff_cold w 2.0 l 0.35 bias 0.9 state off amp_v 0.36] c_ff]
    list [format %.3f $c25] [format %.1f [expr {($c25 / $c0 - 1) * 100}]] \
         [format %.0f [expr {($c36 / $c0 - 1) * 100}]]
} -result {2.649 10.6 22}

# ------------------------------------------------------------
# Report
# ------------------------------------------------------------

# Two fingers whose 0.01 V C differs from AC by 1% and 2%, Q by 3% and 1%
proc diff_case {order} {
    set fi [dict create \
        {tt_room 2.0 0.35 0.9 915} {c_off_ff 2.0 q_off 100.0} \
        {ss_hot 2.0 0.35 0.9 915}  {c_off_ff 2.0 q_off 100.0}]
    set a {corner tt_room w 2.0 l 0.35 bias 0.9 state off f_mhz 915 amp_v 0.01 c_ff 2.02 q 103.0}
    set b {corner ss_hot w 2.0 l 0.35 bias 0.9 state off f_mhz 915 amp_v 0.01 c_ff 1.96 q 99.0}
    set large [expr {$order eq "ab" ? [list $a $b] : [list $b $a]}]
    lassign [sweep_report::largest_diff $fi $large] worst at
    list [format %.3f [dict get $worst c]] [lindex [dict get $at c] 0] \
         [format %.3f [dict get $worst q]] [lindex [dict get $at q] 0]
}

test report-largest-ab {largest difference picked with the larger C second} -body {
    diff_case ab
} -result {0.020 ss_hot 0.030 tt_room}

test report-largest-ba {largest difference picked with the larger C first} -body {
    diff_case ba
} -result {0.020 ss_hot 0.030 tt_room}

proc report_on {text} {
    set f [file join [temporaryDirectory] report_case.tcl]
    set fh [open $f w]; puts $fh $text; close $fh
    set code [catch {exec [info nameofexecutable] \
        [file join $::root sizing sweep_report.tcl] $f 2>@1} out]
    file delete $f
    return [list $code $out]
}

test report-garbled {the report on garbled data fails} -body {
    set fh [open [file join $cases units_garbled.tcl]]
    set t [read $fh]
    close $fh
    lassign [report_on $t] code out
    list $code [string match "*garbled*" $out]
} -result {1 1}

test report-missing-record {the report on data without its records fails} -body {
    lassign [report_on "set source x\nset runtimes {}\nset fingers {}\nset cv {}\nset large {}\nset core {}"] code out
    list $code [string match "*no record for*" $out]
} -result {1 1}

# ------------------------------------------------------------
# Extractions on ideal elements
# ------------------------------------------------------------

# A study deck with its kit devices swapped by the map, run by ngspice
proc run_swapped {deck map {extra ""}} {
    set fh [open [file join $::root benches $deck]]
    set text [read $fh]
    close $fh
    set n 0
    foreach {re sub} $map { incr n [regsub -all -line $re $text $sub text] }
    set dir [makeDirectory swap_[file rootname $deck]]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    regsub -line {^\.end$} $text "$extra\n.end" text
    set fh [open [file join $dir deck.sp] w]
    puts $fh [lindex [split $text "\n"] 0]
    puts $fh ".param vdd = 1.0"
    puts $fh [join [lrange [split $text "\n"] 1 end] "\n"]
    close $fh
    set code [catch {exec sh -c "cd '$dir' && ngspice -b deck.sp" 2>@1} out]
    set figs [dict create]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
        if {[regexp {(?i)^\s*(fatal error|error)\y} $line]} { set code 1 }
    }
    return [list $code $n $figs]
}

# Fingers as ideal capacitors (off) and 1 kOhm + 2 fF (on), whose
# fundamental must give C/(1 + 1/Q^2) and Q = 1/(w R C)
test ls-linear {large-signal extraction on a linear capacitor and an R-C} -body {
    lassign [run_swapped sweep_ls.sp {
        {^x(off\d+)\s+(\S+)\s+(\S+)\s+0\s+sweep_finger.*$} {c\1 \2 \3 2f}
        {^x(on\d+)\s+(\S+)\s+0\s+0\s+sweep_finger.*$} "r\\1 \\2 m\\1 1k\nc\\1 m\\1 0 2f"
    }] code n figs
    set q780 [expr {1.0 / (2 * 3.14159265358979 * 780e6 * 1e3 * 2e-15)}]
    set bad {}
    foreach a $sweep::off_mv {
        if {![near [dict get $figs c_off_a$a] 2.0 0.001]} { lappend bad c_off_a$a }
        if {abs([dict get $figs q_off_a$a]) < 1e4} { lappend bad q_off_a$a }
    }
    foreach a $sweep::on_mv {
        if {![near [dict get $figs c_on_a$a] [expr {2.0 / (1 + 1 / $q780**2)}] 0.001]} { lappend bad c_on_a$a }
        if {![near [dict get $figs q_on_a$a] $q780 0.005]} { lappend bad q_on_a$a }
    }
    list $code $n $bad
} -cleanup { removeDirectory swap_sweep_ls } -result {0 18 {}}

# Fingers as 100 Ohm + 2 fF (off, C-V) and 1 kOhm + 2 fF (on)
test ac-linear {AC extraction on R-C fingers of known Q} -body {
    lassign [run_swapped sweep_ac.sp {
        {^x(off\d+|cv\d+)\s+(\S+)\s+(\S+)\s+0\s+sweep_finger.*$} "r\\1 \\2 m\\1 100\nc\\1 m\\1 \\3 2f"
        {^x(on\d+)\s+(\S+)\s+0\s+0\s+sweep_finger.*$} "r\\1 \\2 m\\1 1k\nc\\1 m\\1 0 2f"
    }] code n figs
    set bad {}
    foreach f {780 915} {
        foreach {s r} {on 1e3 off 100} {
            set q [expr {1.0 / (2 * 3.14159265358979 * $f * 1e6 * $r * 2e-15)}]
            foreach b {600 700 800 900 1000} {
                if {![near [dict get $figs c_${s}_b${b}_f$f] [expr {2.0 / (1 + 1 / $q**2)}] 1e-4]} {
                    lappend bad c_${s}_b${b}_f$f
                }
                if {![near [dict get $figs q_${s}_b${b}_f$f] $q 1e-4]} { lappend bad q_${s}_b${b}_f$f }
            }
        }
    }
    list $code $n $bad
} -cleanup { removeDirectory swap_sweep_ac } -result {0 18 {}}

# Core as a hard-limiting negative conductance of 100 uA: the
# differential peak is (4/pi) I R and f = 1/(2 pi sqrt(L C))
test core-limiter {core tank measurement on a hard limiter of known amplitude} -body {
    lassign [run_swapped core_tank_ideal.sp {} {
.subckt sweep_core LP LN TAIL
bneg  LP   LN i = -100u * tanh(v(LP, LN) / 1m)
rlp   LP   0  100meg
rln   LN   0  100meg
rtail TAIL 0  1k
.ends sweep_core}] code n figs
    set pi 3.14159265358979
    set out {}
    foreach {k r c} {ideal255 4.2e3 2.3e-12 ideal0 1.9e3 3.5e-12} {
        lappend out [near [dict get $figs ${k}_amp_diff_v] [expr {4 / $pi * 100e-6 * $r}] 0.01] \
                    [near [dict get $figs ${k}_f_mhz] [expr {1e-6 / (2 * $pi * sqrt(12e-9 * $c))}] 0.003]
    }
    list $code $out
} -cleanup { removeDirectory swap_core_tank_ideal } -result {0 {1 1 1 1}}

# ------------------------------------------------------------
# Data writer on fake runs
# ------------------------------------------------------------

# One committed run.log of each bench, copied into every folder of
# a fake run with its corner's temperature and bank bias
proc case_log {name} {
    set fh [open [file join $::cases $name]]
    set t [read $fh]
    close $fh
    return $t
}

proc put_log {dir text corner {bias ""}} {
    file mkdir $dir
    set temp [format %.6f [dict get $::sizing::corner_temp $corner]]
    regsub -all -line {^Doing analysis at TEMP = \S+} $text "Doing analysis at TEMP = $temp" text
    if {$bias ne ""} {
        regsub -all -line {^(\w+_bank_dc_v) = \S+$} $text "\\1 = $bias" text
    }
    set fh [open [file join $dir run.log] w]
    puts -nonewline $fh $text
    close $fh
}

proc fake_run {name} {
    set run [file join [makeDirectory $name] sweep]
    file mkdir $run
    set fh [open [file join $run stamp] w]
    puts $fh "signoff test\ncommit 0000000\ntree clean\njobs 3\nseconds ac 1"
    close $fh
    set ac [case_log sweep_ac_run.txt]
    set ls [case_log sweep_ls_run.txt]
    set id [case_log core_tank_ideal_run.txt]
    set va [case_log core_tank_var_run.txt]
    foreach c $sweep::all {
        foreach w $sweep::widths {
            foreach l $sweep::lengths {
                put_log [file join $run ac spec sweep_ac [sweep::folder $c [dict create wf $w lf $l]]] $ac $c
            }
        }
        put_log [file join $run ideal spec core_tank_ideal \
            [sweep::folder $c [dict create ib_ua $sweep::ideal_ib]]] $id $c
    }
    foreach c $sweep::three {
        foreach w $sweep::widths {
            foreach l $sweep::lengths {
                foreach b $sweep::biases {
                    put_log [file join $run ls spec sweep_ls \
                        [sweep::folder $c [dict create wf $w lf $l vbias $b]]] $ls $c
                }
            }
        }
        foreach cand $sweep::cands {
            lassign $cand nf w l
            foreach b $sweep::core_bias {
                foreach ib $sweep::core_ib {
                    put_log [file join $run var_${nf}_${w}_$l spec core_tank_var \
                        [sweep::folder $c [dict create nf $nf wf $w lf $l vbias $b ib_ua $ib]]] $va $c $b
                }
            }
        }
    }
    return $run
}

proc gen {run} {
    set code [catch {exec [info nameofexecutable] \
        [file join $::root sizing sweep_data_gen.tcl] $run 2>@1} out]
    return [list $code $out]
}

proc edit_log {log re sub} {
    set fh [open $log]
    set t [read $fh]
    close $fh
    regsub -all -line $re $t $sub t
    set fh [open $log w]
    puts -nonewline $fh $t
    close $fh
}

set ls_log {ls spec sweep_ls ss_hot_lf_0.35_vbias_0.8_wf_2.5 run.log}
set var_dir {var_2_3.0_0.35 spec core_tank_var ff_cold_ib_ua_110.0_lf_0.35_nf_2.0_vbias_0.7_wf_3.0}

test gen-complete {a complete fake run gives data that read_vars loads} -body {
    lassign [gen [fake_run ok]] code out
    set f [file join [temporaryDirectory] ok.tcl]
    set fh [open $f w]; puts $fh $out; close $fh
    set d [sizing::read_vars $f {source runtimes fingers cv large core}]
    file delete $f
    list $code [llength [dict get $d fingers]] [llength [dict get $d large]] \
        [llength [dict get $d core]] [dict get $d source]
} -cleanup { removeDirectory ok } -result {0 1620 4860 234 {signoff test runs of signoff/sweep.toml, commit 0000000, clean tree}}

test gen-missing-folder {a missing run folder fails} -body {
    set run [fake_run nofolder]
    file delete -force [file join $run {*}[lrange $ls_log 0 end-1]]
    lassign [gen $run] code out
    list $code [string match "*ss_hot_lf_0.35_vbias_0.8_wf_2.5*not found*" $out]
} -cleanup { removeDirectory nofolder } -result {1 1}

test gen-missing-corner {a bench with no run at one corner fails} -body {
    set run [fake_run nocorner]
    foreach d [glob -directory [file join $run ac spec sweep_ac] ff_hot_*] { file delete -force $d }
    lassign [gen $run] code out
    list $code [string match "*sweep_ac has no run at corner ff_hot*" $out]
} -cleanup { removeDirectory nocorner } -result {1 1}

test gen-missing-stamp {a run without its stamp fails} -body {
    set run [fake_run nostamp]
    file delete [file join $run stamp]
    lassign [gen $run] code out
    list $code [string match "*stamp not found*" $out]
} -cleanup { removeDirectory nostamp } -result {1 1}

test gen-garbled {a figure that is not a number fails} -body {
    set run [fake_run garbled]
    edit_log [file join $run {*}$ls_log] {^q_on_a155 = \S+$} {q_on_a155 = 8.38e+01.2}
    lassign [gen $run] code out
    list $code [string match "*q_on_a155 is not a number*" $out]
} -cleanup { removeDirectory garbled } -result {1 1}

test gen-nan {a figure of nan fails} -body {
    set run [fake_run nan]
    edit_log [file join $run {*}$ls_log] {^c_off_a360 = \S+$} {c_off_a360 = nan}
    lassign [gen $run] code out
    list $code [string match "*c_off_a360 is not a number*" $out]
} -cleanup { removeDirectory nan } -result {1 1}

test gen-error {a log with an ngspice error fails} -body {
    set run [fake_run err]
    edit_log [file join $run {*}$ls_log] {^(No. of Data Rows.*)$} \
        "\\1\nError: measure  fc  integ(INTEG) : out of interval"
    lassign [gen $run] code out
    list $code [string match "*ngspice error*out of interval*" $out]
} -cleanup { removeDirectory err } -result {1 1}

test gen-aborted {a log with an aborted transient fails} -body {
    set run [fake_run abort]
    edit_log [file join $run {*}$ls_log] {^(No. of Data Rows.*)$} \
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n\\1"
    lassign [gen $run] code out
    list $code [string match "*ngspice error*Timestep too small*" $out]
} -cleanup { removeDirectory abort } -result {1 1}

test gen-missing-figure {a log without one figure fails} -body {
    set run [fake_run nofig]
    edit_log [file join $run {*}$ls_log] {^q_off_a250 = \S+\n} {}
    lassign [gen $run] code out
    list $code [string match "*lacks q_off_a250*" $out]
} -cleanup { removeDirectory nofig } -result {1 1}

test gen-no-frequency {a core log without a frequency fails} -body {
    set run [fake_run nofreq]
    edit_log [file join $run {*}$var_dir run.log] {^varactor_f_mhz = \S+\n} {}
    lassign [gen $run] code out
    list $code [string match "*lacks varactor_f_mhz*" $out]
} -cleanup { removeDirectory nofreq } -result {1 1}

test gen-wrong-temp {a log run at another corner's temperature fails} -body {
    set run [fake_run temp]
    edit_log [file join $run {*}$ls_log] {^Doing analysis at TEMP = \S+} {Doing analysis at TEMP = 27.000000}
    lassign [gen $run] code out
    list $code [string match "*ran at 27*ss_hot is at 85*" $out]
} -cleanup { removeDirectory temp } -result {1 1}

test gen-bank-off {a bank node 21 mV below its bias fails} -body {
    set run [fake_run bankoff]
    edit_log [file join $run {*}$var_dir run.log] {^lossless_bank_dc_v = \S+$} {lossless_bank_dc_v = 0.679}
    lassign [gen $run] code out
    list $code [string match "*lossless bank node at 0.679 V, bias 0.7 V*" $out]
} -cleanup { removeDirectory bankoff } -result {1 1}

test gen-bank-near {a bank node 19 mV above its bias passes} -body {
    set run [fake_run banknear]
    edit_log [file join $run {*}$var_dir run.log] {^varactor_bank_dc_v = \S+$} {varactor_bank_dc_v = 0.719}
    lindex [gen $run] 0
} -cleanup { removeDirectory banknear } -result 0

cleanupTests
