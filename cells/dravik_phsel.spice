.subckt dravik_phsel VDD VSS RSTB P0 P90 P180 P270 M1 M0 TC CKSEL

* SELECT BIT 0
* gray0 is a double-edge flip-flop on P90. Latch set0 closes on the fall of P90
* (pointer 0 to 1) and latch clear0 on its rise, which is the fall of P270
* (pointer 2 to 3). The output gates pass whichever latch is closed, so the bit
* changes on the edge that opens the both-low window and needs no slave stage.
* Each data gate also reads the other select bit. That keeps a latch that closes
* on the CKSEL rise after an advance from acting on the old enable.
XMs0a set0_d gray0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; aoi, settles within the cycle
XMs0b set0_d adv set0_x VSS sg13_lv_nmos w=0.3u l=0.13u ; aoi, three in series
XMs0c set0_x par_b set0_y VSS sg13_lv_nmos w=0.3u l=0.13u ; aoi, three in series
XMs0d set0_y gray1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; aoi, three in series
XMs0e set0_p gray0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; aoi, 2x n for mobility
XMs0f set0_d adv set0_p VDD sg13_lv_pmos w=0.6u l=0.13u ; aoi
XMs0g set0_d par_b set0_p VDD sg13_lv_pmos w=0.6u l=0.13u ; aoi
XMs0h set0_d gray1_b set0_p VDD sg13_lv_pmos w=0.6u l=0.13u ; aoi
XMs0i set0_d P90 set0_n VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, open while P90 high
XMs0j set0_d P270 set0_n VDD sg13_lv_pmos w=0.3u l=0.13u ; latch gate
XMs0k set0_q set0_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; latch output, settles before the edge
XMs0l set0_q set0_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMs0m set0_n RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; reset, wins while the latch is closed

XMc0a clear0_d adv_b clear0_x VSS sg13_lv_nmos w=0.3u l=0.13u ; oai, settles within the cycle
XMc0b clear0_d par clear0_x VSS sg13_lv_nmos w=0.3u l=0.13u ; oai
XMc0c clear0_d gray1_b clear0_x VSS sg13_lv_nmos w=0.3u l=0.13u ; oai
XMc0d clear0_x gray0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; oai
XMc0e clear0_d gray0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; oai, 2x n for mobility
XMc0f clear0_p gray1_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; oai, three in series, settled input first
XMc0g clear0_r par clear0_p VDD sg13_lv_pmos w=0.6u l=0.13u ; oai, three in series
XMc0h clear0_d adv_b clear0_r VDD sg13_lv_pmos w=0.6u l=0.13u ; oai, latest input at the output
XMc0i clear0_d P270 clear0_n VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, open while P90 low
XMc0j clear0_d P90 clear0_n VDD sg13_lv_pmos w=0.3u l=0.13u ; latch gate
XMc0k clear0_q clear0_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; latch output, settles before the edge
XMc0l clear0_q clear0_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMc0m clear0_n RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; reset, wins while the latch is closed

XMo0a set0_q P270 select0 VSS sg13_lv_nmos w=0.3u l=0.13u ; output gate, passes set0 while P90 low
XMo0b set0_q P90 select0 VDD sg13_lv_pmos w=0.3u l=0.13u ; output gate
XMo0c clear0_q P90 select0 VSS sg13_lv_nmos w=0.3u l=0.13u ; output gate, passes clear0 while P90 high
XMo0d clear0_q P270 select0 VDD sg13_lv_pmos w=0.3u l=0.13u ; output gate
XMo0e gray0_b select0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; mux gates and logic
XMo0f gray0_b select0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; 2x n for mobility
XMo0g gray0 gray0_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; mux gates and logic
XMo0h gray0 gray0_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; 2x n for mobility

* SELECT BIT 1
* The same on P180. set1 closes on the fall of P180 (pointer 1 to 2) and clear1
* on the fall of P0 (pointer 3 to 0).
XMs1a set1_d gray1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; aoi, settles within the cycle
XMs1b set1_d adv set1_x VSS sg13_lv_nmos w=0.3u l=0.13u ; aoi, three in series
XMs1c set1_x par set1_y VSS sg13_lv_nmos w=0.3u l=0.13u ; aoi, three in series
XMs1d set1_y gray0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; aoi, three in series
XMs1e set1_p gray1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; aoi, 2x n for mobility
XMs1f set1_d adv set1_p VDD sg13_lv_pmos w=0.6u l=0.13u ; aoi
XMs1g set1_d par set1_p VDD sg13_lv_pmos w=0.6u l=0.13u ; aoi
XMs1h set1_d gray0 set1_p VDD sg13_lv_pmos w=0.6u l=0.13u ; aoi
XMs1i set1_d P180 set1_n VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, open while P180 high
XMs1j set1_d P0 set1_n VDD sg13_lv_pmos w=0.3u l=0.13u ; latch gate
XMs1k set1_q set1_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; latch output, settles before the edge
XMs1l set1_q set1_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMs1m set1_n RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; reset, wins while the latch is closed

