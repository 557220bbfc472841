# Pump bias that follows the ring's gain

The ring's tuning slope depends on VREG minus a threshold voltage, so its gain falls by about 1.5 to 1
inside one band from -40 to 125 °C, and a pump setting picked at calibration cannot follow it. The cell
dravik_icpbias gives the pump an input current proportional to (VREG − VSG)/R_b, where VSG is that of a
PMOS diode, so Icp·Kvco/(N + m/4) holds far better over process, temperature and ratio.

It is a cell of its own rather than a part of dravik_cp, and it is not yet in top/dravik_core.spice. Its
review (doc/design_review.rst, section Review of the pump bias that follows the ring's gain) found that
it can't simply take the place of the bias's IB_CP: the preset buffer and the cascode bias in dravik_cp
must keep IB_CP, or start-up waits on VREG, so the pump's legs need an input of their own.

## Design

| Port | Use |
|---|---|
| VREG | supply of the leg, the regulated ring supply |
| VSS | ground |
| IB | current sink into the pump's 41-unit PMOS diode (port IB of dravik_cp) |

- A PMOS diode (one 40 µm finger, l = 0.26 µm) from VREG to node Y and an rppd R_b of 60 kΩ from Y to VSS
  set the leg current. R_b is 1 µm wide like the filter resistor, so Icp·R does not move with the
  resistor corner or its temperature coefficient.
- An equal PMOS copies the leg into an NMOS mirror with a self-biased cascode (20 kΩ), and the sink gives
  IB = 1.875 times the leg current. The cascode holds the sink's lower device at the diode's drain voltage,
  although IB sits near VDD minus a PMOS VSG. Without it the sink, in weak inversion, ran a third high.
- A 1 pF MIM from VREG to Y holds the copy's VSG against the ring's 450 to 600 MHz ripple on VREG, and a
  10 kΩ and 1 pF low-pass (16 MHz) filters the sink's gate.
- The leg has no feedback loop, so it has no state with zero current. No device sits on VDD.

The tracking depends on the diode's finger width in the model. A DC run of the leg alone at the same nine
corners and temperatures (a scratch deck, not kept), against the lock points of an earlier survey that
took the needed current as proportional to the bandwidth, gives a spread of 1.165
with one 40 µm finger and above 1.23 with 20 µm or 4 µm fingers at the same total width. That dependence
comes from the kit's width scaling, so the choice rests on the model's fit at 40 µm.

## Results

From the schematic, benches/icpbias_study.py, with dravik_cp at setting 1 (ICP1 = 0, ICP0 = 1), UP or
DN held on, VCTRL forced by a DC source at VLO, VPRE and VHI from dravik_bias's ladder, and VREG swept
in DC from 0.75 to 1.10 V at -40, 27 and 125 °C. VREG is a DC source here. In the core it comes from
dravik_ldo, whose output has a few ohms and large decoupling. One run of
`python3 benches/icpbias_study.py --write tests/cases/icpbias_study.csv --write-crossings
tests/cases/icpbias_crossings.csv --write-samples tests/cases/icpbias_mismatch.csv` writes the three
tables, each with that command in its first line. It takes about 155 CPU seconds, two ngspice runs at a
time.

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
(tests/cases/icpbias_lock_points.json, model figures), with I the UP current at VPRE interpolated linearly
in VREG and piecewise linearly in temperature between the three simulated temperatures.

| Measure of I | Spread | Geometric mean of need/I |
|---|---|---|
| Icp·R, the pump current times the filter rppd's value at the same corner and temperature over 10 kΩ | 1.215 | 0.984 |
| Pump current alone | 1.475 | 0.985 |
| Constant current, for comparison | 2.377 | |

The loop's bandwidth follows Icp·R, and the filter resistor moves with the same corner and temperature as
R_b, so the first row is the figure that sets the bandwidth. The second row assumes a filter resistor that
stays at 10 kΩ. The geometric mean near 1 puts the band's centre at the 2.12 MHz target. The 1.80 budget
for everything else (mismatch, the count, settings) keeps 1.48 to 1 for those.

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
| tt | 1.2 | -40 | 2.57 to 6.98 | 4.21 to 4.78 | 0.93 | 16.9 | 3.14 |
| tt | 1.2 | 27 | 3.20 to 7.58 | 5.00 to 5.65 at 25 °C | 0.99 | 18.2 | 3.77 |
| tt | 1.2 | 125 | 4.32 to 8.64 | 6.45 to 7.12 | 1.06 | 20.5 | 4.89 |
| ss | 1.14 | -40 | 1.79 to 5.63 | 3.13 to 3.33 | 0.89 | 13.9 | 2.29 |
| ss | 1.14 | 27 | 2.35 to 6.18 | 3.78 to 4.01 at 25 °C | 0.97 | 15.0 | 2.85 |
| ss | 1.14 | 125 | 3.34 to 7.15 | 4.91 to 5.20 | 1.03 | 17.1 | 3.85 |
| ff | 1.26 | -40 | 3.54 to 8.66 | 6.02 to 6.80 | 1.01 | 20.7 | 4.20 |
| ff | 1.26 | 27 | 4.26 to 9.30 | 6.65 to 7.90 at 25 °C | 1.12 | 22.1 | 4.91 |
| ff | 1.26 | 125 | 5.54 to 10.54 | 8.47 to 9.22 | 1.54 | 24.6 | 6.20 |
| ff | 1.14 | -40 | 3.52 to 8.63 | | 0.82 | 20.7 | 4.17 |
| ff | 1.14 | 27 | 4.23 to 9.27 | | 0.87 | 22.1 | 4.89 |
| ff | 1.14 | 125 | 5.51 to 10.50 | | 1.15 | 24.6 | 6.17 |

The mismatch is |UP − DN| at VLO, VPRE and VHI over the UP current at VPRE, the definition of row
cp_mismatch, at setting 1 only and over the whole sweep. It stays under the row's 2 % up to 10.5 µA,
above the 6.59 µA the pump was sized for. The VREG supply is the most drawn over the sweep, under 25 µA
everywhere.

The supply barely moves the current. ff at 1.14 V runs 0.33 to 0.46 % below ff at 1.26 V over the
whole sweep, and mos_fs and mos_sf at 1.14 V run 0.19 to 0.44 % below their runs at 1.2 V. The IB node's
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

The leg gives 4 to 8 % less current than tt at mos_fs and 4 to 8 % more at mos_sf. The bandwidth at
these corners is not evaluated. No parameter set exists for mos_fs or mos_sf (no ring gain, no lock
points), so we do not know whether the ring's gain moves with the leg there or against it.

### Mismatch

The same deck, with a 0 V source on IB, ran 20 mismatch samples at tt, 27 °C and 1.2 V, with VREG at
0.94 V and VCTRL at VPRE. Each sample loads the kit's mismatch libraries (mos_tt_mismatch,
res_typ_mismatch and cap_typ_mismatch) with `.option seed=N` for seeds 1 to 20, so every device of the
deck draws its own mismatch (the leg, the pump, the ladder and the filter resistor's probe). The samples
are in tests/cases/icpbias_mismatch.csv. The spread is three sample standard deviations over the mean.

| Current | Mean (µA) | 3σ (%) |
|---|---|---|
| IB, the leg's output | 12.63 | 10.2 |
| UP at VPRE | 5.55 | 10.4 |
| DN at VPRE | 5.52 | 14.0 |
| Mean of UP and DN | 5.54 | 11.9 |
| Mean of UP and DN times the filter R | | 12.1 |

The leg sets most of the spread, and the hand estimate from the kit's Pelgrom parameters (9 % at
3σ, doc/design_review.rst) was a little low. DN adds the pump's own NMOS mismatch. The samples' mean
lies 1.6 % above the nominal run's 5.46 µA, about twice the standard error of a 20-sample mean. At ff
the narrowest point of the ramp reaches row bandwidth_low at about 0.82 of the tracked current and keeps
5 % margin down to about 0.86 (model, doc/design_review.rst). A sample 3σ low on the mean of UP and DN
(0.881) stays above both, if ff's spread is no wider than tt's.

## Not run

- Mismatch at ss and ff, at other temperatures or at other VREG, and the loop model with a mismatched
  leg.
- The bandwidth at mos_fs and mos_sf, which needs a parameter set (ring gain, regulator, pump) at those
  corners. mos_fs and mos_sf at 1.26 V, tt at 1.14 and 1.26 V, and ss at 1.26 V.
- The cp bench and row cp_mismatch at the other three settings with this bias. The cell is meant to run
  at one setting, but the logic still picks one of four.
- Any transient: the ring's real ripple on VREG, the LDO's output impedance, start-up from a VREG ramp
  (the DC sweep from 0 V shows current above 2.2 µA at 0.80 V at every corner and supply), and the loop
  with the cell in the core.
- Temperatures between -40, 27 and 125 °C, which the spread takes by interpolation.
- A layout. The 40 µm finger, the 60 kΩ R_b and the two 1 pF MIMs are schematic values.
