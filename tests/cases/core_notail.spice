* ============================================================
* core_notail.spice  Core netlist without a TAIL net, a test input
* ============================================================
*
* tests/cases/core_none.spice with its TAIL net renamed, as an
* extraction that lost the label would name it.

.subckt core VDD VSS LP LN IREF
rlp   LP   VSS  1meg
rln   LN   VSS  1meg
rref  VDD  IREF 10k
rtail VDD  a_12_34# 1meg
rvbt  VDD  VB   1meg
rvbb  VB   VSS  600k
.ends core
