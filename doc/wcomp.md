# Window comparators

dravik_wcomp holds two clocked comparators on one clock buffer. HI is set when VCTRL lies above
VHI and LO when it lies below VLO, and the logic takes both through its flip-flops to watch the
drift window. The comparators sit on the loop's most sensitive node and on the ladder taps that
the search presets VCTRL to, so each input sees only the gate of a transistor that never switches.

## Circuit

Each half is a continuous-time preamplifier ahead of a StrongARM latch.

- The preamplifier is an NMOS pair (40/2 µm, eight fingers) in weak inversion, for offset and
  gain, loaded by PMOS diodes (10/4 µm) with a cross-coupled PMOS pair (7.5/4 µm) beside them.
  The cross-coupled pair cancels 0.75 of the diodes' conductance, which raises the gain to about
  10 without hysteresis. The outputs sit one PMOS gate drive below VDD (about 0.65 V), and a diode
  load compresses, so the pair stays saturated even when it is driven hard, as the LO half is
  whenever VCTRL sits near VHI.
- A 1.6 pF MIM capacitor on each preamplifier output takes the charge that the latch's input
  pair throws back at the clock edges, so only a small swing reaches the pair's gate-drain
  capacitance and from there VCTRL or a tap. The preamplifier then follows its input with a
  time constant of about 0.33 µs, so a decision sees VCTRL as it was about one WCLK period
  earlier. VCTRL moves far more slowly than that in lock and while it drifts.
- The StrongARM latch (8/0.5 µm inputs, 8/1 µm NMOS latch) precharges all four internal nodes
  while WCLK is low. Its inputs sit near weak inversion at the preamplifier's output level, so
  its own offset is small, and it refers to the input divided by the gain. A NOR set-reset latch
  holds the result through the precharge, and equal inverters load both latch nodes whatever it
  holds.
- IB_WC is received by a PMOS diode, copied once into an NMOS diode, and each tail takes half
  of it.

At the gain of the cross-coupled pair's first size, a 5 mV source in series with one gate moved the
trip at tt and 125 °C by 0.5 mV for the latch's input device and about 1 mV for its NMOS latch
device or a load diode (bench wcomp, schematic, the trip read to 0.5 mV). With the first
preamplifier, resistor loads with cascodes at a gain of about 2.5 and the latch's inputs near 1.1 V,
the latch device moved it by 3.75 mV (doc/failures/wcomp.md).

We chose the preamplifier over a sampled input. A sampled input needs a switch and a sampling
capacitor on VCTRL and on each tap, and every sample then moves charge of its own into them
(the capacitor's charge from the last level and the switch's injection), besides a clock phase
that must open before the latch fires. The preamplifier costs a static current instead, and it
also divides the latch's offset.

The ladder in dravik_bias carries 2 pF of MIM on each of VLO, VPRE and VHI. A tap's own
impedance is about 10 kΩ, so the ladder still settles in tens of nanoseconds.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V ± 5 % |
| IB | input | IB_WC from the bias, received by a diode |
| CLK | input | WCLK from the logic, 160 ns high and 160 ns low |
| VCTRL | input | control voltage, gate of the HI half's positive input and the LO half's negative input |
| VLO, VHI | input | ladder taps, one gate each |
| HI, LO | output | held decisions, to the logic's flip-flops |

## Bench

benches/wcomp.sp drives the cell as the core does. The bias makes IB_WC and the ladder taps, the
pump is present and held (setting 1, PRESET low, its detector inputs idle from kit inverters),
and VCTRL sits on dravik_lpf. The pump's legs copy IBT from dravik_icpbias on the VREG of a
dravik_ldo whose input is VCTRL, with the core's 20 fF on IBT. The ring's load on VREG is a
resistor that draws the mean current of a ring copy at band 32 at the VREG where the decisions' run
starts (VCTRL near VPRE, the resistor at its default 1 kΩ). The copy runs for 15 ns alone, in a
second circuit that the deck builds under a parameter and rebuilds with `reset`, and its mean over
the last 10 ns sets the resistor before the bench's circuit is built again for the decisions, which
then carry no ring. The regulator and the pump bias run from a second dravik_bias, placed after
every other device, and the copy's circuit follows the bench's in the deck, because a mismatch
sample draws device by device in netlist order, counting the lines of the circuit that is not
built, and the comparators must keep their draws. A run keeps its mismatch across the rebuilds.
The regulator, pump bias and the copy's own run take a run from about 20 CPU seconds
(doc/bench_cpu.md) to about 39 (tt, 125 °C). Every line carries the core's wire load. WCLK comes
from a kit inverter, 160 ns high, and a kit flip-flop on each output samples it on REF 20 ns after
the WCLK rise.

