.subckt dravik_lpf VCTRL VSS

* ZERO RESISTOR
XR1 VCTRL NZ VSS rppd w=1u l=38.65u ; 10 kOhm, 1 um wide like the bias's V/R resistor

* INTEGRATING CAPACITOR
* C1 is twelve 7.5 pF units, because one 90 pF plate would be far outside the model's 75 um side.
XC1A NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1B NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1C NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1D NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1E NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1F NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1G NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1H NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1I NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1J NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1K NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit
XC1L NZ VSS cap_cmim w=70.7u l=70.7u ; 7.5 pF unit

* RIPPLE CAPACITOR
XC2 VCTRL VSS cap_cmim w=57.7u l=57.7u ; 5 pF
Cnz NZ VSS 20f ; strap joining the C1 units, 100 um
.ends dravik_lpf
