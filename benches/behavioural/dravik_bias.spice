.subckt dravik_bias VDD VSS EN VLO VPRE VHI IB_CP IB_LDO IB_WC

* ENABLE
ben enable VSS V = 0.5*(1 + tanh((V(EN,VSS) - 0.5*V(VDD,VSS))/0.03))

* LADDER TAPS
bvlo VLO VSS V = 0.554*V(VDD,VSS)*V(enable)
bvpre VPRE VSS V = 0.583*V(VDD,VSS)*V(enable)
bvhi VHI VSS V = 0.6125*V(VDD,VSS)*V(enable)

* CURRENT SINKS
* Each sink collapses below about 50 mV, as a real NMOS drain would, so a missing load
* shows up as a node stuck at VSS rather than a source forcing current into nothing.
bicp IB_CP VSS I = V(VPRE,VSS)/70k*tanh(V(IB_CP,VSS)/0.05)
bildo IB_LDO VSS I = 10u*V(enable)*tanh(V(IB_LDO,VSS)/0.05)
biwc IB_WC VSS I = 10u*V(enable)*tanh(V(IB_WC,VSS)/0.05)

* DRAIN LEAKAGE
* Keeps an unloaded sink (IB_WC in the loop core) from floating
rlcp IB_CP VSS 1g
rlldo IB_LDO VSS 1g
rlwc IB_WC VSS 1g
.ends dravik_bias
