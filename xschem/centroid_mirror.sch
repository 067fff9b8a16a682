v {xschem version=3.4.5 file_version=1.2
* ============================================================
* centroid_mirror.sch  Common-centroid tail mirror of the active core
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Centroid sample cell: the core's tail mirror, 1 reference unit to core_mirror_n output units (architecture 5.1, 7 step 4)} 0 -160 0 0 0.4 0.4 {}
T {Units of core_mirror_w in core_mirror_nf fingers at core_mirror_l (layout/sizes.tcl), 18 output units} 0 -120 0 0 0.3 0.3 {}
T {The reference is diode-connected on DR} 0 -90 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=DR}
C {iopin.sym} -200 60 0 0 {name=p2 lab=DO}
C {iopin.sym} -200 120 0 0 {name=p3 lab=GO}
C {iopin.sym} -200 180 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MR
L=2.0
W=16.0
nf=2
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
C {lab_pin.sym} 120 30 0 1 {name=p5 sig_type=std_logic lab=DR}
C {lab_pin.sym} 80 0 0 0 {name=p6 sig_type=std_logic lab=DR}
C {lab_pin.sym} 120 -30 0 1 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=p8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 160 0 0 {name=MO[17:0]
L=2.0
W=16.0
nf=2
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
C {lab_pin.sym} 120 190 0 1 {name=p9 sig_type=std_logic lab=DO}
C {lab_pin.sym} 80 160 0 0 {name=p10 sig_type=std_logic lab=GO}
C {lab_pin.sym} 120 130 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 160 0 1 {name=p12 sig_type=std_logic lab=VDD}
