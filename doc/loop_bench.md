# Loop bench

The whole loop on transistors takes 50 to 58 minutes a corner (see the note on the CPU time of
the whole transistor loop), over the 30 minutes past which the specification lets two runs serve
in its place. Bench loop (`scripts/loop_bench.py`) is those two runs, both at N = 11, m = 1
(562.5 MHz) at the corner that signoff gives. The settling run starts where the logic releases
the loop and runs until it has locked and then over the judged window. The transistor run starts
in lock with REF 0.3 UI late and lasts ten cycles. The model predicts each run from the run's own
start. Every figure says which run made it. In both runs the pump's legs take their current from
the tracked leg (`dravik_icpbias`) on VREG, as in the core.

| Run | Transistors | Behavioural | Start | Length | Figures |
|---|---|---|---|---|---|
| settling | bias, tracked leg, detector, pump, filter, regulator, window comparators, the core's wire loads | ring, selector, counter and output buffer, fitted at the corner | VCTRL and C1 at VPRE, REF 0.37 UI after DIV | to acquisition in the model, then at least three R·C1 (135 cycles or more) | lock_ppm, spread, drift, wraps, slips, correction, model_error_settling_pct |
| transistor | every block (`top/dravik_core.spice` and the 1 pF spine) | none | VCTRL and C1 at the fitted lock, REF 0.3 UI after DIV | ten reference cycles | cycles per DIV period, correction, slips, power_mw, model_error_transistor_pct, the leg's current and lag |

model_error_pct, which row model_agreement reads, is the larger of model_error_settling_pct and
model_error_transistor_pct. In both runs, and in the whole transistor loop, the window comparators
are clocked as the logic clocks them, and the logic's flip-flops sample HI and LO (see Comparator
clock below).

The whole transistor loop stays as `make loop-full CORNER=tt`, outside CI.

## Band, fit and pump setting

The bench reads VLO, VPRE and VHI from the bias ladder at the operating point of the osc bench's
circuit, and finds the band at VPRE that the logic's search (six steps and the nearer neighbour)
would find. On a ring whose frequency rises with the band, that search ends at the highest band
at or below 562.5 MHz and takes the nearer of it and the band above, so the bench measures only
that pair. It runs band 32, the search's first step, and then the band where the period, taken
as straight in the band between the two known bands nearest 562.5 MHz, meets the target. It
goes on until two neighbouring bands bracket 562.5 MHz, which took three runs at each corner
(bands 32, 42 and 43 at tt) where the search took six. Should a band run slower than one below
it, the bench runs the search itself.

Each run reads the band's frequency from rises 4 to 12 of P0 after the kick. It lasts two periods
past the twelfth rise at the frequency of the fastest lower band already known at VPRE, since no
band runs slower than the bands below it, and the ladder's probe gives band 0 to start with. A
run that still holds fewer than twelve rises is run again for 40 periods at 562.5 MHz, the length
every run used to take. A band therefore reads the same frequency as before, to ten digits at tt.

Three transistor runs of the osc bench's circuit at that band then set VCTRL to VLO, VPRE and
VHI. Each gives the frequency of P0 over twelve cycles from the twelfth, by which the period has
settled, and the mean VREG and mean ring current over the same cycles. The current is taken
through a zero-volt source in series with the ring's VREG, so it is the ring's alone. The runs at
VPRE and VHI last two periods past the twenty-fourth rise at the band's frequency from the search,
and the run at VLO at the frequency that the line through those two points gives there. A run
with too few rises is run again twice as long.

Quadratics in VREG are fitted to the frequency, the current and VCTRL. The locked VREG is where
the frequency is 562.5 MHz, and the locked VCTRL follows from it. The ring's supply capacitance
comes from an AC run of the ring alone at its balanced operating point at the locked VREG. The
pump setting is the logic's, which holds the fixed setting and steps one setting away only when
the gain count falls outside the check's bounds: `icp_table.check` of `icp_table.delta_count`
with the frequencies at VLO and VHI.

## Settling run

The deck takes `top/dravik_core.spice` and replaces its ring, selector, counter and output buffer
by one stand-in (`benches/behavioural/fitted_ring_divider.spice`). Wire loads on nets that only
those blocks touched go with them. The stand-in holds:

