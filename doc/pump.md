# Charge pump settings

The pump steers a PMOS source (UP) and a cascoded NMOS sink (DN) between VCTRL and a dump node, which a
unity-gain buffer holds at VCTRL. Every PMOS source is a multiple of one unit device (w=4u l=8u). The
10 uA IB_CP from the bias's V/R leg enters a 41-unit diode, so a unit carries 0.244 uA. A base leg of
15 units is always on, and three legs of 3, 4 and 5 units switch in as a thermometer, each turned off at
its gate. A copy of every UP leg feeds the NMOS diode, so the DN current follows the UP current at
every setting.

| ICP1 ICP0 | Legs on | Units | Design current at 1.2 V (uA) |
|---|---|---|---|
| 0 0 | base | 15 | 3.66 |
| 0 1 | base, 3 | 18 | 4.39 |
| 1 0 | base, 3, 4 | 22 | 5.37 |
| 1 1 | base, 3, 4, 5 | 27 | 6.59 |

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

## Bench results

Figures from `signoff sim signoff/dravik.toml cp cp_preset --corner C` and `... bias --corner C`,
schematic, at -40 and 125 °C each.

| Corner | Temp (°C) | Worst mismatch (%) | At setting, level | preset_hold (mV) | icp_r (mV) |
|---|---|---|---|---|---|
| tt | -40 | 0.62 | 0, VHI | 1.5e-5 | 91.6 |
| tt | 125 | 1.13 | 3, VHI | 8.6e-4 | 93.4 |
| ss | -40 | 0.32 | 0, VHI | 1.0e-5 | 86.0 |
| ss | 125 | 0.73 | 2, VHI | 1.7e-3 | 87.5 |
| ff | -40 | 0.86 | 0, VHI | 2.5e-5 | 97.1 |
| ff | 125 | 1.44 | 3, VHI | 5.3e-4 | 99.6 |

The mismatch is measured at every setting with VCTRL at VLO, VPRE and VHI, which the deck reads from the
ladder's operating point, and each pair is taken against its setting's UP current at VPRE. VHI, where
the UP legs have the least headroom, is the worst level everywhere. The icp_r figure is the pump's mean
UP and DN current into VPRE times R from the filter's admittance at 100 MHz, referred to 9 uA by each
setting's design current, and the setting farthest from 90 mV. At ff and 125 °C it is 0.4 mV inside
its limit. There the V/R leg's IB_CP times the filter's R is 3.9 % above its design value, and the
pump's mirror adds 1.4 %.

## Bench cost

The pump's rows come from two benches. Bench cp holds the static pump, whose VCTRL is forced to each
level of the ladder, and reads the UP and DN currents at every setting from 25 operating points.
Bench cp_preset runs the pump with its detector and filter for 0.6 µs at each preset level and reads
the pull from 0.1 to 0.6 µs. REF and DIV come back to the same relative phase every 0.5 µs (25 and 22
periods), so the window sees each alignment of their edges once. The clock edges set the time step,
so a 10 ns step limit in place of 1 ns gives the same figures with about a tenth fewer points.

The run once lasted 1.5 µs and read its last 0.5 µs, for fear of a slow pull through R1 onto C1. A
3.5 µs run of the held pump (code 0, tt, 125 °C, schematic) shows none. Each run starts from the
operating point with the preset applied, and the offset that the held pump's leakage sets there is
already the whole pull:

| Window (µs) | Largest pull (µV) |
|---|---|
| 0 to 0.5 | 0.8556 |
| 0.1 to 0.6 | 0.8556 |
| 1.0 to 1.5 | 0.8559 |
| 3.0 to 3.5 | 0.8560 |

The first 0.1 µs is kept as a margin. A pump left running (HOLD tied low by hand, setting 1, VLO, tt,
125 °C, schematic) pulls 2.5 mV in the first 0.5 µs and 3.2 mV after 1 µs, as C1 charges through R1.
The short window reads such a pump about a fifth low, still five times the row's 0.5 mV.

CPU seconds of bench cp_preset at tt, both temperatures, from `signoff sim` runs of the same design
on the same machine, a few minutes apart:

| Run | CPU s | preset_hold at -40 °C (mV) | at 125 °C (mV) |
|---|---|---|---|
| 1.5 µs, window 1.0 to 1.5 µs | 193 | 1.404e-5 | 8.559e-4 |
| 0.6 µs, window 0.1 to 0.6 µs | 54 | 1.428e-5 | 8.556e-4 |

Started side by side, one ngspice process each, the two took 165 and 81 CPU seconds, the longer
run finishing alone on a lighter machine. The levels move alike: preset_lo_mv, preset_pre_mv and
preset_hi_mv change by about 2 % at -40 °C and 0.04 % at 125 °C. At ss the bench now reads 9.9e-6
and 1.69e-3 mV, and at ff 2.5e-5 and 5.3e-4 mV (-40 and 125 °C). An earlier pair of runs (bench cp
alone with the preset runs, then benches cp and cp_preset) gave 356 and 178 CPU seconds at tt with
every figure unchanged.
