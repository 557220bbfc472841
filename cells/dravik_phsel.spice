.subckt dravik_phsel VDD VSS RSTB P0 P90 P180 P270 M1 M0 TC CKSEL

* RESET
XMrstn rst RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static line, minimum
XMrstp rst RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility

* POINTER FLIP-FLOPS
* Flip-flop j is clocked by the fall of the phase after Pj and takes the
* complementary tap as its inverted clock, so it needs no local clock driver.
* The four form a Johnson ring, so an enabled flip-flop at the pointer copies
* its neighbour and every other one reloads its own value. Both outputs come
* from their own slave gate because an inverter after the slave cost 45 ps of
* the both-low window.

* c0 clocked by the fall of P90
XMm0a data0 enable_even c3_b VSS sg13_lv_nmos w=0.3u l=0.13u $ shift pass, light load
XMm0b data0 enable_even_b c3_b VDD sg13_lv_pmos w=0.3u l=0.13u $ shift pass
XMm0c data0 enable_even_b c0 VSS sg13_lv_nmos w=0.3u l=0.13u $ hold pass
XMm0d data0 enable_even c0 VDD sg13_lv_pmos w=0.3u l=0.13u $ hold pass
XMf0a data0 P90 master0 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, open while P270 low
XMf0b data0 P270 master0 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMf0c inner0 master0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter, settles before the edge
XMf0d inner0 master0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMf0e inner0_b inner0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ second rail, settles before the edge
XMf0f inner0_b inner0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMf0g inner0 P270 slave0 VSS sg13_lv_nmos w=0.6u l=0.13u $ slave gate, 2x for select delay
XMf0h inner0 P90 slave0 VDD sg13_lv_pmos w=0.6u l=0.13u $ slave gate
XMf0i inner0_b P270 slave0_b VSS sg13_lv_nmos w=0.6u l=0.13u $ slave gate, second rail
XMf0j inner0_b P90 slave0_b VDD sg13_lv_pmos w=0.6u l=0.13u $ slave gate, second rail
XMf0k c0 slave0 VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ drives select and mux inputs
XMf0l c0 slave0 VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMf0m c0_b slave0_b VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ same delay as c0
XMf0n c0_b slave0_b VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMf0o master0 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, no fight since data is 0 in reset
XMf0p slave0 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds c0 low with the clock stopped
XMf0q slave0_b rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, second rail

* c1 clocked by the fall of P180
XMm1a data1 enable_odd c0 VSS sg13_lv_nmos w=0.3u l=0.13u $ shift pass, light load
XMm1b data1 enable_odd_b c0 VDD sg13_lv_pmos w=0.3u l=0.13u $ shift pass
XMm1c data1 enable_odd_b c1 VSS sg13_lv_nmos w=0.3u l=0.13u $ hold pass
XMm1d data1 enable_odd c1 VDD sg13_lv_pmos w=0.3u l=0.13u $ hold pass
XMf1a data1 P180 master1 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, open while P0 low
XMf1b data1 P0 master1 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMf1c inner1 master1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter, settles before the edge
XMf1d inner1 master1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMf1e inner1_b inner1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ second rail, settles before the edge
XMf1f inner1_b inner1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMf1g inner1 P0 slave1 VSS sg13_lv_nmos w=0.6u l=0.13u $ slave gate, 2x for select delay
XMf1h inner1 P180 slave1 VDD sg13_lv_pmos w=0.6u l=0.13u $ slave gate
XMf1i inner1_b P0 slave1_b VSS sg13_lv_nmos w=0.6u l=0.13u $ slave gate, second rail
XMf1j inner1_b P180 slave1_b VDD sg13_lv_pmos w=0.6u l=0.13u $ slave gate, second rail
XMf1k c1 slave1 VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ drives select and mux inputs
XMf1l c1 slave1 VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMf1m c1_b slave1_b VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ same delay as c1
XMf1n c1_b slave1_b VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMf1o master1 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, no fight since data is 0 in reset
XMf1p slave1 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds c1 low with the clock stopped
XMf1q slave1_b rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, second rail

