# ============================================================
# inputs.tcl  Readers and loaders of the sizing inputs
# ============================================================
#
# Part of the sizing script; sizing.tcl sources it.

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
# error on a missing or garbled report or one without its version.
# A run folder copied out of its checkout names that checkout in
# checkout instead.
proc sizing::run_report {run {checkout ""}} {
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
    dict set report state [checkout [run_checkout $run $checkout]]
    return $report
}

# Checkout a run was made in: the one given, or ROOT of its folder
# ROOT/build/signoff/NAME
proc sizing::run_checkout {run checkout} {
    if {$checkout ne ""} {
        if {![file isdirectory $checkout]} { error "checkout $checkout not found" }
        return $checkout
    }
    return [file dirname [file dirname [file dirname [file normalize $run]]]]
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
