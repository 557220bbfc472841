# Window comparator failures

Each half of dravik_wcomp is now an NMOS preamplifier with diode and cross-coupled PMOS loads,
followed by a StrongARM latch and a NOR set-reset latch (doc/wcomp.md). The first design had no preamplifier:
the StrongARM's 20/2 µm input pair took VCTRL and the ladder taps straight on its gates. The notes
below keep the failures of both, with their causes and fixes.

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
A step ceiling of 0.5 ns or gear cured one case but not the next. That bench set trtol=1, which
ran every case, at about 26 s of CPU a run. The present bench runs at the default truncation error,
with breakpoints after each clock edge (below).

## Bench clock unlike the core's

The bench clocked both comparators every 20 ns with a 10 ns low phase, so that a trip search
stayed short, and sampled the outputs with flip-flops on the fall of CLK. The logic drives WCLK
160 ns high and 160 ns low, and samples HI and LO on REF through two flip-flops. A 30 ns low phase
already moved 6 of 28 trips by 0.5 to 1.0 mV and lengthened the decision from 2.18 and 2.49 ns
to 2.63 and 3.12 ns at tt, so the 10 ns phase had not precharged the comparator fully.

The bench then took the core's clock and a kit flip-flop on REF at each output that moves. At tt
with 20 samples 14 of 80 trips moved, 11 of them towards zero, and the longest decision of that
design at ss and 125 °C was 3.85 ns against 10 ns.

## Kick on VCTRL and the ladder taps

In the core at tt and 27 °C, with VCTRL at 0.649 V (below VLO) on the filter and the pump held,
the clock's rise pulled VHI from 0.735 to 0.389 V and VLO to 0.333 V through the ladder's 10 kΩ
taps, and VCTRL fell 52 mV. Both comparators then answered wrongly (HI = 1, LO = 0), and the fall
lifted VCTRL 61 mV. The StrongARM's tail drags its input pair's sources from near VDD to ground
at each rise, and the pair's gate capacitance carried that straight onto the inputs. The bench
hid it, because it tied VCTRL to VHI through a 0 V source, so both inputs took the same kick.

- A preamplifier now stands ahead of each latch, and 2 pF of MIM decouples each ladder tap.
- The bench drives VCTRL from the held pump and the filter, takes the taps from the ladder and
  measures the moves (rows wcomp_kick_vctrl and wcomp_kick_ladder) and the decisions beside each
  trip (row wcomp_wrong_decisions).

## Preamplifier cascodes in triode

The first preamplifier had rppd loads with cascodes whose gates sat at VDD. Its first cut had 52 kΩ loads and a full-current tail, with 0.1 pF on its outputs.
At tt and 125 °C VCTRL moved 0.74 mV at a decision and VLO 1.19 mV (bench wcomp, schematic),
against 0.5 and 1.5 mV. The tail current of the constant-gm bias nearly doubles from -40 to
125 °C, and when VCTRL sat near VHI the LO half's whole tail flowed in one 52 kΩ load. Its output
fell to 0.59 V, its cascode and then its input device went into triode, and the input device's
gate-drain capacitance, now large, carried the latch's kick onto VCTRL. The tail then took half
of IB_WC and the loads became 40 kΩ, so the whole tail dropped at most about 0.35 V.

## Latch kick through a narrow margin at ff

With those loads, at ff and 125 °C VCTRL still moved 0.47 mV. The preamplifier's outputs sat
near 1.1 V, so the latch's tail precharged near 1.08 V, and each WCLK rise pulled the outputs
down by 0.26 V through the 0.1 pF. The cascodes dipped into triode during the kick. With 0.4 pF
output capacitors VCTRL moved 0.09 mV there.

## Decisions resolved over a long step

With a 200 ns step ceiling for the bench's long idle phases, the first step after some WCLK rises
was 0.3 ns, longer than the latch's regeneration, and the latch resolved the wrong way, so the
bench counted two wrong decisions at tt and -40 °C that a finer step did not show. An unloaded
source now puts breakpoints 0.1 ns after each clock edge.

## Level ringing under the trapezoidal rule