* c2 clocked by the fall of P270
XMm2a data2 enable_even c1 VSS sg13_lv_nmos w=0.3u l=0.13u $ shift pass, light load
XMm2b data2 enable_even_b c1 VDD sg13_lv_pmos w=0.3u l=0.13u $ shift pass
XMm2c data2 enable_even_b c2 VSS sg13_lv_nmos w=0.3u l=0.13u $ hold pass
XMm2d data2 enable_even c2 VDD sg13_lv_pmos w=0.3u l=0.13u $ hold pass
XMf2a data2 P270 master2 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, open while P90 low
XMf2b data2 P90 master2 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMf2c inner2 master2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter, settles before the edge
XMf2d inner2 master2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMf2e inner2_b inner2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ second rail, settles before the edge
XMf2f inner2_b inner2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMf2g inner2 P90 slave2 VSS sg13_lv_nmos w=0.6u l=0.13u $ slave gate, 2x for select delay
XMf2h inner2 P270 slave2 VDD sg13_lv_pmos w=0.6u l=0.13u $ slave gate
XMf2i inner2_b P90 slave2_b VSS sg13_lv_nmos w=0.6u l=0.13u $ slave gate, second rail
XMf2j inner2_b P270 slave2_b VDD sg13_lv_pmos w=0.6u l=0.13u $ slave gate, second rail
XMf2k c2 slave2 VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ drives select and mux inputs
XMf2l c2 slave2 VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMf2m c2_b slave2_b VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ same delay as c2
XMf2n c2_b slave2_b VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMf2o master2 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, no fight since data is 0 in reset
XMf2p slave2 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds c2 low with the clock stopped
XMf2q slave2_b rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, second rail

* c3 clocked by the fall of P0
XMm3a data3 enable_odd c2 VSS sg13_lv_nmos w=0.3u l=0.13u $ shift pass, light load
XMm3b data3 enable_odd_b c2 VDD sg13_lv_pmos w=0.3u l=0.13u $ shift pass
XMm3c data3 enable_odd_b c3 VSS sg13_lv_nmos w=0.3u l=0.13u $ hold pass
XMm3d data3 enable_odd c3 VDD sg13_lv_pmos w=0.3u l=0.13u $ hold pass
XMf3a data3 P0 master3 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate, open while P180 low
XMf3b data3 P180 master3 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMf3c inner3 master3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter, settles before the edge
XMf3d inner3 master3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMf3e inner3_b inner3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ second rail, settles before the edge
XMf3f inner3_b inner3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2x n for mobility
XMf3g inner3 P180 slave3 VSS sg13_lv_nmos w=0.6u l=0.13u $ slave gate, 2x for select delay
XMf3h inner3 P0 slave3 VDD sg13_lv_pmos w=0.6u l=0.13u $ slave gate
XMf3i inner3_b P180 slave3_b VSS sg13_lv_nmos w=0.6u l=0.13u $ slave gate, second rail
XMf3j inner3_b P0 slave3_b VDD sg13_lv_pmos w=0.6u l=0.13u $ slave gate, second rail
XMf3k c3 slave3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ drives select and mux inputs
XMf3l c3 slave3 VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMf3m c3_b slave3_b VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ same delay as c3
XMf3n c3_b slave3_b VDD VDD sg13_lv_pmos w=1.68u l=0.13u $ 2x n for mobility
XMf3o master3 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, no fight since data is 0 in reset
XMf3p slave3 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset, holds c3 low with the clock stopped
XMf3q slave3_b rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset, second rail

