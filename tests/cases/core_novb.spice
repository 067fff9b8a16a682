* ============================================================
* core_novb.spice  Core netlist without a VB net, a test input
* ============================================================
*
* tests/cases/core_none.spice with its VB net renamed, as an
* extraction that lost the label would name it.

.subckt core VDD VSS LP LN IREF
rlp   LP   VSS  1meg
rln   LN   VSS  1meg
rref  VDD  IREF 10k
rtail VDD  TAIL 1meg
rvbt  VDD  a_56_78# 1meg
rvbb  a_56_78# VSS 600k
.ends core
