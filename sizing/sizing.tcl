# ============================================================
# sizing.tcl  Tank, bank, loss and power sizing of the DCO
# ============================================================
#
# Usage: tclsh sizing/sizing.tcl ?-units F? ?-planning F? ?-sizes F?
#            ?-sweep F? ?-mismatch F? ?-candidates F? ?-blocks F?
#            ?-core F?
# Prints the sizing report; exits 1 with a message on a missing
# or garbled input. The procedures are also sourced by the tests.
#
# Units inside: F, H, Hz, Ohm, A, V. Capacitances of the banks
# are differential, as the unit bench prints them.

namespace eval sizing {
    variable pi 3.14159265358979
    variable k_over_q 8.617333262e-5

    # Limits of the specification and the architecture
    variable f_table   {810e6 902e6 915e6 928e6 990e6}
    variable f_low_max 902e6
    variable f_high_min 928e6
    variable f_low_stretch 810e6
    variable f_high_stretch 990e6
    variable power_max 200e-6
    variable dnl_sys   0.12
    variable dnl_limit 0.5
    variable dnl_samples 30

    variable unit_keys {c_on_ff c_off_ff q_on q_off
                        ileak_low_na ileak_high_na ileak_row_na}
    variable block_keys {fine_c_on_af fine_c_off_af fine_q_on fine_q_off
                         fine_ileak_low_na fine_ileak_high_na fine_ileak_row_na
                         mim_cs_c_pf mim_cs_cbot_ff mim_cs_ctop_ff
                         mim_fine_c_pf mim_fine_cbot_ff mim_fine_ctop_ff
                         decoder_ileak_na}
    variable core_keys  {amp_c0_v amp_c255_v ccore_c0_pf ccore_c255_pf
                         power_c0_uw power_c255_uw}
    variable corner_temp {
        tt_cold -40 tt_room 27 tt_hot 85
        ss_cold -40 ss_room 27 ss_hot 85
        ff_cold -40 ff_room 27 ff_hot 85
    }
}

# ------------------------------------------------------------
# Inputs
# ------------------------------------------------------------

# Read a data file in a safe interpreter; return its variables
proc sizing::read_vars {path names} {
    if {![file readable $path]} {
        error "sizing: input file $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set safe [interp create -safe]
    if {[catch {$safe eval $text} msg]} {
        interp delete $safe
        error "sizing: $path is garbled: $msg"
    }
    set out [dict create]
    foreach n $names {
        if {![$safe eval [list info exists $n]]} {
            interp delete $safe
            error "sizing: $path does not set $n"
        }
        dict set out $n [$safe eval [list set $n]]
    }
    interp delete $safe
    return $out
}

# Plain decimals only: Tcl would also read nan and inf as doubles
proc sizing::number {v what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
        error "sizing: $what is not a number: '$v'"
    }
    return $v
}

# Figures named in keys from one ngspice run.log; error, naming
# why, on a missing log, an error line, a figure printed twice, one
# that is not a number, or one missing
proc sizing::log_figures {path keys} {
    if {![file readable $path]} {
        error "missing run.log"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set figs [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {\merror\M} $line]} {
            error "ngspice error: [string trim $line]"
        }
        if {[regexp {^(\w+) = (.*)$} $line -> k v] && $k in $keys} {
            if {[dict exists $figs $k]} {
                error "$k printed twice"
            }
            if {[catch {number $v $k} msg]} {
                error "$k is not a number: '$v'"
            }
            dict set figs $k $v
        }
    }
    foreach k $keys {
        if {![dict exists $figs $k]} {
            error "no $k"
        }
    }
    return $figs
}

# Commit and state of the checkout that holds dir, to name a run
proc sizing::checkout {dir} {
    if {[catch {exec git -C $dir rev-parse --short HEAD} commit]} {
        error "$dir is not in a git checkout"
    }
    set dirty [exec git -C $dir status --porcelain --untracked-files=no]
    return "commit $commit, [expr {$dirty eq "" ? "clean tree" : "tree with local changes"}]"
}

# report.json of a signoff run folder ROOT/build/signoff/NAME as a
# dict, with the state of the checkout at ROOT under the key state;
# error on a missing or garbled report or one without its version
proc sizing::run_report {run} {
    package require json
    set rep [file join $run report.json]
    if {![file readable $rep]} { error "$rep not found" }
    set fh [open $rep]
    if {[catch {json::json2dict [read $fh]} report]} {
        close $fh
        error "$rep is garbled"
    }
    close $fh
    if {![dict exists $report version]} { error "$rep lacks its version" }
    set root [file dirname [file dirname [file dirname [file normalize $run]]]]
    dict set report state [checkout $root]
    return $report
}

# Measured unit data: source text and one dictionary per corner
proc sizing::load_units {path} {
    variable unit_keys
    variable corner_temp
    set d [read_vars $path {source corners}]
    set corners [dict get $d corners]
    if {[catch {dict size $corners}] || [dict size $corners] == 0} {
        error "sizing: $path holds no corner table"
    }
    dict for {c figs} $corners {
        if {![dict exists $corner_temp $c]} {
            error "sizing: $path names an unknown corner $c"
        }
        if {[catch {dict size $figs}]} {
            error "sizing: $path corner $c is not a key-value list"
        }
        foreach k $unit_keys {
            if {![dict exists $figs $k]} {
                error "sizing: $path corner $c lacks $k"
            }
            number [dict get $figs $k] "$path $c $k"
        }
        foreach k {c_on_ff c_off_ff q_on q_off} {
            if {[dict get $figs $k] <= 0} {
                error "sizing: $path corner $c has $k <= 0"
            }
        }
        if {[dict get $figs c_on_ff] <= [dict get $figs c_off_ff]} {
            error "sizing: $path corner $c has C on at or below C off"
        }
    }
    return $d
}

proc sizing::load_planning {path} {
    variable corner_temp
    set d [read_vars $path {tank bank fixed fixed_limit_f wiring_r_ohm
                            amp_factor amp255 amp_ref_a targets slope_n
                            supply fine fine_cs_choices}]
    foreach group {tank bank fixed supply fine amp_factor amp255 targets} {
        if {[catch {dict size [dict get $d $group]}]} {
            error "sizing: $path $group is not a key-value list"
        }
        dict for {k v} [dict get $d $group] { number $v "$path $group $k" }
    }
    foreach k {fixed_limit_f wiring_r_ohm slope_n amp_ref_a} {
        number [dict get $d $k] "$path $k"
    }
    if {[llength [dict get $d fine_cs_choices]] == 0} {
        error "sizing: $path fine_cs_choices is empty"
    }
    foreach v [dict get $d fine_cs_choices] { number $v "$path fine_cs_choices" }
    foreach group {amp_factor amp255} {
        dict for {c v} $corner_temp {
            if {![dict exists $d $group $c]} {
                error "sizing: $path $group lacks corner $c"
            }
        }
    }
    foreach k {dnl_chance f_high_hz power_w} {
        if {![dict exists $d targets $k]} {
            error "sizing: $path targets lacks $k"
        }
    }
    return $d
}

# Fine series capacitor of one side from the size file, in F
proc sizing::load_fine_cs {path} {
    set d [read_vars $path {::boavar::size::mim_fine_pf}]
    set v [number [dict get $d ::boavar::size::mim_fine_pf] "$path mim_fine_pf"]
    if {$v <= 0} { error "sizing: $path mim_fine_pf must be positive, got $v" }
    return [expr {$v * 1e-12}]
}

# Coarse unit geometry and gate bias from the size file
proc sizing::load_geometry {path} {
    set names {::boavar::size::var_w ::boavar::size::var_l
               ::boavar::size::var_nf ::boavar::size::var_bias}
    set d [read_vars $path $names]
    set g [dict create]
    foreach n $names k {w l nf bias} {
        dict set g $k [number [dict get $d $n] "$path $k"]
    }
    return $g
}

# ------------------------------------------------------------
# Tank and bank
# ------------------------------------------------------------

proc sizing::tank_c {f l} {
    variable pi
    return [expr {1.0 / (pow(2 * $pi * $f, 2) * $l)}]
}

proc sizing::freq {c l} {
    variable pi
    return [expr {1.0 / (2 * $pi * sqrt($l * $c))}]
}

# Step compression of a bank Cb behind a series capacitor Cs
proc sizing::compression {cb cs} {
    return [expr {pow($cs / ($cs + $cb), 2)}]
}

# Raw and compressed bank capacitance at every code 0..n; cpar is
# the bank side's fixed part, such as the series capacitors' bottom
# plates
proc sizing::bank_curve {con coff n cs {cpar 0.0}} {
    set raw {}
    set eff {}
    for {set k 0} {$k <= $n} {incr k} {
        set cb [expr {($n - $k) * $con + $k * $coff + $cpar}]
        lappend raw $cb
        lappend eff [expr {$cs * $cb / ($cs + $cb)}]
    }
    return [list $raw $eff]
}

# Coarse steps (positive: capacitance falls as the code rises)
proc sizing::steps {eff} {
    set s {}
    for {set k 1} {$k < [llength $eff]} {incr k} {
        lappend s [expr {[lindex $eff [expr {$k - 1}]] - [lindex $eff $k]}]
    }
    return $s
}

# DNL of each step against the mean step
proc sizing::dnl {steps} {
    set sum 0.0
    foreach s $steps { set sum [expr {$sum + $s}] }
    set lsb [expr {$sum / [llength $steps]}]
    set max -1e9
    set min 1e9
    foreach s $steps {
        set d [expr {$s / $lsb - 1.0}]
        if {$d > $max} { set max $d }
        if {$d < $min} { set min $d }
    }
    return [dict create lsb $lsb max $max min $min]
}

