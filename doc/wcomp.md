# Window comparators

dravik_wcomp holds two clocked comparators on one clock buffer. HI is set when VCTRL lies above
VHI and LO when it lies below VLO, and the logic takes both through its flip-flops to watch the
drift window. Each half is a StrongARM latch with a long input pair (20/2 µm, sized for a 5 mV
offset at 3σ), whose four internal nodes are precharged while CLK is low, so no decision carries
over to the next. A NOR set-reset latch holds the result while the StrongARM precharges. Equal
inverters load both latch nodes, since a gate input on one of them gave about 5 mV of hysteresis.

## Bench

benches/wcomp.sp runs the bias, a clock through a kit inverter and two copies of the cell. Copy h
has VCTRL stepped about VHI and copy l about VLO, each output that moves drives a kit flip-flop that
samples on the fall of CLK, and every line carries its wire load. The clock makes one decision
every 20 ns, high for 10 ns, instead of one in 16 REF cycles.

The trip of each copy is found by a search in the run. The run stops 4 ns after every CLK fall
(ngspice `stop` and `resume`), reads the sampled outputs and sets the next level of each copy before
the next CLK rise.

- Four decisions bisect -8 to 8 mV about the threshold, which leaves a 1 mV bracket.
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

## Length of the low phase

A shorter low phase does not serve. With CLK low for 7.5 ns instead of 10 ns (17.5 ns a decision,
the level still set 6 ns before each rise), 15 of the 80 sampled trips moved by 0.5 mV and the
decision times fell by 0.08 to 1.23 ns, so a decision still carries part of the one before.

A longer one shows the same. With CLK low for 30 ns (40 ns a decision; nominal and samples 1 to 6
at tt, both temperatures, schematic), 6 of the 28 trips moved by 0.5 or 1.0 mV against the 20 ns
bench, HI's trip in sample 2 at 125 °C from -3.0 to -2.0 mV, and the nominal decision took 2.63
and 3.12 ns at -40 and 125 °C instead of 2.18 and 2.49 ns. The longest sampled decision there was
3.25 ns. In the core CLK stays low for about 310 ns. The 20 ns bench may therefore read decisions
short, by up to 0.65 ns against the 30 ns low phase, and trips up to 1 mV off. Both rows keep a wide
margin, but the bench's clock should be checked against a long low phase over all 20 samples.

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
