# Regulator failures

The regulator is a folded-cascode OTA with an NMOS input pair (300 uA tail, 400 Ohm and 1 kOhm source
degeneration) driving a 120 um PMOS pass device, with a 4.5 pF Miller capacitor from the pass gate to
VREG. An rppd divider feeds 3/4 of VREG back to the OTA, so VREG = 4/3 VCTRL. All figures are from the
ldo bench on the schematic. The sections up to the one on phase margin were written for the earlier unity-gain
follower with a 6.5 pF Miller capacitor, and the ring modelled as 1.5 mA at 0.70 V, 200 Ohm incremental and
2 pF. The last section gives the figures for the present design.

## Bias noise through the five-transistor OTA

The first cut was a five-transistor OTA (two 20 um by 1 um NMOS inputs, PMOS mirror load). It gave
28 nV/rtHz at 1 MHz, and the bias core's devices led the noise list. The tail current noise is common
mode and should cancel in the mirror, but the diode-side input device sat at 45 mV drain-source voltage,
in triode, because the narrow PMOS load needed 0.69 V. We widened the load so that its diode sat near the
pass gate, and the tail noise then cancelled (9.6 nV/rtHz at 1 MHz with a wider pair).

## Dropout of the five-transistor OTA

The same OTA gave 376 mV dropout at tt at 2 mA. With an NMOS input, the output cannot fall below VCTRL
minus one gate-source voltage, and the PMOS load leaves the input devices no headroom once VREG nears
VDD - 0.2 V. A bigger pass device does not help. We moved to a folded cascode, whose output reaches about
0.3 V whatever the input level. Dropout is now 25 to 64 mV over the corners.

## Cascodes at the edge of triode at ss

The first folded cascode gave 17 MHz and 11.6 nV/rtHz at ss and 125 C. The PMOS cascode gate had
collapsed to 0.08 V and the NMOS cascode gate sat at 0.90 V, so both output cascodes were at the edge of
triode with the pass gate at 0.53 V. The output side then lost its impedance, and the common-mode noise of
the source reference (mirrored 12.5 times) reached VREG. We rebuilt both cascode biases from a diode at a
tenth of the cascode's current density plus a fixed resistor drop (25 kOhm and 20 kOhm at 10 uA). At ss
the noise fell to 6.5 nV/rtHz at 1 MHz, and with the Miller capacitor cut from 10.6 to 6.5 pF the ss
bandwidth is 39 MHz.

## Start-up overshoot from the bias filter

A 100 kOhm and 5.4 pF filter on the source gates was added while the cascodes were still starved. At ff
and 125 C it held the top sources weak for about 1 us after enable, the pass gate was left uncontrolled,
and VREG rose to 1.07 V. Once the cascode biases were fixed the filter no longer lowered the noise, so we
removed it. From 0 V, VREG now overshoots by at most 0.12 V (ff, -40 C) and is within 10 mV of VCTRL about 0.3 us after
enable.

## Flicker noise at 10 kHz

Noise at 10 kHz is 21 to 39 nV/rtHz over the corners, against 7.8 nV/rtHz. It is flicker noise of the
input pair, the top sources and the PMOS cascodes in about equal parts. Doubling the length of the input
pair and the top sources lowered it only from 27.6 to 24.7 nV/rtHz at tt, while the 1 MHz noise at ss rose
from 6.5 to 7.2 nV/rtHz and the ss bandwidth fell to 33 MHz, so we kept the shorter devices. This is open.
At 1 MHz and as an equivalent density over 10 kHz to 25 MHz the regulator is within 7.8 nV/rtHz at every
corner.

## Phase margin with a large ring capacitance

With 10 pF on VREG and 0.5 mA of ring current, the phase margin is 55 degrees at ff (61 degrees at tt).
It is 64 to 77 degrees for 2 pF. This is open until the ring's own supply capacitance is known.

## Ring too slow at a 0.70 V supply

With VREG following VCTRL, the ring ran at about 0.70 V. There its stages settle in about 220 ps whatever
their width, because at that supply they are loaded mostly by themselves. Band 63 reached only about 570 MHz
at tt and 305 MHz at ss and -40 C, against 600 MHz. The drift window (VLO, VPRE and VHI at 0.554, 0.583 and
0.6125 of VDD) could not move up, because the charge pump's PMOS sources need that headroom.

