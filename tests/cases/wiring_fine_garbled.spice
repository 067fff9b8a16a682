* ============================================================
* wiring_fine_garbled.spice  Test input: fine netlist, one line cut short
* ============================================================
* wiring_fine_hand.spice with the N to substrate capacitor cut short
.subckt fine_unit P N AN BN CN VDD VSS
X0 ctrl N ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X1 xlogic_nn BN ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X2 ctrl P ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Cw0 P N 1.5e-16
Cw1 P VSS 3.0e-16
Cw2 untied_substrate P 0.3f
Cw3 P ctrl 2.5e-16
Cw4 N untied_substrate
Cw5 VDD N 1.3e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends fine_unit