# Largest frequency step of a bank curve over the fixed part
proc sizing::max_freq_step {eff cfix l} {
    set best 0.0
    set at 0
    set prev [freq [expr {$cfix + [lindex $eff 0]}] $l]
    for {set k 1} {$k < [llength $eff]} {incr k} {
        set f [freq [expr {$cfix + [lindex $eff $k]}] $l]
        if {$f - $prev > $best} {
            set best [expr {$f - $prev}]
            set at $k
        }
        set prev $f
    }
    return [list $best $at]
}

# Coverage of the binding band by the coarse ends
proc sizing::coverage {f_low f_high} {
    variable f_low_max
    variable f_high_min
    return [dict create \
        low_ok  [expr {$f_low <= $f_low_max}] \
        high_ok [expr {$f_high >= $f_high_min}] \
        low_margin  [expr {$f_low_max - $f_low}] \
        high_margin [expr {$f_high - $f_high_min}] \
    ]
}

# ------------------------------------------------------------
# Fine window (architecture 1.4, DR11, DR17)
# ------------------------------------------------------------

# Fine unit step window in F at the tank, from one corner's ends
proc sizing::fine_window {c_low f_low c_high f_high df_coarse nf fine} {
    set margin  [dict get $fine margin]
    set floor [expr {[dict get $fine span_min] * $margin * $df_coarse \
                     * 2.0 * $c_low / ($nf * $f_low)}]
    set ceil  [expr {[dict get $fine step_max_hz] / $margin \
                     * 2.0 * $c_high / $f_high}]
    return [list $floor $ceil]
}

proc sizing::fine_ok {step window} {
    lassign $window floor ceil
    return [expr {$step >= $floor && $step <= $ceil}]
}

# One corner's fine bank against its own window: the mean step at
# the tank against the floor (the span sets span_ratio) and the
# largest step against the ceiling. The margin is the smaller of
# mean/floor - 1 and ceiling/largest - 1, beyond the window's own
# 20%, and edge names the end that binds.
proc sizing::fine_check {c_low f_low c_high f_high df_coarse n fine fb} {
    lassign [fine_window $c_low $f_low $c_high $f_high $df_coarse $n $fine] floor ceil
    set mean [dict get $fb mean]
    set big  [dict get $fb step_max]
    set mf   [expr {$mean / $floor - 1.0}]
    set mc   [expr {$ceil / $big - 1.0}]
    return [dict create floor $floor ceil $ceil mean $mean step_max $big \
        margin [expr {min($mf, $mc)}] edge [expr {$mf <= $mc ? "floor" : "ceiling"}] \
        ok [expr {[fine_ok $mean [list $floor $ceil]] && [fine_ok $big [list $floor $ceil]]}]]
}

# Every corner's fine check, with the drawn series capacitor or a
# differential nominal csf in its place: the coarse ends of the
# evaluation (low end and largest coarse step from the small-signal
# curve, high end with the off state at its code-255 swing) and the
# corner's block figures
proc sizing::fine_corners {ev blocks plan {csf ""} {nominal ""}} {
    set n   [dict get $plan bank units]
    set out [dict create]
    dict for {c r} [dict get $ev res corners] {
        set h  [dict get $ev high $c]
        set fb [fine_of [dict get $blocks corners $c] $n $csf $nominal]
        set ck [fine_check [dict get $r c_low] [dict get $r f_low] \
            [dict get $h c_high] [dict get $h f_high] [dict get $r df_coarse] $n \
            [dict get $plan fine] $fb]
        dict set out $c [dict merge $ck [dict create bank $fb mid [dict get $fb mid]]]
    }
    return $out
}

# Series capacitor choice: for each differential nominal value, the
# least window margin and its corner and the greatest mid-code fine
# bank at the tank. Every fF of fine bank costs the high end, so the
# pick is the least value whose every corner meets its window (the
# window already holds 20%) and whose mid-code bank stays within its
# line.
proc sizing::fine_choice {ev blocks plan nominal} {
    set line [dict get $plan fixed fine_mid_f]
    set rows {}
    foreach csf [lsort -real [dict get $plan fine_cs_choices]] {
        set fc [fine_corners $ev $blocks $plan $csf $nominal]
        set m  [dict create]
        set md [dict create]
        dict for {c v} $fc {
            dict set m  $c [dict get $v margin]
            dict set md $c [dict get $v mid]
        }
        lassign [worst $m min] mc mv
        lassign [worst $md max] dc dv
        lappend rows [dict create csf $csf margin $mv margin_at $mc \
            edge [dict get $fc $mc edge] mid $dv mid_at $dc \
            within [expr {$dv <= $line}] meets [expr {$mv >= 0}]]
    }
    set pick ""
    foreach r $rows {
        if {[dict get $r within] && [dict get $r meets]} {
            set pick $r
            break
        }
    }
    return [list $rows $pick]
}

# ------------------------------------------------------------
# Loss, start-up and power
# ------------------------------------------------------------

# Parallel resistance at the tank pins at code k and frequency f.
# Unit Q is measured at 915 MHz and scaled as 1/f (series loss);
# qscale carries the on state from small signal to its swing.
proc sizing::reff {figs k n f cs plan {qscale 1.0} {cpar 0.0}} {
    variable pi
    set w    [expr {2 * $pi * $f}]
    set w915 [expr {2 * $pi * 915e6}]
    set con  [expr {[dict get $figs c_on_ff] * 1e-15}]
    set coff [expr {[dict get $figs c_off_ff] * 1e-15}]
    set qon  [expr {[dict get $figs q_on] * $qscale}]
    set qoff [dict get $figs q_off]
    set cb   [expr {($n - $k) * $con + $k * $coff + $cpar}]
    set gb   [expr {$w * $w / $w915 * (($n - $k) * $con / $qon + $k * $coff / $qoff)}]
    set geff [expr {$gb * [compression $cb $cs]}]
    set ceff [expr {$cs * $cb / ($cs + $cb)}]
    set gw   [expr {[dict get $plan wiring_r_ohm] * pow($w * $ceff, 2)}]
    set gl   [expr {1.0 / [dict get $plan tank rp_ohm]}]
    return [dict create reff [expr {1.0 / ($gl + $geff + $gw)}] \
        g_l $gl g_bank $geff g_wire $gw]
}

# Pick the corner whose value is least (min) or greatest (max);
# ties go to the first corner in name order, whatever the input order
proc sizing::worst {values mode} {
    set best ""
    foreach c [lsort [dict keys $values]] {
        set v [dict get $values $c]
        if {$best eq "" || ($mode eq "min" ? $v < $bv : $v > $bv)} {
            set best $c
            set bv $v
        }
    }
    if {$best eq ""} { error "sizing: no corner to pick from" }
    return [list $best $bv]
}

# Amplitude factor of a corner, from the ideal-tank core runs
proc sizing::amp_factor {corner plan} {
    set f [dict get $plan amp_factor]
    if {![dict exists $f $corner]} {
        error "sizing: no amplitude factor for $corner"
    }
    return [dict get $f $corner]
}

proc sizing::ut {corner} {
    variable corner_temp
    variable k_over_q
    return [expr {$k_over_q * ([dict get $corner_temp $corner] + 273.15)}]
}

# Small-signal start-up margin: (gmn + gmp)/2 over G = 1/Reff, with
# each device at Ib/2 and gm at its ceiling Id/(n Ut)
proc sizing::startup {ib corner reff plan} {
    set gm [expr {$ib / 2.0 / ([dict get $plan slope_n] * [ut $corner])}]
    return [expr {$gm * $reff}]
}

# Worst-state logic leakage of one unit, in A
proc sizing::unit_leak {figs} {
    set m 0.0
    foreach k {ileak_low_na ileak_high_na ileak_row_na} {
        set v [dict get $figs $k]
        if {$v > $m} { set m $v }
    }
    return [expr {$m * 1e-9}]
}

# ------------------------------------------------------------
# Matching: chance that a 30-sample run fails the DNL rows
# ------------------------------------------------------------

