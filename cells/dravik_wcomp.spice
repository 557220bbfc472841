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
* The inputs see only the gates of a pair that never switches. The cascodes, whose gates sit at
* VDD, keep the latch's kick on AP and AN off the pair's drains, so little of it reaches VCTRL
* or the ladder taps through the pair's gate-drain capacitance.
XMPT PT NB VSS VSS sg13_lv_nmos w=4u l=1u  ; tail, half the diode's current
XMP1 DN1 INP PT VSS sg13_lv_nmos w=20u l=2u ng=4  ; area for the offset, weak inversion for gain
XMP2 DP1 INN PT VSS sg13_lv_nmos w=20u l=2u ng=4  ; matches XMP1
XMC1 AN VDD DN1 VSS sg13_lv_nmos w=1u l=0.5u  ; cascode, narrow so its source sits low enough for it to stay saturated at ff and 125 C
XMC2 AP VDD DP1 VSS sg13_lv_nmos w=1u l=0.5u  ; matches XMC1
XRL1 VDD AN VSS rppd w=1u l=155u  ; 40 kOhm, the whole tail drops at most 0.35 V, so the cascodes stay saturated
XRL2 VDD AP VSS rppd w=1u l=155u  ; matches XRL1
XCA1 AN VSS cap_cmim w=16u l=16u  ; 0.4 pF soaks the latch's kick, so the cascode stays saturated, 16 ns pole with XRL1
XCA2 AP VSS cap_cmim w=16u l=16u  ; matches XCA1

* STRONGARM
XMT TL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u  ; tail, fast common-source discharge
XM1 DP AP TL VSS sg13_lv_nmos w=8u l=0.5u  ; its offset is divided by the preamplifier's gain of about 4
XM2 DN AN TL VSS sg13_lv_nmos w=8u l=0.5u  ; matches XM1
XM3 XP XN DP VSS sg13_lv_nmos w=2u l=0.5u  ; latch, long against its own offset
XM4 XN XP DN VSS sg13_lv_nmos w=2u l=0.5u  ; matches XM3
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
