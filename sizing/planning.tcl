# ============================================================
# planning.tcl  Planning data of the sizing script, by source
# ============================================================
#
# Figures the project has not yet measured on its own cells, each
# named with the section of the architecture it comes from. The
# sizing script reads this file and the measured unit data, and
# prints every planning figure it used in its report.

# Tank: architecture 1.2
set tank {
    l_h          12e-9
    rp_ohm       4750.0
    pad_f        0.12e-12
}

# Series capacitor and bank size: architecture 1.3 and 1.5
set bank {
    cs_f         20e-12
    units        255
}

# Fixed capacitance at the tank pins, architecture 4.1: core of
# 150 um pairs, fine bank at mid code with its wiring
set fixed {
    core_f       0.30e-12
    wiring_f     0.25e-12
    mim_bias_f   0.10e-12
    fine_mid_f   0.25e-12
}
set fixed_limit_f 0.9e-12

# Bank wiring series resistance, loop value: a budget line
# (second review, case 1); no extracted figure yet
set wiring_r_ohm 0.1

# Core of 150 um pairs at 145 uA on ideal tanks, architecture 9:
# code-0 peak over Ib * Reff (Reff 1.9 kOhm), and the code-255
# differential peak (Reff 4.2 kOhm), which scales with the tail
set amp_factor {
    tt_cold  1.65
    tt_room  1.54
    tt_hot   1.37
    ss_cold  1.67
    ss_room  1.61
    ss_hot   1.51
    ff_cold  1.60
    ff_room  1.42
    ff_hot   1.16
}
set amp255 {
    tt_cold  0.82
    tt_room  0.74
    tt_hot   0.67
    ss_cold  0.88
    ss_room  0.80
    ss_hot   0.73
    ff_cold  0.77
    ff_room  0.67
    ff_hot   0.58
}
set amp_ref_a 145e-6

# Design targets of the unit study, architecture 1.3, 4.1 and 4.3:
# DNL-fail chance of one 30-sample run, high end at every corner,
# supply power with the tail for the amplitude target
set targets {
    dnl_chance   0.05
    f_high_hz    935e6
    power_w      180e-6
}

# Start-up: weak-inversion slope factor for the gm ceiling, 4.4
set slope_n 1.3

# Supply: architecture 4.3. The four decoders are not built; they
# carry what the 10 uA leakage line leaves after 510 units at the
# 15 nA a unit of the project's unit_leak rows (signoff/dco.toml).
set supply {
    vdd_v        1.0
    iref_a       10e-6
    bias_a       3e-6
    decoders_a   2.35e-6
    amp_target_v 0.33
}

# Fine window: architecture 1.4 and the specification
set fine {
    step_max_hz  100e3
    span_min     2.0
    margin       1.2
}

# Fine series capacitor values the sizing script chooses among,
# differential (architecture 1.4: near 1 pF)
set fine_cs_choices {0.75e-12 1.0e-12 1.1e-12 1.2e-12 1.3e-12 1.5e-12 2.0e-12}
