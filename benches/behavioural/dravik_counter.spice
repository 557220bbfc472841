.subckt dravik_counter VDD VSS RSTB CKSEL N3 N2 N1 N0 TC DIV

* INPUTS
ain [RSTB CKSEL N3 N2 N1 N0] [rstb_d clock n3_d n2_d n1_d n0_d] adc
areset rstb_d reset inv
adown zero pulldown

* DOWN COUNTER
* Counts N, N-1, ... 1 and reloads N after 1, so TC marks the last of N cycles.
* Reset leaves the count at 1, and the first edge after reset loads N.
ac0 next0 clock reset zero c0 nc0 dff
ac1 next1 clock zero reset c1 nc1 dff
ac2 next2 clock zero reset c2 nc2 dff
ac3 next3 clock zero reset c3 nc3 dff
atc [c0 nc1 nc2 nc3] tc_d and
antc tc_d ntc inv

* DECREMENT
ad1 [c1 nc0] less1 xor
ab2 [nc0 nc1] borrow2 and
ad2 [c2 borrow2] less2 xor
ab3 [nc0 nc1 nc2] borrow3 and
ad3 [c3 borrow3] less3 xor

* RELOAD
al0 [tc_d n0_d] load0 and
al1 [tc_d n1_d] load1 and
al2 [tc_d n2_d] load2 and
al3 [tc_d n3_d] load3 and
ak0 [ntc nc0] keep0 and
ak1 [ntc less1] keep1 and
ak2 [ntc less2] keep2 and
ak3 [ntc less3] keep3 and
an0 [load0 keep0] next0 or
an1 [load1 keep1] next1 or
an2 [load2 keep2] next2 or
an3 [load3 keep3] next3 or

* DIV
* High for the two CKSEL cycles after TC, with its rising edge taken from CKSEL
adiv1 tc_d clock zero reset div1 NULL dff
adiv2 div1 clock zero reset div2 NULL dff
adiv [div1 div2] div_d or

* OUTPUTS
aout [tc_d div_d] [TC DIV] dac

.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model pulldown d_pulldown
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model or d_or(rise_delay=10p fall_delay=10p)
.model xor d_xor(rise_delay=10p fall_delay=10p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.ends dravik_counter
