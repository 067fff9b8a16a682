* ============================================================
* core_wiring_hand.spice  Core wiring capacitors summed by hand
* ============================================================
*
* LP: LN 2, VSS 4, tail 1, vb 1 fF; LN: LP 2, VSS 3, tail 2 fF.
* The VDD to VSS capacitor touches neither pin and must not count.
.subckt core VDD VSS LP LN IREF
X0 LN LP VSS vb sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
Cw0 LN LP 2e-15
Cw1 LP VSS 4e-15
Cw2 LN VSS 3.0f
Cw3 LP tail 1e-15
Cw4 tail LN 2000a
Cw5 VDD VSS 9e-15
Cw6 LP vb 1e-15
.ends core
