# Loop gain over the temperature ramp

At a fixed control voltage the ring's gain falls by 1.48 to 1.60 times from -40 to 125 °C in every
band, and the logic can hold one band over most of the range: at tt the window spans about 26 % of
frequency while the ring slows by about 10 %. A pump setting chosen from the gain count at
calibration therefore could not follow the ring inside a band. The pump's legs now copy the
tracked current IBT of dravik_icpbias, 1.875 (VREG - VSG)/R_b, so Icp·Kvco/(N + m/4) holds over
the ramp at one setting (doc/icpbias.md). The logic holds the pump at setting 1 and keeps the gain
count as a check at calibration.

This note amends the plan's sections Loop and Sampled loop model: the model bench judges the
bandwidth rows over the whole ramp, with the pump measured through the leg at the corner.

## Bench model over the ramp

For each of the 13 ratios, bench model calibrates at one end of the range as the logic counts it
and ramps the die to the other end in 1 °C steps, both ways. At each degree drift tracking moves
the band on from where it was. The pump runs at the setting that the check gives at calibration,
and band steps leave it. Each point is also evaluated at every setting that the check gives for
counts within their error (doc/loop_model.md, section Cases). The block parameters between the two
measured temperatures are linear in temperature. The bench prints each ramp's narrowest and
widest point and writes every point to ramp.csv in its run folder.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db | Narrowest point | CPU s |
|---|---|---|---|---|---|
| tt | 2.011 | 2.166 | 1.070 | N 11 m 2, calibrated at 125 °C in band 47 (count 196), cooled to -40 °C with no band step | 893 |
| ss | 1.963 | 2.201 | 1.040 | N 11 m 3, calibrated at 125 °C in band 60 (count 236), cooled to -40 °C with no band step | 1069 |
| ff | 1.989 | 2.115 | 1.192 | N 10 m 3, calibrated at -40 °C in band 13 (count 221), heated to 124 °C in band 19 after six band steps | 1057 |

