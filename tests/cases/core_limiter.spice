* ============================================================
* core_limiter.spice  Behavioural limiter core of known capacitance
* ============================================================
*
* Subcircuit core with the core cell's ports and its TAIL and VB
* nets, for the core bench's hand check of frequency and core
* capacitance.
* bneg is a negative conductance of 2 mS that limits at 83 mV
* (tanh), about 165 uA, which sustains the bench tank at about
* 0.37 V at coarse code 0. cx is the known core capacitance: with
* the tt_room tank (3.46640 + 0.12 pF) it puts code 0 at 752.9 MHz
* with 12 nH. rtail and rtailb hold TAIL at half of VDD, so the
* bench's probe of the inner net reads 0.5 V, and rvbt over rvbb
* hold VB at 3/8 of VDD, 0.375 V. Ideal elements: a test input,
* never signed off.

.subckt core VDD VSS LP LN IREF
bneg  LP   LN   i = -2e-3 * 0.083 * tanh((v(LP) - v(LN)) / 0.083)
cx    LP   LN   0.1372p
rlp   LP   VSS  1meg
rln   LN   VSS  1meg
rref  VDD  IREF 10k
rtail VDD  TAIL 1meg
rtailb TAIL VSS 1meg
rvbt  VDD  VB   1meg
rvbb  VB   VSS  600k
.ends core
