.subckt dravik_phsel VDD VSS RSTB P0 P90 P180 P270 M1 M0 TC CKSEL

* INPUTS
ain [RSTB P0 P90 P180 P270 M1 M0 TC] [rstb_d ph0 ph1 ph2 ph3 m1_d m0_d tc_d] adc
areset rstb_d reset inv
adown zero pulldown
antc tc_d ntc inv

* SELECTED AND NEXT PHASE
* s0..s3 hold a one-hot pointer, and reset selects P0
as0p [s0 ph0] sel0 and
as1p [s1 ph1] sel1 and
as2p [s2 ph2] sel2 and
as3p [s3 ph3] sel3 and
acksel [sel0 sel1 sel2 sel3] cksel_d or
an0p [s0 ph1] nxt0 and
an1p [s1 ph2] nxt1 and
an2p [s2 ph3] nxt2 and
an3p [s3 ph0] nxt3 and
anext [nxt0 nxt1 nxt2 nxt3] next or
awindow next window inv

* ADVANCE COUNT
* TC at a CKSEL edge loads M, and each later CKSEL edge with a count left asks for one advance
apend1 pendnext1 cksel_d zero reset pend1 npend1 dff
apend0 pendnext0 cksel_d zero reset pend0 npend0 dff
adec1 [pend1 pend0] dec1 and
adec0 [pend1 npend0] dec0 and
alm1 [tc_d m1_d] loadm1 and
alm0 [tc_d m0_d] loadm0 and
akm1 [ntc dec1] keepm1 and
akm0 [ntc dec0] keepm0 and
apn1 [loadm1 keepm1] pendnext1 or
apn0 [loadm0 keepm0] pendnext0 or
ago [pend1 pend0] go or

* REQUEST AND DONE
* A request toggles on CKSEL and the advance toggles done on the fall of the next phase,
* which opens the window where both phases are low. The pointer moves while they differ,
* so exactly one advance is made for each request.
areqd [request go] requestnext xor
areq requestnext cksel_d zero reset request NULL dff
aen [request done] enable xor
anen enable nenable inv
adoned [done enable] donenext xor
adone donenext window zero reset done NULL dff

* POINTER
ash0 [enable s3] move0 and
ash1 [enable s0] move1 and
ash2 [enable s1] move2 and
ash3 [enable s2] move3 and
ahd0 [nenable s0] hold0 and
ahd1 [nenable s1] hold1 and
ahd2 [nenable s2] hold2 and
ahd3 [nenable s3] hold3 and
ao0 [move0 hold0] snext0 or
ao1 [move1 hold1] snext1 or
ao2 [move2 hold2] snext2 or
ao3 [move3 hold3] snext3 or
aq0 snext0 window reset zero s0 NULL dff
aq1 snext1 window zero reset s1 NULL dff
aq2 snext2 window zero reset s2 NULL dff
aq3 snext3 window zero reset s3 NULL dff

* OUTPUT
aout [cksel_d] [CKSEL] dac

.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model pulldown d_pulldown
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model or d_or(rise_delay=10p fall_delay=10p)
.model xor d_xor(rise_delay=10p fall_delay=10p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.ends dravik_phsel