# Standard normal distribution function, from the Chebyshev fit of
# erfc (fractional error under 1.2e-7 for every argument); tcllib's
# erfc agrees but takes 0.1 ms a call, which the candidate table
# would pay half a million times
proc sizing::phi {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set e [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196
              + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398
              + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    return [expr {$x >= 0 ? 1.0 - 0.5 * $e : 0.5 * $e}]
}

# One-sided 95% upper bound of a sigma measured on n samples
proc sizing::sigma_bound {sigma n} {
    if {$n < 2} { error "sizing: a sigma needs at least two samples, got $n" }
    return [expr {$sigma * (1.0 + 1.645 / sqrt(2.0 * $n))}]
}

# Every step k of a run is S_k (1 + e_k), e_k normal with the
# relative step sigma, and DNL_k = S_k (1 + e_k) / LSB - 1. The LSB
# is taken as the mean systematic step; its own spread, sigma over
# sqrt(255), is left out. A run fails when any step of any sample
# is beyond the limit.
proc sizing::dnl_fail_chance {steps sigma samples limit} {
    if {$sigma <= 0} { error "sizing: step sigma must be positive, got $sigma" }
    set lsb [dict get [dnl $steps] lsb]
    set logp 0.0
    foreach s $steps {
        set r  [expr {$s / $lsb}]
        set hi [expr {((1.0 + $limit) / $r - 1.0) / $sigma}]
        set lo [expr {((1.0 - $limit) / $r - 1.0) / $sigma}]
        set p  [expr {[phi $hi] - [phi $lo]}]
        if {$p <= 0} { return 1.0 }
        set logp [expr {$logp + log($p)}]
    }
    return [expr {1.0 - exp($samples * $logp)}]
}

# Mismatch run of the unit (sizing/mismatch.tcl): relative step
# sigma, sample count and the mean Q on under mismatch
proc sizing::load_mismatch {path} {
    set d [read_vars $path {source samples voided figures}]
    number [dict get $d samples] "$path samples"
    number [dict get $d voided] "$path voided"
    if {[dict get $d voided] != 0} {
        error "sizing: $path has [dict get $d voided] voided samples"
    }
    foreach {fig key} {step_ff sigma_pct q_on mean} {
        if {[catch {dict get $d figures $fig $key} v]} {
            error "sizing: $path lacks $fig $key"
        }
        number $v "$path $fig $key"
    }
    set sigma [expr {[dict get $d figures step_ff sigma_pct] / 100.0}]
    if {[dict get $d samples] < 2 || $sigma <= 0} {
        error "sizing: $path holds no usable sigma"
    }
    return [dict create source [dict get $d source] samples [dict get $d samples] \
        step_sigma $sigma q_on_mean [dict get $d figures q_on mean]]
}

# ------------------------------------------------------------
# Large signal: bare-finger sweep data
# ------------------------------------------------------------

proc sizing::load_sweep {path} {
    set d [read_vars $path {source fingers large}]
    set keys(fingers) {corner w l bias f_mhz c_on_ff q_on c_off_ff q_off}
    set keys(large)   {corner w l bias state f_mhz amp_v c_ff q}
    foreach group {fingers large} {
        set recs [dict get $d $group]
        if {[llength $recs] == 0} { error "sizing: $path $group is empty" }
        foreach r $recs {
            if {[catch {dict size $r}]} {
                error "sizing: $path $group holds a record that is not a key-value list"
            }
            foreach k $keys($group) {
                if {![dict exists $r $k]} {
                    error "sizing: $path $group record lacks $k"
                }
                if {$k ni {corner state}} { number [dict get $r $k] "$path $group $k" }
            }
        }
    }
    return $d
}

proc sizing::same {a b} { expr {abs($a - $b) < 1e-6} }

# Records of one geometry and bias; the corner itself or, as the
# model's capacitance has no temperature term, one of its process
proc sizing::sweep_records {recs corner w l bias {extra {}}} {
    set proc [string range $corner 0 1]
    foreach pick [list $corner $proc] {
        set out {}
        foreach r $recs {
            set c [dict get $r corner]
            if {$pick eq $corner ? $c ne $corner : [string range $c 0 1] ne $proc} continue
            if {![same [dict get $r w] $w] || ![same [dict get $r l] $l]
                || ![same [dict get $r bias] $bias]} continue
            set ok 1
            dict for {k v} $extra {
                if {[dict get $r $k] ne $v} { set ok 0 }
            }
            if {$ok} { lappend out $r }
        }
        if {[llength $out]} {
            set first [dict get [lindex $out 0] corner]
            set keep {}
            foreach r $out { if {[dict get $r corner] eq $first} { lappend keep $r } }
            return $keep
        }
    }
    error "sizing: sweep data holds no $extra record for $corner w $w l $l bias $bias"
}

# One figure of a finger's large-signal records at a swing of amp
# a side over its value at the smallest swing, interpolated in amp;
# 1 below the smallest swing, no extrapolation past the largest
proc sizing::ls_ratio {sweep corner w l bias state key amp} {
    set recs [sweep_records [dict get $sweep large] $corner $w $l $bias [list state $state]]
    set pts {}
    foreach r $recs { lappend pts [list [dict get $r amp_v] [dict get $r $key]] }
    set pts [lsort -real -index 0 $pts]
    if {[llength $pts] < 2} { error "sizing: one large-signal point only for $corner w $w $state" }
    lassign [lindex $pts 0] a0 y0
    if {$amp <= $a0} { return 1.0 }
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] xa ya
        lassign [lindex $pts $i] xb yb
        if {$amp <= $xb} {
            return [expr {($ya + ($yb - $ya) * ($amp - $xa) / ($xb - $xa)) / double($y0)}]
        }
    }
    error "sizing: swing [format %.3f $amp] V beyond the large-signal table of the $state state at $corner (to [format %.2f $xb] V)"
}

# Off-state growth of C at a swing, and on-state Q ratio
proc sizing::off_growth {sweep corner w l bias amp} {
    return [expr {[ls_ratio $sweep $corner $w $l $bias off c_ff $amp] - 1.0}]
}

proc sizing::on_q_ratio {sweep corner w l bias amp} {
    return [ls_ratio $sweep $corner $w $l $bias on q $amp]
}

# Small-signal off-state capacitance of one bare finger at 915 MHz
proc sizing::finger_off {sweep corner w l bias} {
    foreach r [sweep_records [dict get $sweep fingers] $corner $w $l $bias] {
        if {[same [dict get $r f_mhz] 915]} { return [expr {[dict get $r c_off_ff] * 1e-15}] }
    }
    error "sizing: sweep data holds no 915 MHz finger at $corner w $w l $l bias $bias"
}

# ------------------------------------------------------------
# Measured blocks: fine unit, MIM arrays, decoder
# ------------------------------------------------------------

# Figures of the fine unit (unit_ac), the three MIM arrays (mim_ac)
# and the decoder (decoder_dc) at every corner, from
# sizing/block_data.tcl
# A data file of figures by corner, with its source: every corner of
# the specification with every key as a plain number, and no other
# corner
proc sizing::load_corner_table {path keys} {
    variable corner_temp
    set d [read_vars $path {source corners}]
    set corners [dict get $d corners]
    if {[catch {dict size $corners}]} {
        error "sizing: $path corners is not a key-value list"
    }
    dict for {c v} $corner_temp {
        if {![dict exists $corners $c]} {
            error "sizing: $path lacks corner $c"
        }
        set figs [dict get $corners $c]
        if {[catch {dict size $figs}]} {
            error "sizing: $path corner $c is not a key-value list"
        }
        foreach k $keys {
            if {![dict exists $figs $k]} {
                error "sizing: $path corner $c lacks $k"
            }
            number [dict get $figs $k] "$path $c $k"
        }
    }
    dict for {c v} $corners {
        if {![dict exists $corner_temp $c]} {
            error "sizing: $path names an unknown corner $c"
        }
    }
    return $d
}

proc sizing::load_blocks {path} {
    variable block_keys
    variable corner_temp
    set d [load_corner_table $path $block_keys]
    set corners [dict get $d corners]
    dict for {c v} $corner_temp {
        set figs [dict get $corners $c]
        foreach k {fine_c_on_af fine_c_off_af mim_cs_c_pf mim_fine_c_pf} {
            if {[dict get $figs $k] <= 0} {
                error "sizing: $path corner $c has $k <= 0"
            }
        }
        if {[dict get $figs fine_c_on_af] <= [dict get $figs fine_c_off_af]} {
            error "sizing: $path corner $c has fine C on at or below C off"
        }
    }
    return $d
}

# Measured core on the bench tank: the tran and supply benches at
# both coarse ends (sizing/core_data.tcl)
proc sizing::load_core {path} {
    variable core_keys
    set d [load_corner_table $path $core_keys]
    dict for {c figs} [dict get $d corners] {
        foreach k $core_keys {
            if {[dict get $figs $k] <= 0} {
                error "sizing: $path corner $c has $k <= 0"
            }
        }
    }
    return $d
}

# Fine bank at the tank pins at every code 0..n: n units behind
# the series capacitor csf, with the capacitor's bottom plate cbot
# on the bank side and its top plate ctop at the tank. All
# differential, in F. Returns the tank capacitance at each code and
# at mid code, (n + 1)/2, the span, the mean and the largest step
# and its code.
proc sizing::fine_bank {con coff n csf cbot ctop} {
    set tank {}
    for {set k 0} {$k <= $n} {incr k} {
        set cb [expr {($n - $k) * $con + $k * $coff + $cbot}]
        lappend tank [expr {$csf * $cb / ($csf + $cb) + $ctop}]
    }
    set big 0.0
    set at  0
    for {set k 1} {$k <= $n} {incr k} {
        set st [expr {[lindex $tank [expr {$k - 1}]] - [lindex $tank $k]}]
        if {$st > $big} {
            set big $st
            set at  $k
        }
    }
    set span [expr {[lindex $tank 0] - [lindex $tank end]}]
    return [dict create tank $tank mid [lindex $tank [expr {($n + 1) / 2}]] \
        span $span mean [expr {$span / $n}] step_max $big step_at $at]
}

# Fine bank of one corner's block figures. With csf, a differential
# series capacitor of that nominal value stands in for the drawn
# one, nominal being half of the size file's mim_fine_pf: it keeps
# the drawn array's ratio of the corner's capacitance to the nominal,
# and its plates scale with it.
proc sizing::fine_of {figs n {csf ""} {nominal ""}} {
    set drawn [expr {[dict get $figs mim_fine_c_pf] * 1e-12 / 2.0}]
    set k 1.0
    if {$csf ne ""} {
        if {$nominal eq "" || $nominal <= 0} {
            error "sizing: a fine series capacitor in place of the drawn one needs the drawn nominal"
        }
        set k [expr {$csf / $nominal}]
    }
    return [fine_bank [expr {[dict get $figs fine_c_on_af] * 1e-18}] \
        [expr {[dict get $figs fine_c_off_af] * 1e-18}] $n [expr {$k * $drawn}] \
        [expr {$k * [dict get $figs mim_fine_cbot_ff] * 1e-15 / 2.0}] \
        [expr {$k * [dict get $figs mim_fine_ctop_ff] * 1e-15 / 2.0}]]
}

# Worst-state logic leakage of one fine unit, in A
proc sizing::fine_leak {figs} {
    set m 0.0
    foreach k {fine_ileak_low_na fine_ileak_high_na fine_ileak_row_na} {
        set v [dict get $figs $k]
        if {$v > $m} { set m $v }
    }
    return [expr {$m * 1e-9}]
}

