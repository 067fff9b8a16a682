* ============================================================
* core_standin.spice  Core study's netlist as a test stand-in
* ============================================================
*
* The schematic-level core of the core study, kit devices only,
* with the ports (VDD VSS LP LN IREF) and inner nets (TAIL, MG,
* VB) of the core cell. The benches of benches/core.tcl run on it
* until the core layout exists. cmg and ctl stand for the MIM
* decouplers of the mirror gate and the tail node. A test input,
* never signed off.

.subckt core VDD VSS LP LN IREF
xn1 LP LN VSS VB sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=15 as=15 pd=30 ps=30
xn2 LN LP VSS VB sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=15 as=15 pd=30 ps=30
xp1 LP LN TAIL VB sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=15 as=15 pd=30 ps=30
xp2 LN LP TAIL VB sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=15 as=15 pd=30 ps=30
xmr IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2
xmo TAIL MG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=288 l=2
xrf IREF MG VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
xr1 VDD VB VSS sky130_fd_pr__res_xhigh_po_0p35 l=175
xr2 VB VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=105
cmg MG VDD 20p
ctl TAIL VDD 5p
.ends core