XMc1a clear1_d adv_b clear1_x VSS sg13_lv_nmos w=0.3u l=0.13u ; oai, settles within the cycle
XMc1b clear1_d par_b clear1_x VSS sg13_lv_nmos w=0.3u l=0.13u ; oai
XMc1c clear1_d gray0 clear1_x VSS sg13_lv_nmos w=0.3u l=0.13u ; oai
XMc1d clear1_x gray1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; oai
XMc1e clear1_d gray1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; oai, 2x n for mobility
XMc1f clear1_p gray0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; oai, three in series, settled input first
XMc1g clear1_r par_b clear1_p VDD sg13_lv_pmos w=0.6u l=0.13u ; oai, three in series
XMc1h clear1_d adv_b clear1_r VDD sg13_lv_pmos w=0.6u l=0.13u ; oai, latest input at the output
XMc1i clear1_d P0 clear1_n VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, open while P180 low
XMc1j clear1_d P180 clear1_n VDD sg13_lv_pmos w=0.3u l=0.13u ; latch gate
XMc1k clear1_q clear1_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; latch output, settles before the edge
XMc1l clear1_q clear1_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMc1m clear1_n RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; reset, wins while the latch is closed

XMo1a set1_q P0 select1 VSS sg13_lv_nmos w=0.3u l=0.13u ; output gate, passes set1 while P180 low
XMo1b set1_q P180 select1 VDD sg13_lv_pmos w=0.3u l=0.13u ; output gate
XMo1c clear1_q P180 select1 VSS sg13_lv_nmos w=0.3u l=0.13u ; output gate, passes clear1 while P180 high
XMo1d clear1_q P0 select1 VDD sg13_lv_pmos w=0.3u l=0.13u ; output gate
XMo1e gray1_b select1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; mux gates and logic
XMo1f gray1_b select1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; 2x n for mobility
XMo1g gray1 gray1_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; mux gates and logic
XMo1h gray1 gray1_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; 2x n for mobility

* PHASE MUX
* Pointer 0, 1, 2, 3 is gray1 gray0 = 00, 01, 11, 10.
XMp0a low_pair gray0_b P0 VSS sg13_lv_nmos w=0.6u l=0.13u ; clock path, light load on gray0
XMp0b low_pair gray0 P0 VDD sg13_lv_pmos w=0.6u l=0.13u ; clock path, light load on gray0
XMp1a low_pair gray0 P90 VSS sg13_lv_nmos w=0.6u l=0.13u ; clock path, light load on gray0
XMp1b low_pair gray0_b P90 VDD sg13_lv_pmos w=0.6u l=0.13u ; clock path, light load on gray0
XMp2a high_pair gray0 P180 VSS sg13_lv_nmos w=0.6u l=0.13u ; clock path, light load on gray0
XMp2b high_pair gray0_b P180 VDD sg13_lv_pmos w=0.6u l=0.13u ; clock path, light load on gray0
XMp3a high_pair gray0_b P270 VSS sg13_lv_nmos w=0.6u l=0.13u ; clock path, light load on gray0
XMp3b high_pair gray0 P270 VDD sg13_lv_pmos w=0.6u l=0.13u ; clock path, light load on gray0
XMp4a mux_out gray1_b low_pair VSS sg13_lv_nmos w=0.84u l=0.13u ; clock path, second of two in series
XMp4b mux_out gray1 low_pair VDD sg13_lv_pmos w=0.84u l=0.13u ; clock path, second of two in series
XMp5a mux_out gray1 high_pair VSS sg13_lv_nmos w=0.84u l=0.13u ; clock path, second of two in series
XMp5b mux_out gray1_b high_pair VDD sg13_lv_pmos w=0.84u l=0.13u ; clock path, second of two in series

* CKSEL DRIVER
XMd0a cksel_b mux_out VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; light load on the mux
XMd0b cksel_b mux_out VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; 2x n for mobility
XMd1a CKSEL cksel_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; counter clock tree and 20 um of wire
XMd1b CKSEL cksel_b VDD VDD sg13_lv_pmos w=3u l=0.13u ; 2x n for mobility