The bench sets each level through 100 Ω onto C2, a 0.5 ns mode. After a level step the solver's
first steps were several nanoseconds long, and under the trapezoidal rule that mode rang about
the level by up to 4 mV for the whole slot without decaying. The level at the decision was then
0.13 mV off and drifting toward C1, which read as a kick. The level is now set where breakpoints
keep the first steps short; breakpoints placed at the very start of the source's repeating
pattern were not honoured after the first slot.

## Offset of the cascoded preamplifier

With 40 kΩ loads and cascodes, 8 of the 40 mismatch runs at tt found no trip within 10 mV, and
the others spread over -9 to 9 mV (bench wcomp, 20 samples at -40 and 125 °C, schematic). A 5 mV
source in series with one gate showed the cause: it moved the trip by 3.75 mV for the latch's
NMOS device (2/0.5 µm) and by 2 mV for the latch's input device. The preamplifier's gain was
only about 2.5, since the whole tail had to fit in 0.35 V of load drop, and its outputs near
1.1 V ran the latch's input pair in strong inversion, where the latch's own mismatch counts
almost in full. The preamplifier then got diode and cross-coupled PMOS loads, a gain of about 10
with its outputs near 0.65 V, and 4/1 µm latch NMOS devices, and the same 5 mV moved the trip by
1.0 and 0.5 mV. Its offsets still reached 5.75 and 6.33 mV at 3σ for LO (σ 1.75 and 1.95 mV at
-40 and 125 °C), so every matched pair's area was then doubled or quadrupled. That left
4.22 and 5.06 mV at 125 °C (σ 1.34 and 1.52 mV), and the cross-coupled pair now cancels 0.75 of
the diodes' conductance instead of 0.6, for a gain of 10.1 at tt and -40 °C. Without cascodes
the latch's kick reaches the pair's drains, and the wider pair passes more of it, so the output
capacitors are now 1.6 pF (VCTRL moves at most 0.23 mV at ff).


## Charge of a smooth push

The bench first moved VCTRL by a raised cosine of current. The solver's steps across it were tens
of nanoseconds, and the trapezoidal rule's sum of the current then missed its integral by up to
8 %, differently in each slot, so the filter's capacitance measured from one push was wrong for
the next. A push of 80 mV landed 7 mV off its aim (bench wcomp, tt, 125 °C, schematic). The
current is now a triangle whose corners are breakpoints, which the rule integrates exactly, and
a trim later in the slot takes out what is left, about 1 % of the step.

## Clock edge crossed in one step

With the push and the slot of 4.8 µs, the clock and REF sources' own corners were not kept as
breakpoints after some stops. At tt and -40 °C one step crossed a whole WCLK rise, the latch
resolved wrongly, and HI was set with VCTRL 69 mV below VHI (bench wcomp, schematic). An unloaded
source now puts breakpoints at each edge and 0.1 ns after it, as the old bench did.

## Control vector named like a node

A control vector named after the push's source node replaced the node's own vector in the plot,
and the next push read it as its charge. The node and the vector now have different names.

## Stop passed over

A stop on an exact time, `stop when time = t`, was passed over once at ss and -40 °C, and the run
went on with the push of the slot before. A stop on a window, `time > t` with `time < t + w`,
meets again at the next point inside the window. Each stop now has a 220 ns window that the
200 ns step ceiling can't cross, and it is deleted once met.

## Supply read before the first decision

The bench read the cell's supply current before the first decision. In one mismatch sample at tt
and -40 °C the operating point had left a set-reset latch between its states, and the cell drew
41.5 µA until the first WCLK rise, against 24.5 µA after it (bench wcomp, schematic). Silicon
powers up with the latch on one side, and the first decision resolves it in the bench too. The
supply is now read in the second slot.

## Mismatch draws moved by the ring copy's circuit

The bench's ring copy, which sets the regulator's load, moved into a circuit of its own under `.if`
on a parameter, rebuilt by `reset`. Placed ahead of the comparators, it changed their mismatch
draws (sample 1 at -40 °C read +1.25 mV in place of -1.25 mV at HI), because the lines of the branch
that is not built still take random draws in file order. The copy's circuit now follows every
other device, and samples 1 and 2 at -40 °C match the earlier deck to six digits. A deck test
holds the order.
