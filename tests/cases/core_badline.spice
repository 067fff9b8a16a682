* ============================================================
* core_badline.spice  Core netlist that ngspice refuses, a test input
* ============================================================
*
* Subcircuit core whose one instance names a subcircuit that
* exists nowhere, so that ngspice stops with an error.

.subckt core VDD VSS LP LN IREF
xbad  LP   LN   no_such_device
rtail VDD  TAIL 1meg
.ends core