* POINTER PARITY
* A latch open while CKSEL is high holds the parity of the pointer from the
* last rise of CKSEL, and only the select bit of that parity may move in the
* cycle. After an advance the next bit, clocked a quarter period later, is held
* until CKSEL rises again.
XMx0a parity_d gray0 gray1_b VSS sg13_lv_nmos w=0.3u l=0.13u ; xor pass, light load
XMx0b parity_d gray0_b gray1_b VDD sg13_lv_pmos w=0.3u l=0.13u ; xor pass
XMx0c parity_d gray0_b gray1 VSS sg13_lv_nmos w=0.3u l=0.13u ; xor pass
XMx0d parity_d gray0 gray1 VDD sg13_lv_pmos w=0.3u l=0.13u ; xor pass
XMx1a parity_d CKSEL parity_n VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, open while CKSEL high
XMx1b parity_d cksel_b parity_n VDD sg13_lv_pmos w=0.3u l=0.13u ; latch gate
XMx1c par_b parity_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; four logic gates
XMx1d par_b parity_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMx2a par par_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; four logic gates
XMx2b par par_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility

* TC HISTORY
* tc1, tc2 and tc3 are TC one, two and three CKSEL cycles late.
XMt0a TC cksel_b tc1_m VSS sg13_lv_nmos w=0.3u l=0.13u ; master gate, light load
XMt0b TC CKSEL tc1_m VDD sg13_lv_pmos w=0.3u l=0.13u ; master gate
XMt0c tc1_i tc1_m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; master inverter
XMt0d tc1_i tc1_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMt0e tc1_i CKSEL tc1_s VSS sg13_lv_nmos w=0.3u l=0.13u ; slave gate
XMt0f tc1_i cksel_b tc1_s VDD sg13_lv_pmos w=0.3u l=0.13u ; slave gate
XMt0g tc1 tc1_s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; slave inverter
XMt0h tc1 tc1_s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMt1a tc1 cksel_b tc2_m VSS sg13_lv_nmos w=0.3u l=0.13u ; master gate, light load
XMt1b tc1 CKSEL tc2_m VDD sg13_lv_pmos w=0.3u l=0.13u ; master gate
XMt1c tc2_i tc2_m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; master inverter
XMt1d tc2_i tc2_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMt1e tc2_i CKSEL tc2_s VSS sg13_lv_nmos w=0.3u l=0.13u ; slave gate
XMt1f tc2_i cksel_b tc2_s VDD sg13_lv_pmos w=0.3u l=0.13u ; slave gate
XMt1g tc2 tc2_s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; slave inverter
XMt1h tc2 tc2_s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMt2a tc2 cksel_b tc3_m VSS sg13_lv_nmos w=0.3u l=0.13u ; master gate, light load
XMt2b tc2 CKSEL tc3_m VDD sg13_lv_pmos w=0.3u l=0.13u ; master gate
XMt2c tc3_i tc3_m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; master inverter
XMt2d tc3_i tc3_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMt2e tc3_i CKSEL tc3_s VSS sg13_lv_nmos w=0.3u l=0.13u ; slave gate
XMt2f tc3_i cksel_b tc3_s VDD sg13_lv_pmos w=0.3u l=0.13u ; slave gate
XMt2g tc3 tc3_s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; slave inverter
XMt2h tc3 tc3_s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility

* ADVANCE
* adv = tc1 (M1 + M0) + M1 (tc2 + M0 tc3), so m advances follow TC on
* successive cycles. Every term comes from a flip-flop of this cell because TC
* itself settled too late for the clear latches at 720 MHz at ss.
XMa0a adv_b tc1 adv_u VSS sg13_lv_nmos w=0.3u l=0.13u ; settles early in the cycle, minimum
XMa0b adv_u M1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum
XMa0c adv_u M0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum
XMa0d adv_b M1 adv_v VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum
XMa0e adv_v tc2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum
XMa0f adv_v M0 adv_w VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum
XMa0g adv_w tc3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum
XMa1a adv_p tc1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMa1b adv_q M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum
XMa1c adv_p M0 adv_q VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum
XMa1d adv_b M1 adv_p VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum
XMa1e adv_r tc2 adv_p VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum
XMa1f adv_b M0 adv_r VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum
XMa1g adv_b tc3 adv_r VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum
XMa2a adv adv_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum
XMa2b adv adv_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
.ends dravik_phsel
