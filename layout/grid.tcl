# ============================================================
# grid.tcl  Judges the generator's grid of study variants
# ============================================================
#
# Usage: tclsh layout/grid.tcl judge TAG
#        tclsh layout/grid.tcl summary TAG ...
# judge reads signoff's run of one variant (build/signoff/study-TAG)
# and prints one line. summary prints every tag's line and exits 1
# if any geometry failed or has no line.
#
# A geometry passes when lvs passes and drc passes but for Magic's
# licon.16 marks on the kit varactors (signoff/pending). The drc
# item coarse_unit/licon.16 is taken as those tool marks only when
# all of the following hold; otherwise it fails like any rule:
#   - its text is Magic's alone, with no KLayout part
#   - Magic marked exactly 2 NF places, one per varactor finger
#   - every mark in Magic's log is one gate, L wide and W tall
#   - tests/check_taps.py finds every tap of the GDS contacted

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib boavar study.tcl]

namespace eval grid {
    variable tol 0.0025
}

# licon.16 marks of a Magic DRC log as {x1 y1 x2 y2} boxes
proc grid::licon_marks {log} {
    set marks {}
    foreach line [split $log "\n"] {
        if {![string match "MARK *" $line]} continue
        if {![regexp {^MARK (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> x1 y1 x2 y2 why]} {
            error "unparsed line in Magic's log: $line"
        }
        foreach v [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $v]} { error "unparsed line in Magic's log: $line" }
        }
        if {[string match "*(licon.16)*" $why]} { lappend marks [list $x1 $y1 $x2 $y2] }
    }
    return $marks
}

# Verdict on one variant's drc and lvs: {ok drc_text lvs_text problems}.
# report: report.json text; log: Magic's DRC log text; taps: exit
# code of check_taps.py; params: {w l nf}
proc grid::judge_run {report log taps params} {
    variable tol
    set w  [dict get $params w]
    set l  [dict get $params l]
    set nf [dict get $params nf]
    set problems {}

    if {[catch {json::json2dict $report} r]} {
        return [list 0 "-" "-" [list "report.json does not parse"]]
    }
    foreach check {drc lvs} {
        if {![dict exists $r checks $check items]} {
            return [list 0 "-" "-" [list "report.json has no $check section"]]
        }
    }

    # lvs: every item passes
    set lvs_text "pass"
    set lvs_items [dict get $r checks lvs items]
    if {[llength $lvs_items] == 0} { lappend problems "lvs has no item" }
    foreach item $lvs_items {
        if {[dict get $item status] ne "pass"} {
            set lvs_text "fail"
            lappend problems "lvs [dict get $item name]: [dict get $item text]"
        }
    }

    # drc: every item passes but Magic's marks on the varactor gates
    set drc_items [dict get $r checks drc items]
    if {[llength $drc_items] == 0} { lappend problems "drc has no item" }
    set tool 0
    foreach item $drc_items {
        set name [dict get $item name]
        set text [dict get $item text]
        if {[dict get $item status] eq "pass"} continue
        if {$name ne "coarse_unit/licon.16"} {
            lappend problems "drc $name: $text"
            continue
        }
        if {![regexp {^Magic: (\d+) of 'All taps must be contacted \(licon.16\)'} $text -> n] \
                || [string match "*KLayout*" $text]} {
            lappend problems "drc $name not Magic's alone: $text"
            continue
        }
        if {$n != 2 * $nf} {
            lappend problems "drc $name: $n marks for [expr {2 * $nf}] varactor fingers"
            continue
        }
        if {[catch {licon_marks $log} marks]} {
            lappend problems "drc $name: $marks"
            continue
        }
        if {[llength $marks] != $n} {
            lappend problems "drc $name: Magic's log holds [llength $marks] marks, the report $n"
            continue
        }
        set odd 0
        foreach m $marks {
            lassign $m x1 y1 x2 y2
            if {abs(($x2 - $x1) - $l) > $tol || abs(($y2 - $y1) - $w) > $tol} { incr odd }
        }
        if {$odd} {
            lappend problems "drc $name: $odd marks are not one $l x $w gate"
            continue
        }
        if {$taps != 0} {
            lappend problems "drc $name: tests/check_taps.py exited with $taps"
            continue
        }
        set tool $n
    }
    set drc_text [expr {$tool ? "pass, $tool licon.16 tool marks" : "pass"}]
    if {[lsearch -glob $problems "drc *"] >= 0} { set drc_text "fail" }

    return [list [expr {[llength $problems] == 0}] $drc_text $lvs_text $problems]
}

# Pitch from the layout log: {width height} in um, or {- -}
proc grid::pitch {log} {
    if {[regexp -line {^boavar: coarse_unit .*, pitch ([0-9.]+) x ([0-9.]+) um} $log -> pw ph]} {
        return [list $pw $ph]
    }
    return {- -}
}

proc grid::read_file {path} {
    if {![file readable $path]} { return "" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# One line for a variant from its files under root
proc grid::judge {root tag} {
    set params [boavar::study::parse_tag $tag]
    set run    [file join $root build signoff study-$tag]
    set gds    [file join $root build study $tag gds coarse_unit.gds]
    lassign [pitch [read_file [file join $root build study $tag layout.log]]] pw ph

    set report [read_file [file join $run report.json]]
    set log    [read_file [file join $run drc magic_drc.log]]
    set py     [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set taps   [catch {exec $py [file join $root tests check_taps.py] $gds coarse_unit} out opts]
    if {$taps} {
        set ec [dict get $opts -errorcode]
        set taps [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "crash"}]
    }

    if {$report eq ""} {
        set verdict [list 0 "-" "-" [list "no report.json in $run"]]
    } elseif {$log eq ""} {
        set verdict [list 0 "-" "-" [list "no Magic DRC log in $run"]]
    } else {
        set verdict [judge_run $report $log $taps $params]
    }
    lassign $verdict ok drc lvs problems
    set line [format "%-11s W %.2f  L %.2f  NF %d  pitch %s x %s um  drc %s  lvs %s  %s" \
        $tag [dict get $params w] [dict get $params l] [dict get $params nf] \
        $pw $ph $drc $lvs [expr {$ok ? "PASS" : "FAIL"}]]
    foreach p $problems { append line "\n    $p" }
    return $line
}

proc grid::summary {root tags} {
    set failed 0
    foreach tag $tags {
        set path [file join $root build study $tag grid.txt]
        set text [string trimright [read_file $path]]
        if {$text eq ""} {
            puts [format "%-11s FAIL\n    no result: see build/log/layout_grid.log" $tag]
            incr failed
            continue
        }
        puts $text
        if {![regexp {  PASS$} [lindex [split $text "\n"] 0]]} { incr failed }
    }
    puts "layout-grid: [llength $tags] geometries, [expr {[llength $tags] - $failed}] pass, $failed fail"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        judge   { puts [grid::judge $root [lindex $argv 1]] }
        summary { exit [grid::summary $root [lrange $argv 1 end]] }
        default {
            puts stderr "usage: tclsh layout/grid.tcl judge TAG | summary TAG ..."
            exit 2
        }
    }
}
