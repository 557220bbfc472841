# Window comparators

dravik_wcomp holds two clocked comparators on one clock buffer. HI is set when VCTRL lies above
VHI and LO when it lies below VLO, and the logic takes both through its flip-flops to watch the
drift window. Each half is a StrongARM latch with a long input pair (20/2 µm, sized for a 5 mV
offset at 3σ), whose four internal nodes are precharged while CLK is low, so no decision carries
over to the next. A NOR set-reset latch holds the result while the StrongARM precharges. Equal
inverters load both latch nodes, since a gate input on one of them gave about 5 mV of hysteresis.

## Bench

benches/wcomp.sp runs the bias, two clocks through kit inverters and two copies of the cell. Copy h
has VCTRL stepped about VHI and copy l about VLO, and every line carries its wire load. CLK is the
core's, raised by the logic's register on every 16th REF rise and lowered 8 REF cycles later, so
each decision follows a full 160 ns precharge. Each output that moves drives a kit flip-flop clocked
by REF, the logic's first synchroniser stage, which takes the decision at the REF rise 20 ns after
the one that set CLK. REF falls and rises as in the core for the 20 ns after each CLK rise and stays
high for the rest of the period, as its other edges would only clock a settled output and would take
much of the run's time.

The trip of each copy is found by a search in the run. The run stops 4 ns after every sampling REF
rise (ngspice `stop` and `resume`), reads the sampled outputs and sets the next level of each copy,
which then holds for the rest of the period and the whole low phase.

- Three decisions bisect -4 to 4 mV about the threshold, which leaves a 1 mV bracket. A trip
  beyond it is found by the sweeps, which reach 9 mV either side.
- VCTRL then sweeps up in 1 mV steps, on levels 0.25 mV above whole millivolts, until the sampled
  output changes. It starts 0.25 mV above the bracket's lower end when the last bisection decision
  lay there, below the trip, and 0.75 mV below that end otherwise.
- It then sweeps down from 0.5 mV below that level, 0.25 mV below whole millivolts, until the
  output changes back. The decision before, at the up sweep's last level, lay above the trip.

The offset is the mean of the two levels at which the output moved, less the threshold, so it
falls on a 0.5 mV grid. Their difference is printed as hi_hyst_mv and lo_hyst_mv. For a comparator
without memory it is 0.5 or 1.5 mV, by where the trip falls between the two grids. The decision time
is taken at the two decisions of each copy that moved its output, from the CLK rise to the output's
last mid-supply crossing before the sample, and the longest of the four is decision_ns. A sweep
may take six steps and the run 18 decisions. A search that does not close leaves the figures
unprinted, so the rows fail rather than pass.

| Figure | Row | Meaning |
|---|---|---|
| hi_offset_mv | wcomp_offset_hi | trip of HI less VHI, 3σ over 20 mismatch samples |
| lo_offset_mv | wcomp_offset_lo | trip of LO less VLO, 3σ over 20 mismatch samples |
| decision_ns | wcomp_decision | longest CLK rise to output crossing at a moving decision |
| hi_hyst_mv, lo_hyst_mv | none | up trip less down trip |

tests/test_wcomp_deck.py runs the deck's control section around behavioural comparators with known
trips and decision times, of both signs, and checks that an inverted comparator and a trip out of
reach fail.

## Sweeps started beside the bisection

Each sweep used to begin with a decision that only set which side the comparator came from: the up
sweep 0.75 mV below the bracket and the down sweep 0.5 mV above the level that moved the output.
Where the decision before already lies on that side, the sweep now starts one level closer. A run
takes 6 to 9 decisions instead of 8 to 10, 336 in all over the 42 runs at tt instead of 402.

Both searches were run by `signoff sim signoff/dravik.toml wcomp --corner tt --samples 20 --at
temp=-40,125` (schematic), a few minutes apart. Every sampled and nominal offset and hysteresis is
the same in both, 168 figures, so the 3σ bands below are unchanged. The decision times move by
-0.021 to +0.007 ns, and the longest over the samples is 3.29 ns in both (sample 11 at 125 °C). Run
side by side, one ngspice process each, the whole command took 569 CPU seconds before and 487 after.

## Decision clock of the core

The bench used to make one decision every 20 ns, with CLK high for 10 ns and the output flip-flops
clocked on its fall. That low phase is too short for the precharge. With it lengthened to 30 ns, 6
of 28 trips moved by 0.5 or 1.0 mV and the nominal decisions grew from 2.18 and 2.49 ns to 2.63
and 3.12 ns, and with it shortened to 7.5 ns, 15 of 80 trips moved. The bench now runs the
core's clock, and the flip-flops sample on REF as the logic does.

Both benches were run by `signoff sim signoff/dravik.toml wcomp --corner tt --samples 20 --at
temp=-40,125` (schematic), the 20 ns bench as hand copies of the same 42 runs, one after the
other on the same load. Both use the same mismatch draws.

