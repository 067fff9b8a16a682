* ============================================================
* sweep_core.sp  Bench core: NMOS and PMOS cross-coupled pairs
* ============================================================
*
* Bench cell of the unit study (signoff/sweep.toml), never drawn.
* Pairs of 150 um at L = 0.35 um (architecture 1.6), one device of
* the full width each, no drain or source junction areas (the kit's
* default of zero). The PMOS pair's n-well is tied to its common
* source, the tail node. Ports: LP LN TAIL, ground at 0.

.subckt sweep_core LP LN TAIL
xn1 LP LN 0    0    sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35
xn2 LN LP 0    0    sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35
xp1 LP LN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35
xp2 LN LP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35
.ends sweep_core
