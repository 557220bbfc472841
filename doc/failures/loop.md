# Loop bench failures

## Oscillator search read an operating-point warning as a failure

The first search at tt stopped on its ninth run with "singular matrix: check node
n.xldo.xrdb1.nr1#i2". ngspice prints that warning before it starts gmin stepping, and the
stepping then converged, so the run was good. Our run wrapper treated the warning as an error.

- The wrapper now fails on errors, a time step too small and a failed measurement, and no longer on
  a warning that ngspice recovers from by itself.

## Search runs too short for a slow band

With 32 periods of 562.5 MHz and a measurement from the 6th to the 18th rising edge, a search that
ends on band 0 at the fast corner would have had no 18th edge (band 0 runs near 250 MHz at tt).

- Each run is now 40 periods of 562.5 MHz long and measures from the 4th to the 12th edge, which
  holds down to about 180 MHz. Repeated points are taken from the runs already made.

## Pump setting from the design value, not from the gain

The first whole-loop run used pump setting 1 (9 µA). With the regulator's gain of 4/3 the
oscillator gain near 562.5 MHz is about 1.8 GHz/V, so Icp·Kvco was 1.8 times the design value and
the loop would have run near 3.4 MHz with 2.3 dB of peaking.

- The bench now picks the setting whose Icp·Kvco lies nearest 9 µA at 1 GHz/V, from the gain it
  measures in the chosen band, as the calibration will. At tt that is setting 0 (7 µA).

## Static codes through kit inverters cost device evaluations

The swap runs drove every code through a kit inverter. The 21 static codes then added 42 PSP
devices to a run whose cost is set by device evaluations (about 10 µs each).

- Static codes now come from DC sources through 2 kΩ, the output resistance of a logic gate. REF,
  RSTB and HOLD, which switch, still come through kit inverters with 100 ps edges.

## Operating point at ff with the ring held by .ic

At ff and -40 °C the probe's operating point failed (gmin and source stepping both failed,
"trouble with node en") while the ring's nodes 1 and 1b were held at 0.6 and 0.05 V by .ic to
start it. Without that hold the operating point converges at tt, ss and ff, and the ring leaves
its balanced point by itself within about 3 ns (ff probe, 30 ns run).

- The loop deck now holds only VCTRL and the filter's inner node, and the ring starts from the
  operating point as it must at power-up.

## Behavioural DIV edge placed on the time step

The first settling run made DIV with a B source, a steep function of the stand-in ring's phase.
The simulator puts no breakpoint on such an edge, and the detector's gates hold too little
charge for the step control to notice it, so DIV jumped in one step of up to 0.5 ns. The phase
error then moved in steps of 0.025 UI, and the detector missed some edges outright.

- The stand-in now makes its quarter-period clock with a d_osc and divides it with a d_fdiv. Their
  events fall at computed times, and the bridge's ramps are breakpoints, so every DIV edge lies on
  simulator points.

## Fitted ring load with a second operating point

The stand-in's supply current was the quadratic fitted to the transistor ring's current over the
window, used at any VREG. With a positive square term the load grows again below about 0.4 V, and
the settling run's operating point settled at VREG = -107 V, where the regulator cannot hold it.

- The quadratic now holds only over the fitted range and a quarter of it either side, and it
  continues as its tangent beyond, so the load is a positive conductance at every VREG.

## Operating point of the transistor run at ff after the ring was widened

With the wider ring stages, the self-correcting counter and the window comparators in the core,
the ten-cycle transistor run's probe failed its operating point at ff and -40 °C ("trouble with
node en", time step too small), while the settling run at the same corner passed. The ring's
balanced state, with the selector and the output chain near mid-rail, is where the solver
stalls, as the osc bench found.

