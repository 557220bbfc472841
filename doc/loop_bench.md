# Loop bench

The whole loop on transistors takes 50 to 58 minutes a corner (see the note on the CPU time of
the whole transistor loop), over the 30 minutes past which the specification lets two runs serve
in its place. Bench loop (`scripts/loop_bench.py`) is those two runs. Both run at N = 11, m = 1
(562.5 MHz) from the preset codes and the locked VCTRL, with REF 0.1 UI late, at the corner that
signoff gives. Every figure says which run made it.

| Run | Transistors | Behavioural | Length | Figures |
|---|---|---|---|---|
| settling | bias, detector, pump, filter, regulator, the core's wire loads | ring, selector, counter and output buffer, fitted at the corner | until the model's residual is under 1 % of the step, then 32 cycles | lock_ppm, spread, drift, slips, correction, model_error_pct |
| transistor | every block (`top/dravik_core.spice` and the 1 pF spine) | none | ten reference cycles from lock | cycles per DIV period, correction, slips, power_mw |

The whole transistor loop stays as `make loop-full CORNER=tt`, outside CI.

## Band, fit and pump setting

The bench reads VLO, VPRE and VHI from the bias ladder at the operating point of the osc bench's
circuit, and finds the band at VPRE that the logic's search (six steps and the nearer neighbour)
would find. On a ring whose frequency rises with the band, that search ends at the highest band
at or below 562.5 MHz and takes the nearer of it and the band above, so the bench measures only
that pair. It runs band 32, the search's first step, and then the band where the period, taken
as straight in the band between the two known bands nearest 562.5 MHz, meets the target. It
goes on until two neighbouring bands bracket 562.5 MHz, which at tt takes three runs in all
(bands 32, 42 and 43) where the search took six. Should a band run slower than one below it, the
bench runs the search itself.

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
pump setting is the logic's choice from the gain count, `icp_table.pick` of `icp_table.delta_count`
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
The step is at most 0.5 ns, since nothing toggles at the ring's rate.

The run's length comes from the sampled model (`scripts/model_step.py`), built from block runs at
the corner's own temperature: the pump at every setting at VLO, VPRE and VHI, the filter, the
detector's reset pulse, the regulator's gain and pole into the ring at the chosen band, and the
band's curve from the fit. The run lasts until the model's response to the 0.1 UI step stays
within 1 % of the step, and 32 cycles more. A probe with the loop held open finds the first DIV
edge, and REF starts 0.1 UI after it.

The last 32 reference cycles give lock_ppm, the output frequency error against 562.5 MHz (N + m/4
times the DIV frequency), the spread of the phase error and its drift between the window's two
halves. The bench fails on a slip, which is any change of the REF count minus the DIV count read
half a period after each REF edge, and on a correction of the wrong sign, which is VCTRL moving
the way that grows the first phase error, read half a period after the second REF edge.

model_error_pct is the largest difference between the model's and the run's responses to the same
step, as a share of the step. Each response is taken about the mean of its last 32 cycles, since
the run settles to a small static phase offset that the model does not carry, and the model is
given the run's own step from its first cycle to that mean.

## Transistor run

A probe with the loop held open finds the first DIV edge after the hold lead, and the run starts
REF 0.1 UI after it. The probe stops at that edge (a `stop when` condition on DIV after the
lead), or at 1.5 reference cycles past the reset. When DIV was already high as the lead ended, or
the probe saw no edge, a probe of three reference cycles runs instead. The run lasts ten
reference cycles. Probe and run both use reltol 3e-3 (see CPU time below). The output cycles at the end of the spine
between DIV edges must follow N + m/4: each period N or N + 1 cycles, and every four in a row
4N + m (three periods of 11 and one of 12 for 11.25). The correction is read as in the settling
run. power_mw is the mean supply power over the last eight cycles. The frequency monitor is not
built yet, so that figure leaves it out.

