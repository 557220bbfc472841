# Sampled loop model

The model (`model/loop_model.py`) steps the loop once a reference cycle, as the loop itself
does, from block parameters that `scripts/characterise.py` measures at the same corner. The
model bench (`scripts/pll.py model`, bench model in the sign-off configuration) runs that
characterisation and then evaluates the bandwidth and peaking rows over the 13 ratios.

## Equations

The state is the voltage V1 on C1, VCTRL on C2, VREG and the ring's phase. With the pump current
i constant between events, the filter and the regulator's pole obey

    C1 dV1/dt = (VCTRL - V1) / R
    C2 dVCTRL/dt = i - (VCTRL - V1) / R
    dVREG/dt = 2π fp (g VCTRL - VREG)

where g and fp are the regulator's measured gain and pole. The model solves these exactly in the
eigenvectors of the state matrix, so each interval costs three exponentials and no matrix
exponential at run time. The events are the REF and DIV edges and the ends of the reset pulse.

- The detector sets UP on a REF edge and DN on a DIV edge. Once both are set, UP and DN end after
  the measured in-phase widths of UP and DN. HOLD keeps both cleared.
- The pump drives its measured up or down current at the chosen setting, interpolated in VCTRL
  between VLO, VPRE and VHI and, outside the window, between its compliance levels from 0 V to
  the supply, so the mismatch and the loss of current near either rail are the measured ones.
- VREG stops at the supply less the regulator's measured dropout. While it is held there the
  ring runs at the top of its curve, whatever VCTRL does.
- The ring runs at F(VREG / g), where F is the band's measured curve: the parabola through its
  frequencies at VLO, VPRE and VHI, and beyond each end a parabola that keeps the slope there and
  meets the band's measured frequency at the reach level (below). Its phase is the integral of F
  over each interval, with F linear in VREG about the interval's start. F is never read outside
  the measured range, and a read there stops the run with an error that names the band, the
  control voltage and the range.
- The next DIV edge is where that phase reaches N plus the m tap advances past the last edge. The
  tap phases are ideal quarters, because the tap bench on the extracted ring is not built yet. A
  divider held in reset gives no edge, to the logic or to the model's detector, and starts the
  pattern again when released.
- PRESET drives VCTRL from the selected level through the preset's measured source resistance Rp,
  so C2 follows at once and C1 through R:

      C2 dVCTRL/dt = (VLEVEL - VCTRL) / Rp - (VCTRL - V1) / R

## Limits of the blocks

A loop that tracks the wrong way, or not at all, drives VCTRL out of the window until the ring can
go no further. The model therefore carries what the blocks do there, each measured by the
characterisation at the corner and temperature.

| Limit | Measured as | Used as |
|---|---|---|
| Regulator dropout | VREG with VCTRL at the supply, the ring running in the band the search ends on for 562.5 MHz as its load, extrapolated from three 5 ns means over the last 15 ns of a 20 ns run | VREG at most the supply less the dropout |
| Pump compliance | Up and down currents at every setting at 0, 0.15, 0.3, 0.45, 0.7, 0.8, 0.9 and 1.0 of the supply | Interpolated between the levels, with the window's three |
| Tuning reach | Each band that the run can reach at two more control levels, the floor half a window (VHI - VLO) below VLO, and the top where g·VCTRL meets the supply less the dropout | The curves' ends |
| Preset source | VCTRL's settling from VPRE to VLO and then to VHI, 21.8 µs each, with the transistor bias, pump and filter, fitted by least squares to the equation above | Rp in the preset |

The ring reads its curve at VREG / g, which the dropout holds at or below the top, so the top is
never passed. The floor lies half a window below VLO. A band step moves the frequency by at most
about half the window's span (the band_step row against the window's 12 %), so after a step VCTRL
settles inside the window, and the floor leaves as much again for the loop's transient. Only a run
far outside the loop's working range (a stalled loop, or tracking that runs away downward) reaches
the floor, where it stops with an error rather than run on an invented curve. A whole window below
VLO the sweep found no whole cycle in bands 52 to 63 at ss and -40 °C.

The bench model measures the reach in no band, since its cases lock inside the window. The drift
bench measures it in the bands that tracking passes through from the search's end, at both
temperatures, and a set written for the logic bench measures it in every band.

