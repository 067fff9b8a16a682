* ============================================================
* wiring_short.spice  Test input: capacitor line with one node
* ============================================================
* A first subcircuit whose capacitors must not count
.subckt unit_logic AN BN CN Y VDD VSS
C0 Y VSS 9e-15
.ends
.subckt coarse_unit P N AN BN CN VDD VSS
X0 P ctrl VSS sky130_fd_pr__cap_var_lvt w=1.07 l=0.35
X1 N ctrl VSS sky130_fd_pr__cap_var_lvt w=1.07 l=0.35
X2 ctrl AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Cw0 P VSS 2.0e-15
Cw1 VSS P 0.5e-15
Cw2 P ctrl 1.5f
Cw3 N P 4.0e-16
Cw4 AN P
+ 3.0e-16
Cw5 P xlogic_np 1.0e-17
Cw6 N VSS 3.0e-15
Cw7 ctrl N 1.8e-15
Cw8 N 1.5e-16
Cw9 VDD VSS 5e-15
Cw10 BN a_12_34# 1e-17
.ends coarse_unit
