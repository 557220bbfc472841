.subckt dravik_cp VDD VSS IB IBT UP UPB DN DNB ICP1 ICP0 PRESET VSET_SEL1 VSET_SEL0 VLO VPRE VHI VCTRL

* FIXED BIAS
* IB from dravik_bias feeds the cascode bias and the preset buffer, so both are up before VREG.
XMPD IB IB VDD VDD sg13_lv_pmos w=4u l=8u m=41 ; 0.244 uA a unit at 10 uA
Cib IB VSS 30f ; bias gate line to the cascode bias and the preset buffer, 150 um

* PMOS MIRROR
* IBT from dravik_icpbias follows the ring's gain and feeds the legs alone.
* Every PMOS source is a multiple of one unit (w=4u l=8u), so the legs ratio exactly.
* The settings are 15, 18, 22 and 27 units. Three legs switch in as a thermometer, so each
* setting sits about 1.22 times above the one below.
XMPDT IBT IBT VDD VDD sg13_lv_pmos w=4u l=8u m=41 ; same unit as the legs, 1.875 times the leg current in 41 units
XMPU0 PSRC IBT VDD VDD sg13_lv_pmos w=4u l=8u m=15 ; base leg, long for output resistance
XMPUA PSRC PBA VDD VDD sg13_lv_pmos w=4u l=8u m=3 ; on from setting 1
XMPUB PSRC PBB VDD VDD sg13_lv_pmos w=4u l=8u m=4 ; on from setting 2
XMPUC PSRC PBC VDD VDD sg13_lv_pmos w=4u l=8u m=5 ; on at setting 3
XMPF0 PFEED IBT VDD VDD sg13_lv_pmos w=4u l=8u m=15 ; feed legs copy the UP legs
XMPFA PFEED PBA VDD VDD sg13_lv_pmos w=4u l=8u m=3
XMPFB PFEED PBB VDD VDD sg13_lv_pmos w=4u l=8u m=4
XMPFC PFEED PBC VDD VDD sg13_lv_pmos w=4u l=8u m=5
Cibt IBT VSS 30f ; tracked gate line over the mirror array, 150 um

* LEG DECODE
XIICP1 ICP1B ICP1 VDD VSS sg13g2_inv_1
XNOA ENAB ICP1 ICP0 VDD VSS sg13g2_nor2_1
XIENA ENA ENAB VDD VSS sg13g2_inv_1
XNAC ENCB ICP1 ICP0 VDD VSS sg13g2_nand2_1
XIENC ENC ENCB VDD VSS sg13g2_inv_1

* LEG SELECT
* A switched leg is turned off at its gate, so no series switch takes headroom.
XMTAN PBA ENA IBT VSS sg13_lv_nmos w=0.5u l=0.13u ; gate line only, carries no DC current
XMTAP PBA ENAB IBT VDD sg13_lv_pmos w=0.5u l=0.13u ; gate line only
XMOA PBA ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; parks the leg gate at VDD
XMTBN PBB ICP1 IBT VSS sg13_lv_nmos w=0.5u l=0.13u
XMTBP PBB ICP1B IBT VDD sg13_lv_pmos w=0.5u l=0.13u
XMOB PBB ICP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMTCN PBC ENC IBT VSS sg13_lv_nmos w=0.5u l=0.13u
XMTCP PBC ENCB IBT VDD sg13_lv_pmos w=0.5u l=0.13u
XMOC PBC ENC VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* NMOS MIRROR
* XRLIFT raises NFEED toward VCTRL, so the feed legs see nearly the drain voltage of the UP legs.
XMPFS NFEED VSS PFEED VDD sg13_lv_pmos w=1u l=0.13u ; always-on copy of XMSU
XRLIFT NFEED NA VSS rppd w=1u l=100u ; 26 kOhm, 31 kOhm pushed the feed legs out of saturation at setting 3, ff and 125 C
XMNDC NA NCG NM VSS sg13_lv_nmos w=32u l=8u ; cascode, long against DIBL, its W/L of 4 keeps its saturation voltage under NA less NM at 125 C
XMNDB NM NA VSS VSS sg13_lv_nmos w=16u l=32u ; 512 um2 for 0.17 mV of threshold spread, which sets most of the UP-DN match
XMNOC NSRC NCG NMO VSS sg13_lv_nmos w=32u l=8u ; output cascode, same as XMNDC
XMNOB NMO NA VSS VSS sg13_lv_nmos w=16u l=32u ; DN source, same as XMNDB

* CASCODE BIAS
* NCG sits one cascode Vgs above about 0.30 V, so the bottom devices stay saturated and the
* diode-side cascode keeps about 0.1 V of drain voltage at ff 125 C.
XMPC NCG IB VDD VDD sg13_lv_pmos w=4u l=8u m=20 ; 4.9 uA, same unit as the pump legs
XMNCB NCG NCG NCS VSS sg13_lv_nmos w=32u l=8u ; same as XMNDC, whose density it meets at setting 2
XRCB NCS VSS VSS rppd w=1u l=240u ; 62 kOhm, 0.30 V at 4.9 uA, so the long bottom devices stay saturated at 125 C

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
XMAT ATAIL NA VSS VSS sg13_lv_nmos w=8u l=16u m=2 ; tail at about twice the pump current, the bottom devices' W/L at a quarter of their gate area
XCDUMP DUMP VSS cap_cmim w=12u l=12u ; 0.2 pF dominant pole of the buffer

