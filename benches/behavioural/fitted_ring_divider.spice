.subckt fitted_ring_divider VREG VDD VSS DIV
+ params: v0=0.93 vlow=0.86 vhigh=1.0 i0=0.4m g1=1m g2=0 csupply=1p

* QUARTER-PERIOD CLOCK
* The deck's d_osc model fitted_quarter runs at four times the ring's fitted frequency
* against VREG, so each of its rising edges is one quarter period of the ring.
aquarter VREG quarter fitted_quarter

* DIVIDER
* The deck's d_fdiv model fitted_divider counts 4N + m quarter periods a divider cycle, which
* is N ring periods and m quarter-period advances, and stays high for 8 of them (two ring
* periods) as the counter's DIV does. Digital events fall at their computed times, and the
* bridge's ramps are breakpoints, so the simulator places points on every DIV edge.
adivide quarter div_digital fitted_divider
abridge [div_digital] [div_unit] unit_bridge
bdiv div_drive VSS V = V(div_unit)*V(VDD,VSS)
rdiv div_drive DIV 1k

* SUPPLY LOAD
* The fitted quadratic holds from vlow to vhigh and continues as its tangent outside, so the
* load stays a positive conductance at any VREG and the operating point has one solution.
bclamp vclamp VSS V = min(max(V(VREG,VSS), vlow), vhigh)
bload VREG VSS I = i0 + g1*(V(vclamp) - v0) + g2*pow(V(vclamp) - v0, 2)
+ + (g1 + 2*g2*(V(vclamp) - v0))*(V(VREG,VSS) - V(vclamp))
csup VREG VSS {csupply}

.model unit_bridge dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.ends fitted_ring_divider
