# Window comparator failures

Each half of dravik_wcomp is a StrongARM comparator with an NMOS input pair (w = 20 um, l = 2 um,
sized for offset), a latch at l = 0.5 um and four precharge switches, followed by a set-reset latch
that holds the result between clocks. The HI half compares VCTRL with VHI and the LO half VLO with
VCTRL. Neither half needs a bias current, so IB only terminates the bias's IB_WC sink in a PMOS diode.

The wcomp bench sweeps VCTRL 6 mV either side of each threshold, up and back down in 1 mV for each
decision, and samples HI and LO with a kit flip-flop half a reference period after each clock edge.

## Hysteresis from the set-reset latch

The first cut drove a NAND set-reset latch straight from the StrongARM outputs. A NAND input's
capacitance depends on the state of the gate's other input, so the output that the latch held loaded
one side of the comparator more than the other. The trip going up and the trip going down were about
5 mV apart (tt, -40 C, schematic). Equal inverters now buffer both outputs into a NOR latch, and the
two trips lie within one sweep step of each other.

## Glitch at a slow decision

When VCTRL sits within a fraction of a millivolt of the trip, both StrongARM outputs fall together
for a while before the latch parts them, and both inverters can switch. The set-reset latch then
clears both outputs for a moment, and LO showed a pulse of about 0.6 ns before it settled (tt, -40 C,
schematic). The output is valid well within half a reference period, and the logic samples it later
through flip-flops, so this is left as it is. The bench therefore takes each decision from the
flip-flop's sample and the output's last crossing before that sample.

## Time step too small

Under trap at the project's default truncation error, the first decision at tt and -40 C and two
mismatch samples at 125 C stopped with a time step too small, at VHI or at the bias's enable node.
A step ceiling of 0.5 ns or gear cured one case but not the next. The bench now sets trtol=1, which
ran every case, at about 26 s of CPU a run.

## Figures

From `signoff sim` of the wcomp bench on the schematic. The offsets are over 20 mismatch samples at
tt, given as mean and standard deviation, and the sweep reads them in 0.5 mV steps. The decision time
is taken at the decision that moved the output, with VCTRL within one 1 mV sweep step of the trip.

| Corner | Temp (C) | HI offset (mV) | LO offset (mV) | Decision (ns) |
|---|---|---|---|---|
| tt, 1.2 V | -40 | -0.03, sigma 0.88 | -0.20, sigma 1.01 | 2.17 (2.40 over the samples) |
| tt, 1.2 V | 125 | -0.05, sigma 1.12 | -0.13, sigma 1.15 | 2.48 (3.04 over the samples) |
| ss, 1.14 V | -40 | | | 2.73 |
| ss, 1.14 V | 125 | | | 2.99 |
| ff, 1.26 V | -40 | | | 1.76 |
| ff, 1.26 V | 125 | | | 2.19 |

The mean plus or minus three deviations lies within -3.6 and 3.3 mV, against 5 mV. Without mismatch
both offsets read zero at every corner, so the kick-back on the ladder taps moves neither trip by as
much as the sweep's resolution.

## Bench clock unlike the core's

The bench clocked both comparators every 20 ns with a 10 ns low phase, so that a trip search
stayed short, and sampled the outputs with flip-flops on the fall of CLK. The logic drives WCLK
160 ns high and 160 ns low, and samples HI and LO on REF through two flip-flops. A 30 ns low phase
already moved 6 of 28 trips by 0.5 to 1.0 mV and lengthened the decision from 2.18 and 2.49 ns
to 2.63 and 3.12 ns at tt, so the 10 ns phase had not precharged the comparator fully.

The bench now takes the core's clock and a kit flip-flop on REF at each output that moves. At tt
with 20 samples 14 of 80 trips moved, 11 of them towards zero, and the longest decision at ss and
125 °C is 3.85 ns against 10 ns (`doc/wcomp.md`).
