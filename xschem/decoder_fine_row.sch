v {xschem version=3.4.5 file_version=1.2
* ============================================================
* decoder_fine_row.sch  Row decoder of the fine bank: the decoder
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {The decoder drawn at the fine unit height (layout/decoder_fine_row.tcl): the same circuit as decoder.sch} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=D3}
C {ipin.sym} -300 40 0 0 {name=p2 lab=D2}
C {ipin.sym} -300 80 0 0 {name=p3 lab=D1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=D0}
C {opin.sym} -300 160 0 0 {name=p5 lab=QN0}
C {opin.sym} -300 200 0 0 {name=p6 lab=QN1}
C {opin.sym} -300 240 0 0 {name=p7 lab=QN2}
C {opin.sym} -300 280 0 0 {name=p8 lab=QN3}
C {opin.sym} -300 320 0 0 {name=p9 lab=QN4}
C {opin.sym} -300 360 0 0 {name=p10 lab=QN5}
C {opin.sym} -300 400 0 0 {name=p11 lab=QN6}
C {opin.sym} -300 440 0 0 {name=p12 lab=QN7}
C {opin.sym} -300 480 0 0 {name=p13 lab=QN8}
C {opin.sym} -300 520 0 0 {name=p14 lab=QN9}
C {opin.sym} -300 560 0 0 {name=p15 lab=QN10}
C {opin.sym} -300 600 0 0 {name=p16 lab=QN11}
C {opin.sym} -300 640 0 0 {name=p17 lab=QN12}
C {opin.sym} -300 680 0 0 {name=p18 lab=QN13}
C {opin.sym} -300 720 0 0 {name=p19 lab=QN14}
C {opin.sym} -300 760 0 0 {name=p20 lab=QN15}
C {iopin.sym} -300 800 0 0 {name=p21 lab=VDD}
C {iopin.sym} -300 840 0 0 {name=p22 lab=VSS}
C {decoder.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 100 -140 0 0 {name=l23 sig_type=std_logic lab=D3}
C {lab_pin.sym} 100 -100 0 0 {name=l24 sig_type=std_logic lab=D2}
C {lab_pin.sym} 100 -60 0 0 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} 100 -20 0 0 {name=l26 sig_type=std_logic lab=D0}
C {lab_pin.sym} 300 -150 0 1 {name=l27 sig_type=std_logic lab=QN0}
C {lab_pin.sym} 300 -130 0 1 {name=l28 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 300 -110 0 1 {name=l29 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 300 -90 0 1 {name=l30 sig_type=std_logic lab=QN3}
C {lab_pin.sym} 300 -70 0 1 {name=l31 sig_type=std_logic lab=QN4}
C {lab_pin.sym} 300 -50 0 1 {name=l32 sig_type=std_logic lab=QN5}
C {lab_pin.sym} 300 -30 0 1 {name=l33 sig_type=std_logic lab=QN6}
C {lab_pin.sym} 300 -10 0 1 {name=l34 sig_type=std_logic lab=QN7}
C {lab_pin.sym} 300 10 0 1 {name=l35 sig_type=std_logic lab=QN8}
C {lab_pin.sym} 300 30 0 1 {name=l36 sig_type=std_logic lab=QN9}
C {lab_pin.sym} 300 50 0 1 {name=l37 sig_type=std_logic lab=QN10}
C {lab_pin.sym} 300 70 0 1 {name=l38 sig_type=std_logic lab=QN11}
C {lab_pin.sym} 300 90 0 1 {name=l39 sig_type=std_logic lab=QN12}
C {lab_pin.sym} 300 110 0 1 {name=l40 sig_type=std_logic lab=QN13}
C {lab_pin.sym} 300 130 0 1 {name=l41 sig_type=std_logic lab=QN14}
C {lab_pin.sym} 300 150 0 1 {name=l42 sig_type=std_logic lab=QN15}
C {lab_pin.sym} 200 -200 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