# Parts of one corner. Without block figures the planning values
# stand: Cs, no bank-side plates, the fixed lines, the decoders'
# planning leakage, and the coarse logic's leakage for the fine
# unit's. With them, Cs and its plates are the drawn array's, and
# each fixed line stands until its measured part exceeds it: the
# fine bank at mid code against fine_mid_f, and the Cs plates at
# the tank at code 255 against mim_bias_f, which also holds the
# bias resistors. Both lines also cover array wiring that no
# extracted cell holds yet.
proc sizing::corner_parts {plan blocks c figs {core ""}} {
    set n    [dict get $plan bank units]
    set fix  [dict get $plan fixed]
    set parts [dict create cs [dict get $plan bank cs_f] cpar 0.0 ctop 0.0 cref 0.0 fine "" \
        decoders_a [dict get $plan supply decoders_a] fine_leak [unit_leak $figs]]
    if {$blocks eq ""} {
        set cfix 0.0
        dict for {k v} $fix { set cfix [expr {$cfix + $v}] }
        dict set parts cfix $cfix
        dict set parts cfix_tank $cfix
        dict set parts core_in [dict get $fix core_f]
        return $parts
    }
    if {![dict exists $blocks corners $c]} {
        error "sizing: block figures lack corner $c"
    }
    set b    [dict get $blocks corners $c]
    set cs   [expr {[dict get $b mim_cs_c_pf] * 1e-12 / 2.0}]
    set cpar [expr {[dict get $b mim_cs_cbot_ff] * 1e-15 / 2.0}]
    set ctop [expr {[dict get $b mim_cs_ctop_ff] * 1e-15 / 2.0}]
    set fb   [fine_of $b $n]
    set mid  [dict get $fb mid]
    set raw  [expr {$n * [dict get $figs c_off_ff] * 1e-15}]
    set cref [expr {$cpar * [compression [expr {$raw + $cpar}] $cs]}]
    set plates [expr {$ctop + $cref}]
    set mim_in [expr {max([dict get $fix mim_bias_f], $plates)}]
    set fin_in [expr {max([dict get $fix fine_mid_f], $mid)}]

    # Block total against its limit; at the tank the bank curve
    # already carries the bottom plates, so their referred part
    # leaves the fixed part there
    # The measured core replaces its line outright: the extracted
    # core holds all of its own wiring; the larger of its two ends
    set core_in [dict get $fix core_f]
    if {$core ne ""} {
        if {![dict exists $core corners $c]} {
            error "sizing: core figures lack corner $c"
        }
        set k [dict get $core corners $c]
        set core_in [expr {max([dict get $k ccore_c0_pf], [dict get $k ccore_c255_pf]) * 1e-12}]
    }
    set cfix 0.0
    dict for {k v} $fix {
        switch -- $k {
            mim_bias_f { set v $mim_in }
            fine_mid_f { set v $fin_in }
            core_f     { set v $core_in }
        }
        set cfix [expr {$cfix + $v}]
    }
    return [dict merge $parts [dict create cs $cs cpar $cpar ctop $ctop fine $fb \
        fine_mid $mid plates $plates cref $cref mim_in $mim_in fine_in $fin_in core_in $core_in \
        cfix $cfix cfix_tank [expr {$cfix - $cref}] \
        decoders_a [expr {4 * [dict get $b decoder_ileak_na] * 1e-9}] \
        fine_leak [fine_leak $b]]]
}

# ------------------------------------------------------------
# Whole analysis
# ------------------------------------------------------------

proc sizing::analyse {units plan {blocks ""} {core ""}} {
    set l    [dict get $plan tank l_h]
    set pad  [dict get $plan tank pad_f]
    set n    [dict get $plan bank units]

    set res [dict create corners {}]
    dict for {c figs} [dict get $units corners] {
        set pt   [corner_parts $plan $blocks $c $figs $core]
        set cs   [dict get $pt cs]
        set cpar [dict get $pt cpar]
        set ctank_fix [expr {[dict get $pt cfix_tank] + $pad}]
        set con  [expr {[dict get $figs c_on_ff] * 1e-15}]
        set coff [expr {[dict get $figs c_off_ff] * 1e-15}]
        lassign [bank_curve $con $coff $n $cs $cpar] raw eff
        set st   [steps $eff]
        set d    [dnl $st]
        set c_low  [expr {$ctank_fix + [lindex $eff 0]}]
        set c_high [expr {$ctank_fix + [lindex $eff end]}]
        set f_low  [freq $c_low $l]
        set f_high [freq $c_high $l]
        lassign [max_freq_step $eff $ctank_fix $l] dfc at
        set r0   [reff $figs 0 $n $f_low $cs $plan 1.0 $cpar]
        set r255 [reff $figs $n $n $f_high $cs $plan 1.0 $cpar]
        dict set res corners $c [dict create \
            parts $pt cs $cs cpar $cpar cfix [dict get $pt cfix] ctank_fix $ctank_fix \
            raw0 [lindex $raw 0] raw255 [lindex $raw end] \
            eff0 [lindex $eff 0] eff255 [lindex $eff end] \
            comp0 [compression [lindex $raw 0] $cs] \
            comp255 [compression [lindex $raw end] $cs] \
            dnl $d step_max [tcl::mathfunc::max {*}$st] \
            c_low $c_low c_high $c_high f_low $f_low f_high $f_high \
            df_coarse $dfc df_at $at \
            cover [coverage $f_low $f_high] \
            r0 $r0 r255 $r255 \
            leak [unit_leak $figs] \
        ]
    }
    set fx [dict create]
    dict for {c r} [dict get $res corners] { dict set fx $c [dict get $r cfix] }
    dict set res cfix [lindex [worst $fx max] 1]
    return $res
}

# Tail current for the amplitude target at the worst corner
proc sizing::tail {res plan {factors ""}} {
    set target [dict get $plan supply amp_target_v]
    set need [dict create]
    dict for {c r} [dict get $res corners] {
        set rmin [expr {min([dict get $r r0 reff], [dict get $r r255 reff])}]
        if {$factors eq ""} {
            set k [amp_factor $c $plan]
        } else {
            set k [dict get $factors $c]
        }
        dict set need $c [expr {$target / ($k * $rmin)}]
    }
    return [list $need [worst $need max]]
}

# Leakage of both banks, every unit at its worst state, and the
# four decoders at one corner, in A
proc sizing::bank_leak {r plan} {
    set n  [dict get $plan bank units]
    set pt [dict get $r parts]
    return [expr {$n * ([dict get $r leak] + [dict get $pt fine_leak]) + [dict get $pt decoders_a]}]
}

# Supply power at every corner: the tail ib with the reference,
# dividers and leakage; or, with the measured core, the supply
# bench's greater end, which holds the tail, the reference, the
# core's divider and the leakage, plus the bank bias dividers
# that the bench leaves out
proc sizing::power {res plan ib {core ""}} {
    set s [dict get $plan supply]
    set p [dict create]
    dict for {c r} [dict get $res corners] {
        set leak [bank_leak $r $plan]
        if {$core eq ""} {
            set total [expr {[dict get $s vdd_v] * ($ib + [dict get $s iref_a] \
                             + [dict get $s bias_a] + $leak)}]
        } else {
            set k [dict get $core corners $c]
            set total [expr {max([dict get $k power_c0_uw], [dict get $k power_c255_uw]) * 1e-6 \
                             + [dict get $s vdd_v] * [dict get $s bias_a]}]
        }
        dict set p $c [dict create leak $leak total $total]
    }
    return $p
}

# Measured core at code 0: the tail current the bench drew, from
# its VDD current less the reference and the leakage source (the
# core's own divider stays in), and the amplitude factor, peak
# over tail times the bench tank's Reff
proc sizing::core_factors {res plan core} {
    set s   [dict get $plan supply]
    set out [dict create]
    dict for {c r} [dict get $res corners] {
        set k    [dict get $core corners $c]
        set itail [expr {[dict get $k power_c0_uw] * 1e-6 / [dict get $s vdd_v] \
                         - [dict get $s iref_a] - [bank_leak $r $plan]}]
        if {$itail <= 0} {
            error "sizing: core at $c draws no tail current beside the reference and leakage"
        }
        dict set out $c [dict create itail $itail \
            factor [expr {[dict get $k amp_c0_v] / ($itail * [dict get $r r0 reff])}]]
    }
    return $out
}

# High end with the off state at its code-255 swing: the ideal-tank
# code-255 peak scaled by the tail, divided down by Cs to the bank
# nodes, half a side; only the bare fingers grow, wiring does not
proc sizing::high_end {res units plan geom sweep ib {core ""}} {
    set l    [dict get $plan tank l_h]
    set n    [dict get $plan bank units]
    set out  [dict create]
    dict for {c r} [dict get $res corners] {
        set cs    [dict get $r cs]
        set fix   [dict get $r ctank_fix]
        if {$core eq ""} {
            set v255 [expr {[dict get $plan amp255 $c] * $ib / [dict get $plan amp_ref_a]}]
        } else {
            set v255 [dict get $core corners $c amp_c255_v]
        }
        set side  [expr {$v255 / 2.0 * $cs / ($cs + [dict get $r raw255])}]
        set g     [off_growth $sweep $c [dict get $geom w] [dict get $geom l] [dict get $geom bias] $side]
        set cfing [finger_off $sweep $c [dict get $geom w] [dict get $geom l] [dict get $geom bias]]
        set dc    [expr {[dict get $geom nf] / 2.0 * $cfing * $g}]
        set coff  [expr {[dict get $units corners $c c_off_ff] * 1e-15 + $dc}]
        set raw   [expr {$n * $coff + [dict get $r cpar]}]
        set eff   [expr {$cs * $raw / ($cs + $raw)}]
        set chigh [expr {$fix + $eff}]
        # Block fixed part that would put this corner at the target
        set cmax  [expr {[tank_c [dict get $plan targets f_high_hz] $l] - $eff \
                         - [dict get $plan tank pad_f] + [dict get $r parts cref]}]
        dict set out $c [dict create v255 $v255 side $side growth $g \
            dc $dc c_off_ls $coff c_high $chigh f_high [freq $chigh $l] fix_at_target $cmax]
    }
    return $out
}

