# Detector, charge pump and filter failures

## UP/DN mismatch from plain long-channel mirrors

The first pump had simple mirrors at L = 2 to 4 um. The lv NMOS keeps a poor output resistance even when
long (about 0.2 /V of relative current change at L = 4 um and 10 uA, from a DC sweep at tt), which we put
down to the halo implant. Over the 70 mV drift window that alone moves the DN current by 1.4 %. The lv PMOS
is much better at L = 8 um (about 0.02 /V), but it has little headroom: at ss and 1.14 V with VCTRL at VHI
only about 0.38 V is left across the source and its switch.

- We kept the PMOS sources simple and long (unit w=4u l=8u) and cascoded only the NMOS side, which has
  at least 0.63 V below VLO.

## Self-biased NMOS cascode fails at ff 125 C

A cascode diode biased by a resistor in the diode branch (cascode gate one IR drop above the bottom gate)
worked at tt but gave 3.7 % mismatch at ff 125 C and 8.7 % at ss -40 C. With ICP switching the diode
current from 7 to 13 uA, the IR drop moves with it, and at ff 125 C the bottom device's Vgs falls to
about 0.26 V, so the diode-side cascode went into triode. The bottom device then sat at a drain voltage of
0.12 V, where the cascode's DIBL moved it by 10 mV between the diode and output stacks, which is 1.2 % of
current.

- We bias the cascode gate from its own 5 uA leg (a diode-connected copy of the cascode on a
  48 kOhm rppd), so the bottom drains sit near 0.2 V at every setting.
- The cascodes are long (l=2u) against DIBL and the bottom devices narrow (w=3u l=2u), so their gate stays
  clear of the cascode's saturation voltage at ff 125 C.
- A 15 kOhm rppd above the NMOS diode lifts the feed node toward VCTRL, so the PMOS feed legs see
  nearly the drain voltage of the UP legs. At 20 kOhm the feed legs left saturation at ss 125 C with
  ICP 3 (2.8 % mismatch), so 15 kOhm is the upper end.

## Mismatch rose with the real bias current

With the bench's resistor-fed mirror as IB (about 11 uA at tt) the mismatch was 1.15 % at ff 125 C. With
dravik_bias feeding IB it rose to 2.16 %, because the V/R leg gives only about 8.6 uA of IB at that corner.
The cascode bias leg scales with IB, so the bottom drains fell to about 0.18 V, close to triode, where
the cascode's DIBL moves the current. We raised the cascode bias resistor from 32 to 48 kOhm. A sweep
over 40, 48, 56 and 64 kOhm put the best ff 125 C figure at 48 kOhm, because more resistance squeezes
the diode-side cascode. ICP 0 at ff 125 C stays the worst case (1.7 % with the bench mirror).

## NMOS steering switches are weak at 0.7 V

With the source near 0.6 V the lv NMOS threshold rises with body effect, and a w=2u switch dropped
0.1 V at tt and 0.2 V at ss -40 C. The drop does not change the DN current while the cascode stays
saturated, but it takes headroom. We made the NMOS switches w=4u and dropped the NMOS copy from the feed
path, where its drop pushed the feed PMOS into triode at ss -40 C.

## Reset pulse too long with kit flip-flops

With two sg13g2_dfrbp_1 and no added delay the UP and DN overlap was 396 ps at tt, because the clear
reaches Q through the master latch and about five gates. A six-gate NAND flop with the clear on its
output latch still gave 385 ps, since each kit gate took 70 to 150 ps with its fan-out.

- We gate UP and DN with a delayed copy of the clear (nand2 of Q and CLRD), so each output ends when the
  clear is asserted rather than after the flop output falls. The overlap is then set by the AOI that
  makes the clear and four inverters, and spans 155 to 293 ps over tt, ss and ff.
- The DN side drives NMOS switches four times wider than the UP side's PMOS switches. With equal gates
  the DN pulse came out 17 to 24 ps shorter than UP in phase. A nand2_2 and an inv_2 on the DN side
  bring that to within 8 ps.

## Scaled pump lost its NMOS cascode at 125 C

The second pump runs at 3.25 to 6.25 uA, about half the first pump's currents, on the same NMOS
mirror (cascodes w=16u, bottom devices w=3u). At setting 0 with VCTRL at VHI the mismatch was 3.6 %
at tt and 125 C and 5.1 % at ff and 125 C (static pump deck, schematic). At half the current the
bottom devices' gate (NA) fell and the cascode gate (NCG, set by its own 5 uA leg) did not, so the
diode-side cascode went into triode, as in the first self-biased cascode.