VCTRL is moved by charge pushed into it from a current source, so between pushes it sees only
the filter, as it does from the held pump, and no switch or resistor is ever in series with it.
Each decision has a 4.8 µs slot.

- A push starts 320 ns into the slot. Its current is a triangle 780 ns long, so VCTRL and C1
  arrive together through R and no fast mode of C2 is excited. The triangle is the difference
  of two ramps 390 ns apart, so it has only three corners. They are breakpoints, and the
  trapezoidal rule then delivers the charge exactly.
- The charge is the step asked for times the filter's capacitance. That capacitance is measured
  in the run, as each push's charge over the step it made, once C1 has settled.
- A trim of the same shape starts 2.05 µs into the slot and takes out the push's error, about
  1 % of the step. The level then holds for 1.73 µs, more than five time constants of the
  preamplifier, before WCLK rises 240 ns before the end of the slot.
- The run stops twice a slot to set the push and the trim, each time at the first time point of
  a 220 ns window that ends where the current starts. The step ceiling of 200 ns keeps a point
  inside every window.

The level of every decision is measured 1 ns before the WCLK rise, and nothing in the figures
rests on the level asked for. The trim only keeps each bracket close to 0.5 mV.

WCLK is high for 160 ns, as in the core. Its low phase is the rest of the slot, 4.64 µs against
the core's 160 ns, because every decision of the bench is at a new level and the preamplifier
follows a new level with a time constant of 0.33 µs. A decision at the core's 320 ns period
after a level change would see the level before it. No two decisions of the bench share a level,
so no stretch of the run holds a level for the core's period. The memory that the core's period
leaves between decisions was measured by hand (Results).

A run makes 15 decisions in this order.

1. VCTRL near VPRE, where both halves are driven hard.
2. HI's trip, bisecting -4 to 4 mV about VHI in four decisions, which leaves a 0.5 mV bracket
   of measured levels. A bracket that still ends on ±4 mV is widened by 1 mV a decision.
3. VCTRL 1 mV below and 1 mV above HI's bracket, and 10 mV above VHI.
4. LO's trip, searched the same way about VLO.
5. VCTRL 1 mV above and 1 mV below LO's bracket, and 10 mV below VLO.

The offset is the middle of the bracket less the tap, measured in the same run. The decisions of
steps 1, 3 and 5 are checked against the side of the threshold that VCTRL lies on. Each run
places them beside its own trip, so every mismatch sample is checked 1 mV beyond its own trip,
and a sample whose trip lies inside the offset rows' 3σ band is then right 1 mV beyond the band
too. The decision time is taken where HI and LO rise 1 mV beyond their trips.

A move at an edge is the largest departure from the value 1 ns before it, less the drift of the
20 ns before it. For VCTRL it covers the 40 ns after each WCLK rise and fall, and for VLO and VHI
the 10 ns after each rise that a decision may take. The figures take the largest over every
decision of the run, so they span the window and 10 mV either side of it.

| Figure | Row | Meaning |
|---|---|---|
| hi_offset_mv | wcomp_offset_hi | trip of HI less VHI, 3σ over 20 mismatch samples |
| lo_offset_mv | wcomp_offset_lo | trip of LO less VLO, 3σ over 20 mismatch samples |
| decision_ns | wcomp_decision | longer WCLK rise to output crossing, 1 mV beyond the trip |
| kick_vctrl_mv | wcomp_kick_vctrl | largest move of VCTRL at a decision |
| kick_ladder_mv | wcomp_kick_ladder | largest move of VLO or VHI at a decision |
| wrong_decisions | wcomp_wrong_decisions | checked decisions on the wrong side, every sample |
| hi_bracket_mv, lo_bracket_mv | none | width of each trip's bracket |
| wcomp_ua | none | cell's supply current with WCLK low |

