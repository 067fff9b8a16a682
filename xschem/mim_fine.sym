v {xschem version=3.4.5 file_version=1.2
* ============================================================
* mim_fine.sym  Fine series capacitor symbol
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TOP dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=BOT dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {TOP} -55 -47 0 0 0.2 0.2 {}
T {BOT} -55 -7 0 0 0.2 0.2 {}
T {VSS} -55 33 0 0 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.2 0.2 {}
