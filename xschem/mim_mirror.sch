v {xschem version=3.4.5 file_version=1.2
* ============================================================
* mim_mirror.sch  Mirror decoupler schematic: cap_mim_m3_1 array
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Mirror decoupler on the tail mirror gate, architecture 1.6} 0 -160 0 0 0.4 0.4 {}
T {11 units of mim_unit (layout/sizes.tcl), the count that mim_decap draws for mim_mirror_pf} 0 -120 0 0 0.3 0.3 {}
T {Top plate c0 on TOP, bottom plate c1 on BOT: in the core TOP on the mirror gate MG, BOT on VDD} 0 -90 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 60 0 0 {name=p2 lab=BOT}
C {iopin.sym} -200 120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 30 0 0 {name=C1[10:0]
model=cap_mim_m3_1
W=30.0
L=30.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 100 0 0 1 {name=p4 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 100 60 0 1 {name=p5 sig_type=std_logic lab=BOT}
