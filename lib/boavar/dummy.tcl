# ============================================================
# dummy.tcl  Tied-off dummy of any unit generator
# ============================================================
#
# A dummy is drawn by its unit's own generator with the parameter
# dummy = 1, so that poly, diffusion and metal follow the unit for
# every size. Each unit generator ties off every terminal in that
# mode. Parameters: unit, the generator's name, and any of that
# generator's own parameters.

proc boavar::dummy_defaults {} {
    return [dict create unit coarse_unit]
}

proc boavar::dummy_draw {{params {}}} {
    set p    [dict merge [dummy_defaults] $params]
    set unit [dict get $p unit]
    if {[info commands ::boavar::${unit}_draw] eq ""} {
        error "boavar: dummy of '$unit', which has no generator"
    }
    if {![dict exists [${unit}_defaults] dummy]} {
        error "boavar: generator $unit draws no dummy"
    }
    return [${unit}_draw [dict merge [dict remove $p unit] {dummy 1}]]
}