These are bench model's own runs at each corner (`signoff sim signoff/dravik.toml model --corner
CORNER` on commit d5090f1, schematic blocks, model figures; the tt run had the check's upper bound at
392 rather than 368, which no tt count with its error reaches), drawn in `doc/ramp_bandwidth.png` by
`scripts/plot_ramp.py` from the three runs' ramp.csv. Every case holds setting 1. Over the three
corners the bandwidth runs 1.963 to 2.201 MHz with peaking at most 1.19 dB, inside the rows with
their 5 % margin (1.58 to 2.85 MHz). Commit cc6b2fb then resized the pump's NMOS mirror. With it,
bench model at tt gives 2.010 to 2.165 MHz and 1.070 dB in 953 CPU s (commit 9069419), and at ss
1.963 to 2.201 MHz and 1.040 dB in 997 CPU s (commit c3f5113). The crossings in doc/crossings.md ran with it
too. The committed parameter sets still hold the earlier mirror. The
narrowest points sit at an end of the range and the widest in its middle (27 to 87 °C), where the
product of the pump's current and the ring's gain, each linear in temperature between the two
measured ends, is largest.

### Bands between the measured temperatures

The osc bench measured every band at 40 °C at tt (`signoff sim signoff/dravik.toml osc --corner tt
--at temp=40`, schematic). The model's linear reading of the same bands between bench model's runs
at -40 and 125 °C read every band 0.39 to 0.69 % fast (0.45 % at VLO, 0.59 % at VPRE and 0.69 % at
VHI at most), and the span from VLO to VHI, which sets the gain, 1.05 to 1.87 % wide (1.62 % on
average). The bandwidth in the middle of the range is therefore about 1.5 % high in the model, and
a band step comes a degree or two late. The leg's current between the two temperatures is linear
in the same way.

## The pump through the leg

The characterisation feeds dravik_cp as the core does (doc/loop_model.md, section
Characterisation). dravik_icpbias sits on the VREG of a dravik_ldo whose VCTRL is the deck's, with
the ring's measured mean current as a resistor on VREG and the core's wire loads, so the pump table
carries the leg's DC tracking at every level. The model reads no committed table.

The leg reaches the pump through two poles, which a 20 mV step on the regulator's input with the
pump at setting 1 into the filter measures at each corner and temperature: 1.6 to 2.7 MHz and 2.5
to 4.9 MHz on the committed sets, against the 10 MHz that the hand estimate of the leg's own
filters gave. By hand, the slower pole is the pump's 41-unit tracked diode with the legs' gates on
IBT (doc/failures/model.md); no run has split the poles between the nodes. The sampled model carries both poles between VREG and the pump's
current, so a long UP pulse in acquisition runs high and a long DN pulse low. The linearised loop
that gives the bandwidth rows has the pump on only for the reset pulse in lock, where the lag
moves only the mismatch's charge, and reads the table at the locked VCTRL.

## The gain check

With a fixed setting, nothing but the check compares the pump with the ring's gain. The count
difference at calibration is proportional to the ring's gain over N + m/4, the same factor that
the loop gain holds. A count below CHECK_LOW takes setting 2 and a count above CHECK_HIGH setting
0, one step of about 1.22 in current either way (`model/icp_table.py`, generated into
`rtl/dravik_icp_table.svh`).

`scripts/gain_law_survey.py --check --search` evaluates every point of the ramp in 5 °C steps on
the committed sets (model), as the sets stand, with the tracked current times 0.8 and 1.25, with
the ring's gain about VPRE times 0.8 and 1.25 (its counts move with it), and at ff with the current
times 0.88. The 0.88 is the leg's 3σ low current from 20 mismatch samples at tt and 27 °C (0.881,
doc/icpbias.md), since the leg's spread at ff is not measured yet.

| Case | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| As measured | 2.011 to 2.166 | 1.963 to 2.201 | 2.024 to 2.128 |
| Tracked current × 0.8 | 1.601 to 1.731 | 1.577 to 1.787, margin missed | 1.605 to 1.688 |
| Tracked current × 1.25 | 2.495 to 2.668 | 2.403 to 2.662 | 2.538 to 2.664 |
| Ring's gain × 0.8 | 1.556 to 2.097, margin missed | 1.553 to 1.796, margin missed | 1.604 to 2.040 |
| Ring's gain × 1.25 | 2.507 to 2.692 | 2.069 to 2.659 | 2.494 to 2.714 |
| Tracked current × 0.88 | | | 1.772 to 1.864 |

Under the bounds 150 and 368 the check moves no point of the sets as measured or with the current
scaled, since the current does not enter the count. With the ring 20 % slow it moves the ramps
calibrated hot at tt and ff to setting 2 (442 of 884 points each), which takes ff from 1.581 to
1.604 MHz at its narrowest, and with the ring 25 % fast it moves ss's ramps calibrated cold to
setting 0. Peaking stays at or under 1.37 dB in every case.

The nominal counts with their error run from 150 to 367 over the three corners, and setting 1
holds every nominal point. The tracked current holds the bandwidth flat while the count still
follows Kvco/(N + m/4), which spreads by about 2.1 to 1 over the corners, ratios and temperatures
(161 to 346 counts, 2.4 to 1 with the count's error). No count range therefore separates a slow
ring from a nominal one: with the bandwidth taken as straight in the ring's gain, setting 1 would
keep every point inside the margin only for a count at least 273 and at most 216 at once. The bounds are set to the narrowest range
that leaves every nominal point at setting 1 with its error, 150 to 368, which the search over
bounds from 100 to 300 and 200 to 500 also finds as the narrowest that keeps the most rows. One
setting away from setting 1, every nominal point still keeps the margin (1.963 / 1.22 and 2.201 ×
1.22 lie inside 1.58 to 2.85 MHz), so a count that strays across a bound costs no row.

The check catches what lies outside the corners' own range: a ring whose gain, over N + m/4, is
slower or faster than any corner reaches. A gain error of 20 % inside that range goes straight
into the bandwidth. The survey shows where it matters: a ring 20 % slow misses the margin at tt and
ss (down to 1.553 MHz), and a tracked current 20 % low misses it at ss (1.577 MHz), while all of
these keep row bandwidth_low itself. A current or ring gain 25 % high keeps the margin everywhere.
At ff the leg's 3σ low current gives 1.772 to 1.864 MHz, inside the margin.

## Earlier gain controls

Before the leg, the logic picked one of four settings from the gain count at calibration and at
every band step (a law that corrected half of the count's departure from 198 counts). Over the ramp
that left the loop at 1.324 to 2.941 MHz, missing row bandwidth_low at tt and ff, because a band
can be held from -40 to about 115 °C while the ring's gain falls. Laws of the count and of VCTRL's
half of the window reached the margin only on paper, since the ss ring's window position hardly
moves with temperature. Git keeps those surveys.

## What is built

The pump in the core takes IBT from dravik_icpbias, the logic holds setting 1 with the gain count
as its check, and bench model measures the pump, its leg and the leg's poles at each corner. The
bench's rows are met at every corner over the whole ramp, every ratio and both directions, with the
5 % margin. Not yet run:

- The leg's mismatch at ss and ff. The survey takes tt's 3σ at ff.
- The bandwidth at mos_fs and mos_sf, where the leg's PMOS threshold parts from the ring's devices
  (4 to 8 % in the leg alone, doc/icpbias.md).
- A transistor run of the loop with the leg, against the model's poles in acquisition.
- The ring's extracted gain, which the check and the survey's 0.8 case stand in for.
