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

A case then took 90 to 140 s on one core. The load per device evaluation of the
PSP model is about 10 us on this machine, and the testbench held 290 divider
transistors and 70 in kit cells. The 26 cases of tests/test_divider.py took
24 minutes on two cores, four times the 6 minutes we aimed for. The smaller
divider below and DIVIDER_WORKERS, which sets the number of ngspice runs the
test starts at once, address this.

## Divider too large for the loop run

The selector had 188 transistors and the counter 102, almost half of the
devices in the transistor loop, so the divider set much of its run time. We
rebuilt both cells to the same rules.

- Each select bit is now a double-edge flip-flop on one tap. Two latches open on
  opposite levels of P90 (or P180), and an output gate clocked by the same pair
  of taps passes the closed one. This replaces four master-slave pointer
  flip-flops, their second rails and the two XOR gates.
- The set latch of a bit may only set it and the clear latch may only clear it.
  Each data gate also reads the other select bit, so a latch that closes on the
  CKSEL rise just after an advance keeps the new value whatever the enable does.
- The 2-bit advance count with its load, the parity flip-flop and the enables
  became a shift of TC over three flip-flops, one complex gate and a parity
  latch open while CKSEL is high.
- The counter keeps its Johnson ring. Each stage has one reset device instead
  of two, stage2 drives DIV itself, TC reads the slave node of stage0, and the
  four ratios need two nor2 gates (taps stage5 always, stage4 on N0, stage3 for
  10 and DIV for 9).

The selector now has 134 transistors and the counter 86. In the schematic run of
tests/test_divider.py at 587.5 MHz every select change at ss lands at least
130 ps after the window opens and 138 ps before it closes (94 and 218 ps at
tt). The 26 cases took 17 minutes on two cores, against 24 before.

## Advance enable too late at 720 MHz at ss

The first smaller selector formed adv straight from TC, so the path ran through
a counter flip-flop, its nor2, the adv gate and a stack of three PMOS before
the clear latch. In the divider testbench (scripts/divider.py, schematic) at
720 MHz at ss (1.14 V, 125 C), ratio 9.25, the clear latch of gray0 had not
settled when P90 rose. gray0 fell 631 ps after the fall of P270, and the set
latch, closing on the next fall of P90, caught it in mid-transition. The
pointer stepped back from 3 to 2.

- TC now passes through a flip-flop of the selector first, so every term of adv
  comes from a flip-flop clocked by CKSEL. The advances start one cycle later.
- The late input adv_b sits at the output end of the PMOS stacks of the clear
  gates, where the inner nodes are already charged.

This cost 8 transistors. Ratios 9.25 and 11.75 then counted correctly at
720 MHz at ss, ff, ss at -40 C and ff at 125 C.

## Counter trapped in short cycles after a ratio change

The counter was a Johnson ring of six two-phase flip-flops, fed back from stage5
alone for N = 12. That feedback leaves 52 of the 64 states in shorter cycles,
and some of them are ordinary states at N = 9 and 10. A ratio write from 9.xx to
12.00 without a reset could therefore leave DIV near 150 MHz. The switch-level
reading of that netlist in tests/test_counter_logic.py (kept as
tests/cases/johnson_counter.spice) finds the same 52 states.

- The counter is now four TSPC flip-flops, a two-bit Johnson count and a two-bit
  thermometer that steps when the Johnson count wraps. It counts from 0 to N - 1.
  Every state at or past N - 1, used or not, raises TC and clears all four bits
  on the next rise of CKSEL. TC therefore comes within N cycles from any state,
  and the count after it is exactly N.
- RSTB joins the clear, so a reset acts on the next CKSEL rise, and a release
  close to an edge can only delay the first count by one cycle.
- DIV is the thermometer's first bit through two inverters, high from count 4 to
  N - 1 and always launched by the same flip-flop.

The counter has 98 transistors against 86. Its logic is checked at switch level
from all 16 states at every N, and in simulation from 4 or 5 states per N at ss.
In the schematic runs of tests/test_divider.py at 587.5 MHz every case counted
right, and the selector's margins did not move (130.2 ps after the window opens
and 138.8 ps before it closes at ss, 94.1 and 218.4 ps at tt, with the tap sines
of the first testbench).

## Operating point of the divider testbench fails at ss and -40 C

With the TSPC counter, the ratio testbench stopped at its operating point at ss
(1.14 V, -40 C): ngspice reported a time step too small at the initial time
point, with every node at NaN. The tap sines started on their crossings, so P0
and P180 sat at VDD/2 and their first kit inverters at their thresholds. The
Johnson ring had passed the same point only after gmin stepping failed. The
counter's dynamic nodes, which have no DC path while CKSEL is mid-level, leave
the solver less to hold on to.

- The tap sines now start 45 degrees after their crossings, so no inverter of
  the testbench starts at its threshold. This moves the time origin by T/8.

Ratio 9.25 then ran at ss and -40 C with 126.8 ps after the window opens and
142.2 ps before it closes.
