.subckt dravik_cp VDD VSS IB UP UPB DN DNB ICP1 ICP0 PRESET VSET_SEL1 VSET_SEL0 VLO VPRE VHI VCTRL

* PMOS MIRROR
* Every PMOS source is a multiple of one unit (w=4u l=8u), so the legs ratio exactly.
* The settings are 15, 18, 22 and 27 units. Three legs switch in as a thermometer, so each
* setting sits about 1.22 times above the one below.
XMPD IB IB VDD VDD sg13_lv_pmos w=4u l=8u m=41 ; 0.244 uA a unit, which puts setting 0 inside the gain band at ss -40 C
XMPU0 PSRC IB VDD VDD sg13_lv_pmos w=4u l=8u m=15 ; base leg, long for output resistance
XMPUA PSRC PBA VDD VDD sg13_lv_pmos w=4u l=8u m=3 ; on from setting 1
XMPUB PSRC PBB VDD VDD sg13_lv_pmos w=4u l=8u m=4 ; on from setting 2
XMPUC PSRC PBC VDD VDD sg13_lv_pmos w=4u l=8u m=5 ; on at setting 3
XMPF0 PFEED IB VDD VDD sg13_lv_pmos w=4u l=8u m=15 ; feed legs copy the UP legs
XMPFA PFEED PBA VDD VDD sg13_lv_pmos w=4u l=8u m=3
XMPFB PFEED PBB VDD VDD sg13_lv_pmos w=4u l=8u m=4
XMPFC PFEED PBC VDD VDD sg13_lv_pmos w=4u l=8u m=5
Cib IB VSS 30f ; bias gate line over the mirror array, 150 um

* LEG DECODE
XIICP1 ICP1B ICP1 VDD VSS sg13g2_inv_1
XNOA ENAB ICP1 ICP0 VDD VSS sg13g2_nor2_1
XIENA ENA ENAB VDD VSS sg13g2_inv_1
XNAC ENCB ICP1 ICP0 VDD VSS sg13g2_nand2_1
XIENC ENC ENCB VDD VSS sg13g2_inv_1

* LEG SELECT
* A switched leg is turned off at its gate, so no series switch takes headroom.
XMTAN PBA ENA IB VSS sg13_lv_nmos w=0.5u l=0.13u ; gate line only, carries no DC current
XMTAP PBA ENAB IB VDD sg13_lv_pmos w=0.5u l=0.13u ; gate line only
XMOA PBA ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; parks the leg gate at VDD
XMTBN PBB ICP1 IB VSS sg13_lv_nmos w=0.5u l=0.13u
XMTBP PBB ICP1B IB VDD sg13_lv_pmos w=0.5u l=0.13u
XMOB PBB ICP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMTCN PBC ENC IB VSS sg13_lv_nmos w=0.5u l=0.13u
XMTCP PBC ENCB IB VDD sg13_lv_pmos w=0.5u l=0.13u
XMOC PBC ENC VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* NMOS MIRROR
* XRLIFT raises NFEED toward VCTRL, so the feed legs see nearly the drain voltage of the UP legs.
XMPFS NFEED VSS PFEED VDD sg13_lv_pmos w=1u l=0.13u ; always-on copy of XMSU
XRLIFT NFEED NA VSS rppd w=1u l=120u ; 31 kOhm, about 0.2 V at setting 3, more pushes the feed legs out of saturation at ss
XMNDC NA NCG NM VSS sg13_lv_nmos w=8u l=2u ; cascode, long against DIBL, narrow so NA clears NM by its saturation voltage at 125 C
XMNDB NM NA VSS VSS sg13_lv_nmos w=1.5u l=2u ; narrow, so its gate clears the cascode's saturation voltage at ff 125 C
XMNOC NSRC NCG NMO VSS sg13_lv_nmos w=8u l=2u ; output cascode, same as XMNDC
XMNOB NMO NA VSS VSS sg13_lv_nmos w=1.5u l=2u ; DN source, same as XMNDB

* CASCODE BIAS
* NCG sits one cascode Vgs above about 0.23 V, so the bottom devices stay saturated and the
* diode-side cascode keeps about 0.1 V of drain voltage at ff 125 C.
XMPC NCG IB VDD VDD sg13_lv_pmos w=4u l=8u m=20 ; 4.9 uA, same unit as the pump legs
XMNCB NCG NCG NCS VSS sg13_lv_nmos w=8u l=2u ; same as XMNDC, whose density it meets at setting 2
XRCB NCS VSS VSS rppd w=1u l=185u ; 48 kOhm, 0.23 V at 4.9 uA

* STEERING SWITCHES
XMSU VCTRL UPB PSRC VDD sg13_lv_pmos w=1u l=0.13u ; small for low charge injection
XMSUD DUMP UP PSRC VDD sg13_lv_pmos w=1u l=0.13u ; same as XMSU
XMSD VCTRL DN NSRC VSS sg13_lv_nmos w=4u l=0.13u ; 4x XMSU, its gate drive is only VDD - VCTRL
XMSDD DUMP DNB NSRC VSS sg13_lv_nmos w=4u l=0.13u ; same as XMSD
Cdump DUMP VSS 10f ; dump line between the switches and the buffer, 50 um

* DUMP BUFFER
* Unity-gain five-transistor OTA. The tail mirrors twice the pump current, so the output can
* source or sink a whole pump current while one switch pair is steered to VCTRL.
XMAP AX VCTRL ATAIL VSS sg13_lv_nmos w=8u l=0.5u ; wide input pair, low gate drive at VLO
XMAN DUMP DUMP ATAIL VSS sg13_lv_nmos w=8u l=0.5u ; same as XMAP
XMAL AX AX VDD VDD sg13_lv_pmos w=2u l=1u ; mirror load
XMAO DUMP AX VDD VDD sg13_lv_pmos w=2u l=1u ; same as XMAL
XMAT ATAIL NA VSS VSS sg13_lv_nmos w=1.5u l=2u m=2 ; tail at twice the pump current
XCDUMP DUMP VSS cap_cmim w=12u l=12u ; 0.2 pF dominant pole of the buffer

* PRESET DECODE
* Code 3 selects VHI, as code 2 does.
XIS1 SEL1B VSET_SEL1 VDD VSS sg13g2_inv_1
XIS0 SEL0B VSET_SEL0 VDD VSS sg13g2_inv_1
XNLO LOB PRESET SEL1B SEL0B VDD VSS sg13g2_nand3_1
XNPRE PREB PRESET SEL1B VSET_SEL0 VDD VSS sg13g2_nand3_1
XNHI HIB PRESET VSET_SEL1 VDD VSS sg13g2_nand2_1
XILO LO LOB VDD VSS sg13g2_inv_1
XIPRE PRE PREB VDD VSS sg13g2_inv_1
XIHI HI HIB VDD VSS sg13g2_inv_1

* PRESET SWITCHES
XMLN VCTRL LO VLO VSS sg13_lv_nmos w=4u l=0.13u ; wide, neither device has much drive at 0.7 V
XMLP VCTRL LOB VLO VDD sg13_lv_pmos w=4u l=0.13u
XMPN VCTRL PRE VPRE VSS sg13_lv_nmos w=4u l=0.13u
XMPP VCTRL PREB VPRE VDD sg13_lv_pmos w=4u l=0.13u
XMHN VCTRL HI VHI VSS sg13_lv_nmos w=4u l=0.13u
XMHP VCTRL HIB VHI VDD sg13_lv_pmos w=4u l=0.13u
.ends dravik_cp
