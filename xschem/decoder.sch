v {xschem version=3.4.5 file_version=1.2
* ============================================================
* decoder.sch  4-to-16 thermometer decoder schematic
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {4-to-16 thermometer decoder: QN[j] = !(D > j), slice j = 4a + b: AN = hg(a), BN = hg(a-1), CN = lg(b)} 0 -160 0 0 0.4 0.4 {}
T {hg(0) = D3 | D2, hg(1) = D3, hg(2) = D3 & D2; lg from D1, D0 the same; hg(-1) = VDD, hg(3) = lg(3) = VSS} 0 -120 0 0 0.3 0.3 {}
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
C {decoder_nor2.sym} 100 0 0 0 {name=xnor_h}
C {lab_pin.sym} 20 -20 0 0 {name=l1 sig_type=std_logic lab=D3}
C {lab_pin.sym} 20 20 0 0 {name=l2 sig_type=std_logic lab=D2}
C {lab_pin.sym} 180 0 0 1 {name=l3 sig_type=std_logic lab=h0n}
C {lab_pin.sym} 100 -80 3 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 80 1 0 {name=l5 sig_type=std_logic lab=VSS}
C {decoder_inv.sym} 350 0 0 0 {name=xinv_h0}
C {lab_pin.sym} 270 0 0 0 {name=l6 sig_type=std_logic lab=h0n}
C {lab_pin.sym} 430 0 0 1 {name=l7 sig_type=std_logic lab=h0}
C {lab_pin.sym} 350 -80 3 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 80 1 0 {name=l9 sig_type=std_logic lab=VSS}
C {decoder_nand2.sym} 600 0 0 0 {name=xnand_h}
C {lab_pin.sym} 520 -20 0 0 {name=l10 sig_type=std_logic lab=D3}
C {lab_pin.sym} 520 20 0 0 {name=l11 sig_type=std_logic lab=D2}
C {lab_pin.sym} 680 0 0 1 {name=l12 sig_type=std_logic lab=h2n}
C {lab_pin.sym} 600 -80 3 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 80 1 0 {name=l14 sig_type=std_logic lab=VSS}
C {decoder_inv.sym} 850 0 0 0 {name=xinv_h2}
C {lab_pin.sym} 770 0 0 0 {name=l15 sig_type=std_logic lab=h2n}
C {lab_pin.sym} 930 0 0 1 {name=l16 sig_type=std_logic lab=h2}
C {lab_pin.sym} 850 -80 3 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 80 1 0 {name=l18 sig_type=std_logic lab=VSS}
C {decoder_nor2.sym} 1100 0 0 0 {name=xnor_l}
C {lab_pin.sym} 1020 -20 0 0 {name=l19 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1020 20 0 0 {name=l20 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1180 0 0 1 {name=l21 sig_type=std_logic lab=l0n}
C {lab_pin.sym} 1100 -80 3 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 80 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {decoder_inv.sym} 1350 0 0 0 {name=xinv_l0}
C {lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=l0n}
C {lab_pin.sym} 1430 0 0 1 {name=l25 sig_type=std_logic lab=l0}
C {lab_pin.sym} 1350 -80 3 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 80 1 0 {name=l27 sig_type=std_logic lab=VSS}
C {decoder_nand2.sym} 1600 0 0 0 {name=xnand_l}
C {lab_pin.sym} 1520 -20 0 0 {name=l28 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1520 20 0 0 {name=l29 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1680 0 0 1 {name=l30 sig_type=std_logic lab=l2n}
C {lab_pin.sym} 1600 -80 3 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 80 1 0 {name=l32 sig_type=std_logic lab=VSS}
C {decoder_inv.sym} 1850 0 0 0 {name=xinv_l2}
C {lab_pin.sym} 1770 0 0 0 {name=l33 sig_type=std_logic lab=l2n}
C {lab_pin.sym} 1930 0 0 1 {name=l34 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1850 -80 3 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1850 80 1 0 {name=l36 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 100 300 0 0 {name=xs0}
C {lab_pin.sym} 20 240 0 0 {name=l37 sig_type=std_logic lab=h0}
C {lab_pin.sym} 20 280 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l39 sig_type=std_logic lab=l0}
C {lab_pin.sym} 180 300 0 1 {name=l40 sig_type=std_logic lab=QN0}
C {lab_pin.sym} 100 200 3 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 400 1 0 {name=l42 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 350 300 0 0 {name=xs1}
C {lab_pin.sym} 270 240 0 0 {name=l43 sig_type=std_logic lab=h0}
C {lab_pin.sym} 270 280 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 320 0 0 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 430 300 0 1 {name=l46 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 350 200 3 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 400 1 0 {name=l48 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 600 300 0 0 {name=xs2}
C {lab_pin.sym} 520 240 0 0 {name=l49 sig_type=std_logic lab=h0}
C {lab_pin.sym} 520 280 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 320 0 0 {name=l51 sig_type=std_logic lab=l2}
C {lab_pin.sym} 680 300 0 1 {name=l52 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 600 200 3 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 400 1 0 {name=l54 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 850 300 0 0 {name=xs3}
C {lab_pin.sym} 770 240 0 0 {name=l55 sig_type=std_logic lab=h0}
C {lab_pin.sym} 770 280 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 320 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 300 0 1 {name=l58 sig_type=std_logic lab=QN3}
C {lab_pin.sym} 850 200 3 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 400 1 0 {name=l60 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 1100 300 0 0 {name=xs4}
C {lab_pin.sym} 1020 240 0 0 {name=l61 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1020 280 0 0 {name=l62 sig_type=std_logic lab=h0}
C {lab_pin.sym} 1020 320 0 0 {name=l63 sig_type=std_logic lab=l0}
C {lab_pin.sym} 1180 300 0 1 {name=l64 sig_type=std_logic lab=QN4}
C {lab_pin.sym} 1100 200 3 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 400 1 0 {name=l66 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 1350 300 0 0 {name=xs5}
C {lab_pin.sym} 1270 240 0 0 {name=l67 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1270 280 0 0 {name=l68 sig_type=std_logic lab=h0}
C {lab_pin.sym} 1270 320 0 0 {name=l69 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1430 300 0 1 {name=l70 sig_type=std_logic lab=QN5}
C {lab_pin.sym} 1350 200 3 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 400 1 0 {name=l72 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 1600 300 0 0 {name=xs6}
C {lab_pin.sym} 1520 240 0 0 {name=l73 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 280 0 0 {name=l74 sig_type=std_logic lab=h0}
C {lab_pin.sym} 1520 320 0 0 {name=l75 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1680 300 0 1 {name=l76 sig_type=std_logic lab=QN6}
C {lab_pin.sym} 1600 200 3 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 400 1 0 {name=l78 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 1850 300 0 0 {name=xs7}
C {lab_pin.sym} 1770 240 0 0 {name=l79 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1770 280 0 0 {name=l80 sig_type=std_logic lab=h0}
C {lab_pin.sym} 1770 320 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1930 300 0 1 {name=l82 sig_type=std_logic lab=QN7}
C {lab_pin.sym} 1850 200 3 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1850 400 1 0 {name=l84 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 100 600 0 0 {name=xs8}
C {lab_pin.sym} 20 540 0 0 {name=l85 sig_type=std_logic lab=h2}
C {lab_pin.sym} 20 580 0 0 {name=l86 sig_type=std_logic lab=D3}
C {lab_pin.sym} 20 620 0 0 {name=l87 sig_type=std_logic lab=l0}
C {lab_pin.sym} 180 600 0 1 {name=l88 sig_type=std_logic lab=QN8}
C {lab_pin.sym} 100 500 3 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 700 1 0 {name=l90 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 350 600 0 0 {name=xs9}
C {lab_pin.sym} 270 540 0 0 {name=l91 sig_type=std_logic lab=h2}
C {lab_pin.sym} 270 580 0 0 {name=l92 sig_type=std_logic lab=D3}
C {lab_pin.sym} 270 620 0 0 {name=l93 sig_type=std_logic lab=D1}
C {lab_pin.sym} 430 600 0 1 {name=l94 sig_type=std_logic lab=QN9}
C {lab_pin.sym} 350 500 3 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 700 1 0 {name=l96 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 600 600 0 0 {name=xs10}
C {lab_pin.sym} 520 540 0 0 {name=l97 sig_type=std_logic lab=h2}
C {lab_pin.sym} 520 580 0 0 {name=l98 sig_type=std_logic lab=D3}
C {lab_pin.sym} 520 620 0 0 {name=l99 sig_type=std_logic lab=l2}
C {lab_pin.sym} 680 600 0 1 {name=l100 sig_type=std_logic lab=QN10}
C {lab_pin.sym} 600 500 3 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 700 1 0 {name=l102 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 850 600 0 0 {name=xs11}
C {lab_pin.sym} 770 540 0 0 {name=l103 sig_type=std_logic lab=h2}
C {lab_pin.sym} 770 580 0 0 {name=l104 sig_type=std_logic lab=D3}
C {lab_pin.sym} 770 620 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 600 0 1 {name=l106 sig_type=std_logic lab=QN11}
C {lab_pin.sym} 850 500 3 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 700 1 0 {name=l108 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 1100 600 0 0 {name=xs12}
C {lab_pin.sym} 1020 540 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 580 0 0 {name=l110 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1020 620 0 0 {name=l111 sig_type=std_logic lab=l0}
C {lab_pin.sym} 1180 600 0 1 {name=l112 sig_type=std_logic lab=QN12}
C {lab_pin.sym} 1100 500 3 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 700 1 0 {name=l114 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 1350 600 0 0 {name=xs13}
C {lab_pin.sym} 1270 540 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 580 0 0 {name=l116 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1270 620 0 0 {name=l117 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1430 600 0 1 {name=l118 sig_type=std_logic lab=QN13}
C {lab_pin.sym} 1350 500 3 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 700 1 0 {name=l120 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 1600 600 0 0 {name=xs14}
C {lab_pin.sym} 1520 540 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 580 0 0 {name=l122 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1520 620 0 0 {name=l123 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1680 600 0 1 {name=l124 sig_type=std_logic lab=QN14}
C {lab_pin.sym} 1600 500 3 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 700 1 0 {name=l126 sig_type=std_logic lab=VSS}
C {decoder_slice.sym} 1850 600 0 0 {name=xs15}
C {lab_pin.sym} 1770 540 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 580 0 0 {name=l128 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1770 620 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1930 600 0 1 {name=l130 sig_type=std_logic lab=QN15}
C {lab_pin.sym} 1850 500 3 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1850 700 1 0 {name=l132 sig_type=std_logic lab=VSS}
