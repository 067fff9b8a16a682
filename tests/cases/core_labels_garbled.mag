magic
tech sky130A
magscale 1 2
timestamp 0
<< labels >>
rlabel metal4 0 0 35560 600 0 VDD
port 1 nsew power default
rlabel metal3 35460 LP
<< end >>
