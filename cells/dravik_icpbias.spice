.subckt dravik_icpbias VREG VSS IB

* THRESHOLD LEG
* The leg carries (VREG - VSG)/R_b, and the ring's tuning slope follows the same VREG minus a
* threshold, so the pump current tracks the ring's gain over process and temperature.
* The tracking depends on the finger width: the model gives the best fit for one 40 um finger,
* and a 4 um or 20 um finger leaves a wider spread.
XMPD Y Y VREG VREG sg13_lv_pmos w=40u l=0.26u ng=1 ; one 40 um finger at twice minimum length, whose VSG tracks the ring best
XRB Y VSS VSS rppd w=1u l=230u ; 60 kOhm, 1 um wide like the filter resistor, so Icp times R holds over the resistor corners
XCY VREG Y cap_cmim w=26u l=26u ; 1 pF holds the copy's VSG against the ring's ripple on VREG

* COPY INTO THE SINK
* A self-biased cascode holds the sink's lower device at the diode's drain voltage, so the copy
* stays exact with IB near VDD minus a PMOS VSG and the diode near one NMOS VGS.
XMPC NC Y VREG VREG sg13_lv_pmos w=40u l=0.26u ng=1 ; same finger as XMPD, 1 to 1
XRC NC NB VSS rppd w=1u l=77u ; 20 kOhm, lifts the cascode gates about 0.1 V above the diode
XMNK NB NC NS VSS sg13_lv_nmos w=1u l=0.5u m=8 ; cascode, same unit count as XMND
XMND NS NB VSS VSS sg13_lv_nmos w=1u l=2u m=8 ; long and narrow, in moderate inversion rather than weak
XRF NB NG VSS rppd w=1u l=38.65u ; 10 kOhm filter into the sink gates, carries no DC current
XCF NG VSS cap_cmim w=26u l=26u ; 1 pF, 16 MHz pole against the ring's 450 to 600 MHz ripple
XMNOK IB NC NO VSS sg13_lv_nmos w=1u l=0.5u m=15 ; output cascode, same unit as XMNK
XMNO NO NG VSS VSS sg13_lv_nmos w=1u l=2u m=15 ; 15 to 8, IB is 1.875 times the leg current
.ends dravik_icpbias
