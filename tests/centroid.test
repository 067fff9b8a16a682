# ============================================================
# centroid.test  Centroid generator, its sample cells and the core
# ============================================================
#
# The patterns run here in tclsh. The drawing cases of
# tests/cases/centroid_draw.tcl run in one Magic session, and each
# device's centroid is computed here from the fingers and the
# pattern the generator returns, not taken from the generator. The
# built core's labels are read from build/mag/core.mag, and the
# schematics are held to layout/sizes.tcl. Hand values: a pair of
# 10 slots a device in one row is ABBAABBAAB and its mirror image;
# a 1:18 mirror puts R in place 10 of 21 between the dummies; a
# mirror output at twice its 8 um finger width raises the one-row
# block by 8 um.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
namespace eval boavar {}
source [file join $root lib boavar centroid.tcl]
namespace eval boavar::size {}
source [file join $root layout sizes.tcl]
set cases [file join $root tests cases]

# Centroid of each letter's places in a pattern, in slot pitches
# about the pattern's centre, dummies left out
proc pattern_centroids {pattern} {
    set rows [llength $pattern]
    set s    [llength [lindex $pattern 0]]
    set acc  [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $s} {incr c} {
            set d [lindex $pattern $r $c]
            if {$d eq "D"} continue
            dict lappend acc $d [list [expr {$c - ($s - 1) / 2.0}] [expr {$r - ($rows - 1) / 2.0}]]
        }
    }
    return [centroids $acc]
}

# Mean x and y of each key's points
proc centroids {points} {
    set out [dict create]
    dict for {d pts} $points {
        set sx 0.0
        set sy 0.0
        foreach p $pts {
            set sx [expr {$sx + [lindex $p 0]}]
            set sy [expr {$sy + [lindex $p 1]}]
        }
        set n [llength $pts]
        dict set out $d [list [format %.4f [expr {$sx / $n}]] [format %.4f [expr {$sy / $n}]]]
    }
    return $out
}

# 1 when every row starts and ends in a dummy and holds none inside
proc dummies_at_ends {pattern} {
    foreach row $pattern {
        if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} { return 0 }
        if {"D" in [lrange $row 1 end-1]} { return 0 }
    }
    return 1
}

# Pattern
test pat-pair-row {a pair of 10 slots a device in one row: ABBA order, mirrored} -body {
    join [lindex [boavar::centroid_pattern pair {A 10 B 10} 1] 0] ""
} -result DABBAABBAABBAABBAABBAD

test pat-pair-row-centroid {both devices of the one-row pair at the centre} -body {
    pattern_centroids [boavar::centroid_pattern pair {A 10 B 10} 1]
} -result {A {0.0000 0.0000} B {0.0000 0.0000}}

test pat-pair-two {the core's pair in two rows: the top row is the bottom row turned} -body {
    lmap row [boavar::centroid_pattern pair {A 10 B 10} 2] {join $row ""}
} -result {DABBAABBAABD DBAABBAABBAD}

test pat-pair-two-centroid {both devices of the two-row pair at the centre} -body {
    pattern_centroids [boavar::centroid_pattern pair {A 10 B 10} 2]
} -result {A {0.0000 0.0000} B {0.0000 0.0000}}

test pat-mirror-row {a 1:18 mirror: R in the middle place, nine O a side} -body {
    set row [lindex [boavar::centroid_pattern mirror {R 1 O 18} 1] 0]
    list [llength $row] [lsearch -all $row R] [llength [lsearch -all $row O]]
} -result {21 10 18}

test pat-mirror-centroid {R and O of the 1:18 mirror at the centre} -body {
    pattern_centroids [boavar::centroid_pattern mirror {R 1 O 18} 1]
} -result {O {0.0000 0.0000} R {0.0000 0.0000}}

test pat-mirror-three {a 1:8 mirror in three rows: R in the middle of the middle row} -body {
    lmap row [boavar::centroid_pattern mirror {R 1 O 8} 3] {join $row ""}
} -result {DOOOD DOROD DOOOD}

test pat-mirror-two-ref {a reference of two slots takes the two places next to the centre} -body {
    join [lindex [boavar::centroid_pattern mirror {R 2 O 6} 1] 0] ""
} -result DOOORROOOD

test pat-dummies {dummies at both ends of every row and nowhere else} -body {
    list [dummies_at_ends [boavar::centroid_pattern pair {A 10 B 10} 2]] \
         [dummies_at_ends [boavar::centroid_pattern mirror {R 1 O 8} 3]] \
         [dummies_at_ends {{D A B D} {A D B D}}]
} -result {1 1 0}

