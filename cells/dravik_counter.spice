.subckt dravik_counter VDD VSS RSTB CKSEL N3 N2 N1 N0 TC DIV

* COUNT ORDER
* low1 low0 is a two-bit Johnson count (00, 01, 11, 10) and high1 high0 a
* thermometer (00, 01, 11) that steps when the Johnson count wraps. The count
* runs from 0 to N - 1. Every state at or past N - 1, used or not, raises TC and
* clears all four bits on the next CKSEL rise, so from any state TC comes within
* N - 1 rises and every count after it is exactly N. N3 is not used.

* RESET AND LENGTH
XMr0a rst RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static line, minimum
XMr0b rst RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMl0a upto10 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static line, minimum
XMl0b upto10 N1 length_n VSS sg13_lv_nmos w=0.3u l=0.13u ; static line, minimum
XMl0c length_n N0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static line, minimum
XMl0d length_p N2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static line, minimum
XMl0e upto10 N1 length_p VDD sg13_lv_pmos w=0.6u l=0.13u ; static line, minimum
XMl0f upto10 N0 length_p VDD sg13_lv_pmos w=0.6u l=0.13u ; static line, minimum

* TERMINAL COUNT
* past_b is low once the Johnson count has reached N - 9:
* past = low1 (low0_b + N0 + upto10) + upto10 (low0 + N0)
XMp0a past_b low1 past_u VSS sg13_lv_nmos w=0.42u l=0.13u ; two in series
XMp0b past_u low0_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; two in series
XMp0c past_u N0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; two in series
XMp0d past_u upto10 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; two in series
XMp0e past_b upto10 past_v VSS sg13_lv_nmos w=0.42u l=0.13u ; two in series
XMp0f past_v low0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; two in series
XMp0g past_v N0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; two in series
XMp1a past_w low1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; up to five in series
XMp1b past_x low0_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; up to five in series
XMp1c past_y N0 past_x VDD sg13_lv_pmos w=0.84u l=0.13u ; up to five in series
XMp1d past_w upto10 past_y VDD sg13_lv_pmos w=0.84u l=0.13u ; up to five in series
XMp1e past_b upto10 past_w VDD sg13_lv_pmos w=0.84u l=0.13u ; up to five in series
XMp1f past_z low0 past_w VDD sg13_lv_pmos w=0.84u l=0.13u ; up to five in series
XMp1g past_b N0 past_z VDD sg13_lv_pmos w=0.84u l=0.13u ; up to five in series

* TC = high1 (high0_b + past)
XMt0a TC high1_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; selector input, clear gate and 20 um
XMt0b TC high0 tc_n VSS sg13_lv_nmos w=0.6u l=0.13u ; two in series
XMt0c tc_n past_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; two in series
XMt0d tc_p high1_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; two in series
XMt0e TC high0 tc_p VDD sg13_lv_pmos w=1.2u l=0.13u ; two in series
XMt0f TC past_b tc_p VDD sg13_lv_pmos w=1.2u l=0.13u ; two in series

* CLEAR
XMc0a clear_b TC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor2, drives one inverter
XMc0b clear_b rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor2
XMc0c clear_q TC VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; nor2, two in series
XMc0d clear_b rst clear_q VDD sg13_lv_pmos w=0.84u l=0.13u ; nor2, two in series
XMc1a clear clear_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; eight gates of the four flip-flops
XMc1b clear clear_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; 2x n for mobility

* FLIP-FLOPS
* Each is a TSPC flip-flop that stores its first stage: the gate feeding node _x
* has CKSEL in series with its pull-up, node _y precharges while CKSEL is low,
* and the output follows _x on the rise of CKSEL. A high output dips while _y
* discharges after each rise, so the evaluating pair is wider than the output
* stack, which keeps the dip small on DIV and TC.

* low0 = clear_b low1_b
XMa0a low0_x clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor2 pull-down, minimum
XMa0b low0_x low1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor2 pull-down, minimum
XMa0c low0_s clear VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; three in series, half a cycle to rise
XMa0d low0_t low1 low0_s VDD sg13_lv_pmos w=0.6u l=0.13u ; three in series
XMa0e low0_x CKSEL low0_t VDD sg13_lv_pmos w=0.6u l=0.13u ; three in series
XMa1a low0_y CKSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; precharge, half a cycle
XMa1b low0_y low0_x low0_e VSS sg13_lv_nmos w=0.6u l=0.13u ; evaluates before the output stack
XMa1c low0_e CKSEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; evaluates before the output stack
XMa2a low0 low0_y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMa2b low0 CKSEL low0_o VSS sg13_lv_nmos w=0.3u l=0.13u ; output stack, minimum
XMa2c low0_o low0_y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; output stack, minimum

