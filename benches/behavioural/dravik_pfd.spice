.subckt dravik_pfd VDD VSS REF DIV HOLD UP UPB DN DNB

* INPUTS
ain [REF DIV HOLD] [ref_d div_d hold_d] adc
apull one pullup
adown zero pulldown

* FLIP-FLOPS
aup one ref_d zero reset up_q up_qb dff
adn one div_d zero reset dn_q dn_qb dff

* RESET PATH
* 190 ps in the AND gate and 10 ps in the flip-flop give the 200 ps reset pulse
aboth [up_q dn_q] both and_reset
areset [both hold_d] reset or

* OUTPUTS
aout [up_q up_qb dn_q dn_qb] [UP UPB DN DNB] dac

.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model pullup d_pullup
.model pulldown d_pulldown
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model and_reset d_and(rise_delay=190p fall_delay=10p)
.model or d_or(rise_delay=1p fall_delay=1p)
.ends dravik_pfd
