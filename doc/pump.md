# Charge pump

The pump steers a PMOS source (UP) and a cascoded NMOS sink (DN) between VCTRL and a dump node, which a
unity-gain buffer holds at VCTRL. Every PMOS source is a multiple of one unit device (w=4u l=8u). The
legs copy the tracked current IBT of dravik_icpbias, whose current follows (VREG − VSG)/R_b, into a
41-unit diode, so Icp follows the ring's gain. A base leg of 15 units is always on, and three legs of
3, 4 and 5 units switch in as a thermometer, each turned off at its gate. A copy of every UP leg feeds
the NMOS diode, so the DN current follows the UP current at every setting. The loop holds setting 1
(ICP1 = 0, ICP0 = 1). The other settings serve the gain count's check and a manual write.

| ICP1 ICP0 | Legs on | Units | Design current at 1.2 V (uA) |
|---|---|---|---|
| 0 0 | base | 15 | 3.66 |
| 0 1 | base, 3 | 18 | 4.39 |
| 1 0 | base, 3, 4 | 22 | 5.37 |
| 1 1 | base, 3, 4, 5 | 27 | 6.59 |

The design currents in the table are those of the fixed 10 uA bias, on which the gain count's table
below was built. On the tracked leg setting 1 carries 3.2 uA at ss and -40 °C to 8.9 uA at ff and
125 °C with VCTRL at VPRE (the sample means under Bench results).

## Feeds

| Port | Source | Feeds |
|---|---|---|
| IBT | dravik_icpbias on VREG | the 41-unit diode of the legs and feed legs |
| IB | IB_CP of dravik_bias, about 10 uA | a 41-unit diode for the cascode bias (20 units) and the preset buffer's bias (5 units) |

The preset buffer and the NMOS cascode bias stay on IB, because they must run before the regulator
brings VREG up. The NMOS diode's current, and with it the dump buffer's tail, comes from the feed legs
and so follows IBT.

## Matching

The UP and DN currents part through two pairs. The PMOS legs of setting 1 (18 units of 4 by 8 um on
each side, 576 um²) differ by 0.13 mV in threshold at 1σ by the kit's 2.2 mV·um, and the NMOS
mirror's bottom pair (XMNDB and XMNOB) by 3.9 mV·um over the root of its area. Each pair's threshold
difference enters at its gm/ID, which in weak to moderate inversion at -40 °C runs to 15 /V or more.
The first pair of 1.5 by 2 um gave a 3σ spread of about ±5.7 % about its mean. The pair is now
16 by 32 um (512 um², 0.24 mV of difference at 1σ) at a W/L of 0.5 against the old 0.75, so its gate
voltage, and with it the cascodes' headroom, stays near its old value. Its cascodes are 32 by 8 um. The
output side's cascode drain sits at VCTRL and the diode side's at the pair's gate voltage, about
0.25 V lower, and through the cascodes that leaves the output side's bottom device 6 to 11 mV higher
in drain voltage at tt and 125 °C (nominal). The cascode bias resistor went from 48 to 62 kOhm, so the
long bottom devices keep 0.3 V of drain voltage at 125 °C. The lift resistor that brings the feed legs'
drains toward the UP legs' is 26 kOhm. More lift centres setting 1 better at 125 °C, but 31 kOhm put
setting 3 at +3.1 % at ff and 125 °C with the feed legs near triode at VHI. The dump buffer's tail is
8 by 16 um twice, the bottom pair's W/L at a quarter of its gate area, so it still carries about twice
the pump current.

The attempts that led here are in doc/failures/cp.md. The bottom pair and the tail put about 1300 um²
of gate on the mirror's gate node, against 12 um² before, so the DN current now follows IBT more
slowly than UP does. A current into IBT reaches UP with a −3 dB frequency of 1.87 MHz, IBT's own node,
and DN with 0.70 MHz, where the first mirror gave 1.86 MHz for both (tt, 27 °C, VCTRL at VPRE, an AC
run of a copy of bench cp, schematic). It matters only while VREG moves, as in acquisition, and the
loop's runs on this mirror are not in this note.

