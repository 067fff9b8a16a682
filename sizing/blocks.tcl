# ============================================================
# blocks.tcl  Measured blocks: fine unit, MIM arrays, decoder
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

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
    return [dict create tank $tank c0 [lindex $tank 0] c255 [lindex $tank end] \
        mid [lindex $tank [expr {($n + 1) / 2}]] \
        span $span mean [expr {$span / $n}] step_max $big step_at $at]
}

# Composed fine bank at every corner, the fine bench on the extracted
# fine_bank (sizing/fine_data.tcl): C at the tank at F = 0, 128 and
# 255 in pF, the mean and the largest step in aF and its code
proc sizing::load_fine_bank {path} {
    variable fine_keys
    set d [load_corner_table $path $fine_keys]
    dict for {c figs} [dict get $d corners] {
        foreach k {c_comp0_pf c_comp128_pf c_comp255_pf lsb_af step_max_af} {
            if {[dict get $figs $k] <= 0} {
                error "sizing: $path corner $c has $k <= 0"
            }
        }
        if {[dict get $figs c_comp0_pf] <= [dict get $figs c_comp128_pf] ||
            [dict get $figs c_comp128_pf] <= [dict get $figs c_comp255_pf]} {
            error "sizing: $path corner $c does not fall from F = 0 through 128 to 255"
        }
    }
    return $d
}

# Block figures with each corner's composed fine bank merged in as
# fine_bank_KEY
proc sizing::merge_fine_bank {blocks fine} {
    dict for {c figs} [dict get $fine corners] {
        dict for {k v} $figs {
            dict set blocks corners $c fine_bank_$k $v
        }
    }
    dict set blocks fine_source [dict get $fine source]
    return $blocks
}

# Fine bank of one corner's block figures. With the composed fine
# bank merged in (merge_fine_bank), its figures: the ends, F = 128,
# the mean and the largest step. Otherwise, or with csf, the unit
# model: with csf, a differential series capacitor of that nominal
# value stands in for the drawn one, nominal being half of the size
# file's mim_fine_pf: it keeps the drawn array's ratio of the
# corner's capacitance to the nominal, and its plates scale with it.
proc sizing::fine_of {figs n {csf ""} {nominal ""}} {
    if {$csf eq "" && [dict exists $figs fine_bank_c_comp128_pf]} {
        set c0   [expr {[dict get $figs fine_bank_c_comp0_pf] * 1e-12}]
        set c255 [expr {[dict get $figs fine_bank_c_comp255_pf] * 1e-12}]
        return [dict create composed 1 c0 $c0 c255 $c255 \
            mid [expr {[dict get $figs fine_bank_c_comp128_pf] * 1e-12}] \
            span [expr {$c0 - $c255}] mean [expr {[dict get $figs fine_bank_lsb_af] * 1e-18}] \
            step_max [expr {[dict get $figs fine_bank_step_max_af] * 1e-18}] \
            step_at [dict get $figs fine_bank_step_max_code]]
    }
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
# extracted cell holds yet. With the drawn bank's figures both lines
# leave: bank_ac holds the plates, the bias resistors and the
# wiring, and its code-255 figure less the bare units behind Cs is
# the bank's share of the fixed part (bank, cref).
proc sizing::corner_parts {plan blocks c figs {core ""} {bank ""}} {
    set n    [dict get $plan bank units]
    set fix  [dict get $plan fixed]
    set parts [dict create cs [dict get $plan bank cs_f] cpar 0.0 ctop 0.0 cref 0.0 fine "" bank "" \
        decoders_a [dict get $plan supply decoders_a] fine_leak [unit_leak $figs]]
    if {$blocks eq "" && $bank ne ""} {
        error "sizing: the drawn bank's figures need the block figures of its series capacitors"
    }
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

    # Drawn bank in place of the plate and wiring lines
    set drawn ""
    if {$bank ne ""} {
        set drawn [bank_corner $bank $c $n $cs $ctop $cpar \
                       [expr {[dict get $figs c_on_ff] * 1e-15}] \
                       [expr {[dict get $figs c_off_ff] * 1e-15}]]
        set cref  [dict get $drawn fix255]
    }
    set cfix 0.0
    dict for {k v} $fix {
        switch -- $k {
            mim_bias_f { set v [expr {$drawn eq "" ? $mim_in : 0.0}] }
            wiring_f   { set v [expr {$drawn eq "" ? $v : 0.0}] }
            fine_mid_f { set v $fin_in }
            core_f     { set v $core_in }
        }
        set cfix [expr {$cfix + $v}]
    }
    if {$drawn ne ""} {
        set cfix [expr {$cfix + $cref}]
    }
    return [dict merge $parts [dict create cs $cs cpar $cpar ctop $ctop fine $fb \
        fine_mid $mid plates $plates cref $cref mim_in $mim_in fine_in $fin_in core_in $core_in \
        cfix $cfix cfix_tank [expr {$cfix - $cref}] bank $drawn \
        decoders_a [expr {4 * [dict get $b decoder_ileak_na] * 1e-9}] \
        fine_leak [fine_leak $b]]]
}
