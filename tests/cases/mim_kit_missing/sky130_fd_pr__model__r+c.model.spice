* ============================================================
* sky130_fd_pr__model__r+c.model.spice  Test input: metal3 width change
* ============================================================
.param
+ m3_dw = -0.025u
