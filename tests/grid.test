# ============================================================
# grid.test  Tests of the layout grid's judge (layout/grid.tcl)
# ============================================================
#
# The cases edit one passing run of a w300l035n2 variant: two
# fingers a side, so four licon.16 marks of 0.35 x 3.0 um.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout grid.tcl]
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

proc slurp {name} {
    set fh [open [file join $::root tests cases $name]]
    set text [read $fh]
    close $fh
    return $text
}
set report [slurp grid_report.json]
set log    [slurp grid_magic_drc.txt]
set params {w 3.0 l 0.35 nf 2}

# Verdict and problems of one run
proc judged {report log {taps 0} {params ""}} {
    if {$params eq ""} { set params $::params }
    lassign [grid::judge_run $report $log $taps $params] ok drc lvs problems
    return [list $ok $drc $lvs [llength $problems]]
}
set one_more "MARK 7.655 1.225 8.005 4.225 All taps must be contacted (licon.16)\n"

test grid-pass {four gate marks, taps contacted and lvs passing pass} -body {
    judged $report $log
} -result {1 {pass, 4 licon.16 tool marks} pass 0}

test grid-marks-over {one mark more than 2 NF fails} -body {
    judged [string map {"Magic: 4 of" "Magic: 5 of"} $report] $log$one_more
} -result {0 fail pass 1}

test grid-marks-under {one mark fewer than 2 NF fails} -body {
    set short [join [lrange [split $log "\n"] 0 5] "\n"]
    judged [string map {"Magic: 4 of" "Magic: 3 of"} $report] $short
} -result {0 fail pass 1}

test grid-marks-log {a log that disagrees with the report's count fails} -body {
    judged $report $log$one_more
} -result {0 fail pass 1}

test grid-mark-size {a mark one grid step longer than the gate fails} -body {
    judged $report [string map {"4.705 1.225 5.055 4.225" "4.705 1.225 5.055 4.230"} $log]
} -result {0 fail pass 1}

test grid-mark-length {a mark as wide as another length fails} -body {
    judged $report $log 0 {w 3.0 l 0.5 nf 2}
} -result {0 fail pass 1}

test grid-klayout {licon.16 from KLayout's deck as well fails} -body {
    judged [string map {"and 1 more" "and 1 more; KLayout: 1 of 'licon.16'"} $report] $log
} -result {0 fail pass 1}

test grid-other-rule {any other drc item that fails fails} -body {
    set extra {{"name": "coarse_unit/nwell.2a", "status": "fail", "text": "KLayout: 1 of 'nwell.2a'"},}
    regsub {"items": \[} $report "\"items\": \[$extra" more
    judged $more $log
} -result {0 fail pass 1}

test grid-lvs {an lvs item that fails fails} -body {
    judged [string map {{"status": "pass", "text": "10 devices} {"status": "fail", "text": "10 devices}} $report] $log
} -result {0 {pass, 4 licon.16 tool marks} fail 1}

test grid-taps {a bare tap found by check_taps.py fails} -body {
    judged $report $log 1
} -result {0 fail pass 1}

test grid-taps-crash {check_taps.py that crashed fails} -body {
    judged $report $log crash
} -result {0 fail pass 1}

test grid-garbled-json {a report that does not parse fails} -body {
    judged [string range $report 0 200] $log
} -result {0 - - 1}

test grid-no-lvs {a report without an lvs section fails} -body {
    judged [string map [list {"lvs":} {"lvx":}] $report] $log
} -result {0 - - 1}

test grid-empty-drc {a drc section without items fails} -body {
    set i [string first {"items": [} $report]
    set j [string first "\]" $report $i]
    set empty [string replace $report $i $j {"items": []}]
    judged $empty $log
} -result {0 fail pass 1}

test grid-garbled-log {an unparsed mark line fails} -body {
    judged $report [string map {"MARK 1.755 1.225" "MARK x.755 1.225"} $log]
} -result {0 fail pass 1}

test grid-pitch {the pitch comes from the layout log} -body {
    grid::pitch "boavar: unit_logic 5.540 x 4.815 um\nboavar: coarse_unit 7.340 x 15.690 um, pitch 6.810 x 15.160 um\n"
} -result {6.810 15.160}

test grid-summary-missing {a geometry without a result fails the summary} -body {
    set dir [makeDirectory grid_root]
    set code [grid::summary $dir {w100l025n1}]
    removeDirectory grid_root
    set code
} -result 1 -output "w100l025n1  FAIL\n    no result: see build/log/layout_grid.log\nlayout-grid: 1 geometries, 0 pass, 1 fail\n"

cleanupTests