# Whole evaluation of one unit: small-signal bank, tail for the
# amplitude target with the on state at its code-0 swing and its
# mean Q under mismatch, power, large-signal high end and the
# DNL-fail chance. mm holds step_sigma, samples and q_on_mean of
# the unit's mismatch run at tt_room.
proc sizing::evaluate {units plan geom sweep mm {blocks ""} {core ""}} {
    variable dnl_limit
    variable dnl_samples
    set res    [analyse $units $plan $blocks $core]
    set n      [dict get $plan bank units]
    set target [dict get $plan supply amp_target_v]
    set sigma  [dict get $mm step_sigma]
    set nsig   [dict get $mm samples]
    if {![dict exists $units corners tt_room]} {
        error "sizing: the unit has no tt_room figures to set its mismatch Q against"
    }
    set qmm [expr {double([dict get $mm q_on_mean]) / [dict get $units corners tt_room q_on]}]

    dict for {c r} [dict get $res corners] {
        set cs    [dict get $r cs]
        set side0 [expr {$target / 2.0 * $cs / ($cs + [dict get $r raw0])}]
        set qr    [on_q_ratio $sweep $c [dict get $geom w] [dict get $geom l] \
                       [dict get $geom bias] $side0]
        set figs  [dict get $units corners $c]
        dict set res corners $c qratio0 $qr
        dict set res corners $c side0 $side0
        dict set res corners $c r0 [reff $figs 0 $n [dict get $r f_low] $cs $plan \
            [expr {$qr * $qmm}] [dict get $r cpar]]
    }
    set cf ""
    set factors ""
    if {$core ne ""} {
        set cf [core_factors $res $plan $core]
        set factors [dict create]
        dict for {c v} $cf { dict set factors $c [dict get $v factor] }
    }
    lassign [tail $res $plan $factors] need pick
    lassign $pick cw ib

    set he [high_end $res $units $plan $geom $sweep $ib $core]
    set pw [power $res $plan $ib $core]

    set highs  [dict create]
    set totals [dict create]
    dict for {c h} $he { dict set highs $c [dict get $h f_high] }
    dict for {c p} $pw { dict set totals $c [dict get $p total] }

    # Systematic steps of the worst corner for the chance
    set chances [dict create]
    set bound   [sigma_bound $sigma $nsig]
    dict for {c figs} [dict get $units corners] {
        set r [dict get $res corners $c]
        lassign [bank_curve [expr {[dict get $figs c_on_ff] * 1e-15}] \
                            [expr {[dict get $figs c_off_ff] * 1e-15}] $n \
                            [dict get $r cs] [dict get $r cpar]] raw eff
        set st [steps $eff]
        dict set chances $c [dict create \
            est   [dnl_fail_chance $st $sigma $dnl_samples $dnl_limit] \
            bound [dnl_fail_chance $st $bound $dnl_samples $dnl_limit]]
    }
    # The DNL rows run their samples at the typical corners only
    set cb [dict create]
    dict for {c ch} $chances {
        if {[string match tt_* $c]} { dict set cb $c [dict get $ch bound] }
    }

    set fixes [dict create]
    dict for {c h} $he { dict set fixes $c [dict get $h fix_at_target] }
    set fh [worst $highs min]
    set fx [worst $fixes min]
    set pp [worst $totals max]
    set ch [worst $cb max]
    return [dict merge [dict create res $res need $need tail_corner $cw ib $ib qmm $qmm core $cf \
        high $he power $pw chances $chances sigma $sigma bound $bound nsig $nsig \
        worst_high $fh worst_fix $fx worst_power $pp worst_chance $ch] \
        [judge [lindex $ch 1] [lindex $fh 1] [lindex $pp 1] [dict get $plan targets]]]
}

# Bench tank of the core bench at every corner (architecture 3.1):
# what the tank holds at each coarse end besides the core and the
# pads, as one capacitor and one resistor across LP and LN, and the
# banks' and decoders' leakage. The high end takes the off state at
# its code-255 swing; the resistor leaves out the inductor's own.
proc sizing::bench_tank {ev plan} {
    set rp   [dict get $plan tank rp_ohm]
    set pad  [dict get $plan tank pad_f]
    set out  [dict create]
    dict for {c r} [dict get $ev res corners] {
        set core [dict get $r parts core_in]
        set c0   [expr {[dict get $r c_low] - $pad - $core}]
        set c255 [expr {[dict get $ev high $c c_high] - $pad - $core}]
        set rb   {}
        foreach key {r0 r255} {
            set g [expr {1.0 / [dict get $r $key reff] - 1.0 / $rp}]
            if {$g <= 0} {
                error "sizing: bench tank at $c: $key leaves no bank loss beside the inductor"
            }
            lappend rb [expr {1.0 / $g}]
        }
        dict set out $c [dict create c0_f $c0 r0_ohm [lindex $rb 0] \
            c255_f $c255 r255_ohm [lindex $rb 1] \
            leak_a [dict get $ev power $c leak]]
    }
    return $out
}

# The unit study's three targets: chance below, high end at or
# above, power at or below
proc sizing::judge {chance f_high power targets} {
    return [dict create \
        ok_chance [expr {$chance < [dict get $targets dnl_chance]}] \
        ok_high   [expr {$f_high >= [dict get $targets f_high_hz]}] \
        ok_power  [expr {$power <= [dict get $targets power_w]}] \
    ]
}

# Candidate units of the study, each with its measured figures
proc sizing::load_candidates {path} {
    variable unit_keys
    variable corner_temp
    set d [read_vars $path {source candidates}]
    set cands [dict get $d candidates]
    if {[catch {dict size $cands}] || [dict size $cands] == 0} {
        error "sizing: $path holds no candidate"
    }
    dict for {name cand} $cands {
        foreach k {w l nf bias sigma samples q_on_mean} {
            if {![dict exists $cand $k]} { error "sizing: $path candidate $name lacks $k" }
            number [dict get $cand $k] "$path $name $k"
        }
        if {![dict exists $cand corners]} { error "sizing: $path candidate $name lacks corners" }
        dict for {c figs} $corner_temp {
            if {![dict exists $cand corners $c]} {
                error "sizing: $path candidate $name lacks corner $c"
            }
            foreach k $unit_keys {
                if {![dict exists $cand corners $c $k]} {
                    error "sizing: $path candidate $name corner $c lacks $k"
                }
                number [dict get $cand corners $c $k] "$path $name $c $k"
            }
        }
    }
    return $d
}

# ------------------------------------------------------------
# Report
# ------------------------------------------------------------

proc sizing::fmt {v scale digits} {
    return [format "%.${digits}f" [expr {$v * $scale}]]
}

