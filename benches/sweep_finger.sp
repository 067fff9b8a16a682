* ============================================================
* sweep_finger.sp  One cap_var_lvt finger cell for the unit study
* ============================================================
*
* Bench cell of the unit study (signoff/sweep.toml), never drawn.
* Ports: G gate (c0), W n-well (c1), B substrate.
* The kit model's own multiplier vm = units x nf stands for that
* many fingers in parallel in the charge and the gate resistance,
* but not in the model's two 0.15 fF capacitors to the substrate.

.subckt sweep_finger G W B wf=2.0 lf=0.35 nf=1 units=1
xv G W B sky130_fd_pr__cap_var_lvt w={wf} l={lf} vm={units * nf}
.ends sweep_finger
