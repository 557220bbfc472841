.subckt dravik_ring VREG VDD VSS B5 B4 B3 B2 B1 B0 P0 P90 P180 P270 PCLK

* STAGE 1  (inputs crossed, closing the loop)
XMP1 n1 n4b VREG VREG sg13_lv_pmos w=6u l=0.13u  ; min length, 720 MHz at ss with the wire loads
XMN1 n1 n4b VSS VSS sg13_lv_nmos w=3u l=0.26u  ; 2x min length for flicker
XMP1b n1b n4 VREG VREG sg13_lv_pmos w=6u l=0.13u  ; min length, 720 MHz at ss with the wire loads
XMN1b n1b n4 VSS VSS sg13_lv_nmos w=3u l=0.26u  ; 2x min length for flicker
XMLP1 n1 n1b VREG VREG sg13_lv_pmos w=3.6u l=0.13u  ; 0.6 of the stage, breaks the common-mode state
XMLN1 n1 n1b VSS VSS sg13_lv_nmos w=1.8u l=0.26u  ; 0.6 of the stage, breaks the common-mode state
XMLP1b n1b n1 VREG VREG sg13_lv_pmos w=3.6u l=0.13u  ; mirror of XMLP1
XMLN1b n1b n1 VSS VSS sg13_lv_nmos w=1.8u l=0.26u  ; mirror of XMLN1

* STAGE 2
XMP2 n2 n1 VREG VREG sg13_lv_pmos w=6u l=0.13u  ; min length, 720 MHz at ss with the wire loads
XMN2 n2 n1 VSS VSS sg13_lv_nmos w=3u l=0.26u  ; 2x min length for flicker
XMP2b n2b n1b VREG VREG sg13_lv_pmos w=6u l=0.13u  ; min length, 720 MHz at ss with the wire loads
XMN2b n2b n1b VSS VSS sg13_lv_nmos w=3u l=0.26u  ; 2x min length for flicker
XMLP2 n2 n2b VREG VREG sg13_lv_pmos w=3.6u l=0.13u  ; 0.6 of the stage, breaks the common-mode state
XMLN2 n2 n2b VSS VSS sg13_lv_nmos w=1.8u l=0.26u  ; 0.6 of the stage, breaks the common-mode state
XMLP2b n2b n2 VREG VREG sg13_lv_pmos w=3.6u l=0.13u  ; mirror of XMLP2
XMLN2b n2b n2 VSS VSS sg13_lv_nmos w=1.8u l=0.26u  ; mirror of XMLN2

* STAGE 3
XMP3 n3 n2 VREG VREG sg13_lv_pmos w=6u l=0.13u  ; min length, 720 MHz at ss with the wire loads
XMN3 n3 n2 VSS VSS sg13_lv_nmos w=3u l=0.26u  ; 2x min length for flicker
XMP3b n3b n2b VREG VREG sg13_lv_pmos w=6u l=0.13u  ; min length, 720 MHz at ss with the wire loads
XMN3b n3b n2b VSS VSS sg13_lv_nmos w=3u l=0.26u  ; 2x min length for flicker
XMLP3 n3 n3b VREG VREG sg13_lv_pmos w=3.6u l=0.13u  ; 0.6 of the stage, breaks the common-mode state
XMLN3 n3 n3b VSS VSS sg13_lv_nmos w=1.8u l=0.26u  ; 0.6 of the stage, breaks the common-mode state
XMLP3b n3b n3 VREG VREG sg13_lv_pmos w=3.6u l=0.13u  ; mirror of XMLP3
XMLN3b n3b n3 VSS VSS sg13_lv_nmos w=1.8u l=0.26u  ; mirror of XMLN3

