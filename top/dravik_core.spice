.subckt dravik_core VDD VSS EN EN_LDO RSTB REF HOLD PRESET VSET_SEL1 VSET_SEL0 ICP1 ICP0
+ B5 B4 B3 B2 B1 B0 N3 N2 N1 N0 M1 M0 DIV OUT WCLK HI LO

* BIAS
xbias VDD VSS EN VLO VPRE VHI IB_CP IB_LDO IB_WC dravik_bias

* DETECTOR AND PUMP
xpfd VDD VSS REF DIV HOLD UP UPB DN DNB dravik_pfd
xcp VDD VSS IB_CP IBT UP UPB DN DNB ICP1 ICP0 PRESET VSET_SEL1 VSET_SEL0 VLO VPRE VHI VCTRL dravik_cp
xlpf VCTRL VSS dravik_lpf

* REGULATOR, PUMP BIAS AND RING
xldo VDD VSS EN_LDO IB_LDO VCTRL VREG dravik_ldo
xicpbias VREG VSS IBT dravik_icpbias
xring VREG VDD VSS B5 B4 B3 B2 B1 B0 P0 P90 P180 P270 PCLK dravik_ring

* PHASE-ROTATING DIVIDER
xphsel VDD VSS RSTB P0 P90 P180 P270 M1 M0 TC CKSEL dravik_phsel
xcount VDD VSS RSTB CKSEL N3 N2 N1 N0 TC DIV dravik_counter

* OUTPUT
xout VDD VSS PCLK OUT dravik_outbuf

* WINDOW COMPARATORS
xwcomp VDD VSS IB_WC WCLK VCTRL VLO VHI HI LO dravik_wcomp

* WIRE LOADS
* taps run about 40 um to the selector, 0.2 fF/um
cw_p0 P0 VSS 8f
cw_p90 P90 VSS 8f
cw_p180 P180 VSS 8f
cw_p270 P270 VSS 8f
* node-2 tap to the output buffer, 40 um
cw_pclk PCLK VSS 8f
* selector to counter, 20 um
cw_cksel CKSEL VSS 4f
* counter terminal count back to the selector, 20 um
cw_tc TC VSS 4f
* DIV back to the detector, 60 um
cw_div DIV VSS 12f
* control line from pump and filter to the regulator, 80 um
cw_vctrl VCTRL VSS 16f
* regulated supply strap to the ring, 40 um of wide metal
cw_vreg VREG VSS 20f
* detector outputs into the pump, 15 um
cw_up UP VSS 3f
cw_upb UPB VSS 3f
cw_dn DN VSS 3f
cw_dnb DNB VSS 3f
* bias lines, 100 um each
cw_ibcp IB_CP VSS 20f
cw_ibldo IB_LDO VSS 20f
cw_ibwc IB_WC VSS 20f
* tracked pump bias from the leg beside the regulator, 100 um
cw_ibt IBT VSS 20f
cw_vlo VLO VSS 20f
cw_vpre VPRE VSS 20f
cw_vhi VHI VSS 20f
* codes and controls from the logic, 100 um each
cw_ref REF VSS 20f
cw_hold HOLD VSS 20f
cw_preset PRESET VSS 20f
cw_vset_sel1 VSET_SEL1 VSS 20f
cw_vset_sel0 VSET_SEL0 VSS 20f
cw_icp1 ICP1 VSS 20f
cw_icp0 ICP0 VSS 20f
cw_rstb RSTB VSS 20f
cw_b5 B5 VSS 20f
cw_b4 B4 VSS 20f
cw_b3 B3 VSS 20f
cw_b2 B2 VSS 20f
cw_b1 B1 VSS 20f
cw_b0 B0 VSS 20f
cw_n3 N3 VSS 20f
cw_n2 N2 VSS 20f
cw_n1 N1 VSS 20f
cw_n0 N0 VSS 20f
cw_m1 M1 VSS 20f
cw_m0 M0 VSS 20f
* enables from the logic, 100 um each
cw_en EN VSS 20f
cw_en_ldo EN_LDO VSS 20f
* comparator clock and results to the logic, 100 um each
cw_wclk WCLK VSS 20f
cw_hi HI VSS 20f
cw_lo LO VSS 20f
.ends dravik_core
