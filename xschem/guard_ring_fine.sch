v {xschem version=3.4.5 file_version=1.2
* ============================================================
* guard_ring_fine.sch  Fine array guard ring: no devices, the VSS port only
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Substrate guard ring: p-tap ring, no devices} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VSS}
