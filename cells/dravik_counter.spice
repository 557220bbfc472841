.subckt dravik_counter VDD VSS RSTB CKSEL N3 N2 N1 N0 TC DIV

* RESET AND CLOCK
XMrstn rst RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static line, minimum
XMrstp rst RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMckn clock_b CKSEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ twelve transfer gates
XMckp clock_b CKSEL VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 2x n for mobility

* LENGTH DECODE
* A six-stage Johnson ring divides by 12. Feedback from stage4 gives 10, and
* taking the nor of two adjacent stages drops one state for 11 and 9.
* N3 is 1 for every allowed ratio and is not used.
XMl0a n2_b N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static, minimum
XMl0b n2_b N2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static
XMl1a n10_p N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nand2, static
XMl1b n10 N0 n10_p VSS sg13_lv_nmos w=0.3u l=0.13u $ nand2, static
XMl1c n10 N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ nand2, static
XMl1d n10 N0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ nand2, static
XMl2a use5_p n2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nand2, static
XMl2b use5 n10 use5_p VSS sg13_lv_nmos w=0.3u l=0.13u $ nand2, static
XMl2c use5 n2_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ nand2, static
XMl2d use5 n10 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ nand2, static
XMl3a use3 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, static
XMl3b use3 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, static
XMl3c use3_p N1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, static
XMl3d use3 N2 use3_p VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, static

* FEEDBACK
* feedback = not(use5 stage5 + n2_b stage4 + use3 stage3 + rst)
XMb0a tap5 use5 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb0b feedback stage5 tap5 VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb1a tap4 n2_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb1b feedback stage4 tap4 VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb2a tap3 use3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb2b feedback stage3 tap3 VSS sg13_lv_nmos w=0.42u l=0.13u $ series pair
XMb3a feedback rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the data low in reset
XMb4a rise5 use5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ four in series
XMb4b rise5 stage5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ four in series
XMb5a rise4 n2_b rise5 VDD sg13_lv_pmos w=1.2u l=0.13u $ four in series
XMb5b rise4 stage4 rise5 VDD sg13_lv_pmos w=1.2u l=0.13u $ four in series
XMb6a rise3 use3 rise4 VDD sg13_lv_pmos w=1.2u l=0.13u $ four in series
XMb6b rise3 stage3 rise4 VDD sg13_lv_pmos w=1.2u l=0.13u $ four in series
XMb7a feedback rst rise3 VDD sg13_lv_pmos w=1.2u l=0.13u $ four in series

* JOHNSON RING
* stage0
XMs0a feedback clock_b master0 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs0b feedback CKSEL master0 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs0c inner0 master0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs0d inner0 master0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMs0e inner0 CKSEL slave0 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs0f inner0 clock_b slave0 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs0g stage0 slave0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs0h stage0 slave0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs0k master0 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, data is 0 in reset
XMs0l slave0 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds with the clock stopped

* stage1
XMs1a stage0 clock_b master1 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs1b stage0 CKSEL master1 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs1c inner1 master1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs1d inner1 master1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMs1e inner1 CKSEL slave1 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs1f inner1 clock_b slave1 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs1g stage1 slave1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs1h stage1 slave1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs1k master1 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, data is 0 in reset
XMs1l slave1 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds with the clock stopped

* stage2
XMs2a stage1 clock_b master2 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs2b stage1 CKSEL master2 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs2c inner2 master2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs2d inner2 master2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMs2e inner2 CKSEL slave2 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs2f inner2 clock_b slave2 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs2g stage2 slave2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs2h stage2 slave2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs2k master2 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, data is 0 in reset
XMs2l slave2 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds with the clock stopped

* stage3
XMs3a stage2 clock_b master3 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs3b stage2 CKSEL master3 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs3c inner3 master3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs3d inner3 master3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMs3e inner3 CKSEL slave3 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs3f inner3 clock_b slave3 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs3g stage3 slave3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs3h stage3 slave3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs3k master3 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, data is 0 in reset
XMs3l slave3 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds with the clock stopped

* stage4
XMs4a stage3 clock_b master4 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs4b stage3 CKSEL master4 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs4c inner4 master4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs4d inner4 master4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMs4e inner4 CKSEL slave4 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs4f inner4 clock_b slave4 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs4g stage4 slave4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs4h stage4 slave4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs4k master4 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, data is 0 in reset
XMs4l slave4 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds with the clock stopped

* stage5
XMs5a stage4 clock_b master5 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, light load
XMs5b stage4 CKSEL master5 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMs5c inner5 master5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMs5d inner5 master5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMs5e inner5 CKSEL slave5 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMs5f inner5 clock_b slave5 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMs5g stage5 slave5 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ next stage, feedback and decode
XMs5h stage5 slave5 VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ 2x n for mobility
XMs5k master5 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, data is 0 in reset
XMs5l slave5 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds with the clock stopped
* TERMINAL COUNT
* TC is high for the one cycle after the all-zero state.
XMc0a stage0_b stage0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load
XMc0b stage0_b stage0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMc1a TC stage0_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ nor2, drives the selector
XMc1b TC stage1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ nor2
XMc1c tc_p stage0_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ nor2, series pair
XMc1d TC stage1 tc_p VDD sg13_lv_pmos w=0.84u l=0.13u $ nor2, series pair

* DIV DRIVER
XMv0a div_b stage2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load on the stage
XMv0b div_b stage2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMv1a DIV div_b VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ detector clock pin and 60 um of wire
XMv1b DIV div_b VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
.ends dravik_counter
