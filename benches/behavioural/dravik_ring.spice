.subckt dravik_ring VREG VDD VSS B5 B4 B3 B2 B1 B0 P0 P90 P180 P270 PCLK

* BAND CODE
bband band VSS V = 32*u(V(B5,VSS) - 0.5*V(VDD,VSS)) + 16*u(V(B4,VSS) - 0.5*V(VDD,VSS))
+ + 8*u(V(B3,VSS) - 0.5*V(VDD,VSS)) + 4*u(V(B2,VSS) - 0.5*V(VDD,VSS))
+ + 2*u(V(B1,VSS) - 0.5*V(VDD,VSS)) + u(V(B0,VSS) - 0.5*V(VDD,VSS))

* TUNING
* 1.53 % a band (2.6 to 1 over the 63 steps) and a line through 0.1375 V, which gives
* 562.5 MHz and 1 GHz/V at band 32 and 0.70 V. Frequency is in GHz.
bfreq freq VSS V = 0.5625*pow(1.0153, V(band) - 32)*(V(VREG,VSS) - 0.1375
+ + sqrt(pow(V(VREG,VSS) - 0.1375, 2) + 1e-4))/2/0.5625

* PHASE
* The integrator holds only the departure from 562.5 MHz, in cycles, so its value stays
* small and the simulator's relative tolerance does not blur the phase.
bdev dev VSS V = V(freq) - 0.5625
aphase dev phase integrate
.model integrate int(gain=1e9 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9)

* TAPS
* Edges near 50 ps, with P90 a quarter period behind P0 and PCLK, from node 2, an eighth
bp0 P0 VSS V = 0.5*V(VDD,VSS)*(1 + tanh(12*sin(2*pi*(0.5625e9*time + V(phase)))))
bp90 P90 VSS V = 0.5*V(VDD,VSS)*(1 + tanh(12*sin(2*pi*(0.5625e9*time + V(phase) - 0.25))))
bp180 P180 VSS V = 0.5*V(VDD,VSS)*(1 + tanh(12*sin(2*pi*(0.5625e9*time + V(phase) - 0.5))))
bp270 P270 VSS V = 0.5*V(VDD,VSS)*(1 + tanh(12*sin(2*pi*(0.5625e9*time + V(phase) - 0.75))))
bpclk PCLK VSS V = 0.5*V(VDD,VSS)*(1 + tanh(12*sin(2*pi*(0.5625e9*time + V(phase) - 0.125))))

* SUPPLY LOAD
* About 2 mA at 562.5 MHz and 0.70 V, growing with VREG and frequency like a ring's
bload VREG VSS I = 2m*V(VREG,VSS)/0.7*V(freq)/0.5625
cdecap VREG VSS 2p
.ends dravik_ring