We gave the regulator a gain of 4/3 instead. The OTA's feedback input now takes the tap of an rppd divider
at 3/4 of VREG, so VREG is 0.887, 0.933 and 0.980 V at VLO, VPRE and VHI at 1.2 V. The input common mode is
unchanged, so the OTA needed no other change. The notes below cover what the new output level and the
divider cost.

- A divider of 20 to 50 uA was tried first (four units of w = 2 um and l = 45 um, about 40 uA). Its thermal noise reached
  13 nV/rtHz at VREG at 1 MHz, against about 6 nV/rtHz from the OTA, and the 1 MHz noise rose to 11 to
  15 nV/rtHz at tt. We cut the units to 780 Ohm (w = 4 um, l = 12 um). The divider then draws 0.29 mA at
  tt (0.26 to 0.33 mA over the corners) and adds 4.2 nV/rtHz at 27 C, under the OTA's share.
- The four units are identical, so the end resistance drops out of the ratio. The gain is 1.3306 to 1.3348.
- The 3/4 feedback lowered the loop gain, and with the 6.5 pF Miller capacitor the bandwidth at ss and
  125 C fell to 22.5 MHz. We cut the capacitor to 4.5 pF. The tap has 585 Ohm to ground, so its pole with
  the OTA input lies far above the crossover, and no feed-forward capacitor was needed.
- The pass device now carries the 3 mA peak plus the divider. It was kept at 120 um, and the dropout at ss
  and 1.14 V is 112 mV at 125 C.
- From enable, VREG overshoots by at most 0.125 V (ff, 1.26 V, -40 C), 88 mV at tt and 49 mV at ss and
  125 C. This is from a separate start-up transient on the schematic with VCTRL tied to VPRE and the same
  ring load.

The ring is modelled as 2 mA at 0.933 V, 150 Ohm incremental and 3 pF, and the dropout copy carries 3 mA.
VCTRL sits at VPRE. The figures come from `signoff sim` of the ldo bench at each corner, on the schematic.

| Corner | Temp (C) | Gain | Bandwidth (MHz) | Margin (deg) | Dropout (mV) | 1 MHz (nV/rtHz) | 10 kHz to 25 MHz (nV/rtHz) | 10 kHz (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 1.3332 | 69.1 | 74.2 | 59 | 6.1 | 5.3 | 29.9 |
| tt, 1.2 V | 27 | 1.3331 | 61.0 | 74.8 | 68 | 7.2 | 6.2 | 37.4 |
| tt, 1.2 V | 125 | 1.3325 | 51.2 | 76.2 | 84 | 9.2 | 7.6 | 50.8 |
| ss, 1.14 V | -40 | 1.3324 | 43.8 | 77.4 | 75 | 6.6 | 5.7 | 31.6 |
| ss, 1.14 V | 125 | 1.3306 | 34.5 | 78.8 | 112 | 9.9 | 8.0 | 53.2 |
| ff, 1.26 V | -40 | 1.3340 | 111.4 | 70.0 | 45 | 5.7 | 5.0 | 28.7 |
| ff, 1.26 V | 125 | 1.3348 | 78.5 | 73.3 | 63 | 8.3 | 7.0 | 47.8 |

Bandwidth, margin, dropout and gain are met at every corner. Noise is still open. The gain multiplies the
OTA's own noise by 4/3 at VREG, so the 1 MHz noise misses 7.8 nV/rtHz at 125 C at every corner (8.3 to
9.9 nV/rtHz) and the equivalent density misses it at ss and 125 C. The 10 kHz noise, which was already
open, is now 29 to 53 nV/rtHz. With the divider's share taken out of the ss and 125 C figure, the OTA
alone gives about 8.6 nV/rtHz at VREG, so a larger divider current cannot close this and the next step is
the OTA's own noise.


## Margin at the ring's light current

The bench above loaded VREG with 2 mA, while the ring draws 0.2 to 0.8 mA. A review run at 0.3 mA and
3 pF gave 52 degrees at ff and -40 C. We did not change the regulator. The bench now loads it with the
ring itself, so the figures below replace those in the table above.

Two copies of the ring run in the same bench, each on its own regulator and bias: band 0 with VCTRL at
VLO, where the ring draws least, and band 63 with VCTRL at VHI, where it draws most. A 10 mV tone at
50 MHz on each copy's VCTRL gives, over two tone periods under a Hann window, the ring's admittance at
VREG as a conductance and a capacitance. The regulator under test then drives that conductance, set to
draw the ring's mean current at its mean supply, with that capacitance and the 20 fF strap. VCTRL sits at
VLO for the light load and at VHI for the heavy one, both read from the bias ladder's operating point.
The dropout copy carries the heavy copy's current, and its threshold uses the gain measured at the
heavy load.