The run stops unfinished after the last decision. A search that never closes, or a stop that
falls outside its window, leaves the figures unprinted, so the rows fail. An unloaded source puts
breakpoints at each WCLK and REF edge and 0.1 ns after it, since the clock sources' own corners
are not always kept after a stop. Without them the first step after a WCLK rise can cross the
whole edge and resolve the latch wrongly.

## Results

From `signoff sim signoff/dravik.toml wcomp --corner C` at commit e57db87 on the schematic, with 20
mismatch samples at tt and the nominal run at ss and ff. The offsets at tt are the 3σ band of the
samples (mean plus and minus three standard deviations). The nominal runs read ±0.25 mV, the middle
of a 0.5 mV bracket about a trip at zero.

| Corner | Temp (°C) | HI offset, 3σ (mV) | LO offset, 3σ (mV) | Decision (ns) | VCTRL move (mV) | Tap move (mV) | Supply (µA) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | -3.20 to 2.80 | -2.05 to 2.01 | 1.98 | 0.12 | 0.16 | 23.9 |
| tt, 1.2 V | 125 | -4.45 to 3.99 | -3.12 to 3.29 | 3.18 | 0.16 | 0.17 | 44.9 |
| ss, 1.14 V | -40 | | | 2.46 | 0.08 | 0.12 | 18.5 |
| ss, 1.14 V | 125 | | | 3.45 | 0.11 | 0.12 | 36.2 |
| ff, 1.26 V | -40 | | | 1.71 | 0.18 | 0.23 | 30.8 |
| ff, 1.26 V | 125 | | | 2.86 | 0.23 | 0.23 | 55.6 |

Every checked decision was on the right side, in the nominal runs and in all 40 samples. The
supply current is the cell's with WCLK low after the first decision, IB_WC included, about
54 µW at tt and 125 °C. Before the first decision the operating point can leave a set-reset latch
between its states, which drew 17 µA more in one sample at -40 °C.

A hand deck of the bench's circuit at tt and -40 °C, with VCTRL driven through 100 Ω, gives the
preamplifier's gain as 10.1 and its time constant as 0.33 µs after a 5 mV step. With WCLK at the
core's 320 ns period and VCTRL held 1 mV above or 1.5 mV below VHI, eight decisions in a row are
right, and each leaves the preamplifier's output at most 0.25 mV off its settled value at the next
rise, 0.025 mV at the input. The bench's long low phase therefore hides no memory between
decisions.

tests/test_wcomp_deck.py runs the deck's control section, pushes, clocks and time marks around
behavioural comparators with known trips, decision times and kicks on a filter of the same
values, and checks trips of both
signs and beyond the bisection, the larger of two edges and of two taps in both orders, the
drift's removal, a wrong decision, and that an inverted comparator and a trip out of reach fail.
It also checks that the load on VREG in the decisions' circuit is VREG over the current of a
resistive and of a square-law copy at that VREG, and that a copy drawing nothing fails.

With the pump fed as in the core (commit 4c21098, `signoff sim signoff/dravik.toml wcomp --corner tt`,
schematic, 20 mismatch samples at each temperature), the offset rows read -3.69 mV (HI) and 3.37 mV
(LO) at 3σ, both at 125 °C, the decision 3.18 ns, the kicks 0.154 mV on VCTRL and 0.165 mV on the
taps, and no wrong decision in any run or sample. The nominal runs at ss and ff meet every row as
well (decision 3.45 and 2.86 ns at most, kicks under 0.22 and 0.24 mV). The 42 runs at tt took 33
minutes of wall time, two at a time on a shared machine.

With the ring copy in a circuit of its own (commit 00cb8d1, the same commands, schematic), the
nominal runs at tt give every figure as before to six digits, and samples 1 and 2 at -40 °C, run
from the same seeds on the decks before and after the change, give the same trips, decision times
and kicks, so the comparators draw as before. The 20 samples at each temperature read -3.69 mV (HI)
and 3.37 mV (LO) at 3σ, again at 125 °C, with no wrong decision. A nominal run at tt takes 50 CPU
seconds at -40 °C and 39 at 125 °C, against 84 and 63 with the copy carried through the decisions,
and the 42 runs at tt took 16 minutes of wall time, two at a time.
