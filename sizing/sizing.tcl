# ============================================================
# sizing.tcl  Tank, bank, loss and power sizing of the DCO
# ============================================================
#
# Usage: tclsh sizing/sizing.tcl ?-units F? ?-planning F? ?-sizes F?
#            ?-sweep F? ?-mismatch F? ?-candidates F? ?-blocks F?
#            ?-core F? ?-bank F? ?-coarse F? ?-geometry F? ?-tech F?
# Prints the sizing report; exits 1 with a message on a missing
# or garbled input. The procedures are also sourced by the tests.
#
# Units inside: F, H, Hz, Ohm, A, V. Capacitances of the banks
# are differential, as the unit bench prints them.

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable pi 3.14159265358979
    variable k_over_q 8.617333262e-5

    # Limits of the specification and the architecture
    variable f_table   {810e6 902e6 915e6 928e6 990e6}
    variable f_low_max 902e6
    variable f_high_min 928e6
    variable f_low_stretch 810e6
    variable f_high_stretch 990e6
    variable power_max 200e-6
    variable dnl_sys   0.12
    variable dnl_limit 0.5
    variable dnl_samples 30

    variable unit_keys {c_on_ff c_off_ff q_on q_off
                        ileak_low_na ileak_high_na ileak_row_na}
    variable block_keys {fine_c_on_af fine_c_off_af fine_q_on fine_q_off
                         fine_ileak_low_na fine_ileak_high_na fine_ileak_row_na
                         mim_cs_c_pf mim_cs_cbot_ff mim_cs_ctop_ff
                         mim_fine_c_pf mim_fine_cbot_ff mim_fine_ctop_ff
                         decoder_ileak_na}
    variable core_keys  {amp_c0_v amp_c255_v ccore_c0_pf ccore_c255_pf
                         power_c0_uw power_c255_uw rbench_c0_ohm rbench_c255_ohm}
    variable bank_keys  {c_c0_pf c_c255_pf g_c0_us g_c255_us ileak_c0_ua vp_v}
    variable fine_keys  {c_comp0_pf c_comp128_pf c_comp255_pf lsb_af step_max_af step_max_code}
    variable corner_temp {
        tt_cold -40 tt_room 27 tt_hot 85
        ss_cold -40 ss_room 27 ss_hot 85
        ff_cold -40 ff_room 27 ff_hot 85
    }
}

# ------------------------------------------------------------
# Procedures
# ------------------------------------------------------------

source [file join $sizing::here inputs.tcl]
source [file join $sizing::here tank.tcl]
source [file join $sizing::here fine.tcl]
source [file join $sizing::here loss.tcl]
source [file join $sizing::here matching.tcl]
source [file join $sizing::here large_signal.tcl]
source [file join $sizing::here blocks.tcl]
source [file join $sizing::here bank_loop.tcl]
source [file join $sizing::here bank.tcl]
source [file join $sizing::here analysis.tcl]
source [file join $sizing::here report.tcl]
source [file join $sizing::here report_tank.tcl]
source [file join $sizing::here report_loss.tcl]
source [file join $sizing::here report_fine.tcl]
source [file join $sizing::here report_study.tcl]

# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

# The committed inputs of the report, from the folder sizing/ at here,
# and the kit's Magic technology file under PDK_ROOT
proc sizing::default_inputs {here} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    return [dict create \
        units      [file join $here unit_data.tcl] \
        planning   [file join $here planning.tcl] \
        sizes      [file join [file dirname $here] layout sizes.tcl] \
        sweep      [file join $here sweep_data.tcl] \
        mismatch   [file join $here mismatch_data.tcl] \
        candidates [file join $here candidates.tcl] \
        blocks     [file join $here block_data.tcl] \
        core       [file join $here core_data.tcl] \
        bank       [file join $here bank_data.tcl] \
        coarse     [file join $here coarse_data.tcl] \
        fine       [file join $here fine_data.tcl] \
        geometry   [file join $here bank_geometry.tcl] \
        tech       [file join $pdk sky130A libs.tech magic sky130A.tech] \
    ]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set inputs [sizing::default_inputs [file dirname [info script]]]
    if {[llength $argv] % 2} {
        puts stderr "sizing: options come in pairs: -NAME FILE"
        exit 2
    }
    foreach {opt val} $argv {
        set key [string trimleft $opt -]
        if {![dict exists $inputs $key] || [string index $opt 0] ne "-"} {
            puts stderr "sizing: unknown option $opt"
            exit 2
        }
        dict set inputs $key $val
    }
    if {[catch {sizing::report $inputs} result]} {
        puts stderr $result
        exit 1
    }
    puts [lindex $result 0]
}
