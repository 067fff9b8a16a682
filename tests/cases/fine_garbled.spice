* ============================================================
* fine_garbled.spice  Test input: fine bank cut short in a line
* ============================================================
*
* The second varactor of unit (0,0) lost its body and model.

.subckt fine_bank VDD VSS LP LN F7 F6 F5 F4 F3 F2 F1 F0
X1 xu0_0_ctrl p xu0_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X2 xu0_0_ctrl n xu0_0_ctrl
.ends
