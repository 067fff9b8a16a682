v {xschem version=3.4.5 file_version=1.2
* ============================================================
* dummy_coarse.sch  Coarse unit dummy: every device tied off
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Coarse unit dummy: varactor gates on VSS, wells on VDD, logic inputs on VSS, output on VDD} 0 -160 0 0 0.4 0.4 {}
T {P, N, AN, BN and CN pass through to the next cell and reach no device} 0 -120 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 100 -30 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 30 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 20 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_var_lvt.sym} 100 160 0 0 {name=CN[2:0]
model=cap_var_lvt
W=2.5
L=0.35
VM=1
spiceprefix=X
}
C {lab_pin.sym} 100 130 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 190 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 180 0 0 {name=p13 sig_type=std_logic lab=VSS}
C {unit_logic.sym} 300 400 0 0 {name=xlogic}
C {lab_pin.sym} 220 340 0 0 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 380 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 420 0 0 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 300 3 0 {name=p48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 500 1 0 {name=p49 sig_type=std_logic lab=VSS}