## Gain counts behind the preset

The logic moves the preset to VLO, waits LEVEL_SETTLE_CYCLES (`model/icp_table.py`, the same
constant the RTL includes), counts DIV edges for 1024 cycles, then does the same at VHI. An end
band's recount first counts 128 cycles at VHI (band 63) or VLO (band 0) after the same wait. The
model's calibration takes each count from VCTRL's trajectory behind Rp from VPRE, settled by the
search, and not from the band table's value at the level (`loop_model.level_counts`, passed to
`gain_estimate.calibrate`). With the buffered preset, 1.6 to 2.2 kΩ at tt, the
time constant (R + Rp) C1 is about 1.1 µs, or 55 REF cycles, and the 256-cycle wait leaves the
counts within a fraction of an edge of the settled ones. The cocotb bench sees the same settling, because the model's preset
drives its own VCTRL.

Parameters between the two measured temperatures are linear in temperature, so `Loop.temp` can be
ramped during a run.

## Bandwidth and peaking

The bandwidth and peaking come from the model's linearised transfer function. We linearise one
reference cycle about lock: the charge Icp (tDIV - tREF) enters C2 at the REF edge, the filter and
regulator then evolve over the period through exp(A T), and the DIV edge moves by the extra ring
cycles over that period. This gives a four-state map from REF phase to DIV phase, evaluated on the
unit circle. The bandwidth is the -3 dB point against the response at DC, and the peaking is the
largest gain.

The tests check the map in three ways:
- the model's own time-domain response to a 0.01 UI sinusoid on REF agrees with it within 2 % at
  1 and 2.5 MHz, with a 2 % pump mismatch;
- with a slow loop and a regulator pole at 2 GHz it gives the continuous-time loop's bandwidth
  within 3 %, at two pump currents a factor of 2 apart;
- a 0.1 UI phase step starts at -0.1 UI and decays with that sign.

## Characterisation

Every block is simulated at the corner's process and supply, once at -40 °C and once at 125 °C,
through the corner's header with its temperature overridden.

| Parameter | How it is measured |
|---|---|
| VLO, VPRE, VHI | Operating point of the bias ladder, the first time point of the osc bench's planning probe of band 0 |
| Pump up and down currents | One DC sweep for each of the four settings and each direction, VCTRL held in rising order at the measured VLO, VPRE and VHI and at the compliance levels, each point starting from the last |
| R, C1, C2 | Filter admittance at 1 kHz and 100 MHz |
| Regulator gain and pole | A 5 mV step on VCTRL with the ring running as the load, in the band that the search ends on for 562.5 MHz, 25 ns after the kick and followed for 35 ns under the osc bench's quick options. VCTRL and VREG are averaged over one ring period and fitted to the first-order equation above by least squares on its integral |
| Reset pulse | UP and DN widths with REF and DIV in phase, into the pump and filter, at the second pair of edges |
| Band curves | Every band at VLO, VPRE and VHI, on the osc bench's own probes and sweeps (below), and at the reach levels in the bands the run can reach |
| Dropout, preset source | As in the section on limits |

### Bands measured

Every band is measured at VLO, VPRE and VHI at both temperatures by the osc bench's own probes and
sweeps (`osc.tuning`), in decks equal to the osc bench's at that corner and temperature, so within
a sign-off the osc, model and drift benches make those runs once between them (doc/bench_cpu.md).
The ladder levels are the first time point of the probe of band 0 at VLO. Beyond the window the
reach sweeps measure only the bands that a reader can reach: the bands that drift tracking visits
from the end of each search at the other temperature. Every other reach entry is left out (NaN,
and null in a saved set), and reading one raises an error that names the band. A saved set is
version 3, which added the dropout, the compliance, the reach and the preset source. Loading a set
of another version fails and names the fields it lacks.

