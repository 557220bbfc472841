.subckt dravik_lpf VCTRL VSS
r1 VCTRL mid 10k
c1 mid VSS 90p
c2 VCTRL VSS 5p
.ends dravik_lpf
