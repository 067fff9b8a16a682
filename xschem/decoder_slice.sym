v {xschem version=3.4.5 file_version=1.2
* ============================================================
* decoder_slice.sym  Decoder slice symbol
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
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=AN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=QN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {AN} -55 -67 0 0 0.2 0.2 {}
T {BN} -55 -27 0 0 0.2 0.2 {}
T {CN} -55 13 0 0 0.2 0.2 {}
T {QN} 35 -7 0 0 0.2 0.2 {}
T {VDD} -10 -75 0 0 0.2 0.2 {}
T {VSS} -10 62 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