Against the sweeps that the model bench planned for itself before, which settled each band as the
quick sweep does and timed it on the taps, the osc bench's sweeps time each band on the ring's
eight phases over 1.17 periods. At tt bench model then reads bw_min_mhz 1.615, bw_max_mhz 2.630
and peaking_db 1.196 against 1.567, 2.619 and 1.216 (`signoff sim signoff/dravik.toml osc model
drift --corner tt`, schematic blocks, model figures). A gain count moves by one edge for 0.1 % in
a level's frequency, which is about the spread of the sweeps themselves, so the cases move by a
few percent with any change in what a sweep holds.

### Run lengths

- The probes are the osc bench's planning probes, band 0 for 30 ns and band 63 for 15 ns under its
  quick options. Band 0 keeps the 50 ps ceiling. Under 100 ps it took a fifth fewer iterations,
  but its frequency moved by 0.6 %, and the sweeps planned from it read bands up to 0.3 % apart.
- The regulator's step runs under the quick options. The model's figures move by 0.6 % for 20 %
  in the pole. A shorter lead or span moves the fitted pole by up to 30 %, since VCTRL and VREG
  settle for about 20 ns after the kick. The step and the dropout keep the osc bench's 50 ps
  ceiling. Under 100 ps the pole moved by 6 % at tt and -40 °C.
- The detector's run ends at 24 ns, 2 ns after the second pair of edges. Its 20 ps ceiling stays,
  since 50 ps widens the pulses by 9 to 12 ps at tt and -40 °C.
- The pump deck sweeps VCTRL over the window's levels and the compliance levels together, one DC
  sweep a setting and direction, so 8 of its 88 points are cold operating points. Under reltol
  1e-6 the currents above 10 nA agree with separate operating points within 1.2e-7 of their value
  at tt, both temperatures, and the eight near 0.2 nA at the rails within 1e-12 A, ngspice's
  current tolerance. At the default tolerance a sweep's later points were up to 7e-5 off.
- The preset step runs under a 100 ns ceiling, since VCTRL settles within a few microseconds of
  each move and then sits flat. Against a 20 ns ceiling the fitted source moved from 1.617 to
  1.623 kΩ at -40 °C and from 2.151 to 2.154 kΩ at 125 °C (tt), within the fit's own error.

The figures on the ceilings and the pump deck come from the decks of bench model's run at tt on
commit 19e47c7 (`signoff sim signoff/dravik.toml model --corner tt`, schematic blocks), run again
by hand with only the one change.

## Cases

For each ratio and for each temperature extreme, the bench repeats the calibration as the logic
counts it, from the band table at that temperature (`model/gain_estimate.py`). The six trials and
the bracket count DIV edges over 128 REF cycles at VPRE, and the nearer band of the bracket is
taken as the logic takes it, by its count. The chosen band is then counted over 1024 cycles at
VLO and at VHI, each behind the preset's settling as described above. The calibration keeps the two counts, their difference, the band and the bracket
slope (the upper bracket count less the lower, zero after an end-band search).

The die then ramps from the calibration's extreme to the other in 1 °C steps, and the loop is
evaluated at every degree (doc/loop_gain.md). At each degree drift tracking steps the band one at
a time, from where it was, while the locked VCTRL lies outside VLO to VHI. After the last step the pump setting is the
one that the logic picks from its band-step estimate: the VHI count for a step up, or the VLO
count for a step down, plus eight slopes for every band between the calibrated band and the band
left, clamped to 12 bits, and the count difference divided by that count over 1024 three times
with the divider's truncation and 12-bit saturation. With no step the calibration's setting stays.
The mirror matches the RTL bit for bit on 41 vectors from the committed parameter sets and the
clamps (tests/rtl/tb_gain_estimate.sv under pytest).

Each case is also run with every setting that the counts' error can give. The count difference
may be off by one edge in each of its two counts and by 5 % for a supply that moves the
VDD-proportional window between the count and the run. After a step the level count may also be
off by one edge and the slope by two, each pushed the way that widens the estimate.

## Results

The figures below came from the bench before it ramped the temperature, at the two extremes
alone. The ramp's figures and the attempts on the gain control over it are in doc/loop_gain.md.

### With the limits and the preset's settling

The whole sets in tests/cases (`python3 scripts/pll.py model --corner CORNER --write
tests/cases/blocks_CORNER.json`, schematic blocks, model figures) measured the limits below. The
dropout is taken in the band the search ends on for 562.5 MHz, and the pump currents are those of
setting 1.

