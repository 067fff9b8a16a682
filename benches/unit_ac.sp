* unit_ac: coarse unit capacitance, Q and logic leakage at 915 MHz
*
* ============================================================
* unit_ac.sp  Coarse unit C, Q and leakage in both states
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

* Gate bias: var_bias of layout/sizes.tcl
.param vbias = 0.75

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

* Start each control node at its logic level: from an all-zero
* guess the first Newton steps throw the row-state control far
* out under mismatch, the varactor model's log(cosh()) charge
* overflows, and signoff voids the run on that ngspice error
.nodeset v(xon.ctrl)=0 v(xoff.ctrl)=1 v(xrow.ctrl)=0

.control
op
let ileak_low_na  = -i(vddon) * 1e9
let ileak_high_na = -i(vddoff) * 1e9
let ileak_row_na  = -i(vddrow) * 1e9
let ctrl_on_v     = v(xon.ctrl)
let ctrl_off_v    = v(xoff.ctrl)
print ileak_low_na ileak_high_na ileak_row_na ctrl_on_v ctrl_off_v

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
.endc
.end
