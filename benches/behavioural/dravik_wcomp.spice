.subckt dravik_wcomp VDD VSS IB CLK VCTRL VLO VHI HI LO

* BIAS INPUT
* A square-law diode to VDD takes the bias sink.
bdiode VDD IB I = 444u*pow((V(VDD,IB) - 0.35 + sqrt(pow(V(VDD,IB) - 0.35, 2) + 1e-4))/2, 2)

* COMPARATORS
* HI and LO follow VCTRL against VHI and VLO while CLK is high and are low while it is low. They
* are not latched, so a stand-in decision can change while the clock is high, and the inputs
* take no kick.
bck ck VSS V = 0.5*(1 + tanh((V(CLK,VSS) - 0.5*V(VDD,VSS))/0.03))
bhi HI VSS V = V(VDD,VSS)*V(ck)*0.5*(1 + tanh(V(VCTRL,VHI)/1m))
blo LO VSS V = V(VDD,VSS)*V(ck)*0.5*(1 + tanh(V(VLO,VCTRL)/1m))
.ends dravik_wcomp
