v {xschem version=3.4.5 file_version=1.2
* ============================================================
* dummy_fine.sym  Fine unit dummy symbol
* ============================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 97.5 -62.5 102.5 -57.5 {name=P dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=N dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=AN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CN dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {P} 65 -67 0 0 0.2 0.2 {}
T {N} 65 -27 0 0 0.2 0.2 {}
T {AN} -75 -67 0 0 0.2 0.2 {}
T {BN} -75 -27 0 0 0.2 0.2 {}
T {CN} -75 13 0 0 0.2 0.2 {}
T {VDD} -10 -95 0 0 0.2 0.2 {}
T {VSS} -10 82 0 0 0.2 0.2 {}
T {@symname} -50 40 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
