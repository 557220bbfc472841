# Divider counter

The counter divides CKSEL by N (9 to 12) and gives the selector its terminal count TC. It is built from
four TSPC flip-flops clocked by CKSEL. A two-bit Johnson count (low1 low0) runs 00, 01, 11, 10, and a
two-bit thermometer (high1 high0) steps 00, 01, 11 each time the Johnson count wraps. Every flip-flop
keeps its logic in its first stage, the one whose pull-up holds CKSEL in series.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CKSEL | in | selector output, counted on its rising edge |
| N3..N0 | in | N in binary, static during a count (N3 is not used) |
| RSTB | in | divider reset, active low, acts on the next CKSEL rise |
| TC | out | high for the cycle of count N - 1, read by the selector on the next CKSEL rise |
| DIV | out | high from count 4 to N - 1, to the detector |

## Count

| Count | high1 high0 low1 low0 | TC | DIV |
|---|---|---|---|
| 0 to 3 | 00 00, 00 01, 00 11, 00 10 | 0 | 0 |
| 4 to 7 | 01 00, 01 01, 01 11, 01 10 | 0 | 1 |
| 8 to 11 | 11 00, 11 01, 11 11, 11 10 | 1 at N - 1 | 1 |

TC is high at count N - 1 and in every state past it, and the four states with high1 high0 = 10 are
never counted. Each of them raises TC at once. TC and a low RSTB both drive the clear, which sends all
four bits to zero on the next CKSEL rise. From any state TC therefore comes within N - 1 rises, and every
count after it is exactly N. DIV is high0 through two inverters, so its rising edge always leaves the
same flip-flop and its delay after CKSEL does not depend on the count or the selector's pointer.

The selector's CKSEL keeps running while RSTB is low, so a reset takes one CKSEL rise. A release close
to a CKSEL rise can only leave the first count one cycle late. The control logic is expected to change
N and M no later than the reference edge that pulls RSTB low.

## Checks

tests/test_counter_logic.py reads the netlist at switch level and runs it from all 16 states at every N.
It asserts TC within N + 1 cycles, every later count exactly N and DIV high for N - 4 cycles. The same
reading of the earlier Johnson ring finds the 52 trapped states of N = 12.

tests/test_divider.py simulates the schematic at 587.5 MHz, with DIVIDER_WORKERS ngspice runs at a time:

| Cases | Corner | What is asserted |
|---|---|---|
| the 9 ratios with m > 0 | ss | counts, CKSEL glitches, 5 m advances, DIV high 2 cycles, select margins at least 100 ps |
| 9.25 and 11.75 | tt | the same, margins inside the window |
| the counter alone from 4 or 5 states at each N | ss | TC within N + 1 cycles, matching the switch-level reading, then a count of N |
| 9.00 to 12.00 | ss | five periods of 12 after RSTB is released |
| 10.50 to 12.00 | tt | five periods of 12 after RSTB is released |

The starting states form a Latin square over the high count and the Johnson count, so each N starts once
from each high count, the four lengths together start from all 16 states, and the cleared state is added
at every N. Each counter has its own CKSEL driver and starts by .ic while CKSEL is low.

## Run lengths and time steps

- The ratio runs take 35 time steps a tap period, since the select margins come from interpolated
  edges. The write and state runs read only logic levels and glitches, and take 25.
- A ratio or write run ends two periods after its five counted DIV periods. The count starts at the
  first DIV rise after RSTB is released, which the switch-level reading of the netlist places at the
  fourth CKSEL rise at every N. The runs used to allow N + 3 periods for it.
- The operating point goes straight to gmin stepping. The first Newton attempt never converges on the
  latches, and skipping it halves the operating point's iterations.

The time step was checked on 11.75 at ss, the ratio with the most advances (schematic, select margins
after the window opens and before it closes):

| Steps a period | After opening (ps) | Before closing (ps) |
|---|---|---|
| 100 | 128.3 | 141.1 |
| 50 | 131.4 | 138.6 |
| 35 | 133.0 | 133.7 |
| 25 | 134.5 | 122.1 |

Newton iterations of one run at ss, the earlier settings against these: 16,845 and 11,296 for 11.75,
25,465 and 16,326 for the write 9.00 to 12.00, and 5,593 and 3,434 for the counter from five states
at N = 12. Thirty steps a period gave the ratio run no fewer iterations, since the truncation error
then rejects steps, and a looser reltol of 2e-3 saved it 1 %.

## Results

Schematic, from tests/test_divider.py and from `python3 scripts/divider.py`. The rows at ss and -40 °C,
at ff and for the counter at other frequencies were run at 50 steps a period and N + 3 periods to the
first DIV rise:

| Run | Figure |
|---|---|
| ratio cases at ss | 132.5 ps after the window opens, 133.5 ps before it closes (smallest; 131.4 and 138.6 ps at 50 steps a period) |
| ratio cases at tt | 94.9 ps and 208.6 ps (95.1 and 216.2 ps at 50 steps a period) |
| 9.25 at ss, -40 °C | 126.8 ps and 142.2 ps |
| 9.25 at ff, -40 °C | 74.4 ps and 273.7 ps |
| 9.25 and 11.75 at ff, 1.14 V and 125 °C | 93.7 ps and 243.7 ps |
| counter alone at 876 MHz, N = 9 and 12 | correct from every start at tt, ss, ff, ss at -40 °C and ff at 1.14 V and 125 °C |
| counter alone at 1.15 GHz, every N | correct from every start at ss, both temperatures |
| counter alone at 1.4 GHz, ss | N = 9 correct at 125 °C, N = 12 stops at both temperatures |
| tests/test_divider.py | 19 cases, 446 CPU seconds with one worker, against 636 for the earlier steps and run lengths run beside it |