proc sizing::report {inputs} {
    variable f_table
    variable power_max
    variable dnl_sys
    variable f_low_stretch
    variable f_high_stretch
    set units  [load_units [dict get $inputs units]]
    set plan   [load_planning [dict get $inputs planning]]
    set geom   [load_geometry [dict get $inputs sizes]]
    set sweep  [load_sweep [dict get $inputs sweep]]
    set mm     [load_mismatch [dict get $inputs mismatch]]
    set cands  [load_candidates [dict get $inputs candidates]]
    set blocks [load_blocks [dict get $inputs blocks]]
    set fine_a [load_fine_cs [dict get $inputs sizes]]
    set core   ""
    if {[dict exists $inputs core] && [dict get $inputs core] ne ""} {
        set core [load_core [dict get $inputs core]]
    }
    set l      [dict get $plan tank l_h]
    set n      [dict get $plan bank units]
    set t      [dict get $plan targets]
    set ev     [evaluate $units $plan $geom $sweep $mm $blocks $core]
    set res    [dict get $ev res]
    set corners [lsort [dict keys [dict get $res corners]]]
    set unmet {}
    set out {}

    lappend out "Boavar DCO sizing report"
    lappend out "Generated by sizing/sizing.tcl; edit the inputs or the script, not this file."
    lappend out ""
    lappend out "Unit data:      [dict get $units source]"
    lappend out "Unit geometry:  [dict get $inputs sizes]: [dict get $geom nf] fingers of\
 [dict get $geom w] x [dict get $geom l] um a side, gate bias [dict get $geom bias] V"
    lappend out "Step sigma:     [dict get $mm source]"
    lappend out "Sweep data:     [dict get $sweep source]"
    lappend out "Candidates:     [dict get $cands source]"
    lappend out "Block data:     [dict get $blocks source]"
    if {$core ne ""} {
        lappend out "Core data:      [dict get $core source]"
    }
    lappend out "Planning data:  [dict get $inputs planning], by the architecture section named there."
    lappend out ""

    lappend out "1 Tank capacitance, L = [fmt $l 1e9 1] nH"
    lappend out ""
    lappend out [format "  %-10s %-12s %-10s" "f (MHz)" "C (pF)" "Q of Rp"]
    foreach f $f_table {
        set c [tank_c $f $l]
        set q [expr {[dict get $plan tank rp_ohm] * 2 * $::sizing::pi * $f * $c}]
        lappend out [format "  %-10s %-12s %-10s" [fmt $f 1e-6 0] [fmt $c 1e12 3] [format %.1f $q]]
    }
    lappend out ""

    lappend out "2 Measured coarse unit (differential, 915 MHz)"
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %10s" corner "C on" "C off" step "Q on" "Q off" "leak (nA)"]
    foreach c $corners {
        set u [dict get $units corners $c]
        lappend out [format "  %-8s %8.3f %8.3f %8.3f %8.1f %8.1f %10.3f" $c \
            [dict get $u c_on_ff] [dict get $u c_off_ff] \
            [expr {[dict get $u c_on_ff] - [dict get $u c_off_ff]}] \
            [dict get $u q_on] [dict get $u q_off] \
            [expr {[dict get [dict get $res corners $c] leak] * 1e9}]]
    }
    lappend out ""

    set cfix [dict get $res cfix]
    set fx   [dict get $plan fixed]
    lappend out "3 Fixed capacitance at the tank pins (architecture 4.1)"
    lappend out ""
    lappend out "  The planning lines of architecture 4.1 are the following."
    lappend out ""
    dict for {k v} $fx {
        lappend out [format "  %-12s %8s pF" $k [fmt $v 1e12 3]]
    }
    lappend out ""
    if {$core ne ""} {
        lappend out "  The measured core replaces core_f outright, the greater of its two coarse ends at each corner"
        lappend out "  (section 7), because the extracted core holds all of its own wiring."
    }
    lappend out "  Two lines now have a measured part. Each line stands until its part exceeds it, because"
    lappend out "  both lines also cover array wiring that no extracted cell holds yet. fine_mid_f holds the fine"
    lappend out "  bank at F = 128 (section 10). mim_bias_f holds the series capacitors' top plates at the tank"
    lappend out "  and their bottom plates on the bank side referred to the tank at code 255, and the bias"
    lappend out "  resistors, which are not drawn. The bottom plates sit in the coarse bank's curve (section 4),"
    lappend out "  so their referred part is left out of the fixed part at the tank and counted once."
    lappend out ""
    lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" corner core "fine 128" "in use" "plates" "in use" "block"]
    lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" "" pF pF pF pF pF pF]
    foreach c $corners {
        set pt [dict get $res corners $c parts]
        lappend out [format "  %-8s %10s %10s %10s %10s %10s %10s" $c \
            [fmt [dict get $pt core_in] 1e12 4] \
            [fmt [dict get $pt fine_mid] 1e12 4] [fmt [dict get $pt fine_in] 1e12 4] \
            [fmt [dict get $pt plates] 1e12 4] [fmt [dict get $pt mim_in] 1e12 4] \
            [fmt [dict get $pt cfix] 1e12 4]]
        if {$core ne "" && [dict get $pt core_in] > [dict get $fx core_f]} {
            lappend unmet "$c core [fmt [dict get $pt core_in] 1e12 4] pF at full swing, above its\
 [fmt [dict get $fx core_f] 1e12 3] pF line"
        }
        if {[dict get $pt fine_mid] > [dict get $fx fine_mid_f]} {
            lappend unmet "$c fine bank [fmt [dict get $pt fine_mid] 1e12 4] pF at F = 128, above its\
 [fmt [dict get $fx fine_mid_f] 1e12 3] pF line"
        }
        if {[dict get $pt plates] > [dict get $fx mim_bias_f]} {
            lappend unmet "$c series capacitor plates [fmt [dict get $pt plates] 1e12 4] pF at the tank,\
 above the [fmt [dict get $fx mim_bias_f] 1e12 3] pF line for plates and bias resistors"
        }
    }
    lappend out ""
    lappend out [format "  %-12s %8s pF, the greatest corner's, limit %s pF" "block total" [fmt $cfix 1e12 3] \
        [fmt [dict get $plan fixed_limit_f] 1e12 3]]
    lappend out [format "  %-12s %8s pF, pads and bond wires held back (architecture 1.2)" \
        "pads" [fmt [dict get $plan tank pad_f] 1e12 3]]
    if {$cfix > [dict get $plan fixed_limit_f] + 1e-18} {
        lappend unmet "fixed part [fmt $cfix 1e12 3] pF above [fmt [dict get $plan fixed_limit_f] 1e12 3] pF"
    }
    lappend out ""

    lappend out "4 Coarse bank behind the drawn series capacitors, $n units"
    lappend out ""
    lappend out "  Cs is the mim_cs array's measured capacitance, half of one side's for the differential value,"
    lappend out "  and the bank side carries half of one side's bottom plate. Architecture 1.3 asks for at least"
    lappend out "  [fmt [dict get $plan bank cs_f] 1e12 1] pF differential, held at the typical corners: the kit's capacitor corners"
    lappend out "  move the drawn array at ss and ff."
    lappend out ""
    lappend out [format "  %-8s %7s %7s %8s %8s %8s %8s %9s %9s %9s" corner Cs plates "raw 0" "raw 255" \
        "comp 0" "comp 255" "DNL max" "DNL min" "top step"]
    lappend out [format "  %-8s %7s %7s %8s %8s %8s %8s %9s %9s %9s" "" pF fF pF pF "" "" LSB LSB MHz]
    foreach c $corners {
        set r [dict get $res corners $c]
        set d [dict get $r dnl]
        lappend out [format "  %-8s %7.3f %7.1f %8s %8s %8.4f %8.4f %+9.4f %+9.4f %9.3f" $c \
            [expr {[dict get $r cs] * 1e12}] [expr {[dict get $r cpar] * 1e15}] \
            [fmt [dict get $r raw0] 1e12 3] [fmt [dict get $r raw255] 1e12 3] \
            [dict get $r comp0] [dict get $r comp255] \
            [dict get $d max] [dict get $d min] [expr {[dict get $r df_coarse] * 1e-6}]]
        if {[dict get $d max] > $dnl_sys || [dict get $d min] < -$dnl_sys} {
            lappend unmet "$c systematic DNL outside +-$dnl_sys LSB"
        }
        if {[string match tt_* $c] && [dict get $r cs] < [dict get $plan bank cs_f]} {
            lappend unmet "$c series capacitor [fmt [dict get $r cs] 1e12 3] pF differential, below\
 [fmt [dict get $plan bank cs_f] 1e12 1] pF"
        }
    }
    lappend out ""

    lappend out "5 Chance that a 30-sample run fails the DNL rows (target below\
 [fmt [dict get $t dnl_chance] 100 0]%)"
    lappend out ""
    lappend out "  Step sigma [fmt [dict get $ev sigma] 100 2]% from [dict get $ev nsig] samples,\
 one-sided 95% upper bound [fmt [dict get $ev bound] 100 2]%."
    lappend out "  Each of the 7,650 steps of a run is its systematic step times (1 + e), e normal with that sigma."
    lappend out ""
    lappend out [format "  %-8s %12s %12s" corner "at sigma" "at bound"]
    foreach c $corners {
        set ch [dict get $ev chances $c]
        lappend out [format "  %-8s %11.2f%% %11.2f%%" $c [expr {[dict get $ch est] * 100}] \
            [expr {[dict get $ch bound] * 100}]]
    }
    lassign [dict get $ev worst_chance] cc pc
    lappend out ""
    lappend out "  The DNL rows run their 30 samples at the typical corners, where the chance is judged:"
    lappend out "  greatest chance at the bound [fmt $pc 100 2]% at $cc. The other corners are printed for"
    lappend out "  their systematic DNL only, with the step sigma measured at tt_room."
    if {![dict get $ev ok_chance]} {
        lappend unmet "$cc DNL-fail chance [fmt $pc 100 2]% at the sigma bound, target below [fmt [dict get $t dnl_chance] 100 0]%"
    }
    lappend out ""

    lappend out "6 Parallel resistance at the tank pins"
    lappend out ""
    lappend out "  Inductor [fmt [dict get $plan tank rp_ohm] 1e-3 2] kOhm, bank through Cs, bank wiring\
 [dict get $plan wiring_r_ohm] Ohm loop (budget line)."
    lappend out "  Unit Q taken at 915 MHz and scaled as 1/f. At code 0 the on state's Q is carried to its swing at"
    lappend out "  the amplitude target by the bare finger's large-signal Q, and to its mean under mismatch by the"
    lappend out "  mismatch run's mean Q on over the nominal at tt_room ([format %.3f [dict get $ev qmm]]). Core and fine-bank loss are"
    lappend out "  not included."
    lappend out ""
    lappend out [format "  %-8s %10s %10s %10s %10s %10s" corner "swing 0" "Q ratio" "Reff 0" "of which" "Reff 255"]
    lappend out [format "  %-8s %10s %10s %10s %10s %10s" "" "V a side" "" kOhm "wire uS" kOhm]
    foreach c $corners {
        set r  [dict get $res corners $c]
        set r0 [dict get $r r0]
        lappend out [format "  %-8s %10.3f %10.3f %10s %10.2f %10s" $c \
            [dict get $r side0] [dict get $r qratio0] \
            [fmt [dict get $r0 reff] 1e-3 3] [expr {[dict get $r0 g_wire] * 1e6}] \
            [fmt [dict get $r r255 reff] 1e-3 3]]
    }
    lappend out ""

    set ib [dict get $ev ib]
    lappend out "7 Tail current for [dict get $plan supply amp_target_v] V at every corner"
    lappend out ""
    if {$core eq ""} {
        lappend out "  Amplitude factors of the core of 150 um pairs on an ideal tank at every corner (architecture 9)."
        lappend out ""
        lappend out [format "  %-8s %10s %10s %10s" corner "Ib (uA)" "factor" "start-up"]
        foreach c $corners {
            set r   [dict get $res corners $c]
            set mar [startup $ib $c [dict get $r r0 reff] $plan]
            lappend out [format "  %-8s %10.1f %10.2f %10.2f" $c \
                [expr {[dict get $ev need $c] * 1e6}] [amp_factor $c $plan] $mar]
        }
        lappend out ""
        lappend out "  Tail set by [dict get $ev tail_corner]: [fmt $ib 1e6 1] uA. Start-up margin is (gmn + gmp)/2 over G = 1/Reff at code 0,"
        lappend out "  with gm at its weak-inversion ceiling Id/(n Ut), n = [dict get $plan slope_n]; it is reported, not limited (4.4)."
    } else {
        lappend out "  The measured core at code 0 on the bench tank: its tail is the supply bench's VDD current less"
        lappend out "  the 10 uA reference and the leakage source, so the core's own divider stays in it. The factor"
        lappend out "  is the code-0 peak over that tail times Reff 0 (section 6). Needed is the tail that"
        lappend out "  [dict get $plan supply amp_target_v] V takes at that factor on the lesser Reff of the corner."
        lappend out ""
        lappend out [format "  %-8s %10s %10s %10s %10s %10s" corner "peak 0" "tail" "factor" "needed" "to tail"]
        lappend out [format "  %-8s %10s %10s %10s %10s %10s" "" V uA "" uA uA]
        foreach c $corners {
            set cv [dict get $ev core $c]
            lappend out [format "  %-8s %10.3f %10.1f %10.3f %10.1f %+10.1f" $c \
                [dict get $core corners $c amp_c0_v] [expr {[dict get $cv itail] * 1e6}] \
                [dict get $cv factor] [expr {[dict get $ev need $c] * 1e6}] \
                [expr {([dict get $cv itail] - [dict get $ev need $c]) * 1e6}]]
            if {[dict get $cv itail] < [dict get $ev need $c]} {
                lappend unmet "$c core tail [fmt [dict get $cv itail] 1e6 1] uA below the\
 [fmt [dict get $ev need $c] 1e6 1] uA that [dict get $plan supply amp_target_v] V needs"
            }
        }
        lappend out ""
        lappend out "  Tail needed at [dict get $ev tail_corner]: [fmt $ib 1e6 1] uA."
    }
    lappend out ""

    lappend out "8 Coarse ends, fine bank at mid code, off state at its code-255 swing"
    lappend out ""
    if {$core eq ""} {
        lappend out "  The code-255 peak of the ideal-tank core at [fmt [dict get $plan amp_ref_a] 1e6 0] uA (architecture 9) is scaled"
        lappend out "  to the tail of section 7 and divided by Cs to the bank nodes. The bare fingers' off state grows"
    } else {
        lappend out "  The measured core's code-255 peak on the bench tank is divided by Cs to the bank nodes."
        lappend out "  The bare fingers' off state grows"
    }
    lappend out "  at that swing as the sweep's large-signal table gives. The off units' own loss, which lowers the"
    lappend out "  swing, is left out, so the growth is taken at its most."
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %9s %9s %9s %9s" corner "V 255" "a side" growth "C off" \
        "f low" "C high" "f high" "to 935"]
    lappend out [format "  %-8s %8s %8s %8s %8s %9s %9s %9s %9s" "" V V % fF MHz pF MHz MHz]
    foreach c $corners {
        set r  [dict get $res corners $c]
        set h  [dict get $ev high $c]
        lappend out [format "  %-8s %8.3f %8.3f %8.1f %8.3f %9.1f %9.3f %9.1f %+9.1f" $c \
            [dict get $h v255] [dict get $h side] [expr {[dict get $h growth] * 100}] \
            [expr {[dict get $h c_off_ls] * 1e15}] [expr {[dict get $r f_low] * 1e-6}] \
            [expr {[dict get $h c_high] * 1e12}] [expr {[dict get $h f_high] * 1e-6}] \
            [expr {([dict get $h f_high] - [dict get $t f_high_hz]) * 1e-6}]]
        if {![dict get $r cover low_ok]} {
            lappend unmet "$c coverage_low: f low [fmt [dict get $r f_low] 1e-6 1] MHz above 902 MHz"
        }
        if {[dict get $h f_high] < $::sizing::f_high_min} {
            lappend unmet "$c coverage_high: f high [fmt [dict get $h f_high] 1e-6 1] MHz below 928 MHz"
        } elseif {[dict get $h f_high] < [dict get $t f_high_hz]} {
            lappend unmet "$c high end [fmt [dict get $h f_high] 1e-6 1] MHz below the 935 MHz target"
        }
    }
    set lows [dict create]
    foreach c $corners { dict set lows $c [dict get $res corners $c f_low] }
    lassign [worst $lows max] cl fl
    lassign [dict get $ev worst_high] ch fh
    lappend out ""
    lassign [dict get $ev worst_fix] cx fx
    lappend out "  Worst low end [fmt $fl 1e-6 1] MHz at $cl, worst high end [fmt $fh 1e-6 1] MHz at $ch."
    lappend out "  The high end reaches [fmt [dict get $t f_high_hz] 1e-6 0] MHz at every corner while the block's fixed part is\
 [fmt $fx 1e12 3] pF or less"
    lappend out "  (limited at $cx), against [fmt [dict get $res cfix] 1e12 3] pF in use (section 3)."
    lappend out "  Stretch 810 to 990 MHz: low end [expr {$fl <= $f_low_stretch ? "met" : "not met"}],\
 high end [expr {$fh >= $f_high_stretch ? "met" : "not met"}] (stretch, gates nothing)."
    lappend out ""

    if {$core eq ""} {
        lappend out "9 Power at 1.0 V with that tail (target [fmt [dict get $t power_w] 1e6 0] uW)"
    } else {
        lappend out "9 Power at 1.0 V of the measured core (target [fmt [dict get $t power_w] 1e6 0] uW)"
    }
    lappend out ""
    lappend out [format "  %-8s %12s %12s" corner "leak (uA)" "total (uW)"]
    foreach c $corners {
        set pc [dict get $ev power $c]
        lappend out [format "  %-8s %12.3f %12.1f" $c [expr {[dict get $pc leak] * 1e6}] \
            [expr {[dict get $pc total] * 1e6}]]
    }
    lassign [dict get $ev worst_power] cp pp
    if {$pp > $power_max} {
        lappend unmet "$cp power [fmt $pp 1e6 1] uW above the power row's 200 uW"
    } elseif {![dict get $ev ok_power]} {
        lappend unmet "$cp power [fmt $pp 1e6 1] uW above the [fmt [dict get $t power_w] 1e6 0] uW target"
    }
    lappend out ""
    lappend out "  Leakage: both banks with every unit at its worst state, the coarse units' and the fine units'"
    lappend out "  own measured figures, plus four decoders at the decoder bench's greatest supply current over"
    lappend out "  its 16 codes."
    if {$core eq ""} {
        lappend out "  Reference [fmt [dict get $plan supply iref_a] 1e6 0] uA and dividers [fmt [dict get $plan supply bias_a] 1e6 0] uA (planning)."
    } else {
        lappend out "  Total: the supply bench's greater coarse end, which holds this leakage as a source, the reference"
        lappend out "  and the core's own divider, plus the bank bias dividers' [fmt [dict get $plan supply bias_a] 1e6 0] uA (planning), not built."
    }
    lappend out "  Greatest total [fmt $pp 1e6 1] uW at $cp."
    lappend out ""

    lappend out "10 Fine unit and fine bank (architecture 1.4)"
    lappend out ""
    lappend out "10.1 Measured fine unit, differential at 915 MHz, at the fine gate bias"
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %10s" corner "C on" "C off" step "Q on" "leak (nA)"]
    lappend out [format "  %-8s %8s %8s %8s %8s %10s" "" aF aF aF "" ""]
    foreach c $corners {
        set b [dict get $blocks corners $c]
        lappend out [format "  %-8s %8.1f %8.1f %8.1f %8.1f %10.3f" $c \
            [dict get $b fine_c_on_af] [dict get $b fine_c_off_af] \
            [expr {[dict get $b fine_c_on_af] - [dict get $b fine_c_off_af]}] \
            [dict get $b fine_q_on] [expr {[fine_leak $b] * 1e9}]]
    }
    lappend out ""

    set fc [fine_corners $ev $blocks $plan]
    set line [dict get $plan fixed fine_mid_f]
    lappend out "10.2 Fine bank at the tank pins, behind the drawn mim_fine arrays"
    lappend out ""
    lappend out "  $n fine units behind half of one mim_fine array's measured capacitance, with half of its bottom"
    lappend out "  plate on the bank side and half of its top plate at the tank. F = 128 is held against the"
    lappend out "  [fmt $line 1e12 2] pF line of architecture 4.1."
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %8s" corner Cs "F = 0" "F = 128" "F = 255" "to line"]
    lappend out [format "  %-8s %8s %8s %8s %8s %8s" "" pF pF pF pF pF]
    set mids [dict create]
    foreach c $corners {
        set v   [dict get $fc $c]
        set tk  [dict get $v bank tank]
        dict set mids $c [dict get $v mid]
        lappend out [format "  %-8s %8.3f %8.4f %8.4f %8.4f %+8.4f" $c \
            [expr {[dict get $blocks corners $c mim_fine_c_pf] / 2.0}] \
            [expr {[lindex $tk 0] * 1e12}] [expr {[dict get $v mid] * 1e12}] \
            [expr {[lindex $tk end] * 1e12}] [expr {($line - [dict get $v mid]) * 1e12}]]
    }
    lassign [worst $mids max] cm vm
    lappend out ""
    lappend out "  Greatest at F = 128: [fmt $vm 1e12 4] pF at $cm,\
 [expr {$vm <= $line ? "within" : "above"}] the [fmt $line 1e12 2] pF line."
    lappend out ""

    lappend out "10.3 Fine window at every corner (design review DR11, DR23)"
    lappend out ""
    lappend out "  Floor: span ratio [dict get $plan fine span_min] with 20% margin, from the corner's largest coarse step"
    lappend out "  (small-signal curve) and its low end, held against the mean fine step at the tank. Ceiling: a"
    lappend out "  100 kHz step with 20% margin at the corner's high end with the off state at its code-255 swing,"
    lappend out "  held against the largest fine step. Margin is beyond the window's own 20%."
    lappend out ""
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %9s %-8s" corner floor mean largest ceiling \
        "coarse" margin edge]
    lappend out [format "  %-8s %8s %8s %8s %8s %8s %9s %-8s" "" aF aF aF aF MHz % ""]
    set margins [dict create]
    foreach c $corners {
        set v [dict get $fc $c]
        dict set margins $c [dict get $v margin]
        lappend out [format "  %-8s %8.1f %8.1f %8.1f %8.1f %8.3f %+9.1f %-8s" $c \
            [expr {[dict get $v floor] * 1e18}] [expr {[dict get $v mean] * 1e18}] \
            [expr {[dict get $v step_max] * 1e18}] [expr {[dict get $v ceil] * 1e18}] \
            [expr {[dict get $ev res corners $c df_coarse] * 1e-6}] \
            [expr {[dict get $v margin] * 100}] [dict get $v edge]]
        if {![dict get $v ok]} {
            lappend unmet "$c fine step outside its window: mean [fmt [dict get $v mean] 1e18 1] aF and largest\
 [fmt [dict get $v step_max] 1e18 1] aF against [fmt [dict get $v floor] 1e18 1] to [fmt [dict get $v ceil] 1e18 1] aF"
        }
    }
    lassign [worst $margins min] cw mw
    lappend out ""
    lappend out "  Least margin [format %+.1f [expr {$mw * 100}]]% at $cw, at the [dict get $fc $cw edge]."
    lappend out ""

    set drawn [expr {$fine_a / 2.0}]
    lassign [fine_choice $ev $blocks $plan $drawn] rows pick
    lappend out "10.4 Fine series capacitor"
    lappend out ""
    lappend out "  The window with the drawn unit at each nominal differential series capacitance, which keeps"
    lappend out "  the drawn array's corner spread, its plates scaled with it. Every fF of fine bank costs the"
    lappend out "  high end, so the pick is the least value that meets the window at every corner with its"
    lappend out "  F = 128 bank within the line."
    lappend out ""
    lappend out [format "  %-8s %9s %-8s %-8s %9s %-8s %s" Cs margin at edge "F = 128" at line]
    lappend out [format "  %-8s %9s %-8s %-8s %9s %-8s %s" pF % "" "" pF "" ""]
    foreach r $rows {
        lappend out [format "  %-8.2f %+9.1f %-8s %-8s %9.4f %-8s %s" [expr {[dict get $r csf] * 1e12}] \
            [expr {[dict get $r margin] * 100}] [dict get $r margin_at] [dict get $r edge] \
            [expr {[dict get $r mid] * 1e12}] [dict get $r mid_at] \
            [expr {[dict get $r within] ? "within" : "above"}]]
    }
    lappend out ""
    if {$pick eq ""} {
        lappend out "  No value meets the window at every corner with its F = 128 bank within the line."
        lappend unmet "no fine series capacitor meets the fine window at every corner within the [fmt $line 1e12 2] pF line"
    } else {
        lappend out "  Pick [fmt [dict get $pick csf] 1e12 2] pF differential. Drawn: mim_fine_pf of the size file,\
 [fmt $fine_a 1e12 2] pF a side, [fmt $drawn 1e12 2] pF differential."
        if {abs($drawn - [dict get $pick csf]) > 0.01 * [dict get $pick csf]} {
            lappend unmet "drawn fine series capacitor [fmt $drawn 1e12 2] pF differential is not the pick,\
 [fmt [dict get $pick csf] 1e12 2] pF"
        }
    }
    lappend out ""

    lappend out "11 Candidate units of the study"
    lappend out ""
    lappend out "  Each candidate is a drawn, extracted unit measured by unit_ac at every corner, with its step"
    lappend out "  sigma from a mismatch run at tt_room, evaluated as sections 5 to 9 evaluate the signed-off unit."
    lappend out "  Targets: chance at the bound below [fmt [dict get $t dnl_chance] 100 0]%, high end\
 [fmt [dict get $t f_high_hz] 1e-6 0] MHz or more, power [fmt [dict get $t power_w] 1e6 0] uW or less."
    lappend out ""
    lappend out "  Fixed: the largest fixed part of the block that keeps the high end at the target."
    lappend out ""
    lappend out [format "  %-16s %5s %5s %3s %5s %6s %5s %7s %7s %-8s %6s %7s %-8s %6s %s" \
        candidate W L NF bias sigma N "chance" "f high" "at" fixed "power" "at" "Ib" met]
    lappend out [format "  %-16s %5s %5s %3s %5s %6s %5s %7s %7s %-8s %6s %7s %-8s %6s %s" \
        "" um um "" V % "" "%" MHz "" pF uW "" uA ""]
    dict for {name cand} [dict get $cands candidates] {
        set cu [dict create corners [dict get $cand corners]]
        set cg [dict create w [dict get $cand w] l [dict get $cand l] nf [dict get $cand nf] \
                    bias [dict get $cand bias]]
        set cm [dict create step_sigma [dict get $cand sigma] samples [dict get $cand samples] \
                    q_on_mean [dict get $cand q_on_mean]]
        if {[catch {evaluate $cu $plan $cg $sweep $cm $blocks $core} ce]} {
            lappend out "  $name: not evaluated: $ce"
            lappend unmet "candidate $name not evaluated: $ce"
            continue
        }
        set met [expr {[dict get $ce ok_chance] && [dict get $ce ok_high] && [dict get $ce ok_power]}]
        set miss {}
        if {![dict get $ce ok_chance]} { lappend miss chance }
        if {![dict get $ce ok_high]}   { lappend miss "f high" }
        if {![dict get $ce ok_power]}  { lappend miss power }
        lassign [dict get $ce worst_chance] wcc wch
        lassign [dict get $ce worst_high]   wfc wfh
        lassign [dict get $ce worst_power]  wpc wpp
        lassign [dict get $ce worst_fix] wxc wxf
        lappend out [format "  %-16s %5.2f %5.2f %3d %5.2f %6.2f %5d %7.2f %7.1f %-8s %6.3f %7.1f %-8s %6.1f %s" \
            $name [dict get $cand w] [dict get $cand l] [dict get $cand nf] [dict get $cand bias] \
            [expr {[dict get $cand sigma] * 100}] [dict get $cand samples] \
            [expr {$wch * 100}] [expr {$wfh * 1e-6}] $wfc [expr {$wxf * 1e12}] \
            [expr {$wpp * 1e6}] $wpc [expr {[dict get $ce ib] * 1e6}] \
            [expr {$met ? "all three" : "misses [join $miss {, }]"}]]
    }
    lappend out ""

    set bt [bench_tank $ev $plan]
    lappend out "12 Bench tank of the core bench (architecture 3.1)"
    lappend out ""
    lappend out "  What the tank holds besides the core and the pads at each coarse end, as one capacitor and one"
    lappend out "  resistor across LP and LN: the coarse bank of section 4 (section 8's off state at code 255),"
    lappend out "  the fixed lines of section 3 without the core's, and the loss of section 6 without the"
    lappend out "  inductor's own [fmt [dict get $plan tank rp_ohm] 1e-3 2] kOhm. Leakage is section 9's. sizing/bench_tank_gen.tcl writes"
    lappend out "  these figures to sizing/bench_tank.tcl for the core bench."
    lappend out ""
    lappend out [format "  %-8s %9s %9s %9s %9s %9s" corner "C at 0" "R at 0" "C at 255" "R at 255" leak]
    lappend out [format "  %-8s %9s %9s %9s %9s %9s" "" pF kOhm pF kOhm uA]
    foreach c $corners {
        set b [dict get $bt $c]
        lappend out [format "  %-8s %9.4f %9.3f %9.4f %9.3f %9.3f" $c \
            [expr {[dict get $b c0_f] * 1e12}] [expr {[dict get $b r0_ohm] * 1e-3}] \
            [expr {[dict get $b c255_f] * 1e12}] [expr {[dict get $b r255_ohm] * 1e-3}] \
            [expr {[dict get $b leak_a] * 1e6}]]
    }
    lappend out ""

    lappend out "13 Unmet margins"
    lappend out ""
    if {[llength $unmet] == 0} {
        lappend out "  None."
    } else {
        foreach u $unmet { lappend out "  - $u" }
    }
    return [list [join $out "\n"] $unmet $ev]
}

# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

# The committed inputs of the report, from the folder sizing/ at here
proc sizing::default_inputs {here} {
    return [dict create \
        units      [file join $here unit_data.tcl] \
        planning   [file join $here planning.tcl] \
        sizes      [file join [file dirname $here] layout sizes.tcl] \
        sweep      [file join $here sweep_data.tcl] \
        mismatch   [file join $here mismatch_data.tcl] \
        candidates [file join $here candidates.tcl] \
        blocks     [file join $here block_data.tcl] \
        core       [file join $here core_data.tcl] \
    ]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set inputs [sizing::default_inputs [file dirname [info script]]]
    if {[llength $argv] % 2} {
        puts stderr "sizing: options come in pairs: -NAME FILE"
        exit 2
    }
    foreach {opt val} $argv {
        set key [string trimleft $opt -]
        if {![dict exists $inputs $key] || [string index $opt 0] ne "-"} {
            puts stderr "sizing: unknown option $opt"
            exit 2
        }
        dict set inputs $key $val
    }
    if {[catch {sizing::report $inputs} result]} {
        puts stderr $result
        exit 1
    }
    puts [lindex $result 0]
}
