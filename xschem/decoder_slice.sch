v {xschem version=3.4.5 file_version=1.2
* ============================================================
* decoder_slice.sch  Decoder slice schematic: one output
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Decoder slice: QN = !(AN | (BN & CN)), the unit logic gate} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=AN}
C {ipin.sym} -200 60 0 0 {name=p2 lab=BN}
C {ipin.sym} -200 120 0 0 {name=p3 lab=CN}
C {opin.sym} -200 180 0 0 {name=p4 lab=QN}
C {iopin.sym} -200 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 300 0 0 {name=p6 lab=VSS}
C {unit_logic.sym} 300 200 0 0 {name=xgate}
C {lab_pin.sym} 220 140 0 0 {name=l1 sig_type=std_logic lab=AN}
C {lab_pin.sym} 220 180 0 0 {name=l2 sig_type=std_logic lab=BN}
C {lab_pin.sym} 220 220 0 0 {name=l3 sig_type=std_logic lab=CN}
C {lab_pin.sym} 380 200 0 1 {name=l4 sig_type=std_logic lab=QN}
C {lab_pin.sym} 300 100 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 300 1 0 {name=l6 sig_type=std_logic lab=VSS}
