* ============================================================
* wiring_fine_missing.spice  Test input: fine netlist without node N
* ============================================================
* wiring_fine_hand.spice with every line on N taken out
.subckt fine_unit P N AN BN CN VDD VSS
X1 xlogic_nn BN ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X2 ctrl P ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Cw1 P VSS 3.0e-16
Cw2 untied_substrate P 0.3f
Cw3 P ctrl 2.5e-16
Cw7 AN VSS 5e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends fine_unit