- The ring's supply looks like 0.39 to 1.06 kOhm of incremental resistance and under 0.53 pF. The
  capacitance of the band 63 copy is small beside its conductance, and its reading moves between
  -0.12 and 0.43 pF over the corners, so it is used as read.
- As a check on the load, the transient's closed-loop gain at the tone, VREG over VCTRL, agrees with
  the small-signal gain at 50 MHz within 1 % at every corner and temperature.
- From every node at 0 V the band 0 ring rested in its common-mode state for about 40 ns at ss and
  -40 C. The copies start with each pair split, so the tone is read from a running ring.

The figures come from `signoff sim` of the ldo bench at each corner, on the schematic.

| Corner | Temp (C) | Ring (mA) | Bandwidth (MHz) | Margin (deg) | Dropout (mV) | 1 MHz (nV/rtHz) | 10 kHz (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 0.352 to 0.522 | 99.0 | 66.6 | 15 | 6.1 | 30.1 |
| tt, 1.2 V | 125 | 0.353 to 0.481 | 83.0 | 66.5 | 20 | 8.8 | 49.2 |
| ss, 1.14 V | -40 | 0.196 to 0.317 | 69.9 | 68.8 | 14 | 6.6 | 31.4 |
| ss, 1.14 V | 125 | 0.215 to 0.309 | 63.0 | 67.2 | 19 | 9.5 | 51.4 |
| ff, 1.26 V | -40 | 0.571 to 0.800 | 139.8 | 63.8 | 16 | 5.7 | 29.1 |
| ff, 1.26 V | 125 | 0.547 to 0.712 | 111.7 | 66.1 | 22 | 12.4 | 70.9 |

Bandwidth and margin are the lower of the two loads, and the margin is always lowest at the light one.
The 10 kHz noise is the higher of the two loads and stays open. At ff and 125 C the light load raises it
from 47.8 to 70.9 nV/rtHz.

## Slow start from the enable

The osc bench enables the regulator through a kit inverter with the bias running, VCTRL on VPRE, and
VREG and every ring node at 0 V. With the first power-down scheme VREG dipped to -0.1 to -0.2 V, began
to rise only 40 to 55 ns after EN, and overshot to 1.12 V at tt and 125 C. The ring then started 51 to
80 ns after EN, or not within the 100 ns run at tt and -40 C and at ss. We found four causes.

- XMDB grounded NB while disabled. NB drives 34 of the 4 by 2 um NMOS units (the tail, the source
  reference and the cascode bias), about 2 pF of gate, and only the 10 uA of XMBM recharged it. The tail,
  the top sources and the PMOS cascodes therefore came up over 40 to 80 ns.
- The Miller capacitor holds 1.2 V while disabled (pass gate at VDD, VREG at 0) and about -0.35 V in
  regulation. Moving 4.5 pF by 1.5 V with the OTA's 250 uA of output current takes about 27 ns, and until
  the pass device conducts, the falling gate pulls VREG below 0 V through the capacitor.
- Once the bias stayed on (below), the drains of the top sources and cascodes still fell from VDD when
  the branches started, and their overlap capacitance kicked PB down by about 0.13 V. With PB low the
  top sources outran the mirror (CA sat near 1 V), and VREG rose slowly while PB recovered through the
  20 uA reference.
- When the tail starts, TAIL falls by about 0.5 V and pulls VCTRL down through the input pair's gate.
  The bench's control line (10 kOhm and 0.15 pF) let VCTRL fall from 0.665 to 0.50 V at ss and -40 C,
  and VREG followed it back up for about 20 ns.

We made these changes.

- The bias branches stay on while disabled. Series switches stop the tail (XMDT, in its drain so that
  NB sees no source step) and the folded branches (XMDM, under both mirror resistors). In the core the
  bias itself is off while EN is low, so this costs no power-down current there.
- A start-up stage pulls the pass gate down through 0.4 kOhm and lifts VREG through an NMOS follower
  while the tap is low. It is released by XMKN when the tap reaches 0.43 to 0.54 V (VREG 0.60 to
  0.73 V) over the corners, and the OTA takes VREG the rest of the way. Without the follower the gate
  pull-down alone dragged VREG to -0.49 V at ss and -40 C.
- PB, VCP and VCN carry 1 pF each to their rail, so the drains' swing at enable barely moves them.

The bench's control line is lighter than the core's, where VCTRL carries the filter's 5 pF ripple
capacitor. In a hand run at ss and -40 C (band 0) with dravik_lpf on VCTRL, VCTRL dipped by 29 mV and
VREG was within 2 % of its final value from 20 ns and overshot by under 10 mV. The ring nevertheless started
only at 49.1 ns, because it rested longer in its common-mode state (below). The bench was not changed.

The start times are from `python3 scripts/startup_corners.py`, which runs osc.startup alone at each
corner and temperature (schematic), and count from EN crossing half VDD. The VREG figures come from the
same decks with the regulator's nodes recorded.

| Corner | Temp (C) | Start, band 0 (ns) | Start, band 63 (ns) | VREG at 90 % (ns) | VREG peak (V) | VREG final (V) | VREG lowest (V) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 19.6 | 13.8 | 12.2 to 13.0 | 0.972 | 0.929 to 0.940 | -0.19 |
| tt, 1.2 V | 125 | 13.7 | 9.3 | 14.1 to 14.4 | 0.941 | 0.934 to 0.939 | -0.23 |
| ss, 1.14 V | -40 | 39.8 | 24.3 | 13.6 to 13.8 | 0.927 | 0.881 to 0.883 | -0.18 |
| ss, 1.14 V | 125 | 24.0 | 15.3 | 16.3 to 18.1 | 0.896 | 0.884 | -0.24 |
| ff, 1.26 V | -40 | 12.7 | 8.7 | 11.7 to 12.9 | 1.030 | 0.980 to 0.983 | -0.19 |
| ff, 1.26 V | 125 | 8.1 | 6.0 | 10.4 to 10.5 | 0.993 | 0.986 | -0.21 |

The whole osc bench at tt (`signoff sim signoff/dravik.toml osc --corner tt`, schematic) gives the same
start-up figures, 19.6 ns at -40 C and 13.7 ns at 125 C, and meets every other osc row there.

- Band 0 at ss and -40 C is the slowest. VREG is near its final value by about 20 ns there, and the
  ring then rests in its common-mode state for 15 to 25 ns more before the pairs split. That rest grows
  from rounding error in a symmetric schematic, so it moves from run to run with small changes (39.8 ns
  in the bench, 49.1 ns with the filter on VCTRL) and is longer than in silicon. It is open, and belongs
  to the ring's pair latch rather than to the regulator.
- VREG still dips to -0.18 to -0.24 V for about 2 ns after EN, before the start-up stage turns on. That
  is below the ring's junction turn-on and harms nothing, but a faster pull-up on SU would trim it.
- While enabled, the start-up stage draws the small current of XMKP through XMKN, and SU rests at 24 to
  34 mV in operating points at tt and 27 C, ss and -40 C, and ff and 125 C, so the pull-down and the
  follower stay off.

The ldo bench after the change, from `signoff sim signoff/dravik.toml ldo` at each corner (schematic):

| Corner | Temp (C) | Bandwidth (MHz) | Margin (deg) | Dropout (mV) | 10 kHz (nV/rtHz) |
|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 85.7 | 68.4 | 20.6 | 30.0 |
| tt, 1.2 V | 125 | 75.2 | 68.6 | 27.0 | 49.5 |
| ss, 1.14 V | -40 | 61.2 | 70.6 | 17.7 | 31.5 |
| ss, 1.14 V | 125 | 53.9 | 69.3 | 24.3 | 52.1 |
| ff, 1.26 V | -40 | 122.5 | 65.5 | 22.3 | 29.0 |
| ff, 1.26 V | 125 | 97.9 | 68.4 | 28.9 | 57.0 |

Bandwidth, margin and dropout are met at every corner. The 10 kHz noise stays open as before.

## Heavier load's fit not repeatable

Bench ldo fits the ring's heavier load as a resistor and capacitor from a small tone in a
transient under a 40 ps ceiling. Runs that differ only in length gave 0.44 to 0.57 kΩ and 0.006 to
0.42 pF, where a 20 ps ceiling gives 0.440 kΩ and 0.181 pF, and ldo_bandwidth at tt and 125 °C
moved between 75.2 and 77.5 MHz. The row keeps its margin over 30 MHz. A larger tone or the 20 ps
ceiling should steady the fit; neither has been tried, and `ldo_load_fit` stands in
`signoff/pending`.
