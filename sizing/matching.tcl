# ============================================================
# matching.tcl  Chance that a 30-sample run fails the DNL rows
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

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

# Chance, under the model of dnl_fail_chance, that one sample's
# greatest step DNL (side max) or least (side min) is at most x
proc sizing::dnl_cdf {steps sigma side x} {
    if {$side ni {max min}} { error "sizing: DNL side is max or min, not '$side'" }
    set lsb  [dict get [dnl $steps] lsb]
    set logp 0.0
    foreach s $steps {
        set p [phi [expr {((1.0 + $x) / ($s / $lsb) - 1.0) / $sigma}]]
        set q [expr {$side eq "max" ? $p : 1.0 - $p}]
        if {$q <= 0} { return [expr {$side eq "max" ? 0.0 : 1.0}] }
        set logp [expr {$logp + log($q)}]
    }
    return [expr {$side eq "max" ? exp($logp) : 1.0 - exp($logp)}]
}

# Point x of that distribution where its chance is q, by bisection
# over -1 .. +2 LSB to 1e-6 LSB
proc sizing::dnl_quantile {steps sigma side q} {
    if {$q <= 0 || $q >= 1} { error "sizing: quantile $q outside 0 .. 1" }
    set lo -1.0
    set hi  2.0
    while {$hi - $lo > 1e-6} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[dnl_cdf $steps $sigma $side $mid] < $q} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# Coarse bench data (sizing/coarse_data.tcl): composed DNL at each
# nominal corner, and each sample's DNL max and min at the typical
# corners, at least two a corner
proc sizing::load_coarse {path} {
    set d [read_vars $path {source nominal samples}]
    foreach {c f} [dict get $d nominal] {
        foreach k {dnl_max_lsb dnl_min_lsb} {
            if {![dict exists $f $k]} { error "sizing: $path nominal $c lacks $k" }
            number [dict get $f $k] "$path nominal $c $k"
        }
    }
    set n [dict create]
    foreach {c runs} [dict get $d samples] {
        if {[llength $runs] < 2} { error "sizing: $path holds [llength $runs] samples of $c" }
        foreach r $runs {
            if {[llength $r] != 2} { error "sizing: $path sample of $c is '$r', not {max min}" }
            foreach v $r { number $v "$path sample of $c" }
        }
        dict set n $c [llength $runs]
    }
    if {![dict size $n]} { error "sizing: $path holds no samples" }
    return $d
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