- The loop deck now holds the ring at one instant of a cycle with the same initial state as the
  osc bench (`osc.kicked` with the core's instance prefix). The probe at ff then converges and
  gives a DIV gap of 0.983 UI with the loop held (hand run of `loop.probe` at band 17 and
  0.737 V).

## Settling run's correction read taken by the comparator kick

With the comparator clock running as the logic runs it, WCLK first rises just after the first
REF edge of the settling run. The present comparator then pulls VCTRL down by about 38 mV within
a nanosecond, so VCTRL read half a period after the second REF edge had moved -39.4 mV against
the pump's -1.5 mV (tt). For the bench's step, with DIV early, a fall is the right way, so the
check would have passed whatever the pump did.

- The settling run now reads its correction from half a period before the first REF edge to the
  first WCLK rise, which holds the first pump pulse and none of the clock's kick. The ten-cycle
  run starts three REF cycles before a WCLK rise and keeps its two-cycle read.

## Output count moved by the comparator clock's fall

The first ten-cycle run with the comparator clock put its rise after REF rise 2 and its fall
after REF rise 10, inside the run's last half cycle. The fall lifted VCTRL by 64 mV, the ring's
period fell from 1.78 to 1.45 ns within a cycle, and the spine edge that had sat 30 ps after a
DIV edge moved 11 ps before it. The last period then counted 12 output cycles where 11 were due,
and the count check failed (45, 45, 45, 45, 45, 45 and 46 cycles in four periods). The divider
had counted right; the spine and the selected tap are a fixed number of quarter periods apart,
and that time shrinks with the period.

- The run now starts three REF cycles before the WCLK rise, so the fall comes after the run's
  end. A kick of this size can still move a spine edge across a DIV edge that sits within a few
  tens of picoseconds of it, which the comparator with isolated inputs removes.

## Comparator kick against the model

With the present dravik_wcomp clocked in the loop, each WCLK rise pulls VCTRL down about 53 mV and
each fall lifts it about 64 mV, since the input pairs' gate charge comes from the filter. At tt
the settling run's phase error then swings over 0.60 UI in its last 32 cycles (0.0005 UI with the
clock held), and the ten-cycle run moves from -0.07 to +0.40 UI in the five cycles after the
rise. The model carries no kick, so model_error_pct reads 378 %.

- dravik_wcomp now has a preamplifier ahead of each latch and the ladder's taps carry 2 pF (design
  review, finding 16). Each decision moves VCTRL by under 0.25 mV (bench wcomp), and
  model_agreement is met at every corner (doc/loop_bench.md).

## Reference edges rounded past a microsecond

The loop decks wrote the PWL times of REF, WCLK and the step sources with six significant digits.
Past 1 µs that rounds each time to 10 ps, so the reference's edges moved by up to 5 ps from one
cycle to the next, a step of the reference that the settling run follows. At tt lock_ppm read
17.19 ppm with it and 16.98 ppm without (schematic, `signoff sim signoff/dravik.toml loop --corner
tt`).

- Every time in the loop decks, the transient's stop among them, is written with twelve digits
  (`loop.instant`). Unit tests check REF's falls past 3 µs and a stop past a microsecond to 1 fs.

## The model's start read from an instant of VREG

Started from the ten-cycle run's VREG at its first DIV edge, the model took VREG 4.4 mV above its
mean. VREG ripples by about ±6 mV at the ring's rate, so an instant reads anywhere in that swing,
and 4.4 mV through the regulator's gain is 3.3 mV of VCTRL, a 1 % frequency error at the start.
The run's VREG also stands about 4.4 mV above the regulator's gain times VCTRL at any instant,
which the model's curve, measured against VCTRL, already holds.

- The start value is the mean over the last four whole output cycles before the DIV edge, and
  the model takes it as the gain times the VCTRL at which the fit's runs held that VREG.

## The model's prediction without the loop's static phase error

The loop settles to a static phase error of about +0.008 UI at tt, which the model does not
carry. Started from the ten-cycle run's own first error, the model then missed the run
by 8 % of that error over the ten cycles (the clean-clone run of commit 1b91514 at tt, against a
model built from that run's fit), where the run's pull-in agrees to within 1.5 %.

- The model starts from the run's first error less the offset that the settling run's window
  measures, and the offset is added back to its prediction.

## The leg's lag fitted to the ring's ripple

The first fit of the leg's current against VREG in the ten-cycle run took the waveforms point by
point. The ring's ripple on VREG reaches the sensed IBT through the leg's capacitances, at about
0.5 µA against a swing of 0.1 µA from the pump's pulses, so the fit found a pole at 5 GHz and a
gain of 77 µA/V (hand run of the transistor run at tt, band 43, VCTRL 0.699 V, schematic). A fit
that averaged both waveforms over the ring's period and started the lag from the averaged VREG
read the time constant 5 % short on a known signal, since the circuit's lag starts from the
instant of VREG at the operating point, not from its mean.

- The lag runs on the raw VREG from the run's start, and IBT and the lagged VREG are then both
  averaged over a ring period. A term in VREG's slope takes the current that the capacitances
  pass straight through. On the same waveforms the fit gives 28.3 µA/V through a pole at 5.9 MHz
  with a residual of 4.4 nA rms against a swing of 120 nA. Unit tests hold a 10 ns and a 20 ns
  lag, a negative gain, a ring-rate ripple through 1 pF, and a leg without lag, which fails.
