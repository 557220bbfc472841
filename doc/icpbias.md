# Pump bias that follows the ring's gain

The ring's tuning slope depends on VREG minus a threshold voltage, so its gain falls by about 1.5 to 1
inside one band from -40 to 125 °C, and a pump setting picked at calibration cannot follow it. The cell
dravik_icpbias gives the pump an input current proportional to (VREG − VSG)/R_b, where VSG is that of a
PMOS diode, so Icp·Kvco/(N + m/4) holds far better over process, temperature and ratio.

The cell sits in top/dravik_core.spice beside the regulator (`xicpbias VREG VSS IBT`), with 20 fF on
IBT. The pump's legs copy IBT at one setting, setting 1, while its preset buffer and cascode bias stay
on dravik_bias's IB_CP, so the preset never waits on VREG (design review, section Review of the pump
bias that follows the ring's gain).

## Design

| Port | Use |
|---|---|
| VREG | supply of the leg, the regulated ring supply |
| VSS | ground |
| IB | current sink into the pump's 41-unit PMOS diode (port IBT of dravik_cp) |

- A PMOS diode (one 40 µm finger, l = 0.26 µm) from VREG to node Y and an rppd R_b of 60 kΩ from Y to VSS
  set the leg current. R_b is 1 µm wide like the filter resistor, so Icp·R does not move with the
  resistor corner or its temperature coefficient.
- An equal PMOS copies the leg into an NMOS mirror with a self-biased cascode (20 kΩ), and the sink gives
  IB (the core's IBT) = 1.875 times the leg current. The cascode holds the sink's lower device at the
  diode's drain voltage, although IB sits near VDD minus a PMOS VSG. Without it the sink, in weak inversion, ran a third high.
- A 1 pF MIM from VREG to Y holds the copy's VSG against the ring's 450 to 600 MHz ripple on VREG, and a
  10 kΩ and 1 pF low-pass (16 MHz) filters the sink's gate.
- The leg has no feedback loop, so it has no state with zero current. No device sits on VDD.

The tracking depends on the diode's finger width in the model. A DC run of the leg alone at the same nine
corners and temperatures (a scratch deck, not kept), against the lock points of an earlier survey that
took the needed current as proportional to the bandwidth, gives a spread of 1.165
with one 40 µm finger and above 1.23 with 20 µm or 4 µm fingers at the same total width. That dependence
comes from the kit's width scaling, so the choice rests on the model's fit at 40 µm.

## Rows

### Tracked current, Icp·R

The bias bench (benches/bias.sp) feeds dravik_cp as the core does. IB comes from dravik_bias's IB_CP,
and IBT from dravik_icpbias on the VREG of a dravik_ldo whose input is the pump's own VCTRL, with the
core's wire loads (20 fF on IBT). A DC source holds VCTRL at each of the ladder's VLO, VPRE and VHI in
turn. The ring's load on VREG is a resistor that draws the mean current of a ring copy at band 32 (where
the search starts). At each level the copy runs for 15 ns alone, in a second circuit that the deck
builds under a parameter and rebuilds with `reset`, on a source at the pump's VREG read with the
default load, and its current is averaged over the last 10 ns. The bench's own circuit, with its
start-up transient, then carries no ring. A run of the bench takes about 53 CPU seconds a temperature
(tt, 125 °C, against 111 with the copy parked in the bench's circuit, which gave the same Icp·R to
0.001 mV at tt, ss and ff). The figures icp_r_lo_mv, icp_r_pre_mv and icp_r_hi_mv are the mean of UP and DN into VCTRL at
setting 1, times the filter's R read from its admittance at 100 MHz in the same run.

Icp·R moves with process and temperature on purpose, so one range can't serve every corner. At tt the
figure at VPRE runs from 46.9 mV at -40 °C to 66.2 mV at 125 °C, and the two ends' ranges below share
only 51.2 to 66.9 mV. A range wide enough for all corners and temperatures would pass a leg that is a
third off at any one of them. Each corner and each end of the temperature range therefore has its own
three rows (`corners = ["tt"]` and `at = {temp = [-40]}`, and so on), 18 in all, named
icp_r_LEVEL_CORNER_cold or _hot.

