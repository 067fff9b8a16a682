# ============================================================
# guard_ring.test  Guard-ring generator: sizes, limits, rings built
# ============================================================
#
# Draws the cases of tests/cases/guard_ring_draw.tcl in one Magic
# session. Hand values: the least ring is 0.17 um of mcon plus
# 0.03 um of met1 each side (m1.4), 0.23 um; the least inner size
# is the 0.27 um tap spacing (difftap.3), or at 0.23 um ring width
# the room for one 0.17 um contact between the 0.30 um corner gaps,
# 2 x 0.30 + 0.17 - 0.23 = 0.54 um. The array gap is the units'
# 0.085 um of ring tap past their boundary plus 0.27 um, 0.355 um,
# so 18 coarse pitches of 8.850 x 14.160 um need 160.010 x 255.590 um.
#
# signoff's lvs refuses a schematic without devices, so the built
# rings' connectivity is held here: one node, VSS, one port, no
# device. A ring with its mcon rows erased must show two nodes.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
catch {exec {*}$magic [file join $root tests cases guard_ring_draw.tcl] \
    < /dev/null 2>@1} out

set ring  [dict create]
set array [dict create]
set ext   [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^RING (\S+) (result|error) (.*)$} $line -> name kind value]} {
        dict set ring $name $kind [lindex $value 0]
    } elseif {[regexp {^ARRAY (\S+) (.*)$} $line -> key value]} {
        dict set array $key [lindex $value 0]
    } elseif {[regexp {^EXT (\S+) (size|nodes|ports|devices) (.*)$} $line -> cell key value]} {
        dict set ext $cell $key [lindex $value 0]
    }
}

proc res {name args} {
    return [dict get $::ring $name result {*}$args]
}
proc err {name} {
    if {![dict exists $::ring $name error]} { return "no error" }
    return [dict get $::ring $name error]
}

test ring-min {the least ring: 0.23 um wide around 0.54 um} -body {
    list [res ring_min ring_w] [res ring_min inner_w] [res ring_min width] [res ring_min height]
} -result {0.230 0.540 1.000 1.000}

test ring-size {outer size is the inner size plus two ring widths} -body {
    list [res ring_wide width] [res ring_wide height] [res ring_wide inner]
} -result {22.000 14.000 {1.000 1.000}}

test ring-gds {good cases write their GDS} -body {
    set missing {}
    foreach name {ring_min ring_wide} {
        if {![file exists [file join $root build test guard_ring gds $name.gds]]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test ring-thin {a ring 0.005 um under the least width fails} -body {
    string match "*ring_w 0.225 um is below the 0.230 um*" [err ring_thin]
} -result 1

test ring-narrow {an inner width 0.005 um under the tap spacing fails} -body {
    string match "*inner_w 0.265 um is below the 0.270 um*" [err ring_narrow]
} -result 1

test ring-short {an inner height 0.005 um under the contact room fails} -body {
    string match "*inner_h 0.535 um is below the 0.540 um*" [err ring_short]
} -result 1

test ring-garbled {a size that is not a number fails} -body {
    list [string match "*inner_h must be a size in um, not 'abc'*" [err ring_text]] \
         [string match "*inner_w must be a size in um, not ''*" [err ring_empty]]
} -result {1 1}

test ring-offgrid {a size off the 0.005 um grid fails} -body {
    string match "*5.001 um is off the 0.005 um grid*" [err ring_offgrid]
} -result 1

test array-pitch {the array ring takes the coarse unit generator's pitch} -body {
    dict get $array pitch
} -result {8.850 14.160}

test array-gap {array gap: 0.085 um of unit ring tap plus the 0.27 um tap spacing} -body {
    dict get $array gap
} -result 0.355

test array-inner {18 pitches a side plus two gaps} -body {
    dict get $array inner
} -result {160.010 255.590}

test array-garbled {a pitch that is not a number or no units fails} -body {
    list [string match "*needs a pitch in um, not 'abc'*" [dict get $array pitch_text]] \
         [string match "*1 or more units a side, not '0'*" [dict get $array units_zero]]
} -result {1 1}

test built-array-size {the built array ring: 160.010 x 255.590 um inside a 0.50 um ring} -body {
    dict get $ext guard_ring_array size
} -result {161.010 256.590}

test built-small-size {the built small ring: 12 x 8 um inside the least ring} -body {
    dict get $ext guard_ring_small size
} -result {12.460 8.460}

test built-one-net {each built ring extracts as one node, VSS, with one port and no device} -body {
    set r {}
    foreach cell {guard_ring_array guard_ring_small} {
        lappend r [dict get $ext $cell nodes] [dict get $ext $cell ports] [dict get $ext $cell devices]
    }
    set r
} -result {VSS VSS 0 VSS VSS 0}

test plant-no-mcon {a ring with its mcon rows erased extracts as two nodes} -body {
    llength [dict get $ext ring_nomcon nodes]
} -result 2

cleanupTests