* GRAY SELECTS
* gray0 = c0 xor c2 and gray1 = c1 xor c3. Each advance flips exactly one of
* them, from the same edge that opens the both-low window.
XMg0a gray0 c0 c2_b VSS sg13_lv_nmos w=0.6u l=0.13u $ drives four mux gates
XMg0b gray0 c0_b c2_b VDD sg13_lv_pmos w=0.6u l=0.13u $ drives four mux gates
XMg0c gray0 c0_b c2 VSS sg13_lv_nmos w=0.6u l=0.13u $ drives four mux gates
XMg0d gray0 c0 c2 VDD sg13_lv_pmos w=0.6u l=0.13u $ drives four mux gates
XMg0e gray0_b c0 c2 VSS sg13_lv_nmos w=0.6u l=0.13u $ same path as gray0 for equal timing
XMg0f gray0_b c0_b c2 VDD sg13_lv_pmos w=0.6u l=0.13u $ same path as gray0
XMg0g gray0_b c0_b c2_b VSS sg13_lv_nmos w=0.6u l=0.13u $ same path as gray0
XMg0h gray0_b c0 c2_b VDD sg13_lv_pmos w=0.6u l=0.13u $ same path as gray0
XMg1a gray1 c1 c3_b VSS sg13_lv_nmos w=0.6u l=0.13u $ drives two mux gates and parity
XMg1b gray1 c1_b c3_b VDD sg13_lv_pmos w=0.6u l=0.13u $ drives two mux gates and parity
XMg1c gray1 c1_b c3 VSS sg13_lv_nmos w=0.6u l=0.13u $ drives two mux gates and parity
XMg1d gray1 c1 c3 VDD sg13_lv_pmos w=0.6u l=0.13u $ drives two mux gates and parity
XMg1e gray1_b c1 c3 VSS sg13_lv_nmos w=0.6u l=0.13u $ same path as gray1
XMg1f gray1_b c1_b c3 VDD sg13_lv_pmos w=0.6u l=0.13u $ same path as gray1
XMg1g gray1_b c1_b c3_b VSS sg13_lv_nmos w=0.6u l=0.13u $ same path as gray1
XMg1h gray1_b c1 c3_b VDD sg13_lv_pmos w=0.6u l=0.13u $ same path as gray1

* PHASE MUX
* Pointer 0, 1, 2, 3 is gray1 gray0 = 00, 01, 11, 10.
XMp0a low_pair gray0_b P0 VSS sg13_lv_nmos w=0.6u l=0.13u $ clock path, light load on gray0
XMp0b low_pair gray0 P0 VDD sg13_lv_pmos w=0.6u l=0.13u $ clock path, light load on gray0
XMp1a low_pair gray0 P90 VSS sg13_lv_nmos w=0.6u l=0.13u $ clock path, light load on gray0
XMp1b low_pair gray0_b P90 VDD sg13_lv_pmos w=0.6u l=0.13u $ clock path, light load on gray0
XMp2a high_pair gray0 P180 VSS sg13_lv_nmos w=0.6u l=0.13u $ clock path, light load on gray0
XMp2b high_pair gray0_b P180 VDD sg13_lv_pmos w=0.6u l=0.13u $ clock path, light load on gray0
XMp3a high_pair gray0_b P270 VSS sg13_lv_nmos w=0.6u l=0.13u $ clock path, light load on gray0
XMp3b high_pair gray0 P270 VDD sg13_lv_pmos w=0.6u l=0.13u $ clock path, light load on gray0
XMp4a mux_out gray1_b low_pair VSS sg13_lv_nmos w=0.84u l=0.13u $ clock path, second of two in series
XMp4b mux_out gray1 low_pair VDD sg13_lv_pmos w=0.84u l=0.13u $ clock path, second of two in series
XMp5a mux_out gray1 high_pair VSS sg13_lv_nmos w=0.84u l=0.13u $ clock path, second of two in series
XMp5b mux_out gray1_b high_pair VDD sg13_lv_pmos w=0.84u l=0.13u $ clock path, second of two in series

* CKSEL DRIVER
XMd0a cksel_b mux_out VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ light load on the mux
XMd0b cksel_b mux_out VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 2x n for mobility
XMd1a CKSEL cksel_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ counter clock tree and 20 um of wire
XMd1b CKSEL cksel_b VDD VDD sg13_lv_pmos w=3u l=0.13u $ 2x n for mobility

* ADVANCE COUNT
* remain counts the advances still due. It loads M on TC and counts down to 0,
* and the flip-flops hold its complement.
XMr1a load1 TC VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ aoi22, slow path
XMr1b next1_b M1 load1 VSS sg13_lv_nmos w=0.3u l=0.13u $ aoi22
XMr1c keep1 remain1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ aoi22
XMr1d next1_b remain0 keep1 VSS sg13_lv_nmos w=0.3u l=0.13u $ aoi22
XMr1e pull1 TC VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ aoi22
XMr1f pull1 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ aoi22
XMr1g next1_b remain1 pull1 VDD sg13_lv_pmos w=0.6u l=0.13u $ aoi22
XMr1h next1_b remain0 pull1 VDD sg13_lv_pmos w=0.6u l=0.13u $ aoi22
XMr0a load0 TC VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ aoi22, slow path
XMr0b next0_b M0 load0 VSS sg13_lv_nmos w=0.3u l=0.13u $ aoi22
XMr0c keep0 remain1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ aoi22
XMr0d next0_b remain0_b keep0 VSS sg13_lv_nmos w=0.3u l=0.13u $ aoi22
XMr0e pull0 TC VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ aoi22
XMr0f pull0 M0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ aoi22
XMr0g next0_b remain1 pull0 VDD sg13_lv_pmos w=0.6u l=0.13u $ aoi22
XMr0h next0_b remain0_b pull0 VDD sg13_lv_pmos w=0.6u l=0.13u $ aoi22

