* ============================================================
* core_none.spice  No core: the bench tank alone, a test input
* ============================================================
*
* Subcircuit core with the core cell's ports and its TAIL and VB
* nets but no active device, for the core bench's dead-tank test
* (design review DR8). 1 MOhm from LP and LN to VSS gives the tank
* a DC level, 10 kOhm carries the 10 uA of the IREF sink, and 1 MOhm
* over 0.6 MOhm holds VB at 3/8 of VDD. Ideal elements: a test
* input, never signed off.

.subckt core VDD VSS LP LN IREF
rlp   LP   VSS 1meg
rln   LN   VSS 1meg
rref  VDD  IREF 10k
rtail VDD  TAIL 1meg
rvbt  VDD  VB   1meg
rvbb  VB   VSS 600k
.ends core
