# ============================================================
# centroid_draw.tcl  Centroid blocks drawn for the generator tests
# ============================================================
#
# Run in Magic from the project root. Draws each case into
# build/test/centroid and prints one CEN line per case: the
# generator's result without its slot list, the slot list, or the
# error of a garbled case.

set outdir [file join [pwd] build test centroid]
source [file join [pwd] layout common.tcl]

set blocks [boavar::core_blocks]
set npair  [dict merge [dict get $blocks npair] {ports {DA DB GA GB S B VDD}}]
set mirror [dict merge [dict get $blocks mirror] {nets {GR DR S VDD} body VDD ports {DR DO GO VDD}}]
set small  {dev pfet_01v8_lvt kind pair l 0.35 nf 4 slot_nf 1 rows 2 fw {A 1.0 B 1.0}}
set mir3   {dev pfet_01v8_lvt kind mirror l 1.0 nf 1 n 8 slot_nf 1 rows 3 fw {R 1.0 O 1.0}
            nets {GR DR S VDD} body VDD}

foreach {name params} [list \
    cen_pair      $npair \
    cen_mirror    $mirror \
    cen_small     $small \
    cen_mirror3   $mir3 \
    cen_b_tenth   [dict merge $npair {fw {A 5.0 B 0.5}}] \
    cen_a_tenth   [dict merge $npair {fw {A 0.5 B 5.0}}] \
    cen_o_double  [dict merge $mirror {fw {R 8.0 O 16.0}}] \
    cen_unknown   [dict merge $small {widht 5.0}] \
    cen_odd       [dict merge $small {nf 3}] \
    cen_split     [dict merge $small {nf 4 slot_nf 3}] \
    cen_nocentre  [dict merge $mir3 {n 7 rows 1}] \
    cen_rows      [dict merge $small {rows 3}] \
    cen_fw_none   [dict merge $small {fw {A 1.0}}] \
    cen_fw_narrow [dict merge $small {fw {A 1.0 B 0.3}}] \
    cen_fw_text   [dict merge $small {fw {A 1.0 B one}}] \
    cen_fw_extra  [dict merge $small {fw {A 1.0 B 1.0 C 1.0}}] \
    cen_dev       [dict merge $small {dev cap_var_lvt}] \
    cen_kind      [dict merge $small {kind triple}] \
    cen_dnw_pfet  [dict merge $small {dnw 1}] \
    cen_ports     [dict merge $small {ports {DA DB}}] \
    cen_short_l   [dict merge $small {l 0.15}] \
    cen_shield    [dict merge $small {shield 2}] \
    cen_sd_over   [dict merge $small {sd_over 2}] \
    cen_sd_pitch  [dict merge $small {sd_pitch 0.5}] \
    cen_flip_bar  [dict merge $small {flip 1}] \
    cen_left_bad  [dict merge $npair {left_lanes {S X}}] \
    cen_left_all  [dict merge $small {left_lanes {DA GA DB GB S B}}] \
] {
    if {[catch {boavar_make $name centroid $params} result]} {
        puts "CEN $name error [list $result]"
        continue
    }
    puts "CEN $name result [list [dict remove $result slots]]"
    puts "CEN $name slots [list [dict get $result slots]]"
}
quit -noprompt
