v {xschem version=3.4.5 file_version=1.2
* ============================================================
* unit_logic.sch  Unit logic schematic: six-transistor AOI21 gate
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Unit logic: Y = !(AN | (BN & CN)), the unit's control node} 0 -120 0 0 0.4 0.4 {}
T {PMOS L >= 1 um for leakage (architecture 1.5, DR16)} 0 -80 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=AN}
C {ipin.sym} -200 60 0 0 {name=p2 lab=BN}
C {ipin.sym} -200 120 0 0 {name=p3 lab=CN}
C {opin.sym} -200 200 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 260 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p6 lab=VSS}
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
C {lab_pin.sym} 120 130 0 1 {name=p7 sig_type=std_logic lab=np}
C {lab_pin.sym} 80 100 0 0 {name=p8 sig_type=std_logic lab=AN}
C {lab_pin.sym} 120 70 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=p10 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 320 130 0 1 {name=p11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=p12 sig_type=std_logic lab=BN}
C {lab_pin.sym} 320 70 0 1 {name=p13 sig_type=std_logic lab=np}
C {lab_pin.sym} 320 100 0 1 {name=p14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MPC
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
C {lab_pin.sym} 520 130 0 1 {name=p15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 480 100 0 0 {name=p16 sig_type=std_logic lab=CN}
C {lab_pin.sym} 520 70 0 1 {name=p17 sig_type=std_logic lab=np}
C {lab_pin.sym} 520 100 0 1 {name=p18 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 120 270 0 1 {name=p19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 300 0 0 {name=p20 sig_type=std_logic lab=AN}
C {lab_pin.sym} 120 330 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=p22 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 320 270 0 1 {name=p23 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 300 0 0 {name=p24 sig_type=std_logic lab=BN}
C {lab_pin.sym} 320 330 0 1 {name=p25 sig_type=std_logic lab=nn}
C {lab_pin.sym} 320 300 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MNC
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
C {lab_pin.sym} 520 270 0 1 {name=p27 sig_type=std_logic lab=nn}
C {lab_pin.sym} 480 300 0 0 {name=p28 sig_type=std_logic lab=CN}
C {lab_pin.sym} 520 330 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=p30 sig_type=std_logic lab=VSS}
