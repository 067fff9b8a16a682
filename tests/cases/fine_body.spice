* ============================================================
* fine_body.spice  Test input: fine bank stepping at control and body
* ============================================================
*
* Units (0,0), (0,1) and (1,0), each one varactor on P and one on
* N, read with tests/cases/fine_standin.spice. Step of a device
* to its control (w) and to its body (l), in fF:
*   (0,0)  0.6 + 0.2 = 0.8
*   (0,1)  0.1 + 0.6 = 0.7
*   (1,0)  0.5 + 0.4 = 0.9
* Series capacitors 2.2 pF, bank nodes 100 fF (P) and 80 fF (N)
* to VSS besides the varactors.

.subckt fine_bank VDD VSS LP LN F7 F6 F5 F4 F3 F2 F1 F0
X1 xu0_0_ctrl p xu0_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.2
X2 xu0_0_ctrl n xu0_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.2
X3 xu0_1_ctrl p xu0_1_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.1 l=0.6
X4 xu0_1_ctrl n xu0_1_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.1 l=0.6
X5 xu1_0_ctrl p xu1_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.4
X6 xu1_0_ctrl n xu1_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.4
C1 LP p 2.2p
C2 LN n 2.2p
C3 p VSS 100f
C4 n VSS 80f
R1 VDD p 1e9
R2 VDD n 1e9
.ends
