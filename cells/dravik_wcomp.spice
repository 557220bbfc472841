.subckt dravik_wcomp VDD VSS IB CLK VCTRL VLO VHI HI LO

* BIAS
XMIB IB IB VDD VDD sg13_lv_pmos w=12u l=2u  ; receives IB_WC, about 10 uA at tt
XMIC NB IB VDD VDD sg13_lv_pmos w=12u l=2u  ; 1:1 copy into the NMOS diode
XMNB NB NB VSS VSS sg13_lv_nmos w=8u l=1u  ; diode for the preamplifier tails

* CLOCK BUFFER
XCK CLKI CLK VDD VSS sg13g2_buf_4  ; two tails and eight precharge gates

* COMPARATORS
* HI is set when VCTRL lies above VHI, LO when it lies below VLO.
XHI VDD VSS NB CLKI VCTRL VHI HI dravik_wcomp_half
XLO VDD VSS NB CLKI VLO VCTRL LO dravik_wcomp_half
.ends dravik_wcomp

.subckt dravik_wcomp_half VDD VSS NB CLK INP INN Q

* PREAMPLIFIER
* The inputs see only the gates of a pair that never switches. The loads are diodes with a
* weaker cross-coupled pair beside them, which raises the gain to about 10 while the outputs sit
* one PMOS gate drive below VDD, low enough that the latch's pair runs near weak inversion and
* its own offset refers to the input divided by the gain.
XMPT PT NB VSS VSS sg13_lv_nmos w=4u l=1u  ; tail, half the diode's current
XMP1 AN INP PT VSS sg13_lv_nmos w=40u l=2u ng=8  ; area for the offset, weak inversion for gain
XMP2 AP INN PT VSS sg13_lv_nmos w=40u l=2u ng=8  ; matches XMP1
XML1 AN AN VDD VDD sg13_lv_pmos w=10u l=4u  ; diode load, long for matching, 0.2 V of gate drive
XML2 AP AP VDD VDD sg13_lv_pmos w=10u l=4u  ; matches XML1
XMX1 AN AP VDD VDD sg13_lv_pmos w=7.5u l=4u  ; cross-coupled, 0.75 of the diode, so no hysteresis
XMX2 AP AN VDD VDD sg13_lv_pmos w=7.5u l=4u  ; matches XMX1
XCA1 AN VSS cap_cmim w=32u l=32u  ; 1.6 pF soaks the latch's kick before the pair passes it on
XCA2 AP VSS cap_cmim w=32u l=32u  ; matches XCA1

* STRONGARM
XMT TL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u  ; tail, fast common-source discharge
XM1 DP AP TL VSS sg13_lv_nmos w=8u l=0.5u  ; small for a small kick, offset divided by the preamplifier's gain
XM2 DN AN TL VSS sg13_lv_nmos w=8u l=0.5u  ; matches XM1
XM3 XP XN DP VSS sg13_lv_nmos w=8u l=1u  ; latch, its offset refers to the input at a fifth
XM4 XN XP DN VSS sg13_lv_nmos w=8u l=1u  ; matches XM3
XM5 XP XN VDD VDD sg13_lv_pmos w=1u l=0.5u  ; latch, long against its own offset
XM6 XN XP VDD VDD sg13_lv_pmos w=1u l=0.5u  ; matches XM5

* PRECHARGE
XM7 XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  ; resets within the low phase
XM8 XN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches XM7
XM9 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  ; clears the pair's drains, so no decision carries over
XM10 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches XM9

* SET-RESET LATCH
* Equal inverters load XP and XN whatever the latch holds, since a gate input of the latch would
* load them by its state and give the comparator a hysteresis.
XIP SP XP VDD VSS sg13g2_inv_1
XIN SN XN VDD VSS sg13g2_inv_1
XS QB SP Q VDD VSS sg13g2_nor2_1
XR Q SN QB VDD VSS sg13g2_nor2_1
.ends dravik_wcomp_half
