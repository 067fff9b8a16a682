# ============================================================
# core_meas.tcl  Measurements of the core bench's waveform file
# ============================================================
#
# Reads the file that ngspice's wrdata writes with wr_singlescale
# and wr_vecnames set: a header line of vector names, time first,
# then one row of numbers per time point. Figures follow the
# definitions of architecture 2 and 4.3:
#
#   amplitude    half of max minus min over the last 20 ns, so a
#                dead core reads 0 V (design review DR8)
#   startup      first time |V| reaches 90% of that amplitude,
#                none below 10 mV
#   crossings    rising zero crossings over the last 40 ns, armed
#                below -5 mV and counted above +5 mV, so that the
#                microvolt residue of a dead tank counts no cycle
#   frequency    full cycles over the time from the first to the
#                last crossing, none under 20 full cycles
#   ccore        1 / ((2 pi f)^2 L) minus the bench's tank
#   cycle_mean   trapezoidal mean from the first to the last
#                crossing, on ngspice's own time points
#   window_mean  trapezoidal mean over the last 20 ns
#
# Every procedure errors on input it cannot use; none returns a
# zero or an empty figure for it. An empty result means a figure
# that the rules above leave unprinted.

namespace eval core {
    variable amp_window   20e-9
    variable f_window     40e-9
    variable min_cycles   20
    variable hyst_v       0.005
    variable start_level  0.9
    variable start_min_v  0.010
}

# ------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------

# Columns of a wrdata file as a dict: name -> list of numbers.
# Every name in NEED must be there.
proc core::read_wave {path need} {
    if {![file readable $path]} {
        error "core: waveform file $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] ne ""} { lappend lines $line }
    }
    if {[llength $lines] == 0} {
        error "core: waveform file $path is empty"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "core: $path has no header line starting with time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "core: $path names a vector twice"
    }
    foreach n $need {
        if {$n ni $names} {
            error "core: $path holds no vector $n"
        }
    }
    set ncol [llength $names]

    set cols [lrepeat $ncol {}]
    set row 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != $ncol} {
            error "core: $path line $row has [llength $vals] values, not $ncol"
        }
        set i 0
        foreach v $vals {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]
                    || [string match -nocase *inf* $v]} {
                error "core: $path line $row: '$v' is not a number"
            }
            lset cols $i end+1 $v
            incr i
        }
        set t [lindex $vals 0]
        if {$t < $last} {
            error "core: $path line $row: time $t runs backwards"
        }
        set last $t
    }
    if {[llength [lindex $cols 0]] < 2} {
        error "core: $path holds fewer than two time points"
    }

    set wave [dict create]
    foreach n $names c $cols { dict set wave $n $c }
    return $wave
}

# Index of the first time point at or after the window's start;
# the record must span the whole window
proc core::window_index {wave width} {
    set t [dict get $wave time]
    set t0 [lindex $t 0]
    set tend [lindex $t end]
    set start [expr {$tend - $width}]
    if {$t0 > $start} {
        error [format "core: the record spans %.4g ns, less than the %.4g ns window" \
            [expr {($tend - $t0) * 1e9}] [expr {$width * 1e9}]]
    }
    set i [expr {[llength $t] - 1}]
    while {$i > 0 && [lindex $t [expr {$i - 1}]] >= $start} { incr i -1 }
    return $i
}

# Value of a vector at time T by linear interpolation
proc core::at {t v i tx} {
    set ta [lindex $t [expr {$i - 1}]]
    set tb [lindex $t $i]
    set va [lindex $v [expr {$i - 1}]]
    set vb [lindex $v $i]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb - $va) * ($tx - $ta) / ($tb - $ta)}]
}

# ------------------------------------------------------------
# Figures
# ------------------------------------------------------------

# Half of the plain maximum minus minimum over the last window
proc core::amplitude {wave vec {width ""}} {
    variable amp_window
    if {$width eq ""} { set width $amp_window }
    set i [window_index $wave $width]
    set v [lrange [dict get $wave $vec] $i end]
    set mx [tcl::mathfunc::max {*}$v]
    set mn [tcl::mathfunc::min {*}$v]
    return [expr {($mx - $mn) / 2.0}]
}

