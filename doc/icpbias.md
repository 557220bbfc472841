# Pump bias that follows the ring's gain

The ring's tuning slope depends on VREG minus a threshold voltage, so its gain falls by about 1.5 to 1
inside one band from -40 to 125 °C, and a pump setting picked at calibration cannot follow it. The cell
dravik_icpbias gives the pump an input current proportional to (VREG − VSG)/R_b, where VSG is that of a
PMOS diode, so Icp·Kvco/(N + m/4) holds far better over process, temperature and ratio.

It is a cell of its own rather than a part of dravik_cp. The pump, its bench and row cp_mismatch stay as
they are, and the cell replaces the bias's IB_CP at the core level by one net. It is not yet in
top/dravik_core.spice.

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

From the schematic, benches/icpbias_study.py (command in the first line of tests/cases/icpbias_study.csv),
with dravik_cp at setting 1 (ICP1 = 0, ICP0 = 1), UP or DN held on, VCTRL forced by a DC source at VLO,
VPRE and VHI from dravik_bias's ladder, VDD at 1.2 V, and VREG swept in DC from 0.85 to 1.05 V at tt, ss
and ff and at -40, 27 and 125 °C. VREG is a DC source here. In the core it comes from dravik_ldo, whose
output has a few ohms and large decoupling.

The spread is max(need/I)/min(need/I) over the 2,652 lock points of the loop model's temperature ramp
(tests/cases/icpbias_lock_points.json, model figures), with I the UP current at VPRE interpolated linearly
in VREG and piecewise linearly in temperature between the three simulated temperatures.

| Measure of I | Spread | Geometric mean of need/I |
|---|---|---|
| Icp·R, the pump current times the filter rppd's value at the same corner and temperature over 10 kΩ | 1.206 | 0.983 |
| Pump current alone | 1.463 | 0.985 |
| Constant current, for comparison | 2.376 | |

The loop's bandwidth follows Icp·R, and the filter resistor moves with the same corner and temperature as
R_b, so the first row is the figure that sets the bandwidth. The second row assumes a filter resistor that
stays at 10 kΩ. The geometric mean near 1 puts the band's centre at the 2.12 MHz target. The 1.80 budget
for everything else (mismatch, the count, settings) keeps 1.49 to 1 for those.

The lock points (the locked VREG of every point of bench model's ramp in 5 °C steps on the committed
parameter sets, and the pump current that gives 2.12 MHz there) are written by
`scripts/gain_law_survey.py --lock-points`. The same script runs the whole ramp with the pump at setting 1
fed by this table (`python3 scripts/gain_law_survey.py tests/cases/blocks_tt.json
tests/cases/blocks_ss.json tests/cases/blocks_ff.json --tracking tests/cases/icpbias_study.csv
--setting 1`, model with the schematic leg's DC currents). Over the 13 ratios, both directions and the
three corners the bandwidth then runs 1.841 to 2.290 MHz with peaking at most 1.25 dB, against 1.324 to
2.914 MHz for the present pump and law (doc/loop_gain.md).

| Corner | Bandwidth over the ramp (MHz) | Peaking at most (dB) |
|---|---|---|
| tt | 1.970 to 2.185 | 1.08 |
| ss | 2.012 to 2.290 | 1.08 |
| ff | 1.841 to 2.142 | 1.25 |

| Corner | Temp (°C) | UP at VPRE over the sweep (µA) | UP at the lock points (µA) | Worst mismatch (%) | VREG supply (µA) | Current at VREG = 0.80 V (µA) |
|---|---|---|---|---|---|---|
| tt | -40 | 3.72 to 6.29 | 4.21 to 4.78 | 0.64 | 15.3 | 3.14 |
| tt | 27 | 4.36 to 6.90 | 4.98 to 5.63 at 25 °C | 0.63 | 16.6 | 3.77 |
| tt | 125 | 5.48 to 7.98 | 6.45 to 7.12 | 0.72 | 18.9 | 4.89 |
| ss | -40 | 2.82 to 5.04 | 3.15 to 3.35 | 0.51 | 12.4 | 2.31 |
| ss | 27 | 3.39 to 5.60 | 3.78 to 4.01 at 25 °C | 0.56 | 13.6 | 2.87 |
| ss | 125 | 4.39 to 6.58 | 4.93 to 5.21 | 0.61 | 15.7 | 3.87 |
| ff | -40 | 4.87 to 7.85 | 6.01 to 6.79 | 0.73 | 18.9 | 4.18 |
| ff | 27 | 5.58 to 8.51 | 6.62 to 7.86 at 25 °C | 0.82 | 20.3 | 4.90 |
| ff | 125 | 6.87 to 9.76 | 8.45 to 9.20 | 1.30 | 22.9 | 6.19 |

The mismatch is |UP − DN| at VLO, VPRE and VHI over the UP current at VPRE, the definition of row
cp_mismatch, at setting 1 only. It stays under the row's 2 % up to 9.8 µA, above the 6.59 µA the pump
was sized for. The VREG supply is the most drawn over the sweep, under 30 µA everywhere.

## Not run

- The cp bench and row cp_mismatch at the other three settings with this bias. The cell is meant to run
  at one setting, but the logic still picks one of four.
- VDD at ±5 %, which moves IB's node and the pump's legs, and the resistor and MIM mismatch of the leg.
- Any transient: the ring's real ripple on VREG, the LDO's output impedance, start-up from a VREG ramp
  (the DC sweep from 0 V shows current above 2.3 µA at 0.80 V at every corner), and the loop with the
  cell in the core.
- Temperatures between -40, 27 and 125 °C, which the spread takes by interpolation.
- A layout. The 40 µm finger, the 60 kΩ R_b and the two 1 pF MIMs are schematic values.
