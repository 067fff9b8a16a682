v {xschem version=3.4.5 file_version=1.2
* ============================================================
* decoder_slice_fine_row.sch  Decoder slice at the fine row pitch
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {The decoder slice drawn at the fine unit height (layout/decoder_slice_fine_row.tcl): the same circuit as decoder_slice.sch} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=AN}
C {ipin.sym} -300 40 0 0 {name=p2 lab=BN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CN}
C {opin.sym} -300 120 0 0 {name=p4 lab=QN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {decoder_slice.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 -60 0 0 {name=l7 sig_type=std_logic lab=AN}
C {lab_pin.sym} 120 -20 0 0 {name=l8 sig_type=std_logic lab=BN}
C {lab_pin.sym} 120 20 0 0 {name=l9 sig_type=std_logic lab=CN}
C {lab_pin.sym} 280 0 0 1 {name=l10 sig_type=std_logic lab=QN}
C {lab_pin.sym} 200 -100 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