| | 20 ns clock | Core's clock |
|---|---|---|
| hi_offset_mv, 3σ band (-40 °C) | -2.71 to 2.66 | -2.58 to 2.53 |
| hi_offset_mv, 3σ band (125 °C) | -3.42 to 3.32 | -2.60 to 2.75 |
| lo_offset_mv, 3σ band (-40 °C) | -3.22 to 2.82 | -3.22 to 2.82 |
| lo_offset_mv, 3σ band (125 °C) | -3.56 to 3.31 | -3.46 to 3.21 |
| decision_ns, nominal (-40, 125 °C) | 2.19, 2.50 | 2.63, 3.12 |
| decision_ns, longest sampled | 3.29 (sample 11, 125 °C) | 3.39 (sample 16, -40 °C) |
| decisions in all | 336 | 291 |
| CPU seconds | 439 (ngspice only) | 539 (whole command) |

14 of the 80 sampled trips moved, 11 of them toward zero, all by 0.5 mV but HI in sample 2 at
125 °C, from -3.0 to -2.0 mV. The decision times of the 42 runs changed by -0.21 to +0.92 ns. The
rows' worse 3σ ends are now 2.75 mV for HI and -3.46 mV for LO.

At ss and ff the nominal runs (`--samples 0`) give both offsets zero, as before, and these decision
times.

| Corner | decision_ns, 20 ns clock (-40, 125 °C) | decision_ns, core's clock (-40, 125 °C) | CPU s, core's clock |
|---|---|---|---|
| ss | 2.77, 3.02 | 3.67, 3.85 | 22 |
| ff | 1.77, 2.21 | 1.79, 2.43 | 24 |

The long idle spans are cheap, since the steps grow to the 10 ns ceiling between the clock edges,
which are breakpoints of the sources. Each decision still costs about 250 time points, mostly at the
CLK edges and the REF edges. With REF toggling through the whole period and the four-decision
bisection, the nominal run at -40 °C took 47 CPU seconds at a 2 ns ceiling, against 14 with REF held
and a 20 ns ceiling, with the same figures. The three-decision bisection then saved one decision a
run. With a 20 ns ceiling sample 20 at -40 °C stopped on a time step too small at a CLK rise, so the
run keeps 10 ns. Against a 0.5 ns ceiling, sample 16 at -40 °C and sample 2 at 125 °C give the same
trips and decision times within 0.001 ns.

With trtol=2 instead of 1 the 42 runs at tt took 438 CPU seconds instead of 539, but two trips
moved by 0.5 mV and every decision read 0.002 to 0.05 ns shorter, so the run keeps trtol=1.

The REF inverter follows the comparators in the deck. A mismatch sample draws device by device in
netlist order, and with the inverter placed before them every sample drew other values for the
comparators, which moved 67 of the 80 trips.

## Earlier sweep

The bench used to sweep VCTRL as a ramp, 6 mV either side of each threshold, up and back down at
1 mV a decision. That took 26 decisions, and the search takes 8 to 10. Both sample the output the
same way and give the offset on a 0.5 mV grid, but the ramp went on moving during each decision,
which added overdrive, while a search level holds still.

Figures from `signoff sim signoff/dravik.toml wcomp --corner tt --samples 20 --at temp=-40,125`,
schematic, with 20 fixed-seed mismatch samples and the nominal run at each temperature. The CPU
seconds are those of the whole command, 42 ngspice runs.

| | Ramp | Search |
|---|---|---|
| hi_offset_mv, 3σ band (-40 °C) | -2.67 to 2.62 | -2.71 to 2.66 |
| hi_offset_mv, 3σ band (125 °C) | -3.42 to 3.32 | -3.42 to 3.32 |
| lo_offset_mv, 3σ band (-40 °C) | -3.22 to 2.82 | -3.22 to 2.82 |
| lo_offset_mv, 3σ band (125 °C) | -3.56 to 3.31 | -3.56 to 3.31 |
| decision_ns, nominal (-40, 125 °C) | 2.17, 2.48 | 2.18, 2.49 |
| CPU seconds | 1002 | 434 |

The two benches give the same offset in 78 of the 80 sampled trips. In two samples at -40 °C
HI's offset moved by one 0.5 mV grid step (-1.0 to -1.5 mV and -1.0 to -0.5 mV), because the ramp
and the search sample the trip at slightly different levels. The 3σ band is the mean of the 20
samples plus and minus three standard deviations, and the rows take its worse end, -3.42 mV for HI
and -3.56 mV for LO at 125 °C in both benches. A held level gives decisions up to 0.25 ns
longer and none more than 0.01 ns shorter, and the longest over the samples went from 3.04 to
3.29 ns (sample 11 at 125 °C).
With a 1 ns step limit the 42 runs took 393 CPU seconds, but sample 18 at -40 °C stopped on a time
step too small, so the run keeps the 0.5 ns limit of the ramp.

At ss and ff the rows take the nominal run only (`signoff sim signoff/dravik.toml wcomp --corner C
--samples 0 --at temp=-40,125`, schematic). Both offsets read zero there in both benches.

| Corner | decision_ns, ramp (-40, 125 °C) | decision_ns, search (-40, 125 °C) | CPU s, ramp | CPU s, search |
|---|---|---|---|---|
| ss | 2.73, 2.99 | 2.76, 3.03 | 58 | 26 |
| ff | 1.76, 2.19 | 1.77, 2.21 | 53 | 26 |

With the sweeps started beside the bisection the nominal runs give 2.77 and 3.02 ns at ss and 1.77 and
2.21 ns at ff, both offsets still zero, in 17 and 21 CPU seconds.