* STAGE 4
XMP4 n4 n3 VREG VREG sg13_lv_pmos w=6u l=0.13u  ; min length, 720 MHz at ss with the wire loads
XMN4 n4 n3 VSS VSS sg13_lv_nmos w=3u l=0.26u  ; 2x min length for flicker
XMP4b n4b n3b VREG VREG sg13_lv_pmos w=6u l=0.13u  ; min length, 720 MHz at ss with the wire loads
XMN4b n4b n3b VSS VSS sg13_lv_nmos w=3u l=0.26u  ; 2x min length for flicker
XMLP4 n4 n4b VREG VREG sg13_lv_pmos w=3.6u l=0.13u  ; 0.6 of the stage, breaks the common-mode state
XMLN4 n4 n4b VSS VSS sg13_lv_nmos w=1.8u l=0.26u  ; 0.6 of the stage, breaks the common-mode state
XMLP4b n4b n4 VREG VREG sg13_lv_pmos w=3.6u l=0.13u  ; mirror of XMLP4
XMLN4b n4b n4 VSS VSS sg13_lv_nmos w=1.8u l=0.26u  ; mirror of XMLN4

* BAND SWITCH DRIVERS
XMBP5 g5 B5 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; drives 8 switch gates
XMBN5 g5 B5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; drives 8 switch gates
XMBP4 g4 B4 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; drives 8 switch gates
XMBN4 g4 B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; drives 8 switch gates
XMBP3 g3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; drives 8 switch gates
XMBN3 g3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; drives 8 switch gates
XMBP2 g2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; drives 8 switch gates
XMBN2 g2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; drives 8 switch gates
XMBP1 g1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; drives 8 switch gates
XMBN1 g1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; drives 8 switch gates
XMBP0 g0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; drives 8 switch gates
XMBN0 g0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; drives 8 switch gates

* BANDS ON N1
XCn1_5 n1 sn1_5 cap_cmim w=4.56u l=14.24u  ; 32 units, folded to the bank width
XMSn1_5 sn1_5 g5 VSS VSS sg13_lv_nmos w=3.36u l=0.13u  ; 0.105 um a unit, light off-state drain
XCn1_4 n1 sn1_4 cap_cmim w=4.56u l=7.12u  ; 16 units
XMSn1_4 sn1_4 g4 VSS VSS sg13_lv_nmos w=1.68u l=0.13u  ; 0.105 um a unit
XCn1_3 n1 sn1_3 cap_cmim w=4.56u l=3.56u  ; 8 units
XMSn1_3 sn1_3 g3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u  ; 0.105 um a unit
XCn1_2 n1 sn1_2 cap_cmim w=2.28u l=3.56u  ; 4 units
XMSn1_2 sn1_2 g2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u  ; 0.105 um a unit
XCn1_1 n1 sn1_1 cap_cmim w=1.14u l=3.56u  ; 2 units
XMSn1_1 sn1_1 g1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u  ; 0.105 um a unit
XCn1_0 n1 sn1_0 cap_cmim w=1.14u l=1.78u  ; unit, above MIM.f, keeps band 0 under 450 MHz at ff
XMSn1_0 sn1_0 g0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; min width, keeps the off-state drain small

* BANDS ON N2
XCn2_5 n2 sn2_5 cap_cmim w=4.56u l=14.24u  ; 32 units, folded to the bank width
XMSn2_5 sn2_5 g5 VSS VSS sg13_lv_nmos w=3.36u l=0.13u  ; 0.105 um a unit, light off-state drain
XCn2_4 n2 sn2_4 cap_cmim w=4.56u l=7.12u  ; 16 units
XMSn2_4 sn2_4 g4 VSS VSS sg13_lv_nmos w=1.68u l=0.13u  ; 0.105 um a unit
XCn2_3 n2 sn2_3 cap_cmim w=4.56u l=3.56u  ; 8 units
XMSn2_3 sn2_3 g3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u  ; 0.105 um a unit
XCn2_2 n2 sn2_2 cap_cmim w=2.28u l=3.56u  ; 4 units
XMSn2_2 sn2_2 g2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u  ; 0.105 um a unit
XCn2_1 n2 sn2_1 cap_cmim w=1.14u l=3.56u  ; 2 units
XMSn2_1 sn2_1 g1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u  ; 0.105 um a unit
XCn2_0 n2 sn2_0 cap_cmim w=1.14u l=1.78u  ; unit, above MIM.f, keeps band 0 under 450 MHz at ff
XMSn2_0 sn2_0 g0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; min width, keeps the off-state drain small