# First time |V| reaches start_level of AMP, interpolated; empty
# when AMP is under start_min_v
proc core::startup {wave vec amp} {
    variable start_level
    variable start_min_v
    if {$amp < $start_min_v} { return "" }
    set level [expr {$start_level * $amp}]
    set t [dict get $wave time]
    set v [dict get $wave $vec]
    set prev [expr {abs([lindex $v 0])}]
    if {$prev >= $level} { return [lindex $t 0] }
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set a [expr {abs([lindex $v $i])}]
        if {$a >= $level} {
            set ta [lindex $t [expr {$i - 1}]]
            set tb [lindex $t $i]
            return [expr {$ta + ($tb - $ta) * ($level - $prev) / ($a - $prev)}]
        }
        set prev $a
    }
    error "core: |$vec| never reaches [format %.4g $level] V"
}

# Rising zero crossings in the last window, with hysteresis:
# armed once V is below -hyst_v, counted once V is above +hyst_v;
# the time is that of the last upward zero crossing in between
proc core::crossings {wave vec {width ""}} {
    variable f_window
    variable hyst_v
    if {$width eq ""} { set width $f_window }
    set i0 [window_index $wave $width]
    set t [dict get $wave time]
    set v [dict get $wave $vec]
    set n [llength $t]

    set armed 0
    set cand ""
    set out {}
    for {set i $i0} {$i < $n} {incr i} {
        set vi [lindex $v $i]
        if {$vi < -$hyst_v} {
            set armed 1
            set cand ""
            continue
        }
        if {!$armed || $i == $i0} continue
        set vp [lindex $v [expr {$i - 1}]]
        if {$vp < 0 && $vi >= 0} {
            set tp [lindex $t [expr {$i - 1}]]
            set ti [lindex $t $i]
            set cand [expr {$tp + ($ti - $tp) * (0.0 - $vp) / ($vi - $vp)}]
        }
        if {$vi > $hyst_v && $cand ne ""} {
            lappend out $cand
            set armed 0
            set cand ""
        }
    }
    return $out
}

# Full cycles between the crossings, at least min_cycles
proc core::cycles_ok {cross} {
    variable min_cycles
    return [expr {[llength $cross] - 1 >= $min_cycles}]
}

# Frequency in Hz from the crossings; empty under min_cycles
proc core::frequency {cross} {
    if {![cycles_ok $cross]} { return "" }
    set span [expr {[lindex $cross end] - [lindex $cross 0]}]
    return [expr {([llength $cross] - 1) / $span}]
}

# Core capacitance in pF: the tank's total at F Hz with L H, less
# the bench's own capacitance CTANK in F; empty without a frequency
proc core::ccore {f l ctank} {
    if {$f eq ""} { return "" }
    if {$l <= 0 || $ctank < 0} {
        error "core: tank of L $l H and C $ctank F cannot give a core capacitance"
    }
    set w [expr {2 * acos(-1) * $f}]
    return [expr {(1.0 / ($w * $w * $l) - $ctank) * 1e12}]
}

# Trapezoidal integral of V from TA to TB on the record's points
proc core::integral {wave vec ta tb} {
    set t [dict get $wave time]
    set v [dict get $wave $vec]
    set n [llength $t]
    if {$ta < [lindex $t 0] || $tb > [lindex $t end] || $tb <= $ta} {
        error "core: cannot integrate $vec from $ta to $tb s"
    }
    set i 1
    while {$i < $n - 1 && [lindex $t $i] <= $ta} { incr i }
    set tp $ta
    set vp [at $t $v $i $ta]
    set sum 0.0
    while {$i < $n && [lindex $t $i] < $tb} {
        set ti [lindex $t $i]
        set vi [lindex $v $i]
        set sum [expr {$sum + 0.5 * ($vi + $vp) * ($ti - $tp)}]
        set tp $ti
        set vp $vi
        incr i
    }
    if {$i >= $n} { set i [expr {$n - 1}] }
    set vb [at $t $v $i $tb]
    return [expr {$sum + 0.5 * ($vb + $vp) * ($tb - $tp)}]
}

# Mean of V over the whole cycles between the crossings; empty
# under min_cycles
proc core::cycle_mean {wave vec cross} {
    if {![cycles_ok $cross]} { return "" }
    set ta [lindex $cross 0]
    set tb [lindex $cross end]
    return [expr {[integral $wave $vec $ta $tb] / ($tb - $ta)}]
}

# Mean of V over the last window
proc core::window_mean {wave vec {width ""}} {
    variable amp_window
    if {$width eq ""} { set width $amp_window }
    window_index $wave $width
    set tb [lindex [dict get $wave time] end]
    set ta [expr {$tb - $width}]
    return [expr {[integral $wave $vec $ta $tb] / $width}]
}