* LEVEL DECODE
* The selects alone pick the tap, so the buffer's input already sits on it when PRESET rises.
* Code 3 selects VHI, as code 2 does.
XIS1 SEL1B VSET_SEL1 VDD VSS sg13g2_inv_1
XIS0 SEL0B VSET_SEL0 VDD VSS sg13g2_inv_1
XNLO LOB SEL1B SEL0B VDD VSS sg13g2_nand2_1
XNPRE PREB SEL1B VSET_SEL0 VDD VSS sg13g2_nand2_1
XILO LO LOB VDD VSS sg13g2_inv_1
XIPRE PRE PREB VDD VSS sg13g2_inv_1

* LEVEL SWITCHES
* The ladder sees only these switches and the buffer's gate, so no charging current drags a tap.
XMLN BIN LO VLO VSS sg13_lv_nmos w=0.5u l=0.13u ; charges only a gate, small for low kick into the tap
XMLP BIN LOB VLO VDD sg13_lv_pmos w=0.5u l=0.13u
XMPN BIN PRE VPRE VSS sg13_lv_nmos w=0.5u l=0.13u
XMPP BIN PREB VPRE VDD sg13_lv_pmos w=0.5u l=0.13u
XMHN BIN VSET_SEL1 VHI VSS sg13_lv_nmos w=0.5u l=0.13u
XMHP BIN SEL1B VHI VDD sg13_lv_pmos w=0.5u l=0.13u
Cbin BIN VSS 5f ; input line from the three switches, 25 um

* PRESET TIMING
* The output switch and the feedback from VCTRL open one and two gate delays after PRESET
* falls, and the feedback from the buffer's own output closes after that.
XIPA PRB PRESET VDD VSS sg13g2_inv_1
XIPB PRD PRB VDD VSS sg13g2_inv_1
XIPC OWNB PRD VDD VSS sg13g2_inv_1
XIPD OWN OWNB VDD VSS sg13g2_inv_1

* PRESET BUFFER BIAS
* A stacked diode gives the sink's cascode gate, so the sink's lower device sits at the diode's
* drain voltage and copies the leg whatever VCTRL.
XMBP BC IB VDD VDD sg13_lv_pmos w=4u l=8u m=5 ; 1.22 uA, same unit as the pump legs
XMBC BC BC BN VSS sg13_lv_nmos w=2u l=1u ; cascode diode
XMBN BN BN VSS VSS sg13_lv_nmos w=2u l=8u ; unit of the buffer's mirrors, long against DIBL

* PRESET BUFFER
* Two-stage unity-gain amplifier. While PRESET is high its loop runs through the output switch
* to VCTRL, so the switch's resistance leaves no error, and one buffer sets all three levels, so
* its offset cancels in VHI - VLO. Outside the preset it follows the tap on its own output, so
* the open switches see only the drift window across them and release moves nothing inside it.
* From VCTRL at 0 V the tail slews XMOP's gate for about 1 us while XMOP holds VCTRL near the
* supply, and C1 charges through R to near VPRE in that time. Much less and C1 is left to charge
* against the buffer's output impedance, which is inductive and slow to settle.
XMIT BT BN VSS VSS sg13_lv_nmos w=2u l=8u m=2 ; tail, 2.44 uA
XMIF BD FB BT VSS sg13_lv_nmos w=8u l=4u ; feedback input, weak inversion so its tail keeps headroom at VLO
XMII BX BIN BT VSS sg13_lv_nmos w=8u l=4u ; same as XMIF
XMLD BD BD VDD VDD sg13_lv_pmos w=8u l=2u ; mirror load, wide so the input pair keeps its drain voltage at VHI, ss and 125 C
XMLX BX BD VDD VDD sg13_lv_pmos w=8u l=2u ; same as XMLD
XMOP BOUT BX VDD VDD sg13_lv_pmos w=8u l=2u m=30 ; 36.6 uA at the load's density, so no systematic offset, and a gate large enough to hold the start's slew for 1 us
XMONC BOUT BC BS VSS sg13_lv_nmos w=2u l=1u m=30 ; sink cascode, same as XMBC
XMON BS BN VSS VSS sg13_lv_nmos w=2u l=8u m=30 ; 36.6 uA sink for XMOP's density, five times the 7.4 uA that a full window step draws
XCC BOUT BX cap_cmim w=26u l=26u ; 1 pF Miller capacitor, 2.9 MHz crossing against the 5 pF load pole

* FEEDBACK SELECT
XMFVN FB PRD VCTRL VSS sg13_lv_nmos w=0.5u l=0.13u ; drives only a gate
XMFVP FB PRB VCTRL VDD sg13_lv_pmos w=0.5u l=0.13u
XMFON FB OWNB BOUT VSS sg13_lv_nmos w=0.5u l=0.13u
XMFOP FB OWN BOUT VDD sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT SWITCH
XMSON VCTRL PRD BOUT VSS sg13_lv_nmos w=4u l=0.13u ; wide, inside the buffer's loop
XMSOP VCTRL PRB BOUT VDD sg13_lv_pmos w=4u l=0.13u
Cbout BOUT VSS 5f ; buffer output to the switch, 25 um
.ends dravik_cp
