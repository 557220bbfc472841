# Regulator bench

Bench ldo (`benches/ldo.sp`) loads the regulator with the ring itself. Two ring copies, each on its own
bias and regulator, run in one transient: copy a at band 0 with VCTRL at VLO, the lightest current,
and copy b at band 63 with VCTRL at VHI, the heaviest. A 10 mV tone at 50 MHz on each copy's VCTRL
gives the ring's admittance G + jωC from the tone's phasors over two tone periods under a Hann window,
and the means give the ring's current and supply. The regulator under test then carries each load
as a resistor, a capacitor and a source, for its operating point, loop response and noise. A third
regulator on the bias's other 10 µA sink carries the heavier ring's current for the dropout sweep.

## Run length

The transient ran 70 ns and read 30 to 70 ns. It now runs 60 ns and reads 20 to 60 ns. The dropout
sweep takes 2 mV steps instead of 1 mV, and the heavier load's noise at 10 kHz and 1 MHz is read
from the points of the sweep that gives noise_eq_nv instead of from two runs of one point each. The
window was placed from a 130 ns run under a 20 ps step limit (tt, 125 °C, schematic), read over
windows of the same length:

| Window start (ns) | Ia (mA) | Ra (kΩ) | Ca (pF) | Ib (mA) | Rb (kΩ) | Cb (pF) |
|---|---|---|---|---|---|---|
| 15 | 0.5664 | 0.4928 | 0.770 | 0.7597 | 0.4409 | 0.172 |
| 20 | 0.5678 | 0.4922 | 0.784 | 0.7616 | 0.4406 | 0.181 |
| 30 | 0.5675 | 0.4920 | 0.789 | 0.7621 | 0.4404 | 0.181 |
| 60 | 0.5674 | 0.4918 | 0.788 | 0.7620 | 0.4405 | 0.182 |

From 20 ns on both copies run and their regulators have settled. The capacitances read 0.5 % low
there and every other term within 0.1 %. At ss and -40 °C, where the rings run slowest, the same
check gives Cb within 0.6 % and every other term within 0.2 %. A one-period window does not serve: the mean leaks into
the tone, and even with the mean taken out Ca moved between 0.37 and 1.06 pF.

## Heavy copy at the 40 ps step limit

The bench keeps its 40 ps step limit, where the step is mostly set by the truncation error. At that
limit the heavier copy's admittance does not repeat from run to run. Runs that differ only in their
length gave, at tt and 125 °C:

| Run | Rb (kΩ) | Cb (pF) |
|---|---|---|
| bench, 70 ns, window from 30 ns | 0.534 | 0.006 |
| bench, 60 ns, window from 20 ns | 0.565 | 0.421 |
| 130 ns, window from 30 ns | 0.439 | 0.156 |
| 130 ns under 20 ps, window from 30 ns | 0.440 | 0.181 |

An 80 ps limit made it worse (Cb from 0.01 to 0.48 pF over the windows), and a 20 ps limit doubles
the transient's points. The lighter copy repeats within 0.5 %. The spread moves ldo_bw_mhz at tt and
125 °C between 75.2 and 77.5 MHz, against the row's 30 MHz.

## Figures and cost

`signoff sim signoff/dravik.toml ldo --corner tt`, schematic, before and after the change, about half
an hour apart on the same machine:

| Figure | -40 °C before | -40 °C after | 125 °C before | 125 °C after |
|---|---|---|---|---|
| ldo_bw_mhz | 85.68 | 85.49 | 75.25 | 77.51 |
| ldo_pm_deg | 68.42 | 68.45 | 68.62 | 68.62 |
| dropout_mv | 20.58 | 20.58 | 26.97 | 26.98 |
| noise_10k_nv | 30.04 | 30.04 | 49.45 | 49.47 |
| bw_light_mhz | 97.98 | 97.91 | 84.12 | 84.13 |
| pm_heavy_deg | 71.19 | 71.03 | 71.03 | 70.32 |
| noise_eq_nv | 5.33 | 5.33 | 7.51 | 7.52 |

Run side by side, one ngspice process each, the bench took 178 CPU seconds before and 160 after,
both temperatures. At 125 °C the transient took 62.0 s before and 53.9 s after (9,900 and 8,517
Newton iterations), the dropout sweep 7.8 and 4.7 s, and the two noise runs that the sweep now
serves 4.8 s. The transient is about three quarters of what is left. Runs of the bench alone half
an hour apart gave 169 and 108 CPU seconds, most of that difference being the host's load.
