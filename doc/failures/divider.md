# Divider failure notes

## Select change too late for the window at ss

The first selector took both outputs of each pointer flip-flop from one slave
inverter, with the complement made by a second inverter. In the divider
testbench at 587.5 MHz the select nodes crossed VDD/2 about 205 ps after the
fall of P(k+1) at tt. At ss (1.14 V, 125 C) ratio 11.75 left only 72 ps before
the next rise of Pk, against the 100 ps we design to.

The breakdown at tt was 50 ps through the slave transfer gate, 52 ps in the
slave inverter, 44 ps in the complement inverter and about 60 ps through the
select transfer gates into eight mux gates.

- Each pointer flip-flop now has a second rail. The master inverter output is
  inverted once more before the edge, and each rail has its own slave gate, so
  both polarities of c switch together.
- The slave gates and the select transfer gates went from 0.3 and 0.42 um to
  0.6 um, and the first-level mux gates they drive from 0.84 to 0.6 um.

The same case then kept 155 ps at ss. The selector grew from 168 to 188
transistors.

## Testbench ran 7 minutes a case

The first testbench drove the tap inverters from PULSE sources with a 2 ps
initial step. One case of 231 ns took 37,000 time points and 7 minutes, because
every corner of every source ramp is a breakpoint and the step restarts small
after each one.

- Sine sources squared by two kit inverters (inv_1, then inv_4 as the tap
  buffer) have no breakpoints and still give 60 to 80 ps edges at exact
  quarter spacing.
- The largest step is T/50, which binds over most of the cycle.

A case now takes 90 to 140 s on one core. The load per device evaluation of the
PSP model is about 10 us on this machine, and the testbench holds 290 divider
transistors and 70 in kit cells. The 26 cases of tests/test_divider.py took
24 minutes on two cores, four times the 6 minutes we aimed for. This is still
open.
