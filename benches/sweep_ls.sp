* sweep_ls: one bare cap_var_lvt finger driven by a large sine
*
* ============================================================
* sweep_ls.sp  Large-signal C and Q of one finger, both states
* ============================================================
*
* One finger of wf x lf um per amplitude, each on its own gate
* source vbias + A sin(2 pi f t):
*   off   well at VDD = 1.0 V, 915 MHz, A = 10 to 600 mV
*   on    well at 0 V, 780 MHz, A = 10 to 155 and 200 mV
* The fundamental of the gate current I over whole cycles after
* the start-up (off: cycles 3 to 7, on: 2 to 6), against sin:
*   a = 2/T int I sin(wt) dt    in phase, loss
*   b = 2/T int I cos(wt) dt    quadrature, charge
* gives C = b / (w A) and Q = b / a. Trapezoidal integration only:
* Gear's damping would read as loss. Figures: c_STATE_aAMP in fF
* and q_STATE_aAMP, amplitude in mV.

.param wf    = 2.0
.param lf    = 0.35
.param vbias = 0.9

vwell  well  0 {vdd}

voff10   goff10   0 dc {vbias} sin({vbias} 0.010 915meg)
xoff10   goff10   well 0 sweep_finger wf={wf} lf={lf}
voff50   goff50   0 dc {vbias} sin({vbias} 0.050 915meg)
xoff50   goff50   well 0 sweep_finger wf={wf} lf={lf}
voff100  goff100  0 dc {vbias} sin({vbias} 0.100 915meg)
xoff100  goff100  well 0 sweep_finger wf={wf} lf={lf}
voff150  goff150  0 dc {vbias} sin({vbias} 0.150 915meg)
xoff150  goff150  well 0 sweep_finger wf={wf} lf={lf}
voff200  goff200  0 dc {vbias} sin({vbias} 0.200 915meg)
xoff200  goff200  well 0 sweep_finger wf={wf} lf={lf}
voff250  goff250  0 dc {vbias} sin({vbias} 0.250 915meg)
xoff250  goff250  well 0 sweep_finger wf={wf} lf={lf}
voff300  goff300  0 dc {vbias} sin({vbias} 0.300 915meg)
xoff300  goff300  well 0 sweep_finger wf={wf} lf={lf}
voff360  goff360  0 dc {vbias} sin({vbias} 0.360 915meg)
xoff360  goff360  well 0 sweep_finger wf={wf} lf={lf}
voff400  goff400  0 dc {vbias} sin({vbias} 0.400 915meg)
xoff400  goff400  well 0 sweep_finger wf={wf} lf={lf}
voff450  goff450  0 dc {vbias} sin({vbias} 0.450 915meg)
xoff450  goff450  well 0 sweep_finger wf={wf} lf={lf}
voff500  goff500  0 dc {vbias} sin({vbias} 0.500 915meg)
xoff500  goff500  well 0 sweep_finger wf={wf} lf={lf}
voff550  goff550  0 dc {vbias} sin({vbias} 0.550 915meg)
xoff550  goff550  well 0 sweep_finger wf={wf} lf={lf}
voff600  goff600  0 dc {vbias} sin({vbias} 0.600 915meg)
xoff600  goff600  well 0 sweep_finger wf={wf} lf={lf}

von10    gon10    0 dc {vbias} sin({vbias} 0.010 780meg)
xon10    gon10    0    0 sweep_finger wf={wf} lf={lf}
von50    gon50    0 dc {vbias} sin({vbias} 0.050 780meg)
xon50    gon50    0    0 sweep_finger wf={wf} lf={lf}
von100   gon100   0 dc {vbias} sin({vbias} 0.100 780meg)
xon100   gon100   0    0 sweep_finger wf={wf} lf={lf}
von155   gon155   0 dc {vbias} sin({vbias} 0.155 780meg)
xon155   gon155   0    0 sweep_finger wf={wf} lf={lf}
von200   gon200   0 dc {vbias} sin({vbias} 0.200 780meg)
xon200   gon200   0    0 sweep_finger wf={wf} lf={lf}

.control
option method=trap
tran 2.5p 7.7n 0 2.5p

* off state, 915 MHz
let w  = 2 * pi * 915e6
let t0 = 3 / 915e6
let t1 = 7 / 915e6
foreach a 10 50 100 150 200 250 300 360 400 450 500 550 600
  let i  = -i(voff{$a})
  let ps = i * sin(w * time)
  let pc = i * cos(w * time)
  meas tran fs integ ps from=$&t0 to=$&t1
  meas tran fc integ pc from=$&t0 to=$&t1
  let c_off_a{$a} = 2 * fc / (t1 - t0) / (w * {$a}e-3) * 1e15
  let q_off_a{$a} = fc / fs
  print c_off_a{$a} q_off_a{$a}
end

* on state, 780 MHz
let w  = 2 * pi * 780e6
let t0 = 2 / 780e6
let t1 = 6 / 780e6
foreach a 10 50 100 155 200
  let i  = -i(von{$a})
  let ps = i * sin(w * time)
  let pc = i * cos(w * time)
  meas tran fs integ ps from=$&t0 to=$&t1
  meas tran fc integ pc from=$&t0 to=$&t1
  let c_on_a{$a} = 2 * fc / (t1 - t0) / (w * {$a}e-3) * 1e15
  let q_on_a{$a} = fc / fs
  print c_on_a{$a} q_on_a{$a}
end
.endc
.end