- a d_osc at four times the fitted frequency against VREG, so each rising edge is a quarter period;
- a d_fdiv that counts 4N + m quarter periods a divider cycle, which is N ring periods and m
  quarter-period advances, high for two ring periods as the counter's DIV is;
- a bridge with 50 ps ramps and 1 kOhm into DIV;
- a load on VREG that draws the fitted ring current, with the measured supply capacitance.

Digital events fall at their computed times, so the DIV edges do not depend on the time step.
The step is at most 1 ns, since nothing toggles at the ring's rate. ngspice holds trtol at 1 in a
deck with XSPICE devices, and the run keeps it there and the default reltol, since the pump's
charge in each cycle needs them (see CPU time below).

### Start

The run starts as the logic releases the loop. VCTRL and the filter's C1 node start at VPRE as
the bench reads it from the ladder, the band is the one the search finds at VPRE, and the pump
setting is `icp_table.check` of the gain count difference from the fit. A probe with the loop held
open finds the first DIV edge after the held span, and the first REF edge comes 0.37 UI after it,
so DIV leads by 0.37 UI. The probe stops at that edge, or runs three reference cycles when DIV was
already high as the held span ended. The comparator clock first rises just after the first REF
edge, as the logic's register raises it after the release.

### Acquisition and length

The sampled model (`scripts/model_step.py`) plans the run. It is built from block runs at the
corner's own temperature: the regulator's gain and pole into the ring at the chosen band and the
ring's load on VREG, the pump at every setting and the tracked leg's current at VLO, VPRE and VHI
and at the compliance levels, with the leg on the VREG of a regulator that follows VCTRL and
carries that load, the leg's two poles from a step on the regulator's input, the filter, the
detector's reset pulse, and the band's curve from the fit. The model's pump follows the leg's
current through those poles from VREG. `Loop.release` starts it from the same state as the run:
C1 and VCTRL at VPRE, VREG at the regulator's gain times VPRE with the leg settled to it, a DIV
edge at time zero and the first REF edge 0.37 UI after it.

We call the loop acquired at the first cycle after which the model's error stays within 1 % of its
initial error about its final value (`model_step.acquired_cycle`). The run lasts to that cycle and
then over the judged window, three R·C1 of the filter as the block runs measure it, and never
fewer than 135 reference cycles, which is three R·C1 of the design values
(`lock_figures.window_cycles`). Nothing else sets its length.

### Figures and failures

The judged window gives lock_ppm, the output frequency error against 562.5 MHz (N + m/4 times
the DIV frequency), the spread of the phase error and its drift between the window's two halves.
A wrap is a change of the REF count minus the DIV count, read half a period after each REF edge.
Wraps up to the acquisition cycle are printed with their cycles (settling_wraps_before), and a
wrap after it is a slip and fails the bench. A first correction of the wrong sign also fails it.
The correction is read as the first pump pulse, from half a period before the first REF edge to
the first WCLK rise, when the pulse of a DIV edge that leads has all but ended and the clock has
not yet moved VCTRL, so the sign is the pump's alone. The first comparator, whose input pairs
moved VCTRL by tens of millivolts at each clock edge, made this necessary, and the read is kept so
that a comparator fault cannot pass for a right correction.

## Transistor run

A probe with the loop held open finds the first DIV edge after the held span, and the run starts
REF 0.3 UI after it. The probe stops at that edge (a `stop when` condition on DIV after the
held span), or at 1.5 reference cycles past the reset. When DIV was already high as the held
span ended, or the probe saw no edge, a probe of three reference cycles runs instead. The run lasts ten
reference cycles and 0.3 of a period more, which holds a DIV edge up to 0.3 UI behind the last REF
edge and keeps that edge in the span where the comparator clock is judged. Probe and run both use
reltol 3e-3 and find their operating point by
source stepping at once (see CPU time below). The output cycles at the end of the spine
between DIV edges must follow N + m/4: each period N or N + 1 cycles, and every four in a row
4N + m (three periods of 11 and one of 12 for 11.25). The correction is VCTRL's move from half a
period before the first REF edge to half a period after the second. power_mw is the mean supply
power over the last eight cycles. The frequency monitor is not built yet, so that figure leaves
it out.

The step was 0.1 UI before the leg came into the core. At 0.3 UI the first pump pulse lasts
about 6 ns, and VREG's step during it reaches the pump through the leg's poles, which the
review of the tracked bias asks the run to show.