Bench cp reads the mismatch at the loop's setting only. VCTRL is held at VLO, VPRE and VHI, each taken
live from the ladder's nodes, and the regulator follows the same node, so VREG and IBT move with the
level as in lock. Each current is the change from the idle pump's current at that level, so other
leakage from VCTRL (the regulator's input, the open preset switch, under 0.3 nA) is not read as
mismatch. The figure is UP less DN over UP at VPRE, signed, at the level where its size is largest,
and row cp_mismatch holds its mean plus and minus 3σ over 20 fixed-seed mismatch samples at each of
tt, ss and ff, each at -40 and 125 °C.

The other settings are not read by a row, since each would add a sweep to all 120 runs. A copy of
the bench at setting 3, nominal, read at most 1.34 % (ff, 125 °C, VHI, DN below UP), 0.17 % at ss and
-40 °C and 0.24 % at ss and 125 °C, so the feed legs keep their headroom at the highest current.

The ring loads VREG with its mean current at VPRE. A ring in a DC sweep rests between its states, and
in trials it needed gmin and source stepping and once hung in the transient operating point, so the
bench builds the ring as a resistor. Its run builds a second circuit (a `.if` on a parameter, rebuilt
by `reset`), the ring alone at band 63 on a supply at the pump circuit's VREG, runs it 6 ns, and
takes its mean current from 2 to 6 ns. That is within 0.2 % of the mean from 6 to 12 ns at ss and
-40 °C. Bench cp_preset loads its regulator the same way. The load hardly matters to the pump. With the
first mirror at tt and 125 °C, a ring held in a DC sweep and a resistor from a running copy, loads 10
to 30 % apart, gave setting 1's current within 0.07 % and the mismatch within 0.01 %.

The design currents and the thresholds that choose among them live in model/icp_table.py, which also
writes the SystemVerilog include rtl/dravik_icp_table.svh for the logic.

## What the calibration holds

The loop's crossover follows Icp·R·Kvco/(N + m/4), so that is the quantity we hold, at its design value
of 9 uA × 10 kOhm × 1 GHz/V over 11.25. We hold it rather than Icp·Kvco for three reasons:

- Bandwidth and peaking are set by this product. Held alone, Icp·Kvco would leave the bandwidth a third
  higher at N = 9 than at N = 12.
- The gain count is the number of DIV edges over 1024 REF cycles at VHI minus the number at VLO. That
  difference is 1024·Kvco·(VHI − VLO)/(50 MHz · (N + m/4)), so a table keyed on the difference alone
  holds Icp·Kvco/(N + m/4) with no division in the logic.
- Icp·R follows VDD through the V/R leg, and VHI − VLO is a fixed fraction of VDD from the ladder. The
  count difference times Icp·R is therefore the loop gain at any supply, and Icp·R moves only with
  resistor matching (row icp_r).

Setting s gives exactly the design gain at a count difference of G·W·1024/(50 MHz · I_s), where G is
the design value above without R, W is the ladder's VHI − VLO at 1.2 V (70.44 mV at tt) and I_s is the
current the pump really gives. The bias bench puts that current 2.8 % above the design current at tt
(row icp_r, mean of 91.6 and 93.4 mV against 90 mV), and the table uses it. Each threshold sits where the
two settings on either side are equally far inside the 0.89 to 1.11 band, which gives 188, 230 and 278.
A difference below 188 picks setting 3, below 230 setting 2, below 278 setting 1, and anything higher
setting 0.

## Oscillator gain survey

We measured the gain through the regulator with the osc bench on the schematic, at tt, ss and ff, each
at -40 and 125 °C (`signoff sim signoff/dravik.toml osc --corner C --at temp=T`, one run each). For each
target, `scripts/kvco_survey.py` takes the band nearest the target at VPRE and its frequencies at VLO
and VHI from the run's tuning table, and writes tests/cases/kvco_survey.csv. The count difference and
the loop gain below come from model/icp_table.py, with the tt pump current scaled by VDD/1.2.

| Corner | Temp (°C) | N + m/4 | Band | VCO at VLO, VPRE, VHI (MHz) | Kvco (GHz/V) | Count difference | Setting | Loop gain |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 9.00 | 30 | 388.8, 446.5, 503.3 | 1.62 | 261 | 1 | 1.014 |
| tt | -40 | 11.25 | 42 | 489.7, 562.2, 636.4 | 2.07 | 267 | 1 | 1.039 |
| tt | -40 | 12.00 | 45 | 524.8, 602.8, 680.1 | 2.19 | 265 | 1 | 1.032 |
| ss | -40 | 9.00 | 52 | 378.6, 452.6, 527.6 | 2.23 | 339 | 0 | 1.107 |
| ss | -40 | 11.25 | 58 | 465.8, 554.3, 645.9 | 2.70 | 328 | 0 | 1.071 |
| ss | -40 | 12.00 | 60 | 505.9, 601.3, 699.6 | 2.90 | 331 | 0 | 1.079 |
| ff | -40 | 9.00 | 0 | 406.6, 454.6, 502.4 | 1.28 | 218 | 2 | 1.030 |
| ff | -40 | 11.25 | 17 | 499.7, 559.5, 617.6 | 1.58 | 215 | 2 | 1.014 |
| ff | -40 | 12.00 | 22 | 537.1, 600.0, 667.0 | 1.74 | 222 | 2 | 1.048 |
| tt | 125 | 9.00 | 36 | 404.9, 446.2, 488.1 | 1.19 | 189 | 2 | 0.911 |
| tt | 125 | 11.25 | 47 | 515.0, 567.9, 619.7 | 1.50 | 191 | 2 | 0.917 |
| tt | 125 | 12.00 | 49 | 539.3, 594.1, 648.5 | 1.56 | 186 | 3 | 1.099 |
| ss | 125 | 9.00 | 53 | 400.0, 451.6, 503.9 | 1.57 | 236 | 1 | 0.935 |
| ss | 125 | 11.25 | 59 | 492.8, 555.4, 617.9 | 1.89 | 227 | 2 | 1.101 |
| ss | 125 | 12.00 | 61 | 534.5, 602.1, 670.0 | 2.05 | 231 | 1 | 0.914 |
| ff | 125 | 9.00 | 12 | 413.8, 448.5, 482.7 | 0.93 | 157 | 3 | 0.920 |
| ff | 125 | 11.25 | 28 | 517.1, 560.9, 604.5 | 1.18 | 159 | 3 | 0.934 |
| ff | 125 | 12.00 | 32 | 550.2, 596.7, 643.0 | 1.25 | 158 | 3 | 0.929 |

Kvco/(N + m/4) stays within 4 % over the three ratios at each corner and temperature, as expected from a
ring whose gain grows with its frequency. Process and temperature move it far more. The design current
that would give exactly the design gain runs from 3.40 uA (ss, -40 °C) to 7.36 uA (ff, 125 °C), a spread
of 2.17 to 1. Four settings can cover that spread no better than 2.17^(1/8), which is ±10.1 %, so only
about 1.4 % of the ±11 % budget is left for the unit steps and the count's rounding. The diode has 41
units rather than 40 for that reason. With 40, setting 0 gave 1.111 at ss, -40 °C and N = 9 on that
corner's own pump current.

Every surveyed point falls between 0.911 and 1.107 with the tt pump current. The pump's Icp·R also moves
with the corner, from 0.7 % above its design value at ss and -40 °C to 5.4 % above at ff and 125 °C (row
icp_r), mostly through the match between the V/R leg's resistor and the filter's. With each corner's
own current (the bias bench's icp_r at the picked setting) the range is 0.911 to 1.109. The extremes are
tt at 125 °C and N = 12 (1.109, setting 3, two counts below a threshold) and ss at 125 °C and N = 12
(0.911, setting 1).

## Limits of the table

- The table holds the gain at the moment of calibration. A ramp from -40 to 125 °C then lowers Kvco by
  about 30 % at tt until drift tracking steps the band and picks the setting again.
- The gain is the secant from VLO to VHI. The loop works at the slope where it locks.
- The survey is on the schematic ring. The extracted ring runs slower, and its gain spread must be
  measured again before the thresholds are trusted, because the spread leaves little room.

## Preset

While PRESET is high a unity-gain buffer holds VCTRL at the ladder tap that VSET_SEL selects (VLO, VPRE
or VHI). The tap reaches the buffer's input through small transmission gates, so the ladder sees only
those switches and one gate and no charging current drags a tap. The buffer drives VCTRL through a wide
transmission gate and takes its feedback from VCTRL itself through a small one, so the switch's
resistance leaves no error. One buffer serves all three levels, so its offset cancels in VHI − VLO,
which is what the gain count reads. C1 still charges through R, but VCTRL is held while it does.

| Part | Devices | Reason |
|---|---|---|
| Level switches | three gates of 0.5/0.13 µm pairs, decoded from VSET_SEL alone | charge only the input gate, and the input already sits on the tap when PRESET rises |
| Bias | 5 pump units (1.22 µA) into a stacked NMOS diode | the upper diode sets the sink's cascode gate |
| Input stage | NMOS pair 8/4 µm on a 2.44 µA tail, PMOS mirror 8/2 µm | weak inversion keeps the tail in saturation at VLO at ss and -40 °C, and the wide loads keep the pair's drains up at VHI at ss and 125 °C |
| Output stage | PMOS 30 × 8/2 µm at the load's current density, cascoded NMOS sink of 36.6 µA | no systematic offset, and a gate that the tail slews for about 1 µs in the start from 0 V, so C1 charges near VPRE (below) |
| Compensation | 1 pF MIM from the output to the second stage's gate | the loop crosses at 1.1 to 3.1 MHz with 58 to 68° of phase margin over the corners |
| Output switch | 4/0.13 µm pair | inside the buffer's loop |

The sink's cascode gate comes from the stacked diode, so the sink's lower device sits at the diode's
drain voltage whatever VCTRL. With a plain mirror the sink ran 40 % above its ratio at VCTRL and the
buffer's offset was 0.55 mV. The mirrors are 8 µm long for the same reason. The offset is now −0.02 to
+0.11 mV at the three corners and both temperatures (operating point of bench start's circuit with
PRESET high, schematic), and it moved by at most 0.025 mV across the window with the 10-unit output
stage.

Four kit inverters time the release. The output switch and the feedback from VCTRL open one and two gate
delays after PRESET falls, and the feedback from the buffer's own output closes after that. Outside the
preset the buffer keeps running and follows the selected tap (VPRE in lock) on its own output. The open
output switch then has only VCTRL's distance from VPRE across it, so it leaks little, and the release
changes nothing inside the buffer. The buffer draws 40.3 µA throughout by its mirror ratios, 48 µW at
1.2 V. When PRESET rises again, the output node meets VCTRL at whatever distance the loop left it, and
the buffer's output node (the 1 pF Miller capacitor and the output devices' drains) shares its charge
with C2 before it pulls VCTRL to the new level. The sequencer then waits PRESET_CYCLES anyway.

Seen from VCTRL, the preset is the tap plus the offset above, behind an output impedance that is
inductive rather than resistive (the Miller loop, Cc/(gm1·gm2)). Under C1's exponential charging current
it read as −0.22 to −0.52 kΩ from -40 to 125 °C at every corner with a 10-unit output stage, which is
about 0.2 to 0.5 mH with R·C1, and the 30-unit stage leaves it near −0.5 kΩ at ss and 125 °C (VCTRL
less VPRE over C1's current 3 µs into the start). VCTRL runs slightly past the level while C1
charges. A model can take the preset as the level with no series resistance, with C1 charging through
R alone (time constant R·C1, 0.9 µs at tt).

### Gain count timing

The logic counts 1024 REF cycles at VLO and then at VHI, each after LEVEL_SETTLE cycles at the new
level, and settles RELEASE_SETTLE cycles at VPRE before PRESET falls. LEVEL_SETTLE is 256 cycles
(5.12 µs), set in model/icp_table.py, which writes it into rtl/dravik_icp_table.svh. Bench cp_preset runs
that sequence with the selects and PRESET through kit inverters and the ladder in dravik_bias. It reads
VCTRL averaged over each count and, from the same run, the ladder's levels at rest before the first
step. The span error is (VHI count mean − VLO count mean) against VHI − VLO at rest. The settle time is
the last time after a select change that VCTRL is more than 0.5 % of the window from the ladder's level.

| Corner | Temp (°C) | preset_span (%) | VCTRL at the VLO, VHI count start (% of window) | Worst settle (µs) | preset_hold (mV) | Release step, peak (mV) | Ring load at VPRE (mA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.026 | −0.014, 0.030 | 1.46 | 0.015 | 0.10, 0.33 | 0.70 |
| tt | 125 | 0.036 | 0.086, 0.149 | 2.37 | 0.094 | 0.11, 0.32 | 0.67 |
| ss | -40 | −0.007 | −0.025, −0.003 | 1.91 | 0.031 | 0.25, 0.26 | 0.41 |
| ss | 125 | 0.043 | 0.011, 0.130 | 2.82 | 0.058 | 0.29, 0.29 | 0.42 |
| ff | -40 | 0.074 | −0.051, 0.062 | 1.21 | 0.045 | 0.02, 0.34 | 1.09 |
| ff | 125 | 0.065 | 0.069, 0.165 | 1.96 | 0.120 | 0.03, 0.33 | 1.04 |

Figures from `signoff sim signoff/dravik.toml cp_preset --corner C` on commit 11c69e6, schematic, with
the pump on the core's feed. The preset buffer stays on IB, so they moved little from the fixed bias
(preset_span at most 0.074 % and preset_hold at most 0.135 mV in the clean-clone CI run of commit
b5d6d73). The slowest settling is the step from VLO to VHI at ss and 125 °C (wcs passives), 2.82 µs,
so LEVEL_SETTLE has 2.30 µs of margin there. The release step is VCTRL 0.5 µs after PRESET falls less
VCTRL just before. Most of it is what C1 still lags behind VPRE after the 256 cycles of RELEASE_SETTLE
(wcs passives at ss), and the injection itself leaves 0.02 to 0.03 mV at ff. The peak decays through R
into C1 within about 0.1 µs. preset_hold includes the buffer's offset, since it is read against the tap.

PRESET_CYCLES and RELEASE_SETTLE stay at 256. The first search count starts 5.44 µs into
PRESET_CYCLES, after the bias wait of 2.56 µs, and the search resolves about 0.8 % of frequency, some
1.6 mV at the highest band gain. RELEASE_SETTLE leaves C1 at most 0.29 mV from VPRE when PRESET falls
(the release step above).

Row vctrl_start times VCTRL from 0 V at EN_LDO, with the bias already running, until it stays within
0.5 % of the window about VPRE, against 5.12 µs. From 0 V the buffer drives VCTRL to about 1.04 V, and
the tail then slews the large output gate back for about 0.9 µs, while C1 charges through R. At 1.5 µs,
when the buffer's loop holds VCTRL again, C1 is 31 mV below VPRE at ss and 125 °C, so little of C1's
current is left to run through the buffer's inductive output (a run of the row's deck with the waves
written out).

| Corner | vctrl_start at -40 °C (µs) | vctrl_start at 125 °C (µs) |
|---|---|---|
| tt | 2.25 | 2.02 |
| ss | 1.64 | 3.38 |
| ff | 2.38 | 2.62 |

Figures from `signoff sim signoff/dravik.toml start --corner C` on commit 11c69e6, schematic. With a
10-unit output stage and a 12.2 µA sink the slew ended after 0.3 µs with C1 at 0.20 V, and the row read
5.22 µs at ss and 125 °C.

## Bench results

Row cp_mismatch from `signoff sim signoff/dravik.toml cp --corner C` on commit cc6b2fb, schematic, 20
mismatch samples at each corner and temperature. The band is the samples' mean plus and minus three
standard deviations, the row's figure at each end. Setting 1's current is the samples' mean UP current
with VCTRL at VPRE.

| Corner | Temp (°C) | Setting 1 (uA) | Mean (%) | σ (%) | 3σ band (%) | Samples (%) |
|---|---|---|---|---|---|---|
| tt | -40 | 4.81 | −0.44 | 0.41 | −1.67 to +0.78 | −1.13 to +0.13 |
| tt | 125 | 6.55 | −0.88 | 0.25 | −1.64 to −0.12 | −1.48 to −0.50 |
| ss | -40 | 3.23 | −0.30 | 0.46 | −1.68 to +1.07 | −1.06 to +0.27 |
| ss | 125 | 4.78 | −0.79 | 0.27 | −1.61 to +0.03 | −1.40 to −0.40 |
| ff | -40 | 6.89 | −0.52 | 0.35 | −1.58 to +0.55 | −1.15 to +0.04 |
| ff | 125 | 8.87 | −0.71 | 0.24 | −1.43 to +0.01 | −1.31 to −0.34 |

The cold corners have the wider spread, since the mirrors' gm/ID rises at -40 °C, and the hot corners
the larger mean. The mean is DN above UP by 0.3 to 0.9 %. Part of it is the output side's bottom
device's higher drain voltage (under Matching), and longer cascodes (16 by 4 to 32 by 8 um) took about
0.15 % off the mean at tt and 125 °C (nominal runs). The level of largest size is VHI
in most samples, where the UP legs have the least headroom. The worst end of the band is 0.32 % inside
the row's 2 %.

Bench cp_preset's figures on the same commit are under Gain count timing. The dump buffer's tail now
follows IBT through the feed legs, which does not reach VCTRL while PRESET holds it.

The dump node does not sit at VCTRL in the static pump. With UP on, the buffer must source the whole
DN current into the dump switch, and DUMP falls 74 to 90 mV below VCTRL over the window at tt and
125 °C. With DN on it rises 61 to 69 mV above (nominal, an operating-point print from a copy of bench
cp). The first mirror did much the same, 64 to 89 mV below and 45 to 53 mV above. The static currents
hardly see it, since each source's drain is held by its cascode or its long channel, but the switch
nodes' charge at each edge does, and bench cp does not read it.

## Bench cost

The pump's rows come from two benches. Bench cp first takes VREG with VCTRL at VPRE from one
operating point, runs the ring copy for 6 ns, and then reads the idle, UP and DN currents at VLO, VPRE
and VHI in one DC sweep of nine points, whose first point is the only cold operating point. At tt
its 40 runs (20 samples at each temperature) take 325 CPU seconds, about 8 a run, so the row's 120
runs take some 16 CPU minutes over the three corners. A ring kept in the circuit, even with its supply off, made each sweep point several times
slower, which is why the copy is a second circuit.

Bench cp_preset first runs the pump with its detector and filter for 0.6 µs at each preset level and
reads the pull from 0.1 to 0.6 µs. REF and DIV come back to the same relative phase every 0.5 µs (25
and 22 periods), so the window sees each alignment of their edges once. The clock edges set the time
step, and a 10 ns limit between them gives the 1 ns limit's figures. Each run starts from the operating
point with the preset applied, which is already the settled preset. A pump left running (HOLD tied low
by hand, setting 1, VLO, tt, 125 °C) pulls VCTRL 16.6 mV off VLO within 1.1 µs: the buffer takes the
pump's mean current, but each cycle's charge lands on C2 faster than its loop answers.

The span run then covers 57 µs of the logic's sequence with REF and DIV held low, since HOLD keeps the
detector's outputs idle and the hold runs already cover the clocks. Its sources set their first edge
past the run's end, because a held pulse source still puts a breakpoint at every edge time and kept
the step near 40 ps. Under a 20 ns ceiling it takes about 3000 time points.

At tt bench cp_preset takes 218 CPU seconds for both temperatures, against 118 before the regulator,
the tracked leg and the ring copy joined it (`/usr/bin/time` of `signoff sim` with -j 2, Intel Xeon at
2.0 GHz, a shared machine).
