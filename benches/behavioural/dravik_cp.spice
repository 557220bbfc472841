.subckt dravik_cp VDD VSS IB IBT UP UPB DN DNB ICP1 ICP0 PRESET VSET_SEL1 VSET_SEL0 VLO VPRE VHI VCTRL

* BIAS INPUTS
* Square-law diodes to VDD take the two bias sinks. IB feeds only the cascode bias and the preset
* buffer, which the stand-in leaves out, and the legs scale with the tracked current into IBT, so
* a bias cell that is off by some factor moves Icp by the same factor.
bdiode VDD IB I = 444u*pow((V(VDD,IB) - 0.35 + sqrt(pow(V(VDD,IB) - 0.35, 2) + 1e-4))/2, 2)
bdiodet VDD IBT I = V(itrack)
bitrack itrack VSS V = 444u*pow((V(VDD,IBT) - 0.35 + sqrt(pow(V(VDD,IBT) - 0.35, 2) + 1e-4))/2, 2)

* LOGIC INPUTS
bup up_on VSS V = 0.5*(1 + tanh((V(UP,VSS) - 0.5*V(VDD,VSS))/0.03))
bdn dn_on VSS V = 0.5*(1 + tanh((V(DN,VSS) - 0.5*V(VDD,VSS))/0.03))
bi1 i1 VSS V = 0.5*(1 + tanh((V(ICP1,VSS) - 0.5*V(VDD,VSS))/0.03))
bi0 i0 VSS V = 0.5*(1 + tanh((V(ICP0,VSS) - 0.5*V(VDD,VSS))/0.03))
bpre pre VSS V = 0.5*(1 + tanh((V(PRESET,VSS) - 0.5*V(VDD,VSS))/0.03))
bs1 s1 VSS V = 0.5*(1 + tanh((V(VSET_SEL1,VSS) - 0.5*V(VDD,VSS))/0.03))
bs0 s0 VSS V = 0.5*(1 + tanh((V(VSET_SEL0,VSS) - 0.5*V(VDD,VSS))/0.03))

* PUMP
* 7, 9, 11 or 13 uA at 10 uA into IBT. Each source fades out within about 150 mV of its
* rail, where the real current sources leave saturation.
bicp icp VSS V = (7u + 2u*(2*V(i1) + V(i0)))*V(itrack)/10u
bsrc VSS VCTRL I = V(icp)*V(up_on)*0.5*(1 + tanh((V(VDD,VCTRL) - 0.15)/0.03))
bsnk VCTRL VSS I = V(icp)*V(dn_on)*0.5*(1 + tanh((V(VCTRL,VSS) - 0.15)/0.03))

* PRESET
* 1 kOhm switch to VLO, VPRE or VHI
bvset vset VSS V = V(VLO,VSS) + V(s0)*(1 - V(s1))*V(VPRE,VLO) + V(s1)*V(VHI,VLO)
bsw VSS VCTRL I = V(pre)*(V(vset,VSS) - V(VCTRL,VSS))/1k
.ends dravik_cp
