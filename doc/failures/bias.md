# Bias failures

The bias is a beta multiplier (K = 4, 10 kOhm rppd) with a kick leg, a 40 kOhm rppd ladder for VLO, VPRE
and VHI, and a V/R leg that forces VPRE across a 69 kOhm rppd of the filter resistor's 1 um width. The
figures below are from the bias bench on the schematic.

## Pump current 10 % high

The first V/R leg gave IB_CP = 11.0 uA at tt while the leg itself carried 10.0 uA. The PMOS copy and the
NMOS sink worked at different drain voltages from the devices they copied: the sink's diode sat at 0.39 V
and the output at 0.65 V, and the PMOS copy saw 0.3 V more than the leg device. The error also moved with
the corner (7.5 % at ss, 13.6 % at ff and -40 C).

- We lengthened the PMOS copy to 4 um and put a self-biased cascode on the NMOS sink (20 kOhm rppd
  between the cascode and mirror gates), so both mirror drains now sit within 10 mV.
- IB_CP is now 10.19 uA at tt. 0.9 IB_CP times the filter replica is 91.7 mV at tt, 87.3 mV at ss and
  96.7 mV at ff, which follows VDD to within 1 %.

## Ringing in the V/R loop

With a 10 uA tail and 0.6 pF on the amplifier output, a 30 mV supply step made IB_CP ring at about
33 MHz with 50 % overshoot. The 69 kOhm leg resistor and its own parasitic capacitance put a second pole
near 30 MHz, close to the crossover. We cut the tail to 2.5 uA and raised the dominant capacitor to
1.35 pF. The same step now settles in about 100 ns without ringing at tt, ss and ff.

## Ladder taps low

The first ladder gave 0.551, 0.581 and 0.610 of VDD. The contact heads of the short middle segments and
the enable switch's on-resistance were not in the length estimate. We shortened the top and middle
segments, and the taps are now 0.5541, 0.5834 and 0.6128 of VDD at tt.

## Slow start at ss and -40 C

Start-up from 0 V is slowest at ss and -40 C, where the core current is lowest (6.8 uA), so the V/R
amplifier's tail is 1.7 uA, and it slews the 1.35 pF output node down from VDD. This is left as it
is. With the core's load and drive the pump's bias node is within 1 % of its final voltage 1.77 us
after EN at ss and -40 C, against 2 us, and 0.77 to 1.27 us at the other corners (below).

## Start timed on the wrong load

The bench loaded IB_CP and IB_LDO with small PMOS diodes, raised EN from an ideal source over 100 ns,
and timed IB_CP's current to within 5 %. At ss, 1.14 V and -40 C the pump's own mirror on IB_CP
settles later than the diode did (within 2 mV at 1.91 us against 1.36 us), because its gate line
carries the whole mirror array. The bench now loads IB_CP with dravik_cp at setting 0 and IB_LDO with
dravik_ldo, drives EN from a kit flip-flop clocked by REF through a kit inverter with the core's
20 fF, and times the pump's bias node to its last exit from a band of 1 % about its final voltage.

| Corner | bias_start at -40 C (us) | bias_start at 125 C (us) |
|---|---|---|
| tt, 1.2 V | 1.27 | 0.96 |
| ss, 1.14 V | 1.77 | 1.20 |
| ff, 1.26 V | 0.94 | 0.77 |

The figures are from `signoff sim signoff/dravik.toml bias --corner C` at commit bb9b488 on the schematic, with the
bench as described above.


## Pump current read where the legs no longer take it

Once the pump's legs copied IBT from dravik_icpbias, row icp_r still read the pump fed from IB_CP at
every setting, referred to 9 µA. IB_CP no longer reaches the legs, so the row passed whatever the
tracked leg did. The bench now feeds the pump as the core does, and the rows icp_r_lo, icp_r_pre
and icp_r_hi read Icp·R at setting 1 with VCTRL at VLO, VPRE and VHI, each against the range that
holds the bandwidth at that corner and end of the temperature range (doc/icpbias.md).

## Start of VCTRL timed after the preset buffer had moved it

The first start deck held VCTRL and C1 at 0 V through the operating point and raised EN_LDO 100 ns
into the transient. The preset buffer, saturated by the held VCTRL, had by then taken VCTRL to
1.0 V, so the run did not start from 0 V at EN_LDO. EN_LDO now rises 1 ns into the transient, as
VCTRL is released.

## Start of VCTRL slow at ss and 125 C

The preset buffer took VCTRL from 0 V past VPRE within 0.1 µs, to about 1.0 V, and back near VPRE
by 0.5 µs, with C1 still far below. From there VCTRL approached VPRE from above with the time
constant of R and C1, a few millivolts off while C1 charged, because the buffer had to source C1's
current through R and its gain left an error that followed that current. At ss and 125 C, where
the filter is slowest, VCTRL stayed within 0.5 % of the window only 5.22 µs after EN_LDO, against
the 5.12 µs that the logic allows (benches/start.sp, schematic). The fix is in the preset buffer
of dravik_cp, whose larger output stage holds the slew long enough to charge C1 (doc/failures/cp.md):
3.38 µs at ss and 125 C.