| Corner, °C | Dropout | Preset source | Reach | Up current at 0.9 VDD, down at 0.15 VDD |
|---|---|---|---|---|
| tt, -40 | 29.7 mV | 1.62 kΩ | 0.630 to 0.877 V | 96 %, 96 % of the window's |
| tt, 125 | 30.7 mV | 2.15 kΩ | 0.630 to 0.873 V | 89 %, 84 % |
| ss, -40 | 26.4 mV | 1.89 kΩ | 0.598 to 0.825 V | 96 %, 96 % |
| ss, 125 | 27.7 mV | 2.43 kΩ | 0.598 to 0.814 V | 88 %, 84 % |
| ff, -40 | 31.3 mV | 1.42 kΩ | 0.661 to 0.924 V | 96 %, 96 % |
| ff, 125 | 31.8 mV | 1.92 kΩ | 0.662 to 0.935 V | 90 %, 84 % |

Both currents fall to zero at their rail. With the preset's settling in the gain counts the
model gives the figures below on the same sets.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db |
|---|---|---|---|
| tt | 1.585 | 2.626 | 1.208 |
| ss | 1.672 | 2.914 | 1.477 |
| ff | 1.573 | 2.229 | 1.369 |

The preset source is the fit of a Thevenin source to the buffered preset's step (the buffer's
output looks inductive under C1's charging current, and a resistance of 1.4 to 2.4 kΩ follows it
best). With it, (R + Rp) C1 is at most 1.34 µs (67 REF cycles, ss and 125 °C), so a count that
starts 256 cycles after the move sees under 0.4 % of the step at its start and about 0.03 % over
the count.

The drift ramp on the ff set (`python3 tests/logic/drift.py --corner ff --blocks
tests/cases/blocks_ff.json`) gives no slip, 0.121 UI, no loss of lock, seven band steps and no
window miss. The patched copies of the logic (tests/faults, run by tests/test_tracking_faults.py)
fail on the same set:

| Copy | slips | peak_phase_ui | lol_events | band_steps | window_misses |
|---|---|---|---|---|---|
| Tracking reversed | 332 | 0.5 | 1 | 23 | 54 |
| Tracking off | 0 | 0.002 | 0 | 0 | 72 |

With tracking off only row drift_window_misses sees the fault.

### Before the limits

Model figures from `python3 scripts/pll.py model --blocks tests/cases/blocks_CORNER.json` on the
committed parameter sets (schematic blocks, characterised at -40 and 125 °C), with the pump of 15,
18, 22 and 27 units of a 41-unit mirror (about 3.7 to 6.8 µA), the band-step estimate of the
logic and the pick thresholds 176, 264 and 388 of the third attempt below. Each corner takes
about 1 s of CPU once the blocks are characterised. On these sets every row is met at every
corner.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db |
|---|---|---|---|
| tt | 1.538 | 2.973 | 1.220 |
| ss | 1.612 | 2.893 | 1.415 |
| ff | 1.545 | 2.218 | 1.379 |

| Corner | Figure | Case |
|---|---|---|
| tt | bw_min_mhz, peaking_db | N 11 m 0, searched at -40 °C (band 41, count 262), run at 125 °C in band 42 after one step (estimate 181), setting 2 as picked |
| tt | bw_max_mhz | N 12 m 0, searched at 125 °C (band 49, count 186), run at -40 °C in band 49 with no step, setting 3 at the count's error |
| ss | bw_min_mhz | N 11 m 3, searched at -40 °C (band 59, count 328), run at 125 °C in band 59 with no step, setting 1 as picked |
| ss | bw_max_mhz, peaking_db | N 9 m 2, searched at 125 °C (band 55, count 237), run at -40 °C in band 55 with no step, setting 2 as picked |
| ff | bw_min_mhz, peaking_db | N 10 m 2, searched at -40 °C (band 12, count 217), run at 125 °C in band 19 after seven steps (estimate 125), setting 3 as picked |
| ff | bw_max_mhz | N 9 m 1, searched at 125 °C (band 14, count 157), run at -40 °C in band 10 after four steps (estimate 236), setting 2 as picked |

