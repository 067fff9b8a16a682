# ============================================================
# ring_dummy.tcl  Guard ring and dummy ring check of a bank
# ============================================================
#
# Usage: tclsh benches/ring_dummy.tcl TOP UNIT DUMMY ?GDS? ?SIZE?
#        (a signoff command check, run from the project root)
#
# Reads GDS, by default build/gds/TOP.gds, in Magic through
# benches/ring_dummy_magic.tcl (architecture 3.4) and prints:
#   ring_whole   1 when a closed p-tap ring (psubdiff and
#                psubdiffcont) encloses the frame of units and
#                dummies without a cut, else 0
#   ring_sides   sides of the frame with a tap band, 0 to 4
#   dummy_rows   complete dummy rows directly below and above the
#                unit matrix, 0 to 2
#   dummy_cols   complete dummy columns directly left and right
#                of it, 0 to 2
#   units        UNIT instances in TOP
# and, when $SIGNOFF_NETLIST names the cell's extracted netlist (a
# signoff run), also
#   netlist_units  distinct labelled controls xuR_C_ctrl in its
#                  .subckt TOP
#   units_match    1 when units equals netlist_units: the layout
#                  read is the circuit that signoff extracted
# SIZE is the matrix's units a side, 16 unless given; an empty GDS
# argument takes the default path. The tap bands found and the
# first probe without tap go to stderr.
#
# Exits 0 when every section of Magic's report was read, whatever
# the figures. Exits 1 on a missing or unreadable GDS, no cell TOP,
# no UNIT instance, Magic missing, crashed or past its time-out, a
# report section that is missing or holds a line it cannot parse,
# or a netlist named but unreadable or without .subckt TOP.

namespace eval ring_dummy {
    variable dir     [file dirname [file normalize [info script]]]
    variable figures {ring_whole ring_sides dummy_rows dummy_cols units}

    # Magic's time-out, s; the coarse bank takes about 2 s
    variable limit   300

    # Sections of the Magic script's report and their figures
    variable sections {
        frame   {units pitch_x pitch_y}
        dummies {dummy_rows dummy_cols}
        ring    {ring_sides ring_whole ring_samples ring_misses}
        end     {}
    }
}

# Figures of the Magic script's report as a dict
proc ring_dummy::parse {text} {
    variable sections
    set body [dict create]
    set in   ""
    foreach line [split $text "\n"] {
        if {[regexp {^ring_dummy error: (.*)$} $line -> msg]} {
            error $msg
        }
        if {[regexp {^ring_dummy section (.*)$} $line -> name]} {
            if {![dict exists $sections $name]} { error "Magic's report has an unknown section '$name'" }
            if {[dict exists $body $name]}      { error "Magic's report has section $name twice" }
            dict set body $name {}
            set in $name
            if {$name eq "end"} { break }
            continue
        }
        if {$in ne ""} { dict lappend body $in $line }
    }

    set figs [dict create]
    dict for {name keys} $sections {
        if {![dict exists $body $name]} { error "Magic's report has no section $name" }
        foreach line [dict get $body $name] {
            if {![regexp {^(\w+) = (-?\d+(?:\.\d+)?)$} $line -> key value] || $key ni $keys} {
                error "cannot parse line '$line' in section $name of Magic's report"
            }
            if {[dict exists $figs $key]} { error "Magic's report gives $key twice" }
            dict set figs $key $value
        }
        foreach key $keys {
            if {![dict exists $figs $key]} { error "section $name of Magic's report has no $key" }
        }
    }
    return $figs
}

# Distinct labelled unit controls in subcircuit top of a netlist
proc ring_dummy::netlist_units {path top} {
    if {![file isfile $path] || ![file readable $path]} { error "no readable netlist $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set in    0
    set found 0
    set ctrl  [dict create]
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        set w [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            set in [expr {[lindex $w 1] eq $top}]
            if {$in} { set found 1 }
            continue
        }
        if {$head eq ".ends"} { set in 0; continue }
        if {!$in} continue
        foreach n [lrange $w 1 end] {
            if {[regexp {^xu\d+_\d+_ctrl$} $n]} { dict set ctrl $n 1 }
        }
    }
    if {!$found} { error "netlist $path has no .subckt $top" }
    return [dict size $ctrl]
}

# Magic on the Magic script: its stdout, or an error on a missing
# tool, a crash, a time-out or a GDS that Magic cannot read
proc ring_dummy::magic_run {gds top unit dummy size} {
    global env
    variable dir
    variable limit
    if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} { error "no Magic rcfile $rc" }
    foreach tool {magic timeout} {
        if {[auto_execok $tool] eq ""} { error "$tool not found on PATH" }
    }

    set env(RING_DUMMY_GDS)   [file normalize $gds]
    set env(RING_DUMMY_TOP)   $top
    set env(RING_DUMMY_UNIT)  $unit
    set env(RING_DUMMY_DUMMY) $dummy
    set env(RING_DUMMY_SIZE)  $size

    # Magic's stderr to a file of its own, read for GDS errors
    close [file tempfile errpath]
    set code [catch {exec timeout $limit magic -dnull -noconsole -rcfile $rc \
        [file join $dir ring_dummy_magic.tcl] < /dev/null 2> $errpath} out opts]
    set fh [open $errpath]
    set err [read $fh]
    close $fh
    file delete $errpath
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid value
        switch -- $kind {
            CHILDSTATUS {
                if {$value == 124} { error "Magic passed its $limit s time-out" }
                error "Magic exited with status $value"
            }
            CHILDKILLED { error "Magic was killed by $value" }
            default     { error "Magic did not run: $out" }
        }
    }
    foreach line [split $err "\n"] {
        if {[string match "Error while reading*" $line]} {
            error "Magic cannot read $gds: $line"
        }
    }
    return [list $out $err]
}

proc ring_dummy::main {argv} {
    variable figures
    if {[llength $argv] < 3 || [llength $argv] > 5} {
        error "usage: tclsh benches/ring_dummy.tcl TOP UNIT DUMMY ?GDS? ?SIZE?"
    }
    lassign $argv top unit dummy gds size
    if {$gds eq ""}  { set gds [file join build gds $top.gds] }
    if {$size eq ""} { set size 16 }
    if {![string is integer -strict $size] || $size < 2} {
        error "matrix size must be a whole number of 2 or more, not '$size'"
    }
    if {![file isfile $gds] || ![file readable $gds]} { error "no readable GDS $gds" }

    lassign [magic_run $gds $top $unit $dummy $size] out err
    foreach line [split $out "\n"] {
        if {[regexp {^ring_dummy note: (.*)$} $line -> note]} { puts stderr "ring_dummy: $note" }
    }

    # A script error shows as a missing section; name Magic's own
    if {[catch {parse $out} figs]} {
        set cause [lsearch -inline -glob [split $err "\n"] "Error*"]
        error [expr {$cause eq "" ? $figs : "$figs ($cause)"}]
    }
    foreach key $figures {
        puts "$key = [dict get $figs $key]"
    }

    # Under signoff: the layout against the extracted netlist
    global env
    if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
        set n [netlist_units $env(SIGNOFF_NETLIST) $top]
        puts "netlist_units = $n"
        puts "units_match = [expr {$n == [dict get $figs units]}]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring_dummy::main $argv} msg]} {
        puts stderr "ring_dummy: $msg"
        exit 1
    }
}
