# Detector bench

Bench pfd (`benches/pfd.sp`) drives the detector from 100 ps source edges through kit inverters, as
REF and DIV reach it in the core, into the pump at setting 1 and the filter. The pump is fed as in
the core: IB from the bias's IB_CP, and IBT from dravik_icpbias on the VREG of a dravik_ldo whose
input is the pump's own VCTRL, with the core's 20 fF on IBT. The ring itself loads VREG, at band 32
with its taps loaded as in the core and each pair split at the start, so that it runs from the
first nanosecond. VCTRL starts on VPRE through the pump's own preset, released before the first
edges. The detector and the pump have their own supplies, so that each one's power can be read.

## Run

One 70 ns transient carries three cases. REF rises every 20 ns from 2 ns, and DIV is placed
against it by a piecewise-linear source:

| REF edge (ns) | DIV | HOLD | Figures |
|---|---|---|---|
| 2 | in phase | low | none, the flip-flops may power up either way |
| 22 | in phase | low | reset_min_ps, reset_max_ps, up0_ps, dn0_ps, up_skew_ps, dn_skew_ps, and pfd_power_uw and cp_power_uw over 20 to 40 ns |
| 42 | 20 ps late | low | up20_ps, dn20_ps, gain20_ps |
| 62 | 3 ns late | high from 50 ns | hold_out_mv, the highest UP or DN from 52 to 70 ns |

HOLD comes through a kit inverter, as the other inputs do. Each pair of edges finds the detector
cleared by the pair before.

tests/test_pfd_deck.py runs the deck's control section around sources that draw the outputs with
known pulse widths. It checks both orders of the UP and DN widths, the sign of the gain, the power
and hold figures, and that a missing pulse fails.

The bench used to make three 90 ns runs, one a case, and read each at its edges after 40 ns. The
step limit is 20 ps in both. A 5 ps limit (tt, 125 °C, schematic) reads the reset pulses 2.3 and
3.0 ps shorter, 211.7 and 215.9 ps, and gain20_ps 18.5 ps.

## Figures and cost

`signoff sim signoff/dravik.toml pfd --corner tt`, schematic, three runs before and one after:

| Figure | -40 °C before | -40 °C after | 125 °C before | 125 °C after |
|---|---|---|---|---|
| reset_min_ps | 205.01 | 205.19 | 213.98 | 213.96 |
| reset_max_ps | 209.55 | 209.60 | 218.96 | 218.93 |
| up_skew_ps | -12.72 | -12.55 | -14.46 | -14.46 |
| dn_skew_ps | 11.01 | 11.09 | 11.17 | 11.16 |
| gain20_ps | 17.00 | 17.17 | 17.15 | 17.15 |
| pfd_power_uw | 18.88 | 18.90 | 19.34 | 19.35 |
| cp_power_uw | 42.49 | 40.66 | 40.49 | 40.49 |
| hold_out_mv | 0.0047 | 0.0032 | 0.0077 | 0.0072 |

At -40 °C the flip-flops of the earlier in-phase run powered up with QU set, so UP held VCTRL
55 mV above VPRE against the preset, and the pump drew 1.8 µA more over the cases that followed. In
the single run at tt both powered up clear and VCTRL stayed on VPRE, which moves cp_power_uw from
42.49 to 40.66 µW. No row reads it.

The bench took 91 CPU seconds before and 33 after, both temperatures, in runs about half an hour
apart. With the single run the reset pulses read 277.0 to 292.9 ps at ss and 155.3 to 170.1 ps at
ff (schematic, both temperatures), where the rows' worst ends were 292.8 and 155.3 ps before.

With the pump fed as in the core (commit 987a5f5, `signoff sim signoff/dravik.toml pfd --corner C`,
schematic), the reset pulses read 205.2 to 218.8 ps at tt and 277.0 to 292.9 ps at ss, as before.
cp_power_uw reads 74.5 µW at -40 °C and 88.6 µW at 125 °C at tt. The pump's supply now also carries
IBT's 41-unit diode and legs that follow the tracked current, which grows with temperature. The
bench took about 1.7 minutes of wall time for both temperatures at tt, on a shared machine.
