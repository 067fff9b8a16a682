v {xschem version=3.4.5 file_version=1.2
* ============================================================
* decoder_inv.sch  Decoder inverter schematic
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Decoder inverter: Y = !A} 0 -120 0 0 0.4 0.4 {}
T {Sizes deco_wn, deco_ln, deco_wp, deco_lp of layout/sizes.tcl} 0 -80 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} -200 80 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 220 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MP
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
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MN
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
C {lab_pin.sym} 120 270 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 300 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