### The leg and the pump's current

The run's core is `top/dravik_core.spice` with two zero-volt sources added (`loop.sensed_core`),
one between the leg's output and the pump's IBT input and one between the pump's output and
VCTRL. The core's wire loads stay on the core's nets. The probe takes the same core, so that its
DIV edge is the run's. The bench prints, for the reference period about each REF edge, the mean
VREG, the mean current into IBT and the pump's charge into VCTRL. It fits the leg's current
against VREG over the run, from half a period before the first REF edge to the end, as a gain
through one pole (`transistor_run.leg_lag`): VREG goes through a first-order lag from the run's
start, and the gain, offset and time constant that leave the least rms residual are taken. The
fit fails when VREG moves less than 0.5 mV rms or the time constant lies at a bound of its
range (10 ps to 10 µs). The leg itself has two poles, the diode's node Y with its 1 pF and the
sink's 16 MHz gate filter, so the one pole is the pair's lag as the run sees it. The pump's own
tracked diode adds a third, after the sensed current, on the legs' gates.

The run's pump current into VCTRL then meets the model's. From the run's own VCTRL, VREG and the
detector's UP and DN, the model's current is the pump table's at VCTRL while UP or DN is high,
times the leg's current at VREG through the two poles that the block runs measure, over the
leg's current with VREG settled to VCTRL (`transistor_run.model_pump`). The bench prints the
charge of the run and of the model in each reference period about a REF edge, once through the
poles and once with the leg settled to VCTRL at every instant, as the model took the pump before
the leg came in, and the largest difference of each in % of the run's first charge
(transistor_charge_poles_pct, transistor_charge_settled_pct).

The run starts at the logic's window count 13, an arbitrary point of the comparator period, so
WCLK is low and rises one flip-flop delay after the fourth REF edge (REF rise 3). The correction
is read before that rise. The count pattern and the phase error of the last seven cycles, and
power_mw, whose eight cycles hold the rise and seven cycles of the clock's high half, include the
comparators' decision and its kick. The clock's fall would come after REF rise 11, past the run's
end.

## The model against both runs

For each run the model starts from the run's own state at the run's first DIV edge, read from the
run's waveforms: the filter's C1 node, VCTRL and VREG, the run's band and pump setting, and the
run's first DIV-minus-REF error. It then predicts the error at every REF edge of the run
(`model_step.prediction`), and the figure is the largest difference in % of the run's first
error (`model_step.error_pct`).

- The model reads the ring's frequency from VREG over the regulator's gain, against a curve
  measured with VCTRL at the ladder's levels. The regulator's gain is its small-signal gain, and
  a run's VREG stands off the gain times VCTRL (4 mV above it at tt, 24 mV below it at ss), so
  VREG goes into the model as the gain times the VCTRL at which the fit's runs held that VREG
  (`RingFit.control`).
- In the transistor run VREG ripples by about ±6 mV at the ring's rate, so its start value is the
  mean over the last four whole output cycles before the first DIV edge, taken between output
  edges at the end of the spine. The settling run's stand-in draws its mean current, and its
  VREG is read at the edge.
- The loop settles to a static phase error of about +0.008 UI that the model does not carry,
  since the block runs do not measure its cause. The settling run measures it as the mean over its
  judged window. The loop acts on the error about it, so the model starts from the run's first
  error less that offset and the offset is added back to what it gives. The ten-cycle run is too
  short to show its own offset, and it takes the settling run's, which comes from the same
  detector, pump, filter and regulator on transistors.

model_error_settling_pct covers every cycle of the settling run, and model_error_transistor_pct
the ten errors of the transistor run that follow its first.

## Comparator clock

The logic raises its wcomp_clk register on the first REF rise after it releases PRESET and turns
it over every eight REF rises, so WCLK is high for 160 ns and low for 160 ns with each edge one
flip-flop delay after a REF rise. The benches make WCLK the same way:

- WCLK is the output of a kit flip-flop (sg13g2_dfrbp_1) clocked by REF, into the core's 20 fF
  wire on its WCLK port. Its D comes from a source through a kit inverter and changes at the REF
  fall before each edge. The flip-flop's reset is RSTB, so WCLK is low as each run starts.
- HI and LO each drive the D input of a kit flip-flop clocked by REF, the logic's first
  synchroniser stage, behind the core's 20 fF wires.