The margins are small. bw_max_mhz at tt sits 0.9 % under its limit and bw_min_mhz at tt 2.5 %
over its own. The lowest pick threshold has to separate the 125 °C counts of ff (at most 173 with
their error) from those of tt (186 to 194, which need setting 2), so it has about 3 counts of room
on the ff side, and the tt count error already reaches setting 3. A new characterisation, the
extracted ring in particular, can move these counts by more than that.

The bench then characterised the schematic blocks afresh at each corner with the same table
(`signoff sim signoff/dravik.toml model --corner CORNER`, model figures). The CPU time is the
whole bench at that corner.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db | CPU s |
|---|---|---|---|---|
| tt | 1.616 | 2.631 | 1.195 | 1364 |
| ss | 1.674 | 2.932 | 1.513 | 1490 |
| ff | 1.493 | 2.295 | 1.413 | 1267 |

Row bandwidth_low is missed at ff. The fresh ff blocks count 165 at 125 °C in band 23 at 10.50
(the committed set counts at most 162), and with its error the count reaches the threshold of 176,
so setting 2 gives 1.493 MHz at 125 °C (N 10 m 2, searched and run at 125 °C, no band step). The
fresh tt bands sit about one band lower than the committed set's, and their 125 °C counts are 192
to 197. In a hand evaluation a pivot of 198 counts (thresholds 178, 267 and 392) met every row on
the three committed sets and on the fresh ss and ff sets (ff 1.629 to 2.295 MHz), with one or two
counts of room on either side of the lowest threshold. The fresh tt set was not kept, so it was
not evaluated with those thresholds.

### Earlier figures

These came from `signoff sim signoff/dravik.toml model --corner CORNER` before the model followed
the logic's band-step estimate, with the setting picked at calibration held after every step and
the thresholds 188, 230 and 278 of the earlier pick (schematic blocks, model figures). The CPU
time is the whole bench at that corner.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db | CPU s |
|---|---|---|---|---|
| tt | 1.039 | 3.132 | 1.554 | 614 |
| ss | 1.339 | 2.893 | 1.415 | 657 |
| ff | 1.033 | 2.722 | 1.794 | 493 |

After the ring gained its wire loads, wider stages and the core's tap loads, the same bench gave
the figures below. ss was not rerun.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db | CPU s |
|---|---|---|---|---|
| tt | 1.090 | 3.135 | 1.515 | 1040 |
| ff | 1.102 | 2.767 | 1.721 | 1151 |

## Attempts on the bandwidth rows

With the logic's band-step estimate in the model and the earlier thresholds, the committed sets
gave the figures in the first row below. Through the
logic's own counts, the count difference in the band reached falls with a power of the slowed
count from 3.0 to 3.4 at tt and from 2.1 to 3.6 at ff, against the 3 that the divider takes, and
the ss set takes no step at all. The misses came from elsewhere:
- at ss every case picked at -40 °C and run at 125 °C stays in its band, since the ss ring slows
  by only a few percent, while its gain count falls from about 335 to 225. The setting picked cold
  (0, the smallest) then gives 1.34 to 1.42 MHz;
- at tt the cases picked at 125 °C and run at -40 °C also take no step, and their count of 186 to
  194 lies on the threshold of 188, so the count's error reaches setting 3 and 3.02 to 3.13 MHz;
- at ff a step down after a 125 °C pick ends with an estimate of 222 to 244, and the count's error
  (chiefly the slope, 2 edges of about 3 scaled by up to 48) reaches 278 and setting 0.

We made four attempts, each evaluated by the same bench on the three committed sets (model). The
fourth was also evaluated on fresh characterisations of every corner.

