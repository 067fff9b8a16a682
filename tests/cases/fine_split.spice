* ============================================================
* fine_split.spice  Test input: 2x2 fine bank for the varactor split
* ============================================================
*
* Three live units (0,0), (0,1) and (1,0), each two varactors on
* its control and a three-transistor gate on lines qr and qc; the
* dummy at (1,1) with every varactor terminal on VSS and its gate
* reached from no code input; one nfet on P whose channel is an
* unlabelled net; one decoder transistor a line.

.subckt fine_bank VDD VSS LP LN F7 F6 F5 F4 F3 F2 F1 F0
X1 xu0_0_ctrl p xu0_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X2 xu0_0_ctrl n xu0_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X3 xu0_0_ctrl qr0 xu0_0_nn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X4 xu0_0_nn qc0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X5 xu0_0_ctrl qr0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
X6 xu0_1_ctrl p xu0_1_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X7 xu0_1_ctrl n xu0_1_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X8 xu0_1_ctrl qr0 xu0_1_nn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X9 xu0_1_nn qc1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X10 xu0_1_ctrl qr0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
X11 xu1_0_ctrl p xu1_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X12 xu1_0_ctrl n xu1_0_ctrl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X13 xu1_0_ctrl qr1 xu1_0_nn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X14 xu1_0_nn qc0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X15 xu1_0_ctrl qr1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
X20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X22 net_d VSS net_dn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X23 net_dn VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X30 net_stray p net_stray VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X40 qr0 F7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X41 qr1 F6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X42 qc0 F3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X43 qc1 F2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X50 VDD p VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
X51 VDD n VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
C1 LP p 2.2p
C2 LN n 2.2p
Cw0 p n 1f
.ends
