* sweep_ac: one bare cap_var_lvt finger, C and Q in both states, and C-V
*
* ============================================================
* sweep_ac.sp  Bare finger C and Q in both states, and C-V
* ============================================================
*
* One finger of wf x lf um per gate bias and state, each on its
* own gate source with 1 V of AC, so Y = I / 1 V and C = Im(Y)/w:
*   on    well at 0 V, accumulation
*   off   well at VDD = 1.0 V, depletion
* The C-V fingers hold the gate vgw = 0 to 0.5 V above a well at
* VDD, read at 915 MHz. Figures: c_STATE_bBIAS_fMHZ in fF and
* q_STATE_bBIAS_fMHZ, bias in mV; cv_vVGW in fF, vgw in mV.

.param wf = 2.0
.param lf = 0.35

vwell  well  0 {vdd}

* on state: accumulation
von600   gon600   0 dc 0.6 ac 1
xon600   gon600   0    0 sweep_finger wf={wf} lf={lf}
von700   gon700   0 dc 0.7 ac 1
xon700   gon700   0    0 sweep_finger wf={wf} lf={lf}
von750   gon750   0 dc 0.75 ac 1
xon750   gon750   0    0 sweep_finger wf={wf} lf={lf}
von800   gon800   0 dc 0.8 ac 1
xon800   gon800   0    0 sweep_finger wf={wf} lf={lf}
von900   gon900   0 dc 0.9 ac 1
xon900   gon900   0    0 sweep_finger wf={wf} lf={lf}
von1000  gon1000  0 dc 1.0 ac 1
xon1000  gon1000  0    0 sweep_finger wf={wf} lf={lf}

* off state: depletion
voff600  goff600  0 dc 0.6 ac 1
xoff600  goff600  well 0 sweep_finger wf={wf} lf={lf}
voff700  goff700  0 dc 0.7 ac 1
xoff700  goff700  well 0 sweep_finger wf={wf} lf={lf}
voff750  goff750  0 dc 0.75 ac 1
xoff750  goff750  well 0 sweep_finger wf={wf} lf={lf}
voff800  goff800  0 dc 0.8 ac 1
xoff800  goff800  well 0 sweep_finger wf={wf} lf={lf}
voff900  goff900  0 dc 0.9 ac 1
xoff900  goff900  well 0 sweep_finger wf={wf} lf={lf}
voff1000 goff1000 0 dc 1.0 ac 1
xoff1000 goff1000 well 0 sweep_finger wf={wf} lf={lf}

* C-V: gate vgw above the well
vcv0     gcv0     0 dc {vdd+0.0} ac 1
xcv0     gcv0     well 0 sweep_finger wf={wf} lf={lf}
vcv100   gcv100   0 dc {vdd+0.1} ac 1
xcv100   gcv100   well 0 sweep_finger wf={wf} lf={lf}
vcv200   gcv200   0 dc {vdd+0.2} ac 1
xcv200   gcv200   well 0 sweep_finger wf={wf} lf={lf}
vcv300   gcv300   0 dc {vdd+0.3} ac 1
xcv300   gcv300   well 0 sweep_finger wf={wf} lf={lf}
vcv400   gcv400   0 dc {vdd+0.4} ac 1
xcv400   gcv400   well 0 sweep_finger wf={wf} lf={lf}
vcv500   gcv500   0 dc {vdd+0.5} ac 1
xcv500   gcv500   well 0 sweep_finger wf={wf} lf={lf}

.control
foreach f 780 915
  ac lin 1 {$f}meg {$f}meg
  let w = 2 * pi * real(frequency)
  foreach s on off
    foreach b 600 700 750 800 900 1000
      let y = -i(v{$s}{$b})
      let c_{$s}_b{$b}_f{$f} = real(imag(y)) / w * 1e15
      let q_{$s}_b{$b}_f{$f} = real(imag(y)) / real(y)
      print c_{$s}_b{$b}_f{$f} q_{$s}_b{$b}_f{$f}
    end
  end
end

* C-V from the last run, 915 MHz
foreach v 0 100 200 300 400 500
  let y = -i(vcv{$v})
  let cv_v{$v} = real(imag(y)) / w * 1e15
  print cv_v{$v}
end
.endc
.end