- We halved every NMOS mirror width (cascodes w=8u, bottom devices and the buffer tail w=1.5u), which
  restores the first pump's current density. XMNCB (w=8u at 5 uA) now meets the cascodes' density at
  setting 2.
- The lift resistor went from 15 to 31 kOhm, so the feed legs keep their 0.1 to 0.2 V lift at the
  lower currents.
- The worst case is still setting 0 at VHI, 1.65 % at ff and 125 C, against 2 %.

## Row preset_hold would pass a pump left running

With HOLD tied low at the detector, so that the pump runs through the band search (setting 1,
VLO, tt, 125 °C), the preset buffer still holds VCTRL within 3.2 mV over the 1.5 µs run, under
the row's 5 mV. The row could not tell a working HOLD from a broken one.

- The limit is now 0.5 mV, under 0.3 % of frequency at the highest band gain. The pump with HOLD
  pulls under 0.002 mV at every corner (bench cp_preset).

## The gain count started before the preset had settled

The preset switches tied VCTRL straight to a ladder tap, so C1 charged through R, the switch and the
tap's own 10 kOhm, and its current dragged the whole ladder. After 64 REF cycles (1.28 µs) VCTRL was
10.1 mV above VLO at rest at the start of the low count and 19.6 mV below VHI at rest at the start of
the high one, and it settled only after about 10 µs. The span run of bench cp_preset (tt, 27 °C,
schematic) read the counted span 3.96 % low with 64 cycles and still 0.55 % low with 256, against pick
thresholds two counts of about 240 wide.

- VCTRL is now driven by a unity-gain buffer whose input takes the tap through small switches, and
  LEVEL_SETTLE is 256 cycles. The span error is within 0.03 % at every corner and both temperatures,
  and the slowest settling is 2.86 µs (ss, 125 °C).

## Preset buffer offset from the sink's drain voltage

The first buffer's 12 uA sink was a plain mirror of a diode at 0.3 V while it worked at VCTRL, about
0.7 V. The lv NMOS's DIBL in weak inversion put the sink about 40 % above its ratio, the second stage's
gate moved 11 mV to carry it, and with a first-stage gain of about 21 the buffer's offset was 0.55 mV
(tt, 27 °C). That is more than the 0.35 mV that the count start allows, and it reads as a pull in row
preset_hold. Making the devices longer alone brought it to 0.25 mV, and at ss and 125 °C with VCTRL at
VHI the input pair's drains fell to 0.1 V above the tail, which lifted the offset to 1.1 mV.

- The sink is cascoded from a stacked diode, so its lower device sits at the diode's drain voltage.
- The mirrors are 8 µm long, and the PMOS loads are 8/2 µm, so the input pair keeps its drain voltage
  at VHI at ss and 125 °C. The offset is −0.03 to +0.13 mV over the corners.

## Release kicked VCTRL through the feedback device

The first buffer shut down its tail and output stage when PRESET fell. The tail node then rose, and
the feedback device's gate capacitance to it carried about 2.6 fC onto VCTRL, a 0.5 to 1.5 mV peak on
C2 at ff and 125 °C. Before that, the Miller capacitor's swing at shutdown also reached VCTRL while
the output switch was still opening.

- The buffer now stays on outside the preset and follows the tap on its own output, through a second
  feedback switch that closes after the output switch has opened. Release changes no bias inside it, and
  the open output switch sees only VCTRL's distance from VPRE. The peak is 0.26 to 0.37 mV.

## A held clock source kept the span run's step at 40 ps

Holding REF and DIV by giving their pulse sources equal levels still left a breakpoint at every edge
time, and the 57 µs span run took 628 CPU seconds at tt. The held sources now put their first edge
past the run's end, and the run takes about 19 CPU seconds.

## The pump's matching under mismatch samples

Row cp_mismatch read the nominal pump only. With 20 fixed-seed mismatch samples at tt and 125 °C
(a scratch copy of bench cp without the ring copy, its VREG loaded by 1.45 kOhm, schematic) UP
less DN at setting 1 spread from −6.73 to +4.66 % at 3σ about a mean of −1.03 %. The NMOS
mirror's bottom pair (1.5 by 2 µm, 3 µm²) differs by 3.2 mV in threshold at 1σ by the kit's
3.9 mV·µm, about 2.4 % of current at a gm/ID near 7.5 /V. The PMOS legs (18 units of 4 by 8 µm
on each side) give about 0.2 % at tt by the same reckoning.

