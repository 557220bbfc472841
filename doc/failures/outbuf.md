# Output buffer failures

The buffer is four inverters from P0 into the 1 pF spine (five sections of 20 Ohm and 200 fF). The
figures below are from the outbuf bench on the schematic at 562.5 MHz.

## Slow edges at the far end of the spine

The first chain ended in a 48 um NMOS and a 96 um PMOS with a taper of about 3.5. At the far end it gave
165 ps rise and 151 ps fall at tt, and 192 ps and 176 ps at ss. At ss the near end rose in 84 ps, so the
spine's own RC adds about 70 ps, and the driver has to be well under 150 ps on its own.

- We doubled the last stage to 96 um and 224 um (the PMOS at 2.3 times for equal edges) and cut the last
  taper to 3 so that its input edge is sharper.
- The far end now rises in 147 ps and falls in 142 ps at ss (134 ps and 130 ps at tt). The margin at ss
  is small.
- The buffer and spine draw 1.70 mW at tt, above the 1.5 mW line in the power budget. The spine alone is
  0.81 mW.

## Drive from the node-2 tap

The buffer now takes PCLK, the tap of the node-2 pair, so the selector's taps no longer carry it. Its
bench drives it through sg13g2_inv_1, the kit inverter nearest the tap's 1 um output PMOS, with the
40 um of wire that the core places on PCLK (the stand-in was sg13g2_inv_4). From `signoff sim` of the
outbuf bench on the schematic, the far end rises in 126 to 147 ps and falls in 124 to 142 ps over the
corners at -40 and 125 C, with 48.3 to 49.5 % duty. The rise at ss and 125 C (147.1 ps) leaves 3 ps to
the 150 ps limit.
