# ============================================================
# run.tcl  Runs every tests/*.test file and totals the results
# ============================================================
#
# Usage: tclsh tests/run.tcl
# Each file runs in its own tclsh. A failing test named in
# tests/known_misses is printed as a listed miss and does not
# fail the run; any other failure does. Last line: N passed, N failed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses {}
set mf [file join $here known_misses]
if {[file readable $mf]} {
    set fh [open $mf]
    foreach line [split [read $fh] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $fh
}

set passed 0
set failed 0
set unlisted {}
set listed {}
foreach f [lsort [glob -directory $here *.test]] {
    set code [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    set seen 0
    foreach line [split $out "\n"] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s n]} {
            incr passed $p
            incr failed $n
            set seen 1
            if {$s > 0} {
                puts "run: [file tail $f] skipped $s tests, which counts as a failure"
                incr failed $s
                lappend unlisted "[file tail $f]: skipped"
            }
        }
        if {[regexp {^==== (\S+) .*FAILED} $line -> name]} {
            if {$name in $misses} { lappend listed $name } else { lappend unlisted $name }
        }
    }
    if {!$seen} {
        puts "run: [file tail $f] did not report its totals"
        incr failed
        lappend unlisted "[file tail $f]: no totals"
    }
}

foreach m $listed   { puts "listed miss: $m" }
foreach u $unlisted { puts "unlisted failure: $u" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
