# ============================================================
# variant.tcl  Layout script for one unit study variant
# ============================================================
#
# Draws unit_logic and, as coarse_unit, the geometry of the tag
# in BOAVAR_VARIANT (lib/boavar/study.tcl) into build/study/TAG.

set root [pwd]
source [file join $root lib boavar study.tcl]
set tag    $env(BOAVAR_VARIANT)
set params [boavar::study::parse_tag $tag]
set outdir [file join $root build study $tag]

source [file join $root layout common.tcl]
boavar_make unit_logic
boavar_make coarse_unit coarse_unit $params
quit -noprompt
