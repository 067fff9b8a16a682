v {xschem version=3.4.5 file_version=1.2
* ============================================================
* fine_unit.sch  Fine unit schematic: nfet pair and unit logic
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Fine unit: two nfet_01v8_lvt, gates on the bank nodes, source and drain on CTRL} 0 -160 0 0 0.4 0.4 {}
T {fine_w by fine_l (layout/sizes.tcl), body in the deep n-well's p-well on VSS} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=P}
C {iopin.sym} -200 60 0 0 {name=p2 lab=N}
C {ipin.sym} -200 140 0 0 {name=p3 lab=AN}
C {ipin.sym} -200 200 0 0 {name=p4 lab=BN}
C {ipin.sym} -200 260 0 0 {name=p5 lab=CN}
C {iopin.sym} -200 340 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MP
L=0.35
W=0.42
nf=1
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
C {lab_pin.sym} 120 -30 0 1 {name=p8 sig_type=std_logic lab=CTRL}
C {lab_pin.sym} 80 0 0 0 {name=p9 sig_type=std_logic lab=P}
C {lab_pin.sym} 120 30 0 1 {name=p10 sig_type=std_logic lab=CTRL}
C {lab_pin.sym} 120 0 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 160 0 0 {name=MN
L=0.35
W=0.42
nf=1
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
C {lab_pin.sym} 120 130 0 1 {name=p12 sig_type=std_logic lab=CTRL}
C {lab_pin.sym} 80 160 0 0 {name=p13 sig_type=std_logic lab=N}
C {lab_pin.sym} 120 190 0 1 {name=p14 sig_type=std_logic lab=CTRL}
C {lab_pin.sym} 120 160 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {unit_logic.sym} 300 400 0 0 {name=xlogic}
C {lab_pin.sym} 220 340 0 0 {name=p44 sig_type=std_logic lab=AN}
C {lab_pin.sym} 220 380 0 0 {name=p45 sig_type=std_logic lab=BN}
C {lab_pin.sym} 220 420 0 0 {name=p46 sig_type=std_logic lab=CN}
C {lab_pin.sym} 380 400 0 1 {name=p47 sig_type=std_logic lab=CTRL}
C {lab_pin.sym} 300 300 3 0 {name=p48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 500 1 0 {name=p49 sig_type=std_logic lab=VSS}