- The three flip-flops take their clock from a second kit inverter on REF's source, as the
  logic's clock tree does, so REF into the detector carries no extra load.
- The flip-flops and their inverters run from the drivers' supply, outside power_mw, since they
  are the logic's.

In the settling run and the whole transistor loop, WCLK first rises after the first REF edge of
the run, which is where the logic releases the loop. The ten-cycle run starts at the window
count given above. With REF held, as in the probes, WCLK stays low. The settling and ten-cycle
runs check from their own waveforms that WCLK rose and fell after exactly the REF rises that the
logic's register gives, each within a quarter period of its REF rise, and fail otherwise.

The bench prints each decision with VCTRL half a period before the WCLK rise, HI and LO half a
period after it, and the number of decisions that disagree with VCTRL's place against the
ladder's VLO and VHI by more than the comparator's 5 mV offset budget (settling_wrong_decisions,
transistor_wrong_decisions). These figures are for the record. The comparator's own rows judge it
on bench wcomp.

## Results

Every figure below is from the schematic with the comparators clocked and the tracked leg in the
core, made by `signoff sim signoff/dravik.toml loop --corner CORNER -j 2` in a clean export of
commit 73b2c2f, one corner at a time on a machine shared with other simulations. The corners are
tt (1.2 V, 27 °C), ss (1.14 V, 125 °C) and ff (1.26 V, -40 °C). The fit figures come from the
transistor runs on the osc bench's circuit and the block runs, the others from the run named.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| Band, gain count difference, pump setting | search and fit | 43, 237, 1 | 58, 230, 1 | 16, 219, 1 |
| VPRE, locked VCTRL | ladder, fit | 0.7001 V, 0.6990 V | 0.6645 V, 0.6696 V | 0.7358 V, 0.7359 V |
| Pump at the locked VCTRL, UP and DN | pump and leg run | 5.371 µA, 5.395 µA | 4.820 µA, 4.851 µA | 6.813 µA, 6.849 µA |
| The leg's two poles, VREG to the pump's current | leg step | 2.22 and 3.51 MHz | 1.89 and 2.52 MHz | 2.73 and 4.89 MHz |
| R·C1 as measured, judged window | filter run | 896 ns, 135 cycles | 1103 ns, 166 cycles | 721 ns, 135 cycles |
| Acquisition, then the window | model | 98 + 135 cycles | 188 + 166 cycles | 100 + 135 cycles |
| First error | settling | -0.3753 UI | -0.3768 UI | -0.3740 UI |
| First correction, VCTRL move to the first WCLK rise | settling | right, -6.18 mV | right, -5.02 mV | right, -8.57 mV |
| Wraps before acquisition, slips after it | settling | 0, 0 | 0, 0 | 0, 0 |
| lock_ppm | settling | 30.96 | 19.93 | 31.49 |
| Spread, drift between the window's halves | settling | 0.0044 UI, -0.0015 UI | 0.0041 UI, -0.0016 UI | 0.0043 UI, -0.0012 UI |
| Static phase error, the window's mean | settling | +0.0079 UI | +0.0129 UI | +0.0045 UI |
| model_error_settling_pct | settling and model | 2.78 % | 3.33 % | 2.55 % |
| model_error_transistor_pct | transistor and model | 2.09 % | 2.67 % | 1.74 % |
| model_error_pct | the larger | 2.78 % | 3.33 % | 2.55 % |
| Output cycles per DIV period | transistor | 11 11 12 11 11 11 12 11 11 11 | 11 12 11 11 11 12 11 11 11 12 | 11 11 12 11 11 11 12 11 11 11 |
| Correction, VCTRL move in its first two cycles | transistor | right, -8.10 mV | right, -7.24 mV | right, -10.18 mV |
| First error, error after ten cycles, slips | transistor | -0.3054 UI, -0.0061 UI, 0 | -0.3068 UI, -0.0046 UI, 0 | -0.3041 UI, -0.0030 UI, 0 |
| Mean VREG a cycle, lowest and first | transistor | 0.9176 V, 0.9293 V | 0.8779 V, 0.8901 V | 0.9647 V, 0.9771 V |
| Mean leg current into IBT a cycle, lowest and first | transistor | 11.827 µA, 12.196 µA | 10.650 µA, 10.954 µA | 14.906 µA, 15.435 µA |
| Pump's charge in the first cycle | transistor | -33.22 fC | -30.32 fC | -41.70 fC |
| The leg's fit, IBT against VREG | transistor | 28.28 µA/V through one pole at 5.88 MHz (27.05 ns), 4.4 nA rms residual on a 120 nA rms swing | 23.97 µA/V, 4.35 MHz (36.57 ns), 3.8 nA on 105 nA | 34.40 µA/V, 8.23 MHz (19.33 ns), 5.8 nA on 161 nA |
| Pump's charge against the model's, largest difference | transistor and model | 2.22 % through the leg's poles, 3.20 % with the leg settled | 3.16 %, 4.03 % | 1.50 %, 2.49 % |
| power_mw (no frequency monitor yet) | transistor | 4.072 | 3.438 | 5.110 |
| Bench CPU time (bench_cpu_s) | | 1683 s | 1855 s | 1750 s |

