* ============================================================
* core_ports.spice  Core netlist with LP and LN exchanged, a test input
* ============================================================
*
* The ports of tests/cases/core_none.spice in the wrong order.

.subckt core VDD VSS LN LP IREF
rlp   LP   VSS 1meg
rln   LN   VSS 1meg
rref  VDD  IREF 10k
rtail VDD  TAIL 1meg
rvbt  VDD  VB   1meg
rvbb  VB   VSS 600k
.ends core
