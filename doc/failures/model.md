# Model bench failures

## Bandwidth and peaking too high with the present pump

The first model runs (bench model, schematic blocks, present pump at about 7, 9, 11 and 13 µA)
give up to 5.2 MHz of bandwidth and 3.1 dB of peaking at tt, and 4.8 MHz and 3.9 dB at ss. The
ICP table picks its settings for currents of 3.25 to 6.25 µA, so every pick carries about twice
the current the table assumes. The cause is the pending pump scaling (row pump_scale), not the
model.

- The pump now has settings of 15 to 27 units of a 41-unit mirror (about 3.7 to 6.8 µA). With
  them the cases picked and run at the same temperature give 1.71 to 2.10 MHz and at most 1.29 dB
  at every corner.

## Oscillator gain moves with temperature more than the pump setting can follow

At tt the gain count of the band nearest 562.5 MHz is about 262 at -40 °C and 191 at 125 °C
(1.37 to 1), and at ss 330 and 235 (1.4 to 1). The window from VLO to VHI covers about ±12 % of
frequency, so at tt and ss drift tracking from one extreme to the other takes at most one band
step (up to seven at ff), and the setting picked at calibration stays in force. A setting picked at -40 °C then runs at 125 °C
with about 0.73 times the design loop gain, and the reverse with about 1.37 times, against the
±11 % that the plan holds.

With the new pump, a setting picked at -40 °C and run at 125 °C gives 1.25 to 1.34 MHz over the
corners, under the 1.5 MHz of row bandwidth_low, and the reverse reaches 3.03 MHz at tt, over the
3 MHz of row bandwidth_high (bench model, all three corners).