test pat-counts {slots: nf / slot_nf a pair device, n times that for a mirror's output} -body {
    list [boavar::centroid_counts pair 20 1 2] [boavar::centroid_counts mirror 2 18 2]
} -result {{A 10 B 10} {R 1 O 18}}

test pat-odd {a pair of an odd slot count fails} -body {
    boavar::centroid_pattern pair {A 3 B 3} 1
} -returnCodes error -match glob -result {*count must be even}

test pat-unequal {a pair of unequal slot counts fails, in both orders} -body {
    list [catch {boavar::centroid_pattern pair {A 4 B 2} 1}] [catch {boavar::centroid_pattern pair {A 2 B 4} 1}]
} -result {1 1}

test pat-no-centre {a one-slot reference without a centre place fails} -body {
    boavar::centroid_pattern mirror {R 1 O 17} 1
} -returnCodes error -match glob -result {*needs a centre place*}

test pat-rows {slots that do not split into equal rows fail} -body {
    boavar::centroid_pattern pair {A 4 B 4} 3
} -returnCodes error -match glob -result {*cannot split 8 slots into 3 equal rows}

test pat-kind {an unknown kind fails} -body {
    boavar::centroid_pattern triple {A 2 B 2} 1
} -returnCodes error -match glob -result {*kind must be pair or mirror*}

test pat-split {fingers that are no whole number of slots fail} -body {
    boavar::centroid_counts pair 20 1 3
} -returnCodes error -match glob -result {*not a whole number of slots*}

test pat-garbled {a garbled finger count fails} -body {
    boavar::centroid_counts pair 2O 1 2
} -returnCodes error -match glob -result {*whole number of 1 or more*}

# Drawing in Magic
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
catch {exec {*}$magic [file join $cases centroid_draw.tcl] < /dev/null 2>@1} out
set drawn [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^CEN (\S+) (result|slots|error) (.*)$} $line -> name kind value]} {
        dict set drawn $name $kind [lindex $value 0]
    }
}

proc res {name args} {
    return [dict get $::drawn $name result {*}$args]
}

# Finger centroids in um from the drawn block, and their spread
proc finger_centroids {name} {
    return [centroids [res $name fingers]]
}
proc same_centroid {c} {
    set pts [dict values $c]
    lassign [lindex $pts 0] x0 y0
    foreach p $pts {
        if {abs([lindex $p 0] - $x0) > 1e-3 || abs([lindex $p 1] - $y0) > 1e-3} { return 0 }
    }
    return 1
}