The pump setting is 1 at every corner, the logic's fixed setting, where the gain count's pick
gave 2 before the leg came in. lock_ppm, the residual of the 0.37 UI start spread over the
window, reads 31.0, 19.9 and 31.5 ppm where it read 26.7, 19.2 and 28.0.

In the ten-cycle run the first pump pulse lasts about 6 ns and pulls VCTRL down by 8.1 mV over
two cycles. VREG's mean over a cycle falls by 11.7 mV to its lowest in the fifth cycle and the
leg's current by 0.37 µA, 3 % of it, and both are coming back by the tenth. The model's charge
through the leg's poles stays within 0.2 to 0.4 fC of the run's over the first six cycles, where
the leg settled to VCTRL at every instant gives 0.4 to 1.1 fC less, since the run's leg has not
yet followed VREG down. The largest difference through the poles, 0.74 fC in the last two cycles,
comes where the pulses are under 1.2 ns long and both models miss the same charge. At ss the
model through the poles runs 0.3 to 0.96 fC below the run in every cycle and the settled one 0.5
to 1.2 fC, and at ff the poles keep the first eight cycles within 0.32 fC where the settled leg
is up to 1.04 fC off. The one pole that the run's IBT fits, 4.4 to 8.2 MHz over the corners, lies
above the two poles of the leg step, whose slower pole is the pump's tracked diode on the legs'
gates, after the sensed current.

A later run at tt on commit 82554c0, whose pump has the larger NMOS mirror, gave lock_ppm 29.38,
model_error_pct 2.80 % (2.80 % settling, 1.98 % transistor), power_mw 4.071, the same count
pattern and a right correction (-8.07 mV), and the same leg fit (28.28 µA/V, 5.88 MHz). Its
pump's charge meets the model's within 3.22 % through the leg's poles and 3.23 % settled, so
with that mirror the poles no longer set the largest difference. The bench took 1420 CPU
seconds. ss and ff have not been run on that commit.

`make loop` runs the bench at tt into `build/loop_tt/` and draws the settling run's lock transient
(`doc/lock_tt.png`) and the model's prediction against it (`doc/model_step_tt.png`) from that
folder's `phase_error.csv`, with `scripts/plot_lock.py` and `scripts/plot_model_step.py`. The two
plots now in doc/ were drawn by the scripts of commit b2ef621 from the `phase_error.csv` of the tt
run above (schematic). A run of the same bench on the working tree before that commit, with the
same decks, gave every figure of the tt column to the last digit printed, in 1529 CPU seconds.

## CPU time

With the leg in the core the bench took 1683, 1855 and 1750 CPU seconds at tt, ss and ff in the
runs of the Results table, with the settling run of 233, 354 and 235 cycles at 884, 1227 and
877 s and the transistor run with its probe at 467, 343 and 398 s of wall time, on a machine
that other simulations loaded to five to ten processes. The block runs now
add the leg's step and the regulator's run with the ring's load, and the transistor run saves
four more vectors. A run of the same decks on a less loaded machine took 1529 s.

Before the leg, the settling run from the release lasted 232, 355 and 237 cycles at tt, ss and
ff, where the run from lock with a 0.1 UI step lasted 147, 163 and 133. The bench took 912, 1157
and 1009 CPU seconds then, against 734, 724 and 738 s in the clean-clone run of commit 1b91514,
with the settling run at 504, 726 and 513 s of wall time. The settling run's
length is the model's acquisition and the judged window, and nothing else. The figures in the
rest of this section come from the settling run as it was defined then, from lock with a 0.1 UI
step and a 32-cycle window, and the options they chose still hold for the run from the release.

