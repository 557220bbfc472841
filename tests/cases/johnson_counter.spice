* Johnson-ring divider counter of two-phase flip-flops, whose N = 12 feedback traps states
.subckt johnson_counter VDD VSS RSTB CKSEL N3 N2 N1 N0 TC DIV

* RESET AND CLOCK
XMrstn rst RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static line, minimum
XMrstp rst RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMckn clock_b CKSEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ twelve transfer gates
XMckp clock_b CKSEL VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 2x n for mobility

* LENGTH DECODE
* A six-stage Johnson ring fed back from stage5 alone divides by 12. Adding
* stage4 gives 11, stage3 gives 10, and stage2 with stage4 gives 9. Only the four
* allowed codes are decoded, and N3 is not used.
XMl0a use3 N0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, static
XMl0b use3 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, static
XMl0c use3_p N0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, static
XMl0d use3 N2 use3_p VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, static
XMl1a use2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, static
XMl1b use2 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, static
XMl1c use2_p N1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, static
XMl1d use2 N2 use2_p VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, static

* FEEDBACK
* feedback = not(stage5 + N0 stage4 + use3 stage3 + use2 DIV + rst)
XMb0a feedback stage5 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ single, matches the pairs
XMb1a tap4 N0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb1b feedback stage4 tap4 VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb2a tap3 use3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb2b feedback stage3 tap3 VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb3a tap2 use2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb3b feedback DIV tap2 VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb4a feedback rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the data low in reset
XMb5a rise5 rst VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ five in series
XMb5b rise4 stage5 rise5 VDD sg13_lv_pmos w=1.2u l=0.13u $ five in series
XMb6a rise3 N0 rise4 VDD sg13_lv_pmos w=1.2u l=0.13u $ five in series
XMb6b rise3 stage4 rise4 VDD sg13_lv_pmos w=1.2u l=0.13u $ five in series
XMb7a rise2 use3 rise3 VDD sg13_lv_pmos w=1.2u l=0.13u $ five in series
XMb7b rise2 stage3 rise3 VDD sg13_lv_pmos w=1.2u l=0.13u $ five in series
XMb8a feedback use2 rise2 VDD sg13_lv_pmos w=1.2u l=0.13u $ five in series
XMb8b feedback DIV rise2 VDD sg13_lv_pmos w=1.2u l=0.13u $ five in series

* JOHNSON RING
* stage2 drives DIV itself, so DIV is retimed by CKSEL with no extra stage.
* stage0
XMs0a feedback clock_b master0 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs0b feedback CKSEL master0 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs0c inner0 master0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs0d inner0 master0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMs0e inner0 CKSEL slave0 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs0f inner0 clock_b slave0 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs0g stage0 slave0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs0h stage0 slave0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs0i slave0 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, no fight once the data is 0

* stage1
XMs1a stage0 clock_b master1 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs1b stage0 CKSEL master1 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs1c inner1 master1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs1d inner1 master1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMs1e inner1 CKSEL slave1 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs1f inner1 clock_b slave1 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs1g stage1 slave1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs1h stage1 slave1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs1i slave1 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, no fight once the data is 0

* stage2
XMs2a stage1 clock_b master2 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs2b stage1 CKSEL master2 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs2c inner2 master2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs2d inner2 master2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMs2e inner2 CKSEL slave2 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs2f inner2 clock_b slave2 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs2g DIV slave2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ detector clock pin and 60 um of wire
XMs2h DIV slave2 VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMs2i slave2 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, no fight once the data is 0

* stage3
XMs3a DIV clock_b master3 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs3b DIV CKSEL master3 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs3c inner3 master3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs3d inner3 master3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMs3e inner3 CKSEL slave3 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs3f inner3 clock_b slave3 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs3g stage3 slave3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs3h stage3 slave3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs3i slave3 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, no fight once the data is 0

* stage4
XMs4a stage3 clock_b master4 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs4b stage3 CKSEL master4 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs4c inner4 master4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs4d inner4 master4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMs4e inner4 CKSEL slave4 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs4f inner4 clock_b slave4 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs4g stage4 slave4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs4h stage4 slave4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs4i slave4 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, no fight once the data is 0

* stage5
XMs5a stage4 clock_b master5 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs5b stage4 CKSEL master5 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs5c inner5 master5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs5d inner5 master5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMs5e inner5 CKSEL slave5 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs5f inner5 clock_b slave5 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs5g stage5 slave5 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs5h stage5 slave5 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs5i slave5 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, no fight once the data is 0

* TERMINAL COUNT
* TC is high for the one cycle after the all-zero state. slave0 is stage0
* inverted and holds while CKSEL is low, which is enough for a gate input.
XMc0a TC slave0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ nor2, drives the selector
XMc0b TC stage1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ nor2
XMc0c tc_p slave0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ nor2, series pair
XMc0d TC stage1 tc_p VDD sg13_lv_pmos w=0.84u l=0.13u $ nor2, series pair
.ends johnson_counter
