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