In the clean-clone CI run of commit 1b91514 the bench took 724 to 738 CPU seconds a corner
(AMD EPYC, eight benches at a time), and 1344 to 1477 s in that of commit b5d6d73 on an Intel
Xeon at 2.00 GHz. The comparator clock, the three kit
flip-flops and two inverters that model the logic (108 devices), the comparator's preamplifiers
and the pump's preset buffer add to every iteration of both runs, the more so in the settling
run, whose other transistors are fewer. On the same machine the older bench's other parts also
ran about 1.5 times slower than in the record below, which was made with the clock held low.

The bench took 920 to 1030 CPU seconds a corner. We cut the runs that measured more than their
figures need and checked each cut against the run it replaced. The settling run kept its deck
until its step ceiling went from 0.5 to 1 ns (see its time points below).

| Part | Before | Now |
|---|---|---|
| Band search at VPRE | six runs of 40 periods at 562.5 MHz, about 240 s | three runs, each two periods past its twelfth rise, 76 to 78 s with the ladder probe |
| Ring fit | five runs of 30 periods, about 160 s | three runs, each two periods past its 24th rise, 63 to 83 s |
| Transistor run's probe | 70 ns, 92 s | stops at the first DIV edge after the held span (about 17 ns), source stepping at once, 11 to 19 s |
| Transistor run | reltol 1e-3, 219 s | reltol 3e-3, source stepping at once, 121 to 169 s |
| Settling probe and run | 207 s | the same deck, 172 to 220 s |
| Pump, filter, detector and regulator step | about 75 s | the same runs, 42 to 54 s |
| Whole bench, tt / ss / ff | 1030 / 918 / 1033 s | 610 / 486 / 562 s |

The tt figure before is from a run of this bench on the same machine. The ss and ff figures
before are from the clean-clone run of commit 3beb712, with eight benches at a time. CPU seconds
of one run move by up to a quarter with the load of the machine (the same settling deck took 185
to 233 s in four runs at tt), so the parts are given as measured in the runs of the table above,
made while the machine was less loaded than in the run before.

The row figures against the runs before (tt from this bench, ss and ff from the clean-clone
run) are:

| Figure | tt before, now | ss before, now | ff before, now |
|---|---|---|---|
| lock_ppm | 16.9, 17.3 | 21.7, 21.9 | 19.8, 20.4 |
| model_error_pct | 1.83, 1.94 % | 3.29, 3.25 % | 1.52, 1.52 % |
| power_mw | 4.068, 4.064 | | |

The checks, at tt unless they say otherwise:

- Band search. A run planned from a lower band reads the same frequency as the 40-period run, to
  ten digits for each of the six bands that the search ran (449.915, 634.234, 527.068, 576.559,
  551.463 and 564.726 MHz). The pair found from bands 32, 42 and 43 is the search's band 43.
  Runs of the search itself at ss and ff gave bands 58 and 16, which the pair also gives.
- Ring fit. Against the five-point fit of the runs before, the three-point fit moves the locked
  VCTRL by 7 µV and the gain by 0.01 %. Counting only eight cycles (12 to 20) moved the locked
  VCTRL by 12 µV at tt but more at ss, where VREG is still settling, and raised model_error_pct
  at ss from 3.29 to 4.03 % and lock_ppm from 21.7 to 23.6 ppm, so the count stays at twelve
  cycles.
- Transistor run options. Against reltol 1e-3 and a tighter run at 1e-4, reltol 3e-3 gives
  power_mw 4.0674 mW against 4.0677 and 4.0460 mW, the same count pattern, correction sign and
  slips, and a phase error after ten cycles of -0.0060 UI against -0.0091 and -0.0203 UI. It
  takes 31,000 Newton iterations against 39,300 and 99,900.
- Operating point of the transistor run and its probe. At tt and ff dynamic and true gmin
  stepping fail before source stepping converges, about 2,300 Newton iterations for each run.
  With gminsteps=0 source stepping starts at once and finds the same point, with VREG and the
  DIV edge equal to nine digits, in about 830 iterations. At ss dynamic gmin stepping had
  converged, and source stepping lands 34 µV higher on VREG and moves the DIV edge by 0.6 ps.
