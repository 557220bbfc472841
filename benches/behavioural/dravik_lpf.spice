.subckt dravik_lpf VCTRL VSS
r1 VCTRL NZ 10k ; NZ as in the cell, where the benches read C1
c1 NZ VSS 90p
c2 VCTRL VSS 5p
.ends dravik_lpf