| Attempt | tt bw, peaking | ss bw, peaking | ff bw, peaking |
|---|---|---|---|
| Estimate of the logic, thresholds 188, 230, 278 | 1.538 to 3.132 MHz, 1.224 dB | 1.339 to 2.893 MHz, 1.415 dB | 1.426 to 2.722 MHz, 1.472 dB |
| 1. Divider exponent 2, same thresholds | 1.538 to 3.132 MHz, 1.224 dB | 1.339 to 2.893 MHz, 1.415 dB | 1.255 to 2.722 MHz, 1.574 dB |
| 2. Half correction about 209 counts: thresholds 168, 253, 371 | 1.538 to 2.621 MHz, 1.220 dB | 1.612 to 2.893 MHz, 1.415 dB | 1.255 to 2.218 MHz, 1.574 dB |
| 3. Half correction about 200 counts: thresholds 176, 264, 388 | 1.538 to 2.973 MHz, 1.220 dB | 1.612 to 2.893 MHz, 1.415 dB | 1.545 to 2.218 MHz, 1.379 dB |
| 4. Half correction about 198 counts: thresholds 178, 267, 392 | met (1 to 2 counts of room) | met | met |

1. An exponent of 2 changes only the cases with a step. After seven steps up at ff the estimate
   rises to about 150 (the band reached counts 146 to 150), the count's error then reaches 188 and
   setting 2, which gives 1.26 MHz. The no-step misses at tt and ss stay.
2. A pick that holds Icp·Kvco at its design value leaves no room for the no-step cases. The gain
   then moves by about 1.5 times inside a band, while the rows allow 2 to 1 in bandwidth and the
   settings sit 1.2 times apart. The pick law therefore corrects only half of the count's
   departure from a pivot, in log (`model/icp_table.py`, section PICK LAW). With the pivot at the
   design count of setting 2 (209), ss and tt are met, but the lowest threshold falls to 168. At
   ff the 125 °C counts (153 to 162) and the estimates after six or seven steps up (125 to 155)
   then reach it with their error, up to 173 and 171, and setting 2 gives 1.26 to 1.46 MHz.
3. The same law with the pivot at 200 counts, between the 125 °C counts of ff and tt, meets every
   row at every corner on the committed sets. Setting 0 is picked only above 388 counts, which
   none of the three sets reaches. A fresh characterisation of every corner by the bench with
   its restricted band plan (`signoff sim signoff/dravik.toml model --corner CORNER`, model
   figures) gave 1.587 to 2.604 MHz at tt, 1.680 to 2.917 MHz at ss and 1.4993 to 2.352 MHz at
   ff, where the 125 °C count of 10.50 (165) reaches the threshold of 176 with its error.
4. The pivot at 198 counts (thresholds 178, 267 and 392) meets every row on the committed sets
   and on the fresh characterisations of attempt 3: 1.587 to 2.604 MHz at tt, 1.680 to 2.917 MHz
   at ss and 1.508 to 2.352 MHz at ff, peaking at most 1.50 dB (the model evaluated on the fresh
   parameter sets, whose bands do not depend on the thresholds). This is the table now generated
   into rtl/dravik_icp_table.svh. The lowest threshold has a window of 178 to 179 on the fresh
   sets: at 177 the ff count of 10.50 picks setting 2 (1.499 MHz), and at 180 a tt count picks
   setting 3 (3.048 MHz at tt). A characterisation that moves the 125 °C counts by two, the
   extracted ring above all, can break either row.

A hand run over the same cases searched the thresholds: the lowest from 150 to 199, the middle
in steps of 2 up to 299 and the highest in steps of 4 up to 419, or never reached. With exponent 3
the rows were met only with the lowest threshold from 174 to 178, the middle one from 207 to 299
and the highest at 360 or above. With exponent 1 or 2 no set met them.

## Parameter sets for the logic bench

`python3 scripts/pll.py model --corner CORNER --write tests/cases/blocks_CORNER.json` writes the
measured set of each corner for the logic bench, which has no corners of its own. It runs the
same characterisation on a hand-run header (`scripts/spice.py`), and each file names the command
that made it.

The sets are regenerated whenever a block that the characterisation measures changes, and the
derived sets of the logic bench's special cases after them:

    python3 scripts/pll.py model --corner tt --write tests/cases/blocks_tt.json
    python3 scripts/pll.py model --corner ss --write tests/cases/blocks_ss.json
    python3 scripts/pll.py model --corner ff --write tests/cases/blocks_ff.json
    python3 tests/logic/make_cases.py

A whole set measures every band at VLO, VPRE and VHI and at the reach levels, at -40 and 125 °C.
It took 17 to 26 minutes of wall time and 1030 to 1570 CPU s a corner on this machine, with two
corners running side by side.
