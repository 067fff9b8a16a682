# ============================================================
# core_standin.tcl  Core benches on a stand-in netlist, off signoff
# ============================================================
#
# Usage: tclsh benches/core_standin.tcl run CORNER BENCH NETLIST DIR
#        tclsh benches/core_standin.tcl table DIR CORNER ...
#
# run writes the corner's kit header and a .spiceinit in DIR, as
# signoff writes them, and runs benches/core.tcl BENCH (tran or
# supply) on NETLIST with the environment of a command bench. Its
# figures go to DIR/BENCH.out and its wall time to DIR/BENCH.time.
# table prints the figures of both benches at the listed corners
# from DIR/CORNER/BENCH.
# Corners come from signoff/dco.limits.toml. Exits 1 when the
# bench fails or a corner is unknown.
#
# Used by make core-standin and by the core benches' tests while
# the core cell has no layout.

namespace eval standin {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable kit    [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                        sky130A libs.tech combined]
    variable limits [file join $root signoff dco.limits.toml]
    variable init   {set num_threads=1 set ng_nomodcheck set norefvalue set numdgt=10 set ngbehavior=hsa}
}

# Corners of the limits file: name -> {process vdd temp res cap}
proc standin::corners {} {
    variable limits
    if {![file readable $limits]} {
        error "standin: $limits is missing"
    }
    set fh [open $limits]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        set c [dict create res nom cap nom]
        foreach {- k v} [regexp -all -inline -line {^(\w+)\s*=\s*"?([^"\s]+)"?\s*$} $block] {
            dict set c $k $v
        }
        foreach k {name process vdd temp} {
            if {![dict exists $c $k]} {
                error "standin: a corner of $limits has no $k"
            }
        }
        dict set out [dict get $c name] $c
    }
    return $out
}

# Kit header of one corner, in the pattern of signoff's
proc standin::header {name} {
    variable kit
    set all [corners]
    if {![dict exists $all $name]} {
        error "standin: no corner '$name' in the limits file"
    }
    set c [dict get $all $name]
    set p [dict get $c process]
    set r [dict get $c res]
    set k [dict get $c cap]
    set rc [expr {$r eq "nom" ? "res_typical__cap_typical" : "res_${r}__cap_${k}"}]
    lappend h "* $name"
    foreach v {MC_MM_SWITCH MC_PR_SWITCH} { lappend h ".param $v=0" }
    foreach v {corner_factor process_mc_factor mismatch_factor} { lappend h ".param $v=1" }
    lappend h ".include $kit/continuous/parameters_fet_$p.spice"
    lappend h ".include $kit/continuous/parameters_res_$r.spice"
    lappend h ".include $kit/continuous/parameters_cap_$k.spice"
    foreach m {global fet bjt diodes resistors capacitors} {
        lappend h ".include $kit/continuous/models_$m.spice"
    }
    lappend h ".include $kit/corners/$p.spice"
    lappend h ".include $kit/corners/$p/specialized_cells.spice"
    lappend h ".include $kit/rescap/$rc.spice"
    lappend h ".include $kit/rescap/${rc}__lin.spice"
    lappend h ".option seed=1"
    lappend h ".temp [dict get $c temp]"
    lappend h ".param vdd=[dict get $c vdd]"
    return [join $h "\n"]
}

# Header and .spiceinit of CORNER in DIR; the environment of a
# command bench as a list for env
proc standin::setup {corner netlist dir} {
    variable init
    file mkdir $dir
    set fh [open [file join $dir header.spice] w]
    puts $fh [header $corner]
    close $fh
    set fh [open [file join $dir .spiceinit] w]
    foreach {a b} $init { puts $fh "$a $b" }
    close $fh
    set c [dict get [corners] $corner]
    return [list SIGNOFF_CORNER=$corner SIGNOFF_VDD=[dict get $c vdd] \
        SIGNOFF_TEMP=[dict get $c temp] SIGNOFF_PROCESS=[dict get $c process] \
        SIGNOFF_NETLIST=[file normalize $netlist] SIGNOFF_DIR=[file normalize $dir] \
        SIGNOFF_HEADER=[file normalize [file join $dir header.spice]] \
        SPICE_USERINIT_DIR=[file normalize $dir]]
}

# Exit code, output and wall seconds of one bench run
proc standin::bench {corner bench netlist dir} {
    variable root
    set envs [setup $corner $netlist $dir]
    set t0 [clock milliseconds]
    set code [catch {exec sh -c {cd "$1" && shift && exec env "$@"} sh $root {*}$envs \
        [info nameofexecutable] [file join $root benches core.tcl] $bench 2>@1} out]
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list $code $out $s]
}

# Figures of a bench's output as a dict
proc standin::figures {out} {
    set d [dict create]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

proc standin::main {argv} {
    switch -- [lindex $argv 0] {
        run {
            if {[llength $argv] != 5} {
                error "standin: usage: run CORNER BENCH NETLIST DIR"
            }
            lassign $argv - corner bench netlist dir
            lassign [bench $corner $bench $netlist $dir] code out s
            set fh [open [file join $dir $bench.out] w]
            puts $fh $out
            close $fh
            set fh [open [file join $dir $bench.time] w]
            puts $fh $s
            close $fh
            if {$code} {
                error "standin: $bench at $corner failed: $out"
            }
        }
        table {
            set dir [lindex $argv 1]
            set cols {amp_c0_v amp_c255_v startup_c0_ns startup_c255_ns vtail_c0_v vtail_c255_v
                      vb_c0_v vb_c255_v f_c0_mhz f_c255_mhz ccore_c0_pf ccore_c255_pf
                      power_c0_uw power_c255_uw}
            set head {amp0 amp255 start0 start255 vtail0 vtail255 vb0 vb255 f0 f255 ccore0 ccore255
                      p0 p255}
            puts [format "%-8s %s %6s %6s" corner [join [lmap c $head {format %9s $c}]] tran_s supp_s]
            foreach corner [lrange $argv 2 end] {
                set d [dict create]
                set times {}
                foreach b {tran supply} {
                    set f [file join $dir $corner $b $b.out]
                    if {![file readable $f]} {
                        error "standin: $f is missing"
                    }
                    set fh [open $f]
                    set d [dict merge $d [figures [read $fh]]]
                    close $fh
                    set fh [open [file join $dir $corner $b $b.time]]
                    lappend times [string trim [read $fh]]
                    close $fh
                }
                set row {}
                foreach c $cols {
                    lappend row [format %9s [expr {[dict exists $d $c] ? [dict get $d $c] : "none"}]]
                }
                puts [format "%-8s %s %6.1f %6.1f" $corner [join $row] {*}$times]
            }
        }
        default {
            error "standin: usage: run CORNER BENCH NETLIST DIR | table DIR CORNER ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {standin::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