- Open. The logic must refresh the setting as the temperature moves (for example a new gain count
  after each band step, or a table indexed by the band's distance from the calibrated one), or
  the ring's gain must move less with temperature. The bench keeps the cross-temperature cases.

## Regulator fit depends on the length of its step run

Refitting the step run of bench model at tt and -40 °C over shorter spans after the step gives a
gain of 1.333 over 35 ns, 1.347 over 30 ns, 1.375 over 25 ns and 1.445 over 20 ns, while the pole
falls from 45.7 to 36.7 MHz. Before the step, VREG averaged over a ring period still falls by about
0.7 mV between 12 and 24 ns, against the 6.7 mV that the step brings, and the fit takes that drift
as part of the response. The run therefore keeps its 25 ns run-in and 35 ns span, which cost about
40 s of CPU at each temperature.

- Open. A fit that takes out the drift measured before the step, or a run-in long enough for VREG
  to settle, would make the gain and pole independent of the span, and then the run could be
  shortened.

## The bench held the calibration's setting through band steps

The bench's cases kept the pump setting picked at calibration while drift tracking stepped the
band, but the logic re-estimates the gain at every step from the calibration's counts and picks
the setting again. The cases picked at one extreme and run at the other were therefore judged at
a setting the logic never holds there.

- Fixed. The bench now repeats the logic's counts and its band-step estimate bit for bit
  (model/gain_estimate.py, checked against the RTL), and the count's error is carried through
  the estimate. On the committed sets this gave 1.54 to 3.13 MHz at tt, 1.34 to 2.89 MHz at ss and
  1.43 to 2.72 MHz at ff, still outside rows bandwidth_low and bandwidth_high, now from cases with
  no band step (tt and ss) and from the slope's error after steps at ff.
- The open item above is met on the committed sets by the pick law that corrects half of the
  count's departure from 200 counts (thresholds 176, 264 and 388): 1.54 to 2.97 MHz at tt, 1.61
  to 2.89 MHz at ss and 1.55 to 2.22 MHz at ff, at most 1.42 dB. The lowest threshold has about
  3 counts of room against ff's 125 °C counts, so the law must be checked again on every new
  characterisation.

## The pick law's lowest threshold has too little room

With the pick law about 200 counts, the bench on freshly characterised ff blocks counts 165 at
125 °C at 10.50 (the committed ff set counts at most 162). With the count's error that reaches
the threshold of 176, and setting 2 gives 1.493 MHz, under row bandwidth_low (bench model, ff,
schematic blocks). tt and ss were met on their fresh characterisations.

- Open. The threshold must separate the 125 °C counts of ff from those of tt, which lie only about
  15 % apart, while the count's error is 5 % and two edges. A pivot of 198 counts met every set
  evaluated but leaves one or two counts of room. A lasting fix needs the ring's gain to move less
  with temperature inside a band, or a drift window narrow enough that a band step renews the
  setting.

## Bandwidth at the ff crossing with a low supply

With ff devices at 1.14 V (`signoff sim signoff/dravik.toml model --corner ff --at vdd=1.14`,
schematic blocks, model figures) the bandwidth runs from 1.435 to 3.017 MHz, outside both rows.
The sign-off corners pass because the pick law's lowest threshold, 178 counts, sits in a window of
two counts between the ff and tt gain counts at 125 °C, and a lower supply moves the counts across
it.

- Open. The pick has to hold the bandwidth over supply as well, for instance by a finer pump
  step near the lowest settings or a drift window that renews the setting more often.

## The model's step response read band 32

The loop model's constructor took the tuning curve of band 32 before the band was set, so the
loop bench's step response, which measures only the band it locks in, stopped on an unmeasured
entry once the tables became partial.

- The loop takes its band when it is made, and a test runs a step on a table that holds one band.

## A search on counts reads bands the frequency search skips

The logic compares whole counts of DIV edges in 128 REF cycles, so a band up to one count above
the target counts as below it. A band plan that followed the frequency comparison left such a
band's neighbour unmeasured, and the model's search stopped on it.

- The model bench follows both sides of every comparison within one count of the target.

## The model let the loop run past what the blocks can do

A copy of the logic that stepped the band down with VCTRL above VHI walked from band 17 to band 0
at ff and drove VCTRL to 0.952 V, which put VREG at 1.255 V on a 1.26 V supply, with no slip and
no loss of lock. With tracking switched off VCTRL ended 49 mV above VHI and every drift row still
passed. The model extended each tuning curve as a straight line past VHI, held the pump current at
its VLO and VHI values beyond them and put no limit on VREG.

- VREG stops at the supply less the measured dropout, the pump follows its measured compliance
  to both rails, and a curve is read only over its measured range (doc/loop_model.md).
- Row drift_window_misses counts the hold-offs that end with VCTRL outside the window, so
  tracking that never steps fails a row too.

## The model's preset was instant

The model tied VCTRL to the preset level at once, so a gain count that began before C1 had
charged through R and the preset's source was counted as if settled, and a count read low on
transistors went unseen.

- The preset drives VCTRL through its measured source resistance, and the model's calibration
  counts from VCTRL's trajectory over the settle time and the 1024-cycle count.

## A stopped divider still reached the model's detector

The logic bench stopped delivering DIV edges to the logic while the model's own detector went on
seeing them, so the pump kept correcting a loop whose divider had stopped.

- The model's divider stops with the logic's (Loop.run_divider).

## The dropout run did not settle

The first dropout run stepped VCTRL from VPRE to the supply and read VREG 20 ns later. VREG was
still rising by 6.9 mV between the last two 10 ns windows at tt and -40 °C, because the regulator
creeps for tens of nanoseconds after its slew.

- The run now starts with VCTRL at the supply and the ring kicked near the VREG it will reach,
  and the final VREG is extrapolated from three equal windows that must show a settling tail.
  At tt and -40 °C both ways give 29.8 mV, and the run takes 17 CPU s instead of 39.

## Tracking in the model solved past the window

The model's drift tracking decided whether a band held the target by solving the band's curve
for VCTRL, which read past VLO and VHI on the straight extension. Once a curve ends at its
measured range, that solve failed for every band that does not hold the target.

- Tracking decides from the band's frequencies at VLO and VHI, which is what the window
  comparators see.

## The tuning floor a whole window below VLO

The first floor of the tuning curves lay one window (VHI - VLO) below VLO. At ss and -40 °C the
sweep at 0.565 V found no whole cycle in bands 52 to 63 after four tries, and the characterisation
stopped.

- The floor is half a window below VLO, which still covers a band step and the loop's transient.
  Bands 50 to 63 run there at 299 to 490 MHz at ss and -40 °C.

## Bandwidth at tt with the preset's settling in the gain count

With the gain counts taken behind the measured preset (about 11 kΩ at tt, so (R + Rp) C1 is 96
REF cycles against the 64-cycle wait), the counts read about 4 % low. At tt, N 11 m 2 searched at
125 °C counts 186, and its count's error reaches setting 3, which gives 3.120 MHz at -40 °C
against row bandwidth_high (model, the whole tt set in tests/cases).

- dravik_cp now drives VCTRL from the selected tap through a preset buffer, and
  LEVEL_SETTLE_CYCLES is 256. On the sets measured on that preset, bench model (model figures) reads 2.630, 2.941
  and 2.190 MHz at most at tt, ss and ff, under row bandwidth_high (clean-clone run of commit
  1b91514).

## The logic bench's gain picks with the preset's settling

Once the model's preset settles through its measured source, the logic's own gain counts in the
cocotb bench read low as well, and two cases of bench logic pick one setting above the one
expected from the settled band table (ICP 2 in band 43 at 11.25 where 1 is expected, and 3 after
a step to band 42 where 2 is expected).

- The logic counts what the transistors would show. With the buffered preset settling within the
  256-cycle wait and the corner sets measured again on it, the bench's 53 cases pass (clean-clone
  run of commit 1b91514).