- Settling run options. See the next section.

### Settling run's time points

At tt the settling run at reltol 1e-3 and a 0.5 ns ceiling took 21,367 time points, 5,030
rejected points and 97,384 Newton iterations over its 147 reference cycles. In each reference
cycle about 60 points fall around the REF and DIV rises and the detector's reset pulse, about 20
at each of the REF and DIV falls, and one at each ceiling step in between. A breakpoint of the
REF source or of the bridge that drives DIV cuts the step to under a picosecond, and the step
then doubles back to the ceiling. ngspice holds trtol at 1 in a deck with XSPICE devices (its log
says so), and the rejected points come from that truncation test at the switching gates, since
a looser trtol or chgtol takes most of them out.

Each way below was checked against the same deck at reltol 1e-4, over the first 40 reference
cycles at tt (where the default reltol moves DIV by up to 7.4 ps) or over the whole run at each
corner. Only the 1 ns ceiling is taken. The pump's charge in each cycle sets the loop's phase, and
every looser tolerance moved it by more than the default does.

| Change | Newton iterations | Against reltol 1e-4 |
|---|---|---|
| 1 ns ceiling (taken) | -5.5 %, -5.5 %, -1.3 % at tt, ss, ff | DIV within 9.1 ps over 40 cycles; the row figures below |
| reltol 3e-3 and 1 ns | -30 %, -33 %, -29 % at tt, ss, ff | lock_ppm 20.4, 7.1 and 30.0 ppm against 17.9, 18.9 and 18.6 (15.7, 18.1 and 19.7 at the default); model_error_pct 1.86, 3.53 and 2.10 % against 1.70, 2.80 and 1.57 % |
| reltol 3e-3 and 0.5 ns | -26 % at tt | lock_ppm 16.7 ppm, but drift -0.00012 UI against -0.00030 UI |
| trtol 7 or 3 (`set xtrtol`) | -29 % or -23 % | DIV 125 ps or 27 ps off in 40 cycles |
| chgtol 1e-13 | -33 % | DIV 95 ps off in 40 cycles |
| REF and DIV falling over 1 ns, or DIV alone | +12 % or +4 % | |
| REF high only as long as DIV, so that the two falls share points | -5 % with reltol 3e-3 | DIV within 24 ps with reltol 3e-3, as without it |
| REF from a source without breakpoints (tanh of a sine, or a sine through two more kit inverters) | | timestep too small at node EN after 18 and 28 cycles |
| method=gear | +26 % | DIV within 10.4 ps |
| vntol 1e-5 or abstol 1e-10, with reltol 3e-3 | -2 % or -0.5 % | |

Now is the bench run of the Results table. Before is the same deck at the 0.5 ns ceiling: at tt
the bench run before the change, at ss and ff the settling deck of an earlier bench run, whose
figures lie within 0.3 ppm and 0.01 % of the clean-clone run's. The run at reltol 1e-4 takes
the same deck as before.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| lock_ppm | reltol 1e-4, 0.5 ns | 17.86 | 18.93 | 18.62 |
| | default, 0.5 ns (before) | 15.72 | 18.05 | 19.65 |
| | default, 1 ns (now) | 16.19 | 18.42 | 20.28 |
| model_error_pct | reltol 1e-4, 0.5 ns | 1.70 | 2.80 | 1.57 |
| | default, 0.5 ns (before) | 1.80 | 2.96 | 1.50 |
| | default, 1 ns (now) | 1.86 | 2.97 | 1.44 |
| Spread over the window, UI | reltol 1e-4 | 0.00057 | 0.00060 | 0.00060 |
| | before, now | 0.00050, 0.00052 | 0.00058, 0.00059 | 0.00063, 0.00065 |
| Drift between the window's halves, UI | reltol 1e-4 | -0.00030 | -0.00032 | -0.00031 |
| | before, now | -0.00028, -0.00029 | -0.00027, -0.00028 | -0.00033, -0.00034 |
| Newton iterations | before, now | 97,384, 91,996 | 104,569, 98,766 | 86,812, 85,648 |

### Transistor run

