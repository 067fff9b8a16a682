* core_tank_var: bench core on the code-255 tank with the off bank as kit varactors
*
* ============================================================
* core_tank_var.sp  Bench core on a code-255 tank of kit varactors
* ============================================================
*
* Two oscillators in one transient, each a sweep_core with its
* own ideal tail current ib_ua from VDD, on the bench tank of
* 12 nH and 4.75 kOhm with the fixed part of architecture 4.1
* across LP-LN. Each side has 40 pF from LP (LN) to the bank node
* BP (BN), held at vbias, and on it:
*   varactor   one kit cap_var_lvt of wf x lf um with vm = 255 nf,
*              its well at VDD (off), plus what vm does not
*              multiply: 0.15 fF x (255 nf - 1) to substrate
*   lossless   a capacitor equal to that instance's small-signal
*              C at 915 MHz, read by AC first, plus the same 0.15 fF
*              x (255 nf - 1)
* and 3.32 fF a unit of planning wiring to ground on both.
* Hold each bank node through 10 uH and 1 kOhm, not a plain high
* resistor: with 1 MOhm the node's 40 us time constant kept the
* charge of the start-up, and the core's common-mode shift left
* the bank near 0.75 V at 0.9 V bias after 300 ns. The choke damps
* the node critically with the 42 pF on it, settles it in tens of
* ns, and costs 3.7 MOhm a side at 950 MHz.
* Each starts from the operating point and is kicked by 20 uA for
* 0.2 ns across its tank, with no initial condition on the tank
* (design review DR7). Over the 300 ns run:
*   TANK_amp_diff_v   half of max minus min of V(LP) - V(LN), last 20 ns
*   TANK_amp_prev_v   the same over the 20 ns before, for settling
*   TANK_amp_bank_v   the same of V(BP) and of V(BN), mean of the two
*   TANK_f_mhz        from the last 40 ns, printed only over 20 cycles
*   TANK_bank_dc_v    V(BP), mean over the last 20 ns
*   coff_ff, qoff     the instance's small-signal C and Q, 915 MHz
*   amp_ratio         varactor over lossless differential peak

.param nf    = 3
.param wf    = 2.0
.param lf    = 0.35
.param vbias = 0.9
.param ib_ua = 125

.param cfree  = {0.15e-15 * (255 * nf - 1)}
.param cwire  = {3.32e-15 * 255}

vdd    vdd    0 {vdd}
vbias  bias   0 {vbias}

* small-signal C of the bank instance
vmeas  gmeas  0 dc {vbias} ac 1
xmeas  gmeas  vdd 0 sweep_finger wf={wf} lf={lf} nf={nf} units=255

* tank with the kit varactors
itvaractor  vdd   tvaractor {ib_ua * 1e-6}
xvaractor   lpvaractor lnvaractor tvaractor sweep_core
lvaractor   lpvaractor lnvaractor 12n
rvaractor   lpvaractor lnvaractor 4.75k
cpadvaractor  lpvaractor lnvaractor 0.12p
cfinevaractor lpvaractor lnvaractor 0.25p
cwirevaractor lpvaractor lnvaractor 0.25p
cmimvaractor  lpvaractor lnvaractor 0.10p
cspvaractor lpvaractor bpvaractor 40p
csnvaractor lnvaractor bnvaractor 40p
lbpvaractor bpvaractor mpvaractor 10u
lbnvaractor bnvaractor mnvaractor 10u
rbpvaractor mpvaractor bias 1k
rbnvaractor mnvaractor bias 1k
xbpvaractor bpvaractor vdd 0 sweep_finger wf={wf} lf={lf} nf={nf} units=255
xbnvaractor bnvaractor vdd 0 sweep_finger wf={wf} lf={lf} nf={nf} units=255
cfpvaractor bpvaractor 0 {cfree}
cfnvaractor bnvaractor 0 {cfree}
cupvaractor bpvaractor 0 {cwire}
cunvaractor bnvaractor 0 {cwire}
ikvaractor  lnvaractor lpvaractor pulse(0 20u 1n 20p 20p 0.2n)

* the same tank with lossless capacitors, set after the AC run
itlossless  vdd   tlossless {ib_ua * 1e-6}
xlossless   lplossless lnlossless tlossless sweep_core
llossless   lplossless lnlossless 12n
rlossless   lplossless lnlossless 4.75k
cpadlossless  lplossless lnlossless 0.12p
cfinelossless lplossless lnlossless 0.25p
cwirelossless lplossless lnlossless 0.25p
cmimlossless  lplossless lnlossless 0.10p
csplossless lplossless bplossless 40p
csnlossless lnlossless bnlossless 40p
lbplossless bplossless mplossless 10u
lbnlossless bnlossless mnlossless 10u
rbplossless mplossless bias 1k
rbnlossless mnlossless bias 1k
cvplossless bplossless 0 1p
cvnlossless bnlossless 0 1p
cfplossless bplossless 0 {cfree}
cfnlossless bnlossless 0 {cfree}
cuplossless bplossless 0 {cwire}
cunlossless bnlossless 0 {cwire}
iklossless  lnlossless lplossless pulse(0 20u 1n 20p 20p 0.2n)

.control
option method=trap
ac lin 1 915meg 915meg
let y       = -i(vmeas)
let coff_ff = real(imag(y)) / (2 * pi * 915e6) * 1e15
let qoff    = real(imag(y)) / real(y)
print coff_ff qoff
let cv = coff_ff * 1e-15
alter cvplossless = $&cv
alter cvnlossless = $&cv

tran 5p 300n 0 5p

foreach k varactor lossless
  let vd = v(lp{$k}) - v(ln{$k})
  meas tran mx_{$k} max vd from=280n to=300n
  meas tran mn_{$k} min vd from=280n to=300n
  meas tran mxp_{$k} max v(bp{$k}) from=280n to=300n
  meas tran mnp_{$k} min v(bp{$k}) from=280n to=300n
  meas tran mxn_{$k} max v(bn{$k}) from=280n to=300n
  meas tran mnn_{$k} min v(bn{$k}) from=280n to=300n
  meas tran mxe_{$k} max vd from=260n to=280n
  meas tran mne_{$k} min vd from=260n to=280n
  let {$k}_amp_diff_v = (mx_{$k} - mn_{$k}) / 2
  let {$k}_amp_prev_v = (mxe_{$k} - mne_{$k}) / 2
  let {$k}_amp_bank_v = (mxp_{$k} - mnp_{$k} + mxn_{$k} - mnn_{$k}) / 4
  meas tran dc_{$k} avg v(bp{$k}) from=280n to=300n
  let {$k}_bank_dc_v = dc_{$k}
  print {$k}_amp_diff_v {$k}_amp_prev_v {$k}_amp_bank_v {$k}_bank_dc_v

  * rising zero crossings in the last 40 ns
  let n    = length(vd)
  let up   = vd gt 0
  let rise = up[1,n-1] * (1 - up[0,n-2]) * (time[1,n-1] ge 260n)
  let nrise = mean(rise) * length(rise)
  if nrise ge 21
    meas tran ta_{$k} when vd=0 rise=1 from=260n
    meas tran tb_{$k} when vd=0 rise=21 from=260n
    let {$k}_f_mhz = 20 / (tb_{$k} - ta_{$k}) / 1e6
    print {$k}_f_mhz
  end
end
let amp_ratio = varactor_amp_diff_v / lossless_amp_diff_v
print amp_ratio
.endc
.end
