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
* differentially with 1 V of AC, so Y = I(P) / 1 V.
* Port order: P N AN BN CN VDD VSS

.param vbias = 0.9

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

.control
op
let ileak_low_na  = -i(vddon) * 1e9
let ileak_high_na = -i(vddoff) * 1e9
let ileak_row_na  = -i(vddrow) * 1e9
let ctrl_on_v     = v(xon.ctrl)
let ctrl_off_v    = v(xoff.ctrl)
print ileak_low_na ileak_high_na ileak_row_na ctrl_on_v ctrl_off_v

ac lin 1 915e6 915e6
let w         = 2 * pi * frequency
let yon       = -i(vpon)
let yoff      = -i(vpoff)
let c_on_ff   = real(imag(yon) / w * 1e15)
let c_off_ff  = real(imag(yoff) / w * 1e15)
let step_ff   = c_on_ff - c_off_ff
let ratio     = c_on_ff / c_off_ff
let q_on      = real(imag(yon) / real(yon))
let q_off     = real(imag(yoff) / real(yoff))

print c_on_ff c_off_ff step_ff ratio q_on q_off
.endc
.end
