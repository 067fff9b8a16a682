v {xschem version=3.4.5 file_version=1.2
* ============================================================
* coarse_unit.sch  Coarse unit schematic: varactor pair and unit logic
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Coarse unit: two cap_var_lvt rows, gates on the bank nodes, wells on CTRL} 0 -160 0 0 0.4 0.4 {}
T {One instance array a side, var_nf fingers of var_w by var_l (layout/sizes.tcl)} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=P}
C {iopin.sym} -200 60 0 0 {name=p2 lab=N}
C {ipin.sym} -200 140 0 0 {name=p3 lab=AN}
C {ipin.sym} -200 200 0 0 {name=p4 lab=BN}
C {ipin.sym} -200 260 0 0 {name=p5 lab=CN}
C {iopin.sym} -200 340 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_var_lvt.sym} 100 0 0 0 {name=CP[2:0]
model=cap_var_lvt
W=2.5
L=0.35
VM=1
spiceprefix=X
}
C {lab_pin.sym} 100 -30 0 1 {name=p8 sig_type=std_logic lab=P}
C {lab_pin.sym} 100 30 0 1 {name=p9 sig_type=std_logic lab=CTRL}
C {lab_pin.sym} 60 20 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_var_lvt.sym} 100 160 0 0 {name=CN[2:0]
model=cap_var_lvt
W=2.5
L=0.35
VM=1
spiceprefix=X
}
C {lab_pin.sym} 100 130 0 1 {name=p11 sig_type=std_logic lab=N}
C {lab_pin.sym} 100 190 0 1 {name=p12 sig_type=std_logic lab=CTRL}
C {lab_pin.sym} 60 180 0 0 {name=p13 sig_type=std_logic lab=VSS}
C {unit_logic.sym} 300 400 0 0 {name=xlogic}
C {lab_pin.sym} 220 340 0 0 {name=p44 sig_type=std_logic lab=AN}
C {lab_pin.sym} 220 380 0 0 {name=p45 sig_type=std_logic lab=BN}
C {lab_pin.sym} 220 420 0 0 {name=p46 sig_type=std_logic lab=CN}
C {lab_pin.sym} 380 400 0 1 {name=p47 sig_type=std_logic lab=CTRL}
C {lab_pin.sym} 300 300 3 0 {name=p48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 500 1 0 {name=p49 sig_type=std_logic lab=VSS}
