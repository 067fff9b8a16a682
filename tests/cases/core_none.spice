* ============================================================
* core_none.spice  No core: the bench tank alone, a test input
* ============================================================
*
* Subcircuit core with the core cell's ports and a TAIL net but no
* active device, for the core bench's dead-tank test (design review
* DR8). 1 MOhm from LP and LN to VSS gives the tank a DC level,
* 10 kOhm carries the 10 uA of the IREF sink. Ideal elements: a
* test input, never signed off.

.subckt core VDD VSS LP LN IREF
rlp   LP   VSS 1meg
rln   LN   VSS 1meg
rref  VDD  IREF 10k
rtail VDD  TAIL 1meg
.ends core