## Results

Every figure is from the schematic, at tt (1.2 V, 27 °C), ss (1.14 V, 125 °C) and ff (1.26 V,
-40 °C), made by `signoff sim signoff/dravik.toml loop --corner CORNER`. The fit figures come from
the transistor runs on the osc bench's circuit and the block runs, the others from the run named.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| Band | fit | 44 | 59 | 17 |
| Locked VCTRL | fit | 0.7000 V | 0.6674 V | 0.7370 V |
| Gain through the regulator | fit | 1815 MHz/V | 1908 MHz/V | 1586 MHz/V |
| Gain count difference, pump setting | fit | 233, 1 | 230, 1 | 216, 2 |
| Pump up and down at lock | block runs | 4.49, 4.51 µA | 3.83, 3.85 µA | 6.48, 6.52 µA |
| Ring current, supply capacitance | fit | 0.422 mA, 0.138 pF | 0.266 mA, 0.079 pF | 0.685 mA, 0.228 pF |
| Cycles to a 1 % model residual, then the window | model | 123 + 32 | 142 + 32 | 102 + 32 |
| lock_ppm | settling | 17.1 | 9.8 | 19.1 |
| Phase error spread over the window | settling | 0.00055 UI | 0.00032 UI | 0.00061 UI |
| Drift between the window's halves | settling | -0.00032 UI | -0.00015 UI | -0.00032 UI |
| Slips | settling | 0 | 0 | 0 |
| Correction, VCTRL move in two cycles from -0.10 UI | settling | right, -2.53 mV | right, -2.21 mV | right, -3.56 mV |
| model_error_pct | settling and model | 1.68 % | 1.23 % | 1.07 % |
| Output cycles per DIV period | transistor | 11 11 12 11 11 11 12 11 11 11 | the same | the same |
| Correction, VCTRL move in two cycles from -0.10 UI | transistor | right, -2.20 mV | right, -1.76 mV | right, -3.56 mV |
| Phase error after ten cycles | transistor | -0.0057 UI | +0.0004 UI | -0.0020 UI |
| Slips | transistor | 0 | 0 | 0 |
| power_mw (no frequency monitor yet) | transistor | 3.67 | 3.17 | 4.47 |
| Bench wall time | | 437 s | 363 s | 519 s |
| Bench CPU time | | 650 s | 578 s | 722 s |

The lock figure is the residual of the loop's slow pole, which the window still sees as a drift of
about 0.0003 UI. Over the same ten cycles the transistor run moves towards lock a little faster than the
settling run, by at most 0.008 UI at tt, 0.017 UI at ss and 0.003 UI at ff (about 7, 16 and 3 % of
the step). Most of it is a start away from lock. With the loop held at the fitted VCTRL, the ring
in the core ran 1623 ppm slow at tt (the tt run of `make loop`) and 580 ppm slow at ff (the ff
signoff run), because the osc bench's circuit loads the taps with an inverter and 8 fF each
rather than with the selector and the output buffer. A ring 1600 ppm slow adds 0.0016 UI a cycle
to the phase error. The fit moves with the osc bench's circuit, so a circuit that loads the taps
as the core does removes this offset. The runs were made one corner at a time on a
machine shared with other simulations, with the two runs of each bench in parallel.

`make loop` runs the bench at tt into `build/loop_tt/` (6.6 minutes, with the same figures as
the signoff run at tt) and draws the settling run's lock transient (`doc/lock_tt.png`) and the
model's step response against it (`doc/model_step_tt.png`) from that folder's `phase_error.csv`,
with `scripts/plot_lock.py` and `scripts/plot_model_step.py`.

## Limits

- The stand-in's quarter phases are ideal, so the settling run has no tap spacing error. The
  transistor run has it.
- The stand-in draws the ring's mean current, without its ripple at the ring's rate.
- The supply capacitance is the small-signal value at the ring's balanced point.