## A preset that settles onto VLO read past the curve

Once benches model and drift took every band from the osc bench's sweeps, bench model at ff
stopped with a KeyError in `Tuning.value` (clean-clone run of commit 1b453cd). A gain count at
band 0 presets VCTRL to VLO, and after 256 REF cycles the preset's settling left VCTRL a
rounding error below VLO. The range check allowed 1e-12 V past the window, but the choice of
piece did not, so it asked for an outer piece that a curve without its reach lacks.

- Both now use the same 1e-12 V (ROUNDING_V), so a read within it takes the window's own
  quadratic, and a read further out still fails with the band's name.
- A unit test reads a bare curve 1e-13 V past each edge and 1e-10 V past it.

## Bandwidth inside a band, over the temperature ramp

With the step estimate and the half-correction law, the bench met both bandwidth rows at the two
temperature extremes. Once it ramped the die in 1 °C steps (bench model, schematic blocks, model
figures), the loop left bandwidth_low at tt (1.324 MHz, N 10 m 1, calibrated at -40 °C and held in
band 37 to 114 °C) and at ff (1.483 MHz). The logic renews the setting only at a band step, and the
tt ring holds one band from -40 °C to about 115 °C while its gain falls by about 1.5 times. The
extremes hid it, because the step that follows renews the setting.

- Open. Laws of the gain count and of VCTRL's half of the window reach the rows only on paper,
  since the ss ring's window position hardly moves with temperature (doc/loop_gain.md). A pump bias
  that follows VREG less a PMOS threshold holds 1.845 to 2.282 MHz over the ramp in the model and is
  a study (doc/icpbias.md). The row stands in signoff/pending.
- Fixed. The pump's legs now copy the tracked current of dravik_icpbias and the logic holds
  setting 1, with the gain count as a check. Bench model measures the pump through the leg at each
  corner and gives 1.963 to 2.201 MHz and at most 1.19 dB over the ramp, every ratio and both
  directions (`signoff sim signoff/dravik.toml model --corner CORNER` at tt, ss and ff, commit
  d5090f1, model figures).

## The pump's tracked current lags VREG by about 60 ns

The leg's hand estimate put its poles near 10 MHz (the 1 pF on Y and the 10 kΩ and 1 pF gate
filter). The step of bench model's characterisation (20 mV on the regulator's input, the pump at
setting 1 into the filter) shows the pump's current hardly moving for 20 ns and then following
VREG through two poles of 1.6 to 2.7 MHz and 2.5 to 4.9 MHz over the corners and temperatures
(the committed sets in tests/cases, schematic). By hand, the slower pole is the pump's own tracked
diode. IBT carries the gates of the 41-unit diode and of 54 units of legs, each 4 by 8 µm, against
the diode's transconductance at about 10 µA. No run has split the poles between the nodes.

- The model carries the two measured poles between VREG and the pump's current, so long pulses
  in acquisition run UP high and DN low as the circuit does. The bandwidth rows come from the
  linearised loop, in which the pump's on-time in lock is a reset pulse, so the lag does not
  enter them.
- Open. A pole this close to the loop's 2 MHz bandwidth is harmless only while the pump is on for
  a small part of each cycle. Its effect on acquisition and on the drift ramp is in the model,
  but no transistor run of the loop with the leg has been compared with it.

## The pump table needs the ring on VREG

With the regulator following the held VCTRL, its output at the window's levels hardly depends on
its load, but its top and its start-up floor do. At VCTRL = 0 the start-up circuit holds VREG near
0.5 V and the leg still carries about 2 µA. A DC sweep can't run the ring, so the pump table puts a
resistor on VREG that draws the ring's mean supply current at VPRE in the band the search ends on
for 562.5 MHz, read through an ammeter in the regulator's step run (0.89 to 2.15 kΩ over the
corners and temperatures). The ring's current grows faster than VREG, so the load is exact only at
VPRE, and no run has measured how far the table moves with it.