- Attempt 1: bottom pair 12 by 16 µm (192 µm², 0.40 mV of threshold difference at 1σ by hand).
  At tt and 125 °C σ fell to 0.42 % but the mean moved to −1.96 %, so the band was −3.22 to
  −0.69 %. The long devices sat with 0.22 V of drain voltage near the edge of saturation, and the
  output side's drain was 9 mV above the diode side's through the cascodes' DIBL.
- Attempt 2: cascodes 16 by 4 µm, the cascode bias resistor from 48 to 62 kOhm (0.30 V below the
  bottom devices' drains) and the bottom pair 6 by 24 µm, for a lower gm/ID. The narrow pair needed
  0.70 to 0.78 V of gate voltage at ff and 125 °C, so with the lift the feed legs left saturation,
  and the nominal pump read +9.7 % at VHI (+2.2 % with a 26 kOhm lift). No samples were run.
- Attempt 3: bottom pair 8 by 16 µm with the attempt 2 cascodes and bias and a 31 kOhm lift. The
  nominal mismatch was −0.3 to −0.7 %, and tt met at 125 °C (−1.71 to +0.46 %), but at -40 °C the
  pair's gm/ID rises, and the band was −2.38 to +2.00 % at ss and −2.04 to +1.30 % at ff. With the
  PMOS legs' mismatch switched off (the kit's mm_ok) ss at -40 °C kept σ 0.73 %, and with the NMOS
  pair's off it fell to 0.25 %, so the NMOS pair still set the spread.
- Attempt 4: bottom pair 16 by 32 µm (512 µm²), the buffer tail at 8 by 16 µm twice, and a
  39 kOhm lift. The band met at every corner and temperature, worst −1.55 % at ss and -40 °C
  (same scratch deck). The lift then went back to 26 kOhm, since 39 kOhm put setting 3 at +8.4 %
  and 31 kOhm at +3.1 % at ff and 125 °C, with the feed legs near triode at VHI. That moves the
  hot corners' mean by about −0.2 %, and cascodes of 32 by 8 µm took about 0.15 % back at tt and
  125 °C (nominal runs). Bench cp's own figures on that design are in the pump note, worst −1.68 %
  at ss and -40 °C.

Each figure above is UP less DN over UP at VPRE, signed, at the level of VLO, VPRE and VHI where
it is largest, from `signoff sim` of the scratch configuration at the named corner with its 20
samples, schematic.

## VCTRL's start from 0 V was slow at ss and 125 °C

Row vctrl_start read 5.22 µs at ss and 125 °C against 5.12 µs. From VCTRL and C1 at 0 V the buffer
slewed VCTRL past VPRE to about 0.95 V, and its tail had the output device's gate back by 0.3 µs,
when C1 had only 0.20 V. From there the buffer sourced C1's charging current through R, and VCTRL sat
above VPRE by an error that followed that current (7.4 mV at 1 µs, 4.1 mV at 2 µs). The first stage
must keep moving the output gate and the Miller capacitor as the current decays, so the output
impedance is inductive and reads about −0.5 kΩ against the exponential of R·C1 (1.07 µs at that
corner). The error fell below the band of 0.33 mV (0.5 % of a 66 mV window) only after about five
time constants. The 12 µA sink played no part, since the buffer sourced throughout.

- Attempt 1: tail doubled to 4.88 µA for twice the input gm, and the output device at 15 units and
  the sink at 36.6 µA, the load's density. The error per microampere of C1's current fell from
  about 0.5 to 0.2 kΩ, but C1 still started from 0.2 V, and the row read 4.07 µs at ss and 125 °C.
- Attempt 2, kept: tail as before, the output device at 30 units and the sink at 36.6 µA. The output
  gate then carries about three times the capacitance, so the same tail slews it for about 0.9 µs,
  with VCTRL held near 1.04 V, and C1 charges through R to 0.63 V (VPRE 0.665 V) by 1.5 µs. C1's
  current is then 3.2 µA where it was 15.6 µA, and the row reads 3.38 µs at ss and 125 °C.

Both attempts' figures are from the row's deck with the changed buffer (ss, 125 °C, schematic).
Attempt 2 leaves the rows preset_hold, preset_span and the level settle about where they were
(Charge pump, Gain count timing), and the row reads at most 3.38 µs over tt, ss and ff. The feedback
loop, broken at the feedback input's gate with VCTRL at VPRE and the filter as load, crosses at 1.12,
1.44 and 3.07 MHz with 68, 67 and 58° of phase margin at ss and 125 °C, tt and 125 °C and ff and
-40 °C, against 66, 65 and 55° before (AC runs, schematic). The buffer draws 40.3 µA instead of
15.9 µA by its mirror ratios.