test draw-all {every good case draws and writes its GDS} -body {
    set missing {}
    foreach name {cen_pair cen_mirror cen_small cen_mirror3 cen_b_tenth cen_a_tenth cen_o_double} {
        if {![dict exists $drawn $name result]
                || ![file exists [file join $root build test centroid gds $name.gds]]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test draw-pair-fingers {the core's pair: 20 fingers a device, one centroid} -body {
    set f [res cen_pair fingers]
    list [llength [dict get $f A]] [llength [dict get $f B]] [same_centroid [finger_centroids cen_pair]]
} -result {20 20 1}

test draw-pair-pattern {the drawn pair's pattern has its devices at the centre} -body {
    pattern_centroids [res cen_pair pattern]
} -result {A {0.0000 0.0000} B {0.0000 0.0000}}

test draw-mirror-fingers {the core's mirror: 2 reference and 36 output fingers, one centroid} -body {
    set f [res cen_mirror fingers]
    list [llength [dict get $f R]] [llength [dict get $f O]] [same_centroid [finger_centroids cen_mirror]]
} -result {2 36 1}

test draw-small {a two-row pair of one-finger slots: one centroid, dummies at the ends} -body {
    list [same_centroid [finger_centroids cen_small]] [dummies_at_ends [res cen_small pattern]]
} -result {1 1}

test draw-mirror3 {a three-row mirror: one centroid} -body {
    same_centroid [finger_centroids cen_mirror3]
} -result 1

test draw-uneven-centroid {a device drawn at a tenth of its width keeps the centroid} -body {
    list [same_centroid [finger_centroids cen_b_tenth]] [same_centroid [finger_centroids cen_a_tenth]]
} -result {1 1}

test draw-uneven-height {the wider device sets the rows, in both orders} -body {
    list [expr {[res cen_b_tenth height] == [res cen_pair height]}] \
         [expr {[res cen_a_tenth height] == [res cen_pair height]}]
} -result {1 1}

test draw-uneven-dummy {each dummy is as wide as its neighbour, in both orders} -body {
    set out {}
    foreach name {cen_b_tenth cen_a_tenth} {
        set bad 0
        set slots [dict get $drawn $name slots]
        foreach s $slots {
            lassign $s r c d x y w
            if {$d ne "D"} continue
            set k [expr {$c == 0 ? 1 : $c - 1}]
            set nb [lsearch -inline -index 1 [lsearch -all -inline -index 0 $slots $r] $k]
            if {$w != [lindex $nb 5]} { incr bad }
        }
        lappend out $bad
    }
    set out
} -result {0 0}

test draw-uneven-width {the shrunk device's slots are drawn at its own width only} -body {
    set w {}
    foreach s [dict get $drawn cen_b_tenth slots] {
        lassign $s r c d x y fw
        if {$d ne "D"} { dict set w $d $fw }
    }
    set w
} -result {A 5.0 B 0.5}

test draw-double {a mirror output at twice its width raises the block by 8 um} -body {
    format %.3f [expr {[res cen_o_double height] - [res cen_mirror height]}]
} -result 8.000

foreach {name pattern} {
    cen_unknown   {*no parameter 'widht'}
    cen_odd       {*count must be even}
    cen_split     {*not a whole number of slots*}
    cen_nocentre  {*needs a centre place*}
    cen_rows      {*cannot split*}
    cen_fw_none   {*no finger width for device B}
    cen_fw_narrow {*0.42 um or more, not '0.3'}
    cen_fw_text   {*0.42 um or more, not 'one'}
    cen_fw_extra  {*names device 'C'*}
    cen_dev       {*not 'cap_var_lvt'}
    cen_kind      {*kind must be pair or mirror*}
    cen_dnw_pfet  {*only nfet rows over a deep n-well}
    cen_ports     {*must name each of the nets*}
    cen_short_l   {*0.35 um or more*}
    cen_shield    {*shield 0 or 1*}
    cen_sd_over   {*sd_over 0 or 1*}
    cen_sd_pitch  {*sd_pitch must be strap_w + strap_s or more, not '0.5'}
    cen_flip_bar  {*flip needs gate bars of 0.66 um or more*}
    cen_left_bad  {*left_lanes 'S X' must name ports once each}
    cen_left_all  {*one lane or more right of the block}
} {
    test draw-$name "case $name draws nothing and fails" -body {
        list [dict exists $drawn $name result] \
             [expr {[dict exists $drawn $name error] && [string match $pattern [dict get $drawn $name error]]}]
    } -result {0 1}
}

# Built core: ports and inner net labels in build/mag/core.mag

# Labels of a .mag file: name -> {layer port}, port "" for a net label
proc mag_labels {path} {
    set fh [open $path]
    set lines [split [read $fh] "\n"]
    close $fh
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic cell"
    }
    set labels [dict create]
    set last ""
    foreach line $lines {
        if {[string match "rlabel *" $line] || [string match "flabel *" $line]} {
            set f [split [regsub -all {\s+} [string trim $line] " "]]
            set name  [lindex $f end]
            set layer [lindex $f 1]
            set at    [expr {[lindex $f 2] eq "s" ? 3 : 2}]
            set box   [lrange $f $at [expr {$at + 3}]]
            if {[llength $f] < $at + 6 || [llength [lsearch -all -not -regexp $box {^-?\d+$}]] > 0} {
                error "garbled label line in $path: $line"
            }
            if {![dict exists $labels $name]} { dict set labels $name [list $layer ""] }
            set last $name
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            if {$last eq ""} { error "port line before any label in $path" }
            dict set labels $last [list [lindex [dict get $labels $last] 0] $index]
        }
    }
    return $labels
}

# What a core cell's labels lack: ports VDD VSS LP LN IREF as
# ports 1 to 5, and TAIL, MG, VB as net labels that are no ports
proc core_label_faults {labels} {
    set faults {}
    set i 1
    foreach p {VDD VSS LP LN IREF} {
        if {![dict exists $labels $p]} {
            lappend faults "$p missing"
        } elseif {[lindex [dict get $labels $p] 1] ne $i} {
            lappend faults "$p is port '[lindex [dict get $labels $p] 1]', not $i"
        }
        incr i
    }
    foreach n {TAIL MG VB} {
        if {![dict exists $labels $n]} {
            lappend faults "$n missing"
        } elseif {[lindex [dict get $labels $n] 1] ne ""} {
            lappend faults "$n is a port"
        }
    }
    return $faults
}

test core-labels {the built core has its five ports in order and TAIL, MG, VB labelled} -body {
    core_label_faults [mag_labels [file join $root build mag core.mag]]
} -result {}

test core-label-layers {LP and LN on met3, VDD on met4, VSS on met2} -body {
    set l [mag_labels [file join $root build mag core.mag]]
    lmap p {LP LN VDD VSS} {lindex [dict get $l $p] 0}
} -result {metal3 metal3 metal4 metal2}

test core-labels-missing {a core without TAIL and with IREF as port 4 shows both} -body {
    core_label_faults [mag_labels [file join $cases core_labels_bad.mag]]
} -result {{LN is port '5', not 4} {IREF is port '4', not 5} {TAIL missing}}

test core-labels-garbled {a garbled label line fails} -body {
    mag_labels [file join $cases core_labels_garbled.mag]
} -returnCodes error -match glob -result {garbled label line*}

test core-labels-nofile {a core that was not built fails} -body {
    mag_labels [file join $root build mag none.mag]
} -returnCodes error -match glob -result {couldn't open*}

# Schematics against the size file

# MOS and resistor instances of an xschem schematic: name -> {count
# W L nf} for MOS, {count L} for resistors
proc sch_devices {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set found [dict create]
    foreach {all sym body} [regexp -all -inline {C \{sky130_fd_pr/(\w+)\.sym\}[^\{]*\{([^\}]*)\}} $text] {
        if {![regexp -line {^name=(\w+)(?:\[(\d+):0\])?$} $body -> name hi]} {
            error "device without a name in $path"
        }
        set n [expr {$hi eq "" ? 1 : $hi + 1}]
        set keys [expr {[string match *fet* $sym] ? {W L nf} : {L}}]
        set v [list $sym $n]
        foreach key $keys {
            if {![regexp -line "^$key=(\\S+)$" $body -> x]} {
                error "device $name without $key in $path"
            }
            lappend v $x
        }
        dict set found $name $v
    }
    return $found
}

proc sz {name} { return [set ::boavar::size::$name] }

test sch-core-pairs {core.sch: four pair devices of core_pair_w, core_pair_l, core_pair_nf} -body {
    set d [sch_devices [file join $root xschem core.sch]]
    set want [list 1 [sz core_pair_w] [sz core_pair_l] [sz core_pair_nf]]
    lmap m {MN1 MN2 MP1 MP2} {
        set v [dict get $d $m]
        expr {[lindex $v 1] == 1 && [lindex $v 2] == [sz core_pair_w]
              && [lindex $v 3] == [sz core_pair_l] && [lindex $v 4] == [sz core_pair_nf]}
    }
} -result {1 1 1 1}

test sch-core-mirror {core.sch: one reference unit and core_mirror_n output units} -body {
    set d [sch_devices [file join $root xschem core.sch]]
    set out {}
    foreach {m n} [list MR 1 MO [sz core_mirror_n]] {
        lassign [dict get $d $m] sym cnt w l nf
        lappend out [expr {$cnt == $n && $w == [sz core_mirror_w] && $l == [sz core_mirror_l]
                           && $nf == [sz core_mirror_nf]}]
    }
    set out
} -result {1 1}

test sch-core-res {core.sch: filter and divider units of core_res_l, in the size file's counts} -body {
    set d [sch_devices [file join $root xschem core.sch]]
    set out {}
    foreach {r n} [list RF [sz core_rf_units] RT [sz core_vb_top] RB [sz core_vb_bot]] {
        lassign [dict get $d $r] sym cnt l
        lappend out [expr {$sym eq "res_xhigh_po_0p35" && $cnt == $n && $l == [sz core_res_l]}]
    }
    set out
} -result {1 1 1}

test sch-samples {the sample cells carry the core's sizes} -body {
    set p [sch_devices [file join $root xschem centroid_pair.sch]]
    set m [sch_devices [file join $root xschem centroid_mirror.sch]]
    list [lrange [dict get $p MA] 1 end] [lrange [dict get $p MB] 1 end] \
         [lrange [dict get $m MR] 1 end] [lindex [dict get $m MO] 1]
} -result [list [list 1 [sz core_pair_w] [sz core_pair_l] [sz core_pair_nf]] \
                [list 1 [sz core_pair_w] [sz core_pair_l] [sz core_pair_nf]] \
                [list 1 [sz core_mirror_w] [sz core_mirror_l] [sz core_mirror_nf]] [sz core_mirror_n]]

test sch-garbled {a device without W fails} -body {
    sch_devices [file join $cases sch_no_w_mos.sch]
} -returnCodes error -match glob -result {device MA without W*}

cleanupTests
