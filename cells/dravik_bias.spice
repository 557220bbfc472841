.subckt dravik_bias VDD VSS EN VLO VPRE VHI IB_CP IB_LDO IB_WC

* ENABLE
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; logic only
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; logic only

* CONSTANT-GM CORE
XMP1 NG PG VDD VDD sg13_lv_pmos w=12u l=2u  ; long for mirror accuracy
XMP2 PG PG VDD VDD sg13_lv_pmos w=12u l=2u  ; matches XMP1
XMN1 NG NG VSS VSS sg13_lv_nmos w=4u l=2u  ; unit device, moderate inversion at 10 uA
XMN2 PG NG NS VSS sg13_lv_nmos w=4u l=2u m=4  ; K = 4 against XMN1
XRS NS VSS VSS rppd w=1u l=38u  ; 10 kOhm sets the core current

* START-UP
XMSP SU ENB VDD VDD sg13_lv_pmos w=0.3u l=20u  ; weak pull-up, well under the core current
XMSN SU NG VSS VSS sg13_lv_nmos w=4u l=2u  ; mirrors the core, holds SU low once running
XMSK PG SU NG VSS sg13_lv_nmos w=1u l=0.5u  ; kicks current into the core from 0 V
XMSD SU ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; keeps the kick off while disabled

* POWER-DOWN
XMDP PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u  ; shuts the PMOS mirror
XMDN NG ENB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; grounds every NMOS mirror gate

* CORE OUTPUTS
XMOL IB_LDO NG VSS VSS sg13_lv_nmos w=4u l=2u  ; 1:1 with XMN1
XMOW IB_WC NG VSS VSS sg13_lv_nmos w=4u l=2u  ; 1:1 with XMN1

* REFERENCE LADDER
XMLS LTOP ENB VDD VDD sg13_lv_pmos w=10u l=0.13u  ; wide, so its on-resistance barely moves the taps
XRL4 LTOP VHI VSS rppd w=1u l=58.6u  ; 0.3875 of the ladder
XRL3 VHI VPRE VSS rppd w=1u l=4.25u  ; 0.0292 of the ladder
XRL2 VPRE VLO VSS rppd w=1u l=4.25u  ; 0.0292 of the ladder
XRL1 VLO VSS VSS rppd w=1u l=85.1u  ; 0.554 of the ladder, 40 kOhm in all

* TAP DECOUPLING
XCLO VLO VSS cap_cmim w=36u l=36u  ; 2 pF takes a comparator's kick with under 0.5 mV
XCPRE VPRE VSS cap_cmim w=36u l=36u  ; 2 pF, same for the preset tap
XCHI VHI VSS cap_cmim w=36u l=36u  ; 2 pF, same as XCLO

* V/R LEG AMPLIFIER
XMAT AT NG VSS VSS sg13_lv_nmos w=1u l=2u  ; tail, 2.5 uA from the core for a low loop crossover
XMAP XA VR AT VSS sg13_lv_nmos w=4u l=1u  ; input pair, sized for offset
XMAM OA VPRE AT VSS sg13_lv_nmos w=4u l=1u  ; matches XMAP
XMAD XA XA VDD VDD sg13_lv_pmos w=4u l=1u  ; load mirror
XMAO OA XA VDD VDD sg13_lv_pmos w=4u l=1u  ; matches XMAD
XCA VDD OA cap_cmim w=30u l=30u  ; dominant pole, 1.35 pF
XMAE OA EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; holds XMRP off while disabled

* V/R LEG
XMRP VR OA VDD VDD sg13_lv_pmos w=24u l=4u  ; forces VPRE on XRCP, long against channel-length modulation
XRCP VR VSS VSS rppd w=1u l=267u  ; VPRE / 10 uA, same 1 um width as the filter resistor
XMRM NCA OA VDD VDD sg13_lv_pmos w=24u l=4u  ; copies the leg current
XRCB NCA NCB VSS rppd w=1u l=77u  ; 20 kOhm self-bias for the cascode gates
XMRK NCB NCA NCC VSS sg13_lv_nmos w=4u l=1u  ; cascode, keeps the mirror drains equal
XMRN NCC NCB VSS VSS sg13_lv_nmos w=8u l=4u  ; mirror input
XMRL IB_CP NCA NCO VSS sg13_lv_nmos w=4u l=1u  ; cascode, matches XMRK
XMRO NCO NCB VSS VSS sg13_lv_nmos w=8u l=4u  ; 1:1 sink to the pump
XMRD NCA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; grounds the sink gates while disabled
.ends dravik_bias