* BANDS ON N3
XCn3_5 n3 sn3_5 cap_cmim w=4.56u l=14.24u  ; 32 units, folded to the bank width
XMSn3_5 sn3_5 g5 VSS VSS sg13_lv_nmos w=3.36u l=0.13u  ; 0.105 um a unit, light off-state drain
XCn3_4 n3 sn3_4 cap_cmim w=4.56u l=7.12u  ; 16 units
XMSn3_4 sn3_4 g4 VSS VSS sg13_lv_nmos w=1.68u l=0.13u  ; 0.105 um a unit
XCn3_3 n3 sn3_3 cap_cmim w=4.56u l=3.56u  ; 8 units
XMSn3_3 sn3_3 g3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u  ; 0.105 um a unit
XCn3_2 n3 sn3_2 cap_cmim w=2.28u l=3.56u  ; 4 units
XMSn3_2 sn3_2 g2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u  ; 0.105 um a unit
XCn3_1 n3 sn3_1 cap_cmim w=1.14u l=3.56u  ; 2 units
XMSn3_1 sn3_1 g1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u  ; 0.105 um a unit
XCn3_0 n3 sn3_0 cap_cmim w=1.14u l=1.78u  ; unit, above MIM.f, keeps band 0 under 450 MHz at ff
XMSn3_0 sn3_0 g0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; min width, keeps the off-state drain small

* BANDS ON N4
XCn4_5 n4 sn4_5 cap_cmim w=4.56u l=14.24u  ; 32 units, folded to the bank width
XMSn4_5 sn4_5 g5 VSS VSS sg13_lv_nmos w=3.36u l=0.13u  ; 0.105 um a unit, light off-state drain
XCn4_4 n4 sn4_4 cap_cmim w=4.56u l=7.12u  ; 16 units
XMSn4_4 sn4_4 g4 VSS VSS sg13_lv_nmos w=1.68u l=0.13u  ; 0.105 um a unit
XCn4_3 n4 sn4_3 cap_cmim w=4.56u l=3.56u  ; 8 units
XMSn4_3 sn4_3 g3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u  ; 0.105 um a unit
XCn4_2 n4 sn4_2 cap_cmim w=2.28u l=3.56u  ; 4 units
XMSn4_2 sn4_2 g2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u  ; 0.105 um a unit
XCn4_1 n4 sn4_1 cap_cmim w=1.14u l=3.56u  ; 2 units
XMSn4_1 sn4_1 g1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u  ; 0.105 um a unit
XCn4_0 n4 sn4_0 cap_cmim w=1.14u l=1.78u  ; unit, above MIM.f, keeps band 0 under 450 MHz at ff
XMSn4_0 sn4_0 g0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; min width, keeps the off-state drain small

