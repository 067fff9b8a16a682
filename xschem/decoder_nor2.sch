v {xschem version=3.4.5 file_version=1.2
* ============================================================
* decoder_nor2.sch  Decoder NOR2 schematic
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Decoder NOR2: Y = !(A | B)} 0 -120 0 0 0.4 0.4 {}
T {Sizes deco_wn, deco_ln, deco_wp, deco_lp of layout/sizes.tcl} 0 -80 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 60 0 0 {name=p2 lab=B}
C {opin.sym} -200 140 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MPA
L=1
W=0.42
nf=1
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
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MPB
L=1
W=0.42
nf=1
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
C {lab_pin.sym} 320 70 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 130 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MNA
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
C {lab_pin.sym} 120 270 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 300 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MNB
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
C {lab_pin.sym} 320 270 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