* remain1 flip-flop on the rise of CKSEL
XMq1a next1_b cksel_b qmaster1 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate
XMq1b next1_b CKSEL qmaster1 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMq1c qinner1 qmaster1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMq1d qinner1 qmaster1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMq1e qinner1 CKSEL qslave1 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMq1f qinner1 cksel_b qslave1 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMq1g remain1_b qslave1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ slave inverter
XMq1h remain1_b qslave1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ slave inverter
XMq1i remain1 remain1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ true output
XMq1j remain1 remain1_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ true output
XMq1k qmaster1 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset to remain 0, TC is low in reset
XMq1l qslave1 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset

* remain0 flip-flop on the rise of CKSEL
XMq0a next0_b cksel_b qmaster0 VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate
XMq0b next0_b CKSEL qmaster0 VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMq0c qinner0 qmaster0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMq0d qinner0 qmaster0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMq0e qinner0 CKSEL qslave0 VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMq0f qinner0 cksel_b qslave0 VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMq0g remain0_b qslave0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ slave inverter
XMq0h remain0_b qslave0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ slave inverter
XMq0i remain0 remain0_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ true output
XMq0j remain0 remain0_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ true output
XMq0k qmaster0 RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset
XMq0l qslave0 rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ reset

* POINTER PARITY
* The parity is taken at the rise of CKSEL and only flip-flops of that parity
* may advance in the cycle. Without it the flip-flop after the pointer, clocked
* T/4 after an advance while remain is still nonzero, would advance again.
XMt0a parity_d gray0 gray1_b VSS sg13_lv_nmos w=0.3u l=0.13u $ xor pass, light load
XMt0b parity_d gray0_b gray1_b VDD sg13_lv_pmos w=0.3u l=0.13u $ xor pass
XMt0c parity_d gray0_b gray1 VSS sg13_lv_nmos w=0.3u l=0.13u $ xor pass
XMt0d parity_d gray0 gray1 VDD sg13_lv_pmos w=0.3u l=0.13u $ xor pass
XMt1a parity_d cksel_b tmaster VSS sg13_lv_nmos w=0.3u l=0.13u $ master gate
XMt1b parity_d CKSEL tmaster VDD sg13_lv_pmos w=0.3u l=0.13u $ master gate
XMt1c tinner tmaster VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
XMt1d tinner tmaster VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ master inverter
XMt1e tinner CKSEL tslave VSS sg13_lv_nmos w=0.3u l=0.13u $ slave gate
XMt1f tinner cksel_b tslave VDD sg13_lv_pmos w=0.3u l=0.13u $ slave gate
XMt1g parity tslave VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ slave inverter
XMt1h parity tslave VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ slave inverter
XMt1i parity_b parity VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ complement
XMt1j parity_b parity VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ complement

* ADVANCE ENABLES
XMe0a idle remain1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2, static in the cycle
XMe0b idle remain0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2
XMe0c idle_p remain1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, series pair
XMe0d idle remain0 idle_p VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, series pair
XMe1a enable_even idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2
XMe1b enable_even parity VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2
XMe1c even_p idle VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, series pair
XMe1d enable_even parity even_p VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, series pair
XMe2a enable_odd idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2
XMe2b enable_odd parity_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ nor2
XMe2c odd_p idle VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, series pair
XMe2d enable_odd parity_b odd_p VDD sg13_lv_pmos w=0.6u l=0.13u $ nor2, series pair
XMe3a enable_even_b enable_even VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ complement
XMe3b enable_even_b enable_even VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ complement
XMe4a enable_odd_b enable_odd VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ complement
XMe4b enable_odd_b enable_odd VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ complement
.ends dravik_phsel