* BANDS ON N1B
XCn1b_5 n1b sn1b_5 cap_cmim w=4.56u l=14.24u  ; 32 units, folded to the bank width
XMSn1b_5 sn1b_5 g5 VSS VSS sg13_lv_nmos w=3.36u l=0.13u  ; 0.105 um a unit, light off-state drain
XCn1b_4 n1b sn1b_4 cap_cmim w=4.56u l=7.12u  ; 16 units
XMSn1b_4 sn1b_4 g4 VSS VSS sg13_lv_nmos w=1.68u l=0.13u  ; 0.105 um a unit
XCn1b_3 n1b sn1b_3 cap_cmim w=4.56u l=3.56u  ; 8 units
XMSn1b_3 sn1b_3 g3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u  ; 0.105 um a unit
XCn1b_2 n1b sn1b_2 cap_cmim w=2.28u l=3.56u  ; 4 units
XMSn1b_2 sn1b_2 g2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u  ; 0.105 um a unit
XCn1b_1 n1b sn1b_1 cap_cmim w=1.14u l=3.56u  ; 2 units
XMSn1b_1 sn1b_1 g1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u  ; 0.105 um a unit
XCn1b_0 n1b sn1b_0 cap_cmim w=1.14u l=1.78u  ; unit, above MIM.f, keeps band 0 under 450 MHz at ff
XMSn1b_0 sn1b_0 g0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; min width, keeps the off-state drain small

* BANDS ON N2B
XCn2b_5 n2b sn2b_5 cap_cmim w=4.56u l=14.24u  ; 32 units, folded to the bank width
XMSn2b_5 sn2b_5 g5 VSS VSS sg13_lv_nmos w=3.36u l=0.13u  ; 0.105 um a unit, light off-state drain
XCn2b_4 n2b sn2b_4 cap_cmim w=4.56u l=7.12u  ; 16 units
XMSn2b_4 sn2b_4 g4 VSS VSS sg13_lv_nmos w=1.68u l=0.13u  ; 0.105 um a unit
XCn2b_3 n2b sn2b_3 cap_cmim w=4.56u l=3.56u  ; 8 units
XMSn2b_3 sn2b_3 g3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u  ; 0.105 um a unit
XCn2b_2 n2b sn2b_2 cap_cmim w=2.28u l=3.56u  ; 4 units
XMSn2b_2 sn2b_2 g2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u  ; 0.105 um a unit
XCn2b_1 n2b sn2b_1 cap_cmim w=1.14u l=3.56u  ; 2 units
XMSn2b_1 sn2b_1 g1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u  ; 0.105 um a unit
XCn2b_0 n2b sn2b_0 cap_cmim w=1.14u l=1.78u  ; unit, above MIM.f, keeps band 0 under 450 MHz at ff
XMSn2b_0 sn2b_0 g0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; min width, keeps the off-state drain small

* BANDS ON N3B
XCn3b_5 n3b sn3b_5 cap_cmim w=4.56u l=14.24u  ; 32 units, folded to the bank width
XMSn3b_5 sn3b_5 g5 VSS VSS sg13_lv_nmos w=3.36u l=0.13u  ; 0.105 um a unit, light off-state drain
XCn3b_4 n3b sn3b_4 cap_cmim w=4.56u l=7.12u  ; 16 units
XMSn3b_4 sn3b_4 g4 VSS VSS sg13_lv_nmos w=1.68u l=0.13u  ; 0.105 um a unit
XCn3b_3 n3b sn3b_3 cap_cmim w=4.56u l=3.56u  ; 8 units
XMSn3b_3 sn3b_3 g3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u  ; 0.105 um a unit
XCn3b_2 n3b sn3b_2 cap_cmim w=2.28u l=3.56u  ; 4 units
XMSn3b_2 sn3b_2 g2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u  ; 0.105 um a unit
XCn3b_1 n3b sn3b_1 cap_cmim w=1.14u l=3.56u  ; 2 units
XMSn3b_1 sn3b_1 g1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u  ; 0.105 um a unit
XCn3b_0 n3b sn3b_0 cap_cmim w=1.14u l=1.78u  ; unit, above MIM.f, keeps band 0 under 450 MHz at ff
XMSn3b_0 sn3b_0 g0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; min width, keeps the off-state drain small

