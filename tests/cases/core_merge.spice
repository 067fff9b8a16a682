* ============================================================
* core_merge.spice  Extraction-like core for the merge tests
* ============================================================
*
* Written in the form of Magic's flat extraction of the core: one
* instance a finger, drain and source either way round, dummies on
* one rail, MIM units on the same plates, a poly resistor and
* wiring capacitors. Kit devices only; a test input.

* The cells of bench tran
.subckt core VDD VSS LP LN IREF
X0 LP LN VSS VB sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X1 VSS LN LP VB sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X2 LP LN VSS VB sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X3 LN LP VSS VB sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X4 LN LP VSS VB sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=0.5 l=0.35
X5 LP LN TAIL VB sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X6 TAIL LN LP VB sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X7 LN LP TAIL VB sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X8 VSS VSS VSS VB sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.35
X9 VSS VSS VSS VB sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.35
X10 TAIL MG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=2
X11 VDD MG TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=2
X12 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=2
X13 MG VDD sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X14 MG VDD sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X15 IREF MG VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X16 VDD VB VSS sky130_fd_pr__res_xhigh_po_0p35 l=175
X17 VB VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=105
C0 LP LN 2.4e-14
C1 LP VSS 3.1e-14
C2 LN VSS 2.9e-14
C3 TAIL VDD 1.2e-14
.ends core
