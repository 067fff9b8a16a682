v {xschem version=3.4.5 file_version=1.2
* ============================================================
* decoder.sym  4-to-16 thermometer decoder symbol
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
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -150 100 -150 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
L 4 80 130 100 130 {}
L 4 80 150 100 150 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=D3 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=D2 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D0 dir=in}
B 5 97.5 -152.5 102.5 -147.5 {name=QN0 dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=QN1 dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=QN2 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=QN3 dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=QN4 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=QN5 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=QN6 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=QN7 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=QN8 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=QN9 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=QN10 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=QN11 dir=out}
B 5 97.5 87.5 102.5 92.5 {name=QN12 dir=out}
B 5 97.5 107.5 102.5 112.5 {name=QN13 dir=out}
B 5 97.5 127.5 102.5 132.5 {name=QN14 dir=out}
B 5 97.5 147.5 102.5 152.5 {name=QN15 dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {D3} -75 -147 0 0 0.2 0.2 {}
T {D2} -75 -107 0 0 0.2 0.2 {}
T {D1} -75 -67 0 0 0.2 0.2 {}
T {D0} -75 -27 0 0 0.2 0.2 {}
T {QN0} 40 -157 0 0 0.2 0.2 {}
T {QN1} 40 -137 0 0 0.2 0.2 {}
T {QN2} 40 -117 0 0 0.2 0.2 {}
T {QN3} 40 -97 0 0 0.2 0.2 {}
T {QN4} 40 -77 0 0 0.2 0.2 {}
T {QN5} 40 -57 0 0 0.2 0.2 {}
T {QN6} 40 -37 0 0 0.2 0.2 {}
T {QN7} 40 -17 0 0 0.2 0.2 {}
T {QN8} 40 3 0 0 0.2 0.2 {}
T {QN9} 40 23 0 0 0.2 0.2 {}
T {QN10} 40 43 0 0 0.2 0.2 {}
T {QN11} 40 63 0 0 0.2 0.2 {}
T {QN12} 40 83 0 0 0.2 0.2 {}
T {QN13} 40 103 0 0 0.2 0.2 {}
T {QN14} 40 123 0 0 0.2 0.2 {}
T {QN15} 40 143 0 0 0.2 0.2 {}
T {VDD} -10 -175 0 0 0.2 0.2 {}
T {VSS} -10 162 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} 85 -200 0 0 0.2 0.2 {}
