# Regulator failures

The regulator is a folded-cascode OTA with an NMOS input pair (300 uA tail, 400 Ohm and 1 kOhm source
degeneration) driving a 120 um PMOS pass device, with a 6.5 pF Miller capacitor from the pass gate to
VREG. The figures below are from the ldo bench on the schematic, with the ring modelled as 1.5 mA at
0.70 V, 200 Ohm incremental and 2 pF.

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