* BANDS ON N4B
XCn4b_5 n4b sn4b_5 cap_cmim w=4.56u l=14.24u  ; 32 units, folded to the bank width
XMSn4b_5 sn4b_5 g5 VSS VSS sg13_lv_nmos w=3.36u l=0.13u  ; 0.105 um a unit, light off-state drain
XCn4b_4 n4b sn4b_4 cap_cmim w=4.56u l=7.12u  ; 16 units
XMSn4b_4 sn4b_4 g4 VSS VSS sg13_lv_nmos w=1.68u l=0.13u  ; 0.105 um a unit
XCn4b_3 n4b sn4b_3 cap_cmim w=4.56u l=3.56u  ; 8 units
XMSn4b_3 sn4b_3 g3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u  ; 0.105 um a unit
XCn4b_2 n4b sn4b_2 cap_cmim w=2.28u l=3.56u  ; 4 units
XMSn4b_2 sn4b_2 g2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u  ; 0.105 um a unit
XCn4b_1 n4b sn4b_1 cap_cmim w=1.14u l=3.56u  ; 2 units
XMSn4b_1 sn4b_1 g1 VSS VSS sg13_lv_nmos w=0.21u l=0.13u  ; 0.105 um a unit
XCn4b_0 n4b sn4b_0 cap_cmim w=1.14u l=1.78u  ; unit, above MIM.f, keeps band 0 under 450 MHz at ff
XMSn4b_0 sn4b_0 g0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; min width, keeps the off-state drain small

* TAP BUFFERS
* Each pair shares one differential level shifter. The node-2 pair drives PCLK for the output
* buffer and the node-4 pair is a dummy, so every ring node carries the same load and the four
* selector taps share none.
XMTn1 xn1 n1 VSS VSS sg13_lv_nmos w=3u l=0.13u  ; beats its load with 0.84 V on the gate, ss and -40 C
XMUn1 xn1 xn1b VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; cross-coupled load, weak enough for ss and 0.84 V
XMOPn1 P0 xn1 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; weak, delays the rise to match the late fall
XMONn1 P0 xn1 VSS VSS sg13_lv_nmos w=2u l=0.13u  ; strong, catches the rise of the shifter node early
XMKPn1 P0 P180 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; weak latch keeps the pair complementary
XMKNn1 P0 P180 VSS VSS sg13_lv_nmos w=0.25u l=0.13u  ; weak latch keeps the pair complementary
XMTn1b xn1b n1b VSS VSS sg13_lv_nmos w=3u l=0.13u  ; matches XMTn1
XMUn1b xn1b xn1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; matches XMUn1
XMOPn1b P180 xn1b VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches XMOPn1
XMONn1b P180 xn1b VSS VSS sg13_lv_nmos w=2u l=0.13u  ; matches XMONn1
XMKPn1b P180 P0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; matches XMKPn1
XMKNn1b P180 P0 VSS VSS sg13_lv_nmos w=0.25u l=0.13u  ; matches XMKNn1

XMTn3 xn3 n3 VSS VSS sg13_lv_nmos w=3u l=0.13u  ; beats its load with 0.84 V on the gate, ss and -40 C
XMUn3 xn3 xn3b VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; cross-coupled load, weak enough for ss and 0.84 V
XMOPn3 P90 xn3 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; weak, delays the rise to match the late fall
XMONn3 P90 xn3 VSS VSS sg13_lv_nmos w=2u l=0.13u  ; strong, catches the rise of the shifter node early
XMKPn3 P90 P270 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; weak latch keeps the pair complementary
XMKNn3 P90 P270 VSS VSS sg13_lv_nmos w=0.25u l=0.13u  ; weak latch keeps the pair complementary
XMTn3b xn3b n3b VSS VSS sg13_lv_nmos w=3u l=0.13u  ; matches XMTn3
XMUn3b xn3b xn3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; matches XMUn3
XMOPn3b P270 xn3b VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches XMOPn3
XMONn3b P270 xn3b VSS VSS sg13_lv_nmos w=2u l=0.13u  ; matches XMONn3
XMKPn3b P270 P90 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; matches XMKPn3
XMKNn3b P270 P90 VSS VSS sg13_lv_nmos w=0.25u l=0.13u  ; matches XMKNn3