The limits come from the loop model's lock points on the committed parameter sets (tests/cases/blocks_*.json
of commit 3dbe263, model figures). For every point of the model's ramp at the row's temperature (13 ratios,
calibrated at either end), the model's bandwidth over a grid of pump currents gives the currents for
1.58 and 2.85 MHz, the bandwidth rows with a 5 % margin. Each is divided by the study table's tracked
current at the point's locked VREG. The largest low quotient and the smallest high quotient bound the
common scale of the tracked current that keeps every point inside the window. The limits are those
scales times the table's Icp·R at the level, taken at the regulator's gain times the level with the
model's R. `python3 benches/icpbias_study.py --icp-r-limits tests/cases/blocks_tt.json
tests/cases/blocks_ss.json tests/cases/blocks_ff.json` prints them. A leg off by a factor of 0.7 or 1.45,
a missing leg or a constant current fails at least one corner.

The parameter sets were then regenerated with the pump characterised on the tracked leg (commit
d5090f1). The same command on them gives scales of 0.782 to 1.412 at tt and -40 °C, 0.761 to 1.371 at
tt and 125 °C, 0.767 to 1.427 and 0.699 to 1.310 at ss, and 0.779 to 1.371 and 0.813 to 1.430 at ff.
Their ranges hold every range of the table below except the tops at ss, which lie 0.1 to 0.3 mV lower,
and the rows take those lower tops. Each row therefore holds the bandwidth on both sets.

| Corner | Temp (°C) | Scale | VLO (mV) | VPRE (mV) | VHI (mV) | Bench at VLO, VPRE, VHI (mV) |
|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 0.806 to 1.425 | 33.2 to 58.7 | 37.9 to 66.9 | 42.7 to 75.5 | 41.2, 46.9, 52.9 |
| tt, 1.2 V | 125 | 0.768 to 1.340 | 46.7 to 81.5 | 51.2 to 89.3 | 55.8 to 97.3 | 60.5, 66.2, 72.1 |
| ss, 1.14 V | -40 | 0.787 to 1.446 | 24.0 to 44.0 | 28.1 to 51.4 | 32.2 to 59.0 | 29.4, 34.5, 39.6 |
| ss, 1.14 V | 125 | 0.707 to 1.312 | 35.6 to 65.9 | 39.4 to 73.0 | 43.3 to 80.1 | 47.8, 53.0, 58.3 |
| ff, 1.26 V | -40 | 0.849 to 1.370 | 45.6 to 73.5 | 51.2 to 82.6 | 57.0 to 92.0 | 54.0, 60.7, 67.5 |
| ff, 1.26 V | 125 | 0.861 to 1.411 | 62.0 to 101.6 | 67.6 to 110.7 | 73.2 to 120.0 | 74.5, 80.9, 87.4 |

The bench's figures are from `signoff sim signoff/dravik.toml bias --corner C` on the bench of commit
4c21098 (schematic). They lie 0.95 to 1.03 times the study table's nominal values, so every low limit lies at least
15 % below the bench's figure, nearest at ff and -40 °C. The 3σ of the leg and pump under mismatch (9.2 to
10.3 %, below) fits inside, ff's low side with the least room: a sample 3σ low sits at 0.91 of nominal
against ff's 0.849.

Row bias_start stays on IB_CP, which still feeds the preset buffer and the cascode bias. The bench now
holds the pump as the logic does from reset (setting 1, PRESET high, the selects on VPRE) with the
regulator off and the pump bias on its VREG. It reads 1.12 and 0.79 µs at tt (-40 and 125 °C), 1.59
and 1.00 µs at ss and 0.81 and 0.62 µs at ff, against 2 µs.

### Start of VCTRL

Row vctrl_start (benches/start.sp) times VCTRL from EN_LDO to VPRE. The bias is already up, as the logic
raises EN 128 REF cycles before EN_LDO, and PRESET is high with the selects on VPRE and the pump at
setting 1, all from kit inverters. The operating point holds VCTRL and C1 at 0 V, and the transient
releases them as EN_LDO rises, so the preset buffer starts saturated. The ring's load on VREG is a
resistor drawing a ring copy's current at band 32 and VPRE. The figure is the time from EN_LDO's rise
until VCTRL last leaves a band of 0.5 % of the window (VHI − VLO from the ladder in the same run) about
the ladder's VPRE. A VCTRL still outside the band over the last 0.5 µs of the 10 µs run leaves the
figure unprinted, so the row fails.

The limit follows the logic's sequence. EN_LDO rises on the REF edge that enters PRESET and loads
PRESET_CYCLES − 1 into the timer. The search is entered 256 cycles later and its first count starts
SEARCH_SETTLE = 16 cycles after that, 272 cycles or 5.44 µs after EN_LDO. The limit keeps those 16
cycles for the regulator and ring to follow VCTRL, as after a band change, so it is (272 − 16) × 20 ns =
5.12 µs.

| Corner | -40 °C (µs) | 125 °C (µs) |
|---|---|---|
| tt, 1.2 V | 2.25 | 2.02 |
| ss, 1.14 V | 1.64 | 3.38 |
| ff, 1.26 V | 2.38 | 2.62 |
| mos_fs, typical passives, 1.14 V | 1.35 | |
| mos_sf, typical passives, 1.14 V | 3.07 | |

The sign-off corners are from `signoff sim signoff/dravik.toml start --corner C`, and the crossings from
`python3 benches/icpbias_study.py --start-crossings`, which runs the same deck with the kit's mos_fs or
mos_sf library, typical resistors and capacitors, outside CI (schematic, commit 11c69e6). The preset
buffer's output stage slews VCTRL past VPRE to about 1.04 V and holds the slew for about 0.9 µs, which
charges C1 most of the way, so the approach from above that follows carries little of C1's current
and settles well inside the limit at the slowest corner (doc/pump.md, doc/failures/cp.md).

## Study

The study sweeps VREG, which the bench can't. It runs benches/icpbias_study.py on the schematic, with
dravik_cp at setting 1 (ICP1 = 0, ICP0 = 1), IB from dravik_bias's IB_CP and IBT from the leg, UP or DN
held on, VCTRL forced by a DC source at VLO, VPRE and VHI from dravik_bias's ladder, and VREG swept in
DC from 0.75 to 1.10 V at -40, 27 and 125 °C. VREG is a DC source here. In the core it comes from
dravik_ldo, whose output has a few ohms and large decoupling. One run of
`python3 benches/icpbias_study.py --work build/bias/study --write tests/cases/icpbias_study.csv
--write-crossings tests/cases/icpbias_crossings.csv --write-samples tests/cases/icpbias_mismatch.csv`
writes the three tables, each with that command in its first line. With its 60 mismatch samples it took
6.2 CPU minutes, two ngspice runs at a time.

Each corner runs at its own supply from the [[corner]] entries of signoff/dravik.limits.toml (tt at
1.2 V, ss at 1.14 V, ff at 1.26 V), and these runs form tests/cases/icpbias_study.csv, the table that
the survey reads. The other runs go to tests/cases/icpbias_crossings.csv, which adds a vdd_v column.
They are ff at 1.14 V, and mos_fs and mos_sf at 1.2 and 1.14 V with typical resistors and capacitors.
`--supply CORNER=VDD[,VDD]` replaces a corner's supplies, and the first of tt, ss or ff feeds the
survey's table.

On the committed parameter sets (tests/cases/blocks_*.json, model figures), VREG at the window's
edges runs from 0.852 V (ss, -40 °C, VLO) to 1.029 V (ff, -40 °C, VHI), and the lock points from
0.881 to 1.020 V. The sweep leaves 0.08 V above the highest lock point, 0.07 V above VREG at
VHI and 0.10 V below VREG at VLO.

### Spread and bandwidth

The spread is max(need/I)/min(need/I) over the 2,652 lock points of the loop model's temperature ramp
(tests/cases/icpbias_lock_points.json as of commit 3dbe263, model figures), with I the UP current at
VPRE interpolated linearly in VREG and piecewise linearly in temperature between the three simulated
temperatures.

| Measure of I | Spread | Geometric mean of need/I |
|---|---|---|
| Icp·R, the pump current times the filter rppd's value at the same corner and temperature over 10 kΩ | 1.215 | 0.984 |
| Pump current alone | 1.475 | 0.985 |
| Constant current, for comparison | 2.377 | |

The loop's bandwidth follows Icp·R, and the filter resistor moves with the same corner and temperature as
R_b, so the first row is the figure that sets the bandwidth. The second row assumes a filter resistor that
stays at 10 kΩ. The geometric mean near 1 puts the band's centre at the 2.12 MHz target. The 1.80 budget
for everything else (mismatch, the count, settings) keeps 1.48 to 1 for those.

The lock points were regenerated in commit b7c1901 from the parameter sets whose pump runs on the
tracked leg. On them the same study run (`--samples 0`, schematic) gives 1.180 for the pump current
alone and 1.436 for Icp·R, with geometric means of 1.004 and 1.003. The order of the two rows is
reversed there, and we have not yet worked out how that file's needed current now relates to I.

The lock points (the locked VREG of every point of bench model's ramp in 5 °C steps on the committed
parameter sets, and the pump current that gives 2.12 MHz there) are written by
`scripts/gain_law_survey.py --lock-points`. The same script runs the whole ramp with the pump at setting 1
fed by this table (`python3 scripts/gain_law_survey.py tests/cases/blocks_tt.json
tests/cases/blocks_ss.json tests/cases/blocks_ff.json --tracking tests/cases/icpbias_study.csv
--setting 1`, model with the schematic leg's DC currents). Each parameter set and its table share one
supply. Over the 13 ratios, both directions and the three corners the bandwidth then runs 1.845 to
2.282 MHz with peaking at most 1.25 dB, against 1.324 to 2.941 MHz for the present pump and law
(doc/loop_gain.md).

| Corner | Bandwidth over the ramp (MHz) | Peaking at most (dB) |
|---|---|---|
| tt, 1.2 V | 1.970 to 2.185 | 1.08 |
| ss, 1.14 V | 2.000 to 2.282 | 1.07 |
| ff, 1.26 V | 1.845 to 2.147 | 1.25 |

### Currents at each supply

| Corner | VDD (V) | Temp (°C) | UP at VPRE over the sweep (µA) | UP at the lock points (µA) | Worst mismatch (%) | VREG supply (µA) | Current at VREG = 0.80 V (µA) |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | -40 | 2.57 to 6.98 | 4.21 to 4.78 | 0.75 | 16.9 | 3.14 |
| tt | 1.2 | 27 | 3.20 to 7.58 | 5.00 to 5.65 at 25 °C | 0.73 | 18.2 | 3.78 |
| tt | 1.2 | 125 | 4.32 to 8.64 | 6.45 to 7.12 | 1.14 | 20.5 | 4.89 |
| ss | 1.14 | -40 | 1.79 to 5.63 | 3.13 to 3.33 | 0.49 | 13.9 | 2.29 |
| ss | 1.14 | 27 | 2.35 to 6.18 | 3.78 to 4.01 at 25 °C | 0.52 | 15.0 | 2.85 |
| ss | 1.14 | 125 | 3.34 to 7.15 | 4.91 to 5.20 | 0.74 | 17.1 | 3.85 |
| ff | 1.26 | -40 | 3.54 to 8.66 | 6.02 to 6.80 | 0.95 | 20.7 | 4.20 |
| ff | 1.26 | 27 | 4.26 to 9.31 | 6.65 to 7.90 at 25 °C | 0.90 | 22.1 | 4.91 |
| ff | 1.26 | 125 | 5.54 to 10.54 | 8.47 to 9.22 | 1.46 | 24.6 | 6.20 |
| ff | 1.14 | -40 | 3.52 to 8.63 | | 0.77 | 20.7 | 4.17 |
| ff | 1.14 | 27 | 4.23 to 9.27 | | 0.74 | 22.1 | 4.89 |
| ff | 1.14 | 125 | 5.51 to 10.50 | | 1.39 | 24.6 | 6.17 |

The mismatch is |UP − DN| at VLO, VPRE and VHI over the UP current at VPRE, the definition of row
cp_mismatch, at setting 1 only and over the whole sweep. It stays under the row's 2 % up to 10.5 µA,
above the 6.59 µA the pump was sized for. The VREG supply is the most drawn over the sweep, under 25 µA
everywhere.

The supply barely moves the current. ff at 1.14 V runs 0.33 to 0.46 % below ff at 1.26 V over the
whole sweep, and mos_fs and mos_sf at 1.14 V run 0.19 to 0.44 % below their runs at 1.2 V. The IBT node's
60 mV of lost headroom over the sink's output cascode therefore costs under half a percent.

### Skewed corners

The kit's mos_fs (fast NMOS, slow PMOS) and mos_sf corners part the diode's PMOS threshold from the
ring's mix of devices. The table gives the UP current at VPRE at 1.2 V against tt's at the same VREG and
temperature.

| Temp (°C) | VREG (V) | tt (µA) | mos_fs (µA) | mos_fs over tt | mos_sf (µA) | mos_sf over tt |
|---|---|---|---|---|---|---|
| -40 | 0.85 | 3.72 | 3.42 | 0.920 | 4.02 | 1.081 |
| -40 | 0.94 | 4.83 | 4.52 | 0.936 | 5.14 | 1.065 |
| -40 | 1.00 | 5.61 | 5.29 | 0.944 | 5.93 | 1.057 |
| 27 | 0.85 | 4.36 | 4.05 | 0.929 | 4.68 | 1.072 |
| 27 | 0.94 | 5.46 | 5.14 | 0.941 | 5.79 | 1.060 |
| 27 | 1.00 | 6.24 | 5.91 | 0.947 | 6.57 | 1.053 |
| 125 | 0.85 | 5.48 | 5.17 | 0.943 | 5.80 | 1.058 |
| 125 | 0.94 | 6.57 | 6.26 | 0.951 | 6.90 | 1.050 |
| 125 | 1.00 | 7.33 | 7.01 | 0.956 | 7.67 | 1.045 |

The leg gives 4 to 8 % less current than tt at mos_fs and 4 to 8 % more at mos_sf. Beside it, the
oscillator bench's probe (scripts/osc.py, the ring kicked on dravik_bias and dravik_ldo with the core's
tap loads) gives the ring's gain at band 43, the band that the loop bench finds at tt near 562.5 MHz,
from its frequencies with VCTRL at VLO and at VHI (`python3 benches/icpbias_study.py --ring-gain`,
schematic, outside CI).

| Corner | VDD (V) | Temp (°C) | At VLO (MHz) | At VHI (MHz) | Gain (MHz/V) | Gain over tt | Leg over tt at VREG = 0.94 V |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | -40 | 513.9 | 667.7 | 2173 | 1 | 1 |
| mos_fs | 1.2 | -40 | 490.2 | 644.8 | 2186 | 1.006 | 0.936 |
| mos_sf | 1.2 | -40 | 528.0 | 682.5 | 2182 | 1.004 | 1.065 |
| tt | 1.2 | 125 | 476.7 | 580.6 | 1483 | 1 | 1 |
| mos_fs | 1.2 | 125 | 459.1 | 560.9 | 1454 | 0.981 | 0.951 |
| mos_sf | 1.2 | 125 | 487.3 | 593.8 | 1520 | 1.025 | 1.050 |
| tt | 1.14 | -40 | 443.9 | 588.9 | 2158 | 1 | |
| mos_fs | 1.14 | -40 | 419.3 | 564.9 | 2167 | 1.004 | |
| mos_sf | 1.14 | -40 | 458.3 | 604.0 | 2168 | 1.004 | |
| tt | 1.14 | 125 | 429.3 | 528.1 | 1487 | 1 | |
| mos_fs | 1.14 | 125 | 412.3 | 509.0 | 1456 | 0.979 | |
| mos_sf | 1.14 | 125 | 439.1 | 540.5 | 1525 | 1.026 | |

The ring's gain hardly moves at the skewed corners, while the leg's PMOS threshold moves the current,
so the loop gain Icp·R·Kvco follows the leg: about 6 to 8 % low at mos_fs and 7 to 9 % high at mos_sf.
A leg 3σ low under mismatch at mos_fs would give about 0.93 × 0.90 = 0.84 of tt's loop gain, still
above tt's low edges (scales 0.806 and 0.768), if the lock points at mos_fs lie as they do at tt.
Bench model at mos_fs and mos_sf, 1.2 V, over the whole ramp gives 1.979 to 2.125 and 2.101 to
2.249 MHz (model, doc/crossings.md).

### Mismatch

The same deck, with a 0 V source on IBT, ran 20 mismatch samples at each of tt, ss and ff at its own
supply and 27 °C, with VREG at 0.94 V and VCTRL at VPRE. Each sample loads the corner's mismatch
libraries (for ss, mos_ss_mismatch, res_wcs_mismatch and cap_wcs_mismatch) with `.option seed=N` for
seeds 1 to 20, so every device of the deck draws its own mismatch (the leg, the pump, the bias and
ladder, and the filter resistor's probe). The samples are in tests/cases/icpbias_mismatch.csv. The
spread is three sample standard deviations over the mean.

| Current | tt mean (µA) | tt 3σ (%) | ss mean (µA) | ss 3σ (%) | ff mean (µA) | ff 3σ (%) |
|---|---|---|---|---|---|---|
| IBT, the leg's output | 12.50 | 8.9 | 9.94 | 9.4 | 15.70 | 8.4 |
| UP at VPRE | 5.50 | 8.7 | 4.36 | 9.2 | 6.91 | 8.2 |
| DN at VPRE | 5.47 | 11.6 | 4.33 | 12.2 | 6.89 | 11.0 |
| Mean of UP and DN | 5.48 | 9.7 | 4.34 | 10.2 | 6.90 | 9.2 |
| Mean of UP and DN times the filter R | | 9.8 | | 10.3 | | 9.2 |

The leg sets most of the spread, close to the hand estimate from the kit's Pelgrom parameters (9 % at
3σ, doc/design_review.rst). DN adds the pump's own NMOS mismatch. An earlier run at tt, with the pump's
IB on a copy of its diode rather than on dravik_bias, drew 11.9 % for the mean of UP and DN. The draws
change with the deck's devices, and 20 samples leave a 3σ figure uncertain by about a sixth. At ff
the narrowest point of the ramp reaches row bandwidth_low at about 0.82 of the tracked current and keeps
5 % margin down to about 0.86 (model, doc/design_review.rst), and the Icp·R rows put ff's low edge at
0.849. A sample 3σ low on the mean of UP and DN sits at 0.908 of the mean at ff (0.898 at ss and 0.903 at
tt), above all three.

## Not run

- Mismatch at -40 and 125 °C or at other VREG, and the loop model with a mismatched leg.
- The study at mos_fs and mos_sf at 1.26 V, tt at 1.14 and 1.26 V, and ss at 1.26 V. The bandwidth at
  mos_fs and mos_sf at 1.2 V is bench model's (doc/crossings.md).
- Row cp_mismatch at the other three settings, which serve only the gain check and a manual write.
- The ring's real ripple on VREG reaching IBT, which the detector bench carries (ring itself on VREG)
  but does not read, and the loop with the cell in the core, which is the loop bench's.
- Temperatures between -40, 27 and 125 °C, which the spread takes by interpolation.
- A layout. The 40 µm finger, the 60 kΩ R_b and the two 1 pF MIMs are schematic values.
