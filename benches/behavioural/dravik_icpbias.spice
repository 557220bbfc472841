.subckt dravik_icpbias VREG VSS IB

* LEG
* A straight line through the cell's pump current at setting 1 at tt and 27 C, 3.8 uA at VREG
* 0.80 V and 5.3 uA near the lock, referred to IB. Node leg holds the leg current in uA.
bleg leg VSS V = 7.0*(V(VREG,VSS) - 0.48 + sqrt(pow(V(VREG,VSS) - 0.48, 2) + 1e-4))/2
* 10 kOhm and 1 pF, the cell's gate filter near 16 MHz
rpole leg lag 10k
cpole lag VSS 1p

* SINK
* 1.875 times the leg, fading out as IB comes within about 150 mV of VSS. The leg and its copy
* draw twice the leg from VREG.
bsink IB VSS I = 1.875u*V(lag)*0.5*(1 + tanh((V(IB,VSS) - 0.15)/0.03))
bsupply VREG VSS I = 2u*V(lag)
.ends dravik_icpbias
