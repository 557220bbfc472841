.subckt dravik_ldo VDD VSS EN IB VCTRL VREG

* BIAS INPUT
* A square-law diode to VDD takes the bias sink, about 0.5 V below VDD at 10 uA.
bdiode VDD IB I = 444u*pow((V(VDD,IB) - 0.35 + sqrt(pow(V(VDD,IB) - 0.35, 2) + 1e-4))/2, 2)

* FOLLOWER
ben enable VSS V = 0.5*(1 + tanh((V(EN,VSS) - 0.5*V(VDD,VSS))/0.03))
bcopy copy VSS V = V(VCTRL,VSS)
rpole copy pole 1k
* 1 kOhm and 5.305 pF put the pole at 30 MHz
cpole pole VSS 5.305p
bout VREG VSS V = V(pole,VSS)*V(enable)
.ends dravik_ldo
