* ============================================================
* core_wiring_garbled.spice  Core wiring with a capacitor cut short
* ============================================================
*
* core_wiring_hand.spice with the LP to VSS capacitor's value lost.
.subckt core VDD VSS LP LN IREF
Cw0 LN LP 2e-15
Cw1 LP VSS
Cw2 LN VSS 3.0f
.ends core
