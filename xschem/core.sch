v {xschem version=3.4.5 file_version=1.2
* ============================================================
* core.sch  Active core: cross-coupled pairs, tail mirror, bias
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Active core (architecture 1.6): NMOS and PMOS cross-coupled pairs on LP and LN, tail mirror from IREF} 0 -260 0 0 0.4 0.4 {}
T {Sizes from layout/sizes.tcl: pairs core_pair_w in core_pair_nf fingers at core_pair_l; mirror units core_mirror_w in core_mirror_nf fingers at core_mirror_l,} 0 -220 0 0 0.3 0.3 {}
T {one reference unit and core_mirror_n = 18 output units; res_xhigh_po_0p35 units of core_res_l, 2 in the gate filter, 5 and 3 in the VB divider} 0 -190 0 0 0.3 0.3 {}
T {Both pair bodies on VB; the NMOS pair's isolated p-well lies in a deep n-well whose ring is on VDD. Resistor bodies on VSS.} 0 -160 0 0 0.3 0.3 {}
T {The layout's dummies, every terminal on their row's source rail, are left out here: LVS drops them} 0 -130 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 120 0 0 {name=p3 lab=LP}
C {iopin.sym} -300 180 0 0 {name=p4 lab=LN}
C {iopin.sym} -300 240 0 0 {name=p5 lab=IREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=MN1
L=0.35
W=100.0
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 370 0 1 {name=p101 sig_type=std_logic lab=LP}
C {lab_pin.sym} 80 400 0 0 {name=p102 sig_type=std_logic lab=LN}
C {lab_pin.sym} 120 430 0 1 {name=p103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=p104 sig_type=std_logic lab=VB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MN2
L=0.35
W=100.0
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=p105 sig_type=std_logic lab=LN}
C {lab_pin.sym} 280 400 0 0 {name=p106 sig_type=std_logic lab=LP}
C {lab_pin.sym} 320 430 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=p108 sig_type=std_logic lab=VB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MP1
L=0.35
W=100.0
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 230 0 1 {name=p109 sig_type=std_logic lab=LP}
C {lab_pin.sym} 80 200 0 0 {name=p110 sig_type=std_logic lab=LN}
C {lab_pin.sym} 120 170 0 1 {name=p111 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 200 0 1 {name=p112 sig_type=std_logic lab=VB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MP2
L=0.35
W=100.0
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=p113 sig_type=std_logic lab=LN}
C {lab_pin.sym} 280 200 0 0 {name=p114 sig_type=std_logic lab=LP}
C {lab_pin.sym} 320 170 0 1 {name=p115 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 200 0 1 {name=p116 sig_type=std_logic lab=VB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MR
L=2.0
W=16.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 1 {name=p117 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 480 0 0 0 {name=p118 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 520 -30 0 1 {name=p119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=p120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MO[17:0]
L=2.0
W=16.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 30 0 1 {name=p121 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 0 0 0 {name=p122 sig_type=std_logic lab=MG}
C {lab_pin.sym} 720 -30 0 1 {name=p123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=p124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 300 0 0 {name=RF[1:0]
L=35.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 500 270 0 1 {name=p125 sig_type=std_logic lab=IREF,rf}
C {lab_pin.sym} 500 330 0 1 {name=p126 sig_type=std_logic lab=rf,MG}
C {lab_pin.sym} 480 300 0 0 {name=p127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 300 0 0 {name=RT[4:0]
L=35.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 700 270 0 1 {name=p128 sig_type=std_logic lab=VDD,vt[3:0]}
C {lab_pin.sym} 700 330 0 1 {name=p129 sig_type=std_logic lab=vt[3:0],VB}
C {lab_pin.sym} 680 300 0 0 {name=p130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 300 0 0 {name=RB[2:0]
L=35.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 900 270 0 1 {name=p131 sig_type=std_logic lab=VB,vb[1:0]}
C {lab_pin.sym} 900 330 0 1 {name=p132 sig_type=std_logic lab=vb[1:0],VSS}
C {lab_pin.sym} 880 300 0 0 {name=p133 sig_type=std_logic lab=VSS}
C {mim_mirror.sym} 600 550 0 0 {name=xmm}
C {lab_pin.sym} 520 510 0 0 {name=p134 sig_type=std_logic lab=MG}
C {lab_pin.sym} 520 550 0 0 {name=p135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 590 0 0 {name=p136 sig_type=std_logic lab=VSS}
C {mim_tail.sym} 900 550 0 0 {name=xmt}
C {lab_pin.sym} 820 510 0 0 {name=p137 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 550 0 0 {name=p138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 590 0 0 {name=p139 sig_type=std_logic lab=VSS}
