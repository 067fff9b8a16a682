magic
tech sky130A
magscale 1 2
timestamp 0
<< labels >>
rlabel metal4 0 0 35560 600 0 VDD
port 1 nsew power default
rlabel metal2 0 0 35560 600 0 VSS
port 2 nsew
rlabel metal3 35460 1936 35560 12812 0 LP
port 3 nsew signal default
rlabel metal3 35160 1496 35260 12372 0 LN
port 5 nsew signal default
rlabel metal3 22726 0 22826 600 0 IREF
port 4 nsew signal default
rlabel metal3 23046 3689 23146 3889 0 MG
rlabel metal2 26206 7250 26456 7350 0 VB
<< end >>