XMTn2 xn2 n2 VSS VSS sg13_lv_nmos w=3u l=0.13u  ; beats its load with 0.84 V on the gate, ss and -40 C
XMUn2 xn2 xn2b VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; cross-coupled load, weak enough for ss and 0.84 V
XMOPn2 PCLK xn2 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; weak, delays the rise to match the late fall
XMONn2 PCLK xn2 VSS VSS sg13_lv_nmos w=2u l=0.13u  ; strong, catches the rise of the shifter node early
XMKPn2 PCLK d2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; weak latch keeps the pair complementary
XMKNn2 PCLK d2b VSS VSS sg13_lv_nmos w=0.25u l=0.13u  ; weak latch keeps the pair complementary
XMTn2b xn2b n2b VSS VSS sg13_lv_nmos w=3u l=0.13u  ; matches XMTn2
XMUn2b xn2b xn2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; matches XMUn2
XMOPn2b d2b xn2b VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches XMOPn2
XMONn2b d2b xn2b VSS VSS sg13_lv_nmos w=2u l=0.13u  ; matches XMONn2
XMKPn2b d2b PCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; matches XMKPn2
XMKNn2b d2b PCLK VSS VSS sg13_lv_nmos w=0.25u l=0.13u  ; matches XMKNn2

XMTn4 xn4 n4 VSS VSS sg13_lv_nmos w=3u l=0.13u  ; beats its load with 0.84 V on the gate, ss and -40 C
XMUn4 xn4 xn4b VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; cross-coupled load, weak enough for ss and 0.84 V
XMOPn4 d4 xn4 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; weak, delays the rise to match the late fall
XMONn4 d4 xn4 VSS VSS sg13_lv_nmos w=2u l=0.13u  ; strong, catches the rise of the shifter node early
XMKPn4 d4 d4b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; weak latch keeps the pair complementary
XMKNn4 d4 d4b VSS VSS sg13_lv_nmos w=0.25u l=0.13u  ; weak latch keeps the pair complementary
XMTn4b xn4b n4b VSS VSS sg13_lv_nmos w=3u l=0.13u  ; matches XMTn4
XMUn4b xn4b xn4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; matches XMUn4
XMOPn4b d4b xn4b VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches XMOPn4
XMONn4b d4b xn4b VSS VSS sg13_lv_nmos w=2u l=0.13u  ; matches XMONn4
XMKPn4b d4b d4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; matches XMKPn4
XMKNn4b d4b d4 VSS VSS sg13_lv_nmos w=0.25u l=0.13u  ; matches XMKNn4

* WIRE LOADS
* ring nodes, about 50 um each at 0.2 fF/um: up the bank, to the next stage, latch and tap
CWn1 n1 VSS 10f
CWn1b n1b VSS 10f
CWn2 n2 VSS 10f
CWn2b n2b VSS 10f
CWn3 n3 VSS 10f
CWn3b n3b VSS 10f
CWn4 n4 VSS 10f
CWn4b n4b VSS 10f
* band gate lines, about 140 um past both bank rows
CWg5 g5 VSS 28f
CWg4 g4 VSS 28f
CWg3 g3 VSS 28f
CWg2 g2 VSS 28f
CWg1 g1 VSS 28f
CWg0 g0 VSS 28f
* shifter nodes and dummy tap outputs, about 5 um inside the stage tile
CWx1 xn1 VSS 1f
CWx1b xn1b VSS 1f
CWx2 xn2 VSS 1f
CWx2b xn2b VSS 1f
CWx3 xn3 VSS 1f
CWx3b xn3b VSS 1f
CWx4 xn4 VSS 1f
CWx4b xn4b VSS 1f
CWd2b d2b VSS 1f
CWd4 d4 VSS 1f
CWd4b d4b VSS 1f
.ends dravik_ring
