* unit_ac: coarse and fine unit capacitance, Q and logic leakage at 915 MHz
*
* ============================================================
* unit_ac.sp  Coarse and fine unit C, Q and leakage
* ============================================================
*
* Three copies of the extracted coarse_unit, each with its own
* supply:
*   xon   AN = BN = CN = 1: control low, accumulation (C on)
*   xoff  AN = BN = 0, CN = 1: control high, depletion (C off)
*   xrow  AN = 0, BN = CN = 1: control low, the row-active state
* Bank nodes sit at the coarse gate bias and are driven
* differentially with 1 V of AC. C and Q are taken from the
* differential-mode current, Y = (I(P) - I(N)) / 2 per volt of
* differential drive, with I the current into the unit.
* Port order: P N AN BN CN VDD VSS
*
* Three copies of the extracted fine_unit in the same states,
* bank nodes at the fine gate bias, figures with a fine_ prefix,
* capacitance in aF.

* Gate bias: var_bias of layout/sizes.tcl
.param vbias = 0.75

* Fine gate bias: fine_bias of layout/sizes.tcl, VDD in use
.param fine_bias = 1.0

vddon  ddon  0 {vdd}
vddoff ddoff 0 {vdd}
vddrow ddrow 0 {vdd}
vhi    hi    0 {vdd}

* on state: accumulation
vpon   pon   0 dc {vbias} ac 0.5
vnon   non   0 dc {vbias} ac 0.5 180
xon    pon non hi hi hi ddon 0 coarse_unit

* off state: depletion
vpoff  poff  0 dc {vbias} ac 0.5
vnoff  noff  0 dc {vbias} ac 0.5 180
xoff   poff noff 0 0 hi ddoff 0 coarse_unit

* row-active, column-off state: leakage only
vprow  prow  0 dc {vbias}
vnrow  nrow  0 dc {vbias}
xrow   prow nrow 0 hi hi ddrow 0 coarse_unit

* Fine unit: on (inversion), off (depletion) and row-active
vfddon  fddon  0 {vdd}
vfddoff fddoff 0 {vdd}
vfddrow fddrow 0 {vdd}
vfpon   fpon   0 dc {fine_bias} ac 0.5
vfnon   fnon   0 dc {fine_bias} ac 0.5 180
xfon    fpon fnon hi hi hi fddon 0 fine_unit
vfpoff  fpoff  0 dc {fine_bias} ac 0.5
vfnoff  fnoff  0 dc {fine_bias} ac 0.5 180
xfoff   fpoff fnoff 0 0 hi fddoff 0 fine_unit
vfprow  fprow  0 dc {fine_bias}
vfnrow  fnrow  0 dc {fine_bias}
xfrow   fprow fnrow 0 hi hi fddrow 0 fine_unit

* Start each control node at its logic level: from an all-zero
* guess the first Newton steps throw the row-state control far
* out under mismatch, the varactor model's log(cosh()) charge
* overflows, and signoff voids the run on that ngspice error
.nodeset v(xon.ctrl)=0 v(xoff.ctrl)=1 v(xrow.ctrl)=0
.nodeset v(xfon.ctrl)=0 v(xfoff.ctrl)=1 v(xfrow.ctrl)=0

.control
op
let ileak_low_na  = -i(vddon) * 1e9
let ileak_high_na = -i(vddoff) * 1e9
let ileak_row_na  = -i(vddrow) * 1e9
let ctrl_on_v     = v(xon.ctrl)
let ctrl_off_v    = v(xoff.ctrl)
print ileak_low_na ileak_high_na ileak_row_na ctrl_on_v ctrl_off_v
let fine_ileak_low_na  = -i(vfddon) * 1e9
let fine_ileak_high_na = -i(vfddoff) * 1e9
let fine_ileak_row_na  = -i(vfddrow) * 1e9
let fine_ctrl_on_v     = v(xfon.ctrl)
let fine_ctrl_off_v    = v(xfoff.ctrl)
print fine_ileak_low_na fine_ileak_high_na fine_ileak_row_na fine_ctrl_on_v fine_ctrl_off_v

* Take Y from the differential-mode current: under mismatch the
* control node is no virtual ground, and one side's current
* carries a common-mode part that swings Q through zero
ac lin 1 915e6 915e6
let w         = 2 * pi * frequency
let vdiff     = 1
let yon       = (-i(vpon) + i(vnon)) / 2 / vdiff
let yoff      = (-i(vpoff) + i(vnoff)) / 2 / vdiff
let c_on_ff   = real(imag(yon) / w * 1e15)
let c_off_ff  = real(imag(yoff) / w * 1e15)
let step_ff   = c_on_ff - c_off_ff
let ratio     = c_on_ff / c_off_ff
let q_on      = real(imag(yon) / real(yon))
let q_off     = real(imag(yoff) / real(yoff))

print c_on_ff c_off_ff step_ff ratio q_on q_off
let fyon          = (-i(vfpon) + i(vfnon)) / 2 / vdiff
let fyoff         = (-i(vfpoff) + i(vfnoff)) / 2 / vdiff
let fine_c_on_af  = real(imag(fyon) / w * 1e18)
let fine_c_off_af = real(imag(fyoff) / w * 1e18)
let fine_step_af  = fine_c_on_af - fine_c_off_af
let fine_q_on     = real(imag(fyon) / real(fyon))
let fine_q_off    = real(imag(fyoff) / real(fyoff))
print fine_c_on_af fine_c_off_af fine_step_af fine_q_on fine_q_off
.endc
.end
