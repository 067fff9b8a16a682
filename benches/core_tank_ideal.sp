* core_tank_ideal: bench core on the ideal code-255 and code-0 tanks
*
* ============================================================
* core_tank_ideal.sp  Bench core on the two ideal tanks
* ============================================================
*
* Two oscillators in one transient, each a sweep_core on its own
* tank and its own ideal tail current ib_ua from VDD, with the
* tank of architecture section 9 (capacitance holds the pads):
*   ideal255   12 nH, 4.2 kOhm, 2.3 pF
*   ideal0     12 nH, 1.9 kOhm, 3.5 pF
* Each starts from the operating point and is kicked by 20 uA for
* 0.2 ns across its tank, with no initial condition on the tank
* (design review DR7). Over the 300 ns run:
*   TANK_amp_diff_v   half of max minus min of V(LP) - V(LN), last 20 ns
*   TANK_amp_prev_v   the same over the 20 ns before, for settling
*   TANK_f_mhz        from the last 40 ns, printed only over 20 cycles
*   TANK_tail_v       tail node, mean over the last 20 ns

.param ib_ua = 145

vdd    vdd    0 {vdd}

* code-255 tank
itideal255 vdd     tideal255 {ib_ua * 1e-6}
xideal255  lpideal255 lnideal255 tideal255 sweep_core
lideal255  lpideal255 lnideal255 12n
rideal255  lpideal255 lnideal255 4.2k
cideal255  lpideal255 lnideal255 2.3p
ikideal255 lnideal255 lpideal255 pulse(0 20u 1n 20p 20p 0.2n)

* code-0 tank
itideal0   vdd     tideal0 {ib_ua * 1e-6}
xideal0    lpideal0 lnideal0 tideal0 sweep_core
lideal0    lpideal0 lnideal0 12n
rideal0    lpideal0 lnideal0 1.9k
cideal0    lpideal0 lnideal0 3.5p
ikideal0   lnideal0 lpideal0 pulse(0 20u 1n 20p 20p 0.2n)

.control
option method=trap
tran 5p 300n 0 5p

foreach k ideal255 ideal0
  let vd = v(lp{$k}) - v(ln{$k})
  meas tran mx_{$k} max vd from=280n to=300n
  meas tran mn_{$k} min vd from=280n to=300n
  meas tran tl_{$k} avg v(t{$k}) from=280n to=300n
  meas tran mxe_{$k} max vd from=260n to=280n
  meas tran mne_{$k} min vd from=260n to=280n
  let {$k}_amp_diff_v = (mx_{$k} - mn_{$k}) / 2
  let {$k}_amp_prev_v = (mxe_{$k} - mne_{$k}) / 2
  let {$k}_tail_v     = tl_{$k}
  print {$k}_amp_diff_v {$k}_amp_prev_v {$k}_tail_v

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
.endc
.end
