.subckt dravik_wcomp VDD VSS IB CLK VCTRL VLO VHI HI LO

* BIAS SINK
XMIB IB IB VDD VDD sg13_lv_pmos w=12u l=2u  ; terminates IB_WC, which the dynamic comparators do not need

* CLOCK BUFFER
XCK CLKI CLK VDD VSS sg13g2_buf_4  ; two tails and eight precharge gates

* COMPARATORS
* HI is set when VCTRL lies above VHI, LO when it lies below VLO.
XHI VDD VSS CLKI VCTRL VHI HI dravik_wcomp_half
XLO VDD VSS CLKI VLO VCTRL LO dravik_wcomp_half
.ends dravik_wcomp

.subckt dravik_wcomp_half VDD VSS CLK INP INN Q

* STRONGARM
XMT TL CLK VSS VSS sg13_lv_nmos w=8u l=0.13u  ; tail, fast common-source discharge
XM1 DP INP TL VSS sg13_lv_nmos w=20u l=2u ng=4  ; area for a 5 mV offset at 3 sigma
XM2 DN INN TL VSS sg13_lv_nmos w=20u l=2u ng=4  ; matches XM1
XM3 XP XN DP VSS sg13_lv_nmos w=4u l=0.5u  ; latch, long against its own offset
XM4 XN XP DN VSS sg13_lv_nmos w=4u l=0.5u  ; matches XM3
XM5 XP XN VDD VDD sg13_lv_pmos w=2u l=0.5u  ; latch, long against its own offset
XM6 XN XP VDD VDD sg13_lv_pmos w=2u l=0.5u  ; matches XM5

* PRECHARGE
XM7 XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  ; resets within the low phase
XM8 XN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches XM7
XM9 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  ; clears the pair's drains, so no decision carries over
XM10 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches XM9

* SET-RESET LATCH
* Equal inverters load XP and XN whatever the latch holds, since a gate input of the latch would
* load them by its state and give the comparator a hysteresis of about 5 mV.
XIP SP XP VDD VSS sg13g2_inv_1
XIN SN XN VDD VSS sg13g2_inv_1
XS QB SP Q VDD VSS sg13g2_nor2_1
XR Q SN QB VDD VSS sg13g2_nor2_1
.ends dravik_wcomp_half