* low1 = clear_b low0
XMb0a low1_x clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor2 pull-down, minimum
XMb0b low1_x low0_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor2 pull-down, minimum
XMb0c low1_s clear VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; three in series, half a cycle to rise
XMb0d low1_t low0_b low1_s VDD sg13_lv_pmos w=0.6u l=0.13u ; three in series
XMb0e low1_x CKSEL low1_t VDD sg13_lv_pmos w=0.6u l=0.13u ; three in series
XMb1a low1_y CKSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; precharge, half a cycle
XMb1b low1_y low1_x low1_e VSS sg13_lv_nmos w=0.6u l=0.13u ; evaluates before the output stack
XMb1c low1_e CKSEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; evaluates before the output stack
XMb2a low1 low1_y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMb2b low1 CKSEL low1_o VSS sg13_lv_nmos w=0.3u l=0.13u ; output stack, minimum
XMb2c low1_o low1_y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; output stack, minimum

* high0 = clear_b (high0 + low1 low0_b)
XMh0a high0_x clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMh0b high0_x high0_b high0_m VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMh0c high0_m low1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMh0d high0_m low0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMh0e high0_s clear VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; four in series, half a cycle to rise
XMh0f high0_t high0_b high0_s VDD sg13_lv_pmos w=0.84u l=0.13u ; four in series
XMh0g high0_r low1_b high0_s VDD sg13_lv_pmos w=0.84u l=0.13u ; four in series
XMh0h high0_t low0 high0_r VDD sg13_lv_pmos w=0.84u l=0.13u ; four in series
XMh0i high0_x CKSEL high0_t VDD sg13_lv_pmos w=0.84u l=0.13u ; four in series
XMh1a high0_y CKSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; precharge, half a cycle
XMh1b high0_y high0_x high0_e VSS sg13_lv_nmos w=0.6u l=0.13u ; evaluates before the output stack
XMh1c high0_e CKSEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; evaluates before the output stack
XMh2a high0 high0_y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMh2b high0 CKSEL high0_o VSS sg13_lv_nmos w=0.3u l=0.13u ; output stack, minimum
XMh2c high0_o high0_y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; output stack, minimum

* high1 = clear_b (high1 + high0 low1 low0_b)
XMk0a high1_x clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMk0b high1_x high1_b high1_m VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMk0c high1_m high0_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMk0d high1_m low1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMk0e high1_m low0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, minimum
XMk0f high1_s clear VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; five in series, half a cycle to rise
XMk0g high1_t high1_b high1_s VDD sg13_lv_pmos w=0.84u l=0.13u ; five in series
XMk0h high1_q high0_b high1_s VDD sg13_lv_pmos w=0.84u l=0.13u ; five in series
XMk0i high1_r low1_b high1_q VDD sg13_lv_pmos w=0.84u l=0.13u ; five in series
XMk0j high1_t low0 high1_r VDD sg13_lv_pmos w=0.84u l=0.13u ; five in series
XMk0k high1_x CKSEL high1_t VDD sg13_lv_pmos w=0.84u l=0.13u ; five in series
XMk1a high1_y CKSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; precharge, half a cycle
XMk1b high1_y high1_x high1_e VSS sg13_lv_nmos w=0.6u l=0.13u ; evaluates before the output stack
XMk1c high1_e CKSEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; evaluates before the output stack
XMk2a high1 high1_y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMk2b high1 CKSEL high1_o VSS sg13_lv_nmos w=0.3u l=0.13u ; output stack, minimum
XMk2c high1_o high1_y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; output stack, minimum

* COMPLEMENTS
XMn0a low0_b low0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; four gate inputs
XMn0b low0_b low0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMn1a low1_b low1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; four gate inputs
XMn1b low1_b low1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMn2a high0_b high0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; logic and the DIV driver
XMn2b high0_b high0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility
XMn3a high1_b high1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; three gate inputs
XMn3b high1_b high1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x n for mobility

* DIV DRIVER
* DIV is high from count 4 to N - 1, always from the same flip-flop, so its
* delay after CKSEL does not depend on the count or the selector's pointer.
XMd0a DIV high0_b VSS VSS sg13_lv_nmos w=0.84u l=0.13u ; detector clock pin and 60 um of wire
XMd0b DIV high0_b VDD VDD sg13_lv_pmos w=1.68u l=0.13u ; 2x n for mobility
.ends dravik_counter
