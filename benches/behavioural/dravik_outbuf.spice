.subckt dravik_outbuf VDD VSS IN OUT
* gate load of a first inverter
cin IN VSS 5f
bdrive drive VSS V = 0.5*V(VDD,VSS)*(1 + tanh((V(IN,VSS) - 0.5*V(VDD,VSS))/0.05))
* 50 Ohm gives edges near 110 ps into the 1 pF spine
rout drive OUT 50
.ends dravik_outbuf
