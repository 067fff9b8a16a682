v {xschem version=3.4.5 file_version=1.2
* ============================================================
* centroid_pair.sch  Common-centroid nfet pair of the active core
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Centroid sample cell: the core's NMOS pair as a plain pair (architecture 5.1, 7 step 4)} 0 -160 0 0 0.4 0.4 {}
T {core_pair_w in core_pair_nf fingers at core_pair_l (layout/sizes.tcl), body in an isolated p-well on B} 0 -120 0 0 0.3 0.3 {}
T {VDD ties only the deep n-well's ring} 0 -90 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=DA}
C {iopin.sym} -200 60 0 0 {name=p2 lab=DB}
C {iopin.sym} -200 120 0 0 {name=p3 lab=GA}
C {iopin.sym} -200 180 0 0 {name=p4 lab=GB}
C {iopin.sym} -200 240 0 0 {name=p5 lab=S}
C {iopin.sym} -200 300 0 0 {name=p6 lab=B}
C {iopin.sym} -200 360 0 0 {name=p7 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MA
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
C {lab_pin.sym} 120 -30 0 1 {name=p8 sig_type=std_logic lab=DA}
C {lab_pin.sym} 80 0 0 0 {name=p9 sig_type=std_logic lab=GA}
C {lab_pin.sym} 120 30 0 1 {name=p10 sig_type=std_logic lab=S}
C {lab_pin.sym} 120 0 0 1 {name=p11 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 160 0 0 {name=MB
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
C {lab_pin.sym} 120 130 0 1 {name=p12 sig_type=std_logic lab=DB}
C {lab_pin.sym} 80 160 0 0 {name=p13 sig_type=std_logic lab=GB}
C {lab_pin.sym} 120 190 0 1 {name=p14 sig_type=std_logic lab=S}
C {lab_pin.sym} 120 160 0 1 {name=p15 sig_type=std_logic lab=B}
