* ============================================================
* cells.spice  Test input: two fingers a side
* ============================================================
.subckt coarse_unit P N AN BN CN VDD VSS
X0 P ctrl VSS sky130_fd_pr__cap_var_lvt w=1.07 l=0.35
X1 N ctrl VSS sky130_fd_pr__cap_var_lvt w=1.07 l=0.35
X2 P ctrl VSS sky130_fd_pr__cap_var_lvt w=1.07 l=0.35
X3 N ctrl VSS sky130_fd_pr__cap_var_lvt w=1.07 l=0.35
Cw0 P VSS 2.7e-15
.ends coarse_unit
