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