Its step sits at its ceiling, a 562.5 MHz period over 50, which the fit's runs share so that the
ring runs at its fitted frequency. At tt that is 6,520 accepted points in 224 ns with about 4.7
iterations each, and the tolerances only move the iterations. Over the first 60 ns, reltol 5e-3
or 1e-2 took 3 % or 5 % of them out, and vntol 1e-5, abstol 1e-10 or chgtol 1e-13 under 3 %. Its
options stay. Its ten reference cycles are the specification's, and it ends 0.3 of a period after
the last of them. Power over any four DIV periods of the run at tt, one whole N + m/4 pattern,
lies within 0.4 % of the eight-cycle figure (4.046 to 4.076 mW against 4.060 mW), and the count
check needs four periods, so a shorter run would serve both figures if that number changed.

### Where the time goes

The settling run and the transistor run with its probe are about three quarters of the bench's
CPU time. The settling run takes about 141 accepted and 42 rejected points in each reference
cycle: about 70 in the 1.5 ns after the REF rise, where the detector's pulses, the pump and the
logic's flip-flops switch, about 22 at the DIV fall and 24 at the REF fall, where the detector's
and the flip-flops' clock stages switch, and one a nanosecond in between. At the edges the
truncation test, which ngspice holds at trtol 1 in a deck with XSPICE devices, keeps the step at
15 to 25 ps. A limit of 40 Newton iterations a point leaves every count unchanged over the first
35 cycles, so the rejected points are truncation rejections. Whole runs of the bench's settling
deck at tt (hand runs, schematic, commit 19e47c7) give:

| Settling run at tt | Newton iterations | lock_ppm | model_error_pct | DIV against reltol 1e-4 |
|---|---|---|---|---|
| reltol 1e-4 | 204,161 | 18.50 | 2.32 % | |
| the bench's options | 103,596 | 17.19 | 2.43 % | within 6.5 ps |
| 2 ns ceiling | 102,725 | 17.02 | 2.45 % | within 10.4 ps |
| `set xtrtol=2` | 84,295 | 14.67 | 2.54 % | within 18.6 ps |
| `set xtrtol=3` | 74,437 | 5.53 | 2.51 % | within 17.6 ps |

A looser truncation test takes up to 28 % of the iterations out, but moves lock_ppm three to ten
times as far from the tight run as the bench's options do, and the ceiling is not what sets the
count, so the run keeps its options. The settling probe stops at the first DIV edge (1,036
iterations against 1,643 for its full length), and the transistor run ends 0.3 of a period past
its last REF edge, the least that keeps that edge in the span where the comparator clock is
judged.

The sources write their edge times with twelve digits. With six, every REF edge past 1 µs was
rounded by up to 5 ps, a step of the reference that moved lock_ppm by 0.2 ppm at tt (17.19 to
16.98 ppm; `signoff sim signoff/dravik.toml loop --corner tt`, schematic).

## Limits

- The stand-in's quarter phases are ideal, so the settling run has no tap spacing error. The
  transistor run has it, and the model, which takes ideal quarters in both predictions, leaves
  it in model_error_transistor_pct.
- The stand-in draws the ring's mean current, without its ripple at the ring's rate.
- The supply capacitance is the small-signal value at the ring's balanced point.
- The settling run's correction is read over the first pump pulse alone, which holds the whole
  pulse only while DIV leads REF, as it does at both runs' starts. A run whose DIV lags at the
  start fails that read, and the model's start (`loop_model.released`) refuses it too.
- The ten-cycle run's prediction takes the settling run's static phase error, not its own.
- The model's pump in the charge comparison runs only while the run's UP or DN is above half
  VDD, at the table's DC current, so the pump's switching charge is not in it. Both the model
  through the poles and the settled one miss the same 0.7 fC in the shortest pulses.
- The leg's one-pole fit describes the current into IBT, ahead of the pump's tracked diode, and
  one pole stands for the leg's two.
- The whole transistor loop (`scripts/loop.py`) still judges lock over its last 32 cycles, since
  its 2.5 µs run holds no more.
- The ten-cycle run counts output cycles at the spine. A kick as large as the present
  comparator's can move a spine edge across a DIV edge that sits within a few tens of
  picoseconds of it (doc/failures/loop.md), so its WCLK fall is kept past the run's end.
- The whole transistor loop (`make loop-full`) clocks the comparators as the settling run does,
  but its runs in the note on its CPU time were made with WCLK held low.
