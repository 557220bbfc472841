# Dravik

Dravik is a 450 to 600 MHz clock PLL for IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C).
It is a supply-regulated ring PLL. The charge pump's control voltage VCTRL sets, through a
regulator with a gain of 4/3, the supply of a four-stage pseudo-differential ring, and 64 switched
MIM bands set the ring's range. The fractional ratio N + m/4 (N from 9 to 12, m from 0 to 3,
capped at 12.00) comes from a phase-rotating divider. It steps the ring's quadrature taps by one
quarter period, m times in every divider cycle, each step made while both phases are low. From a
50 MHz reference this gives 13 settings from 450 to 600 MHz in 12.5 MHz steps, with no sigma-delta
modulator and a single fractional spur at 12.5 MHz.

```
REF ──► PFD ──UP/DN──► CP + replica ──VCTRL──► LDO (OTA + PMOS pass, x4/3) ──VREG──► RING (4 stages, 6-bit bands)
         ▲  HOLD         LPF (R, C1, C2)                                                          │ P0 P90 P180 P270
         │                                                                                        ▼ tap buffers
         └── DIV ◄── TSPC ÷N counter ◄── CKSEL ◄── quarter-phase selector (m advances) ◄──────────┤
                                                                                                  └──► OUTBUF ──► 1 pF spine
```

## Results

Every figure below is from the schematic, simulated by `signoff run signoff/dravik.toml` in a
clean clone of commit 70d052d (the CI run of 2026-12-20). A worst case is taken over the
corners tt (1.2 V), ss (1.14 V) and ff (1.26 V), each at -40 and 125 °C, unless one corner is
named. The first group holds the specification's rows, the second the project's own rows for
block budgets of the plan and cases of its design review.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| lock_typical | at most 100 ppm | 1.7 ppm | tt, 27 °C | loop |
| lock | at most 100 ppm | 1.7 ppm at tt, 35.3 ppm at ss; ff see below | each corner | loop |
| power | at most 14 mW | 3.72 mW (no monitor yet) | tt, 27 °C | loop |
| range_low | at most 450 MHz | 406.6 MHz | ff, -40 °C | osc |
| range_high | at least 600 MHz | 731.7 MHz | ss, 125 °C | osc |
| band_step | at most 6 % | 5.04 % | ss, -40 °C | osc |
| band_overlap | at least 3 % | 12.0 % | ff, 125 °C | osc |
| icp_r | 80 to 100 mV | 86.8 to 98.6 mV | ss -40 °C, ff 125 °C | bias |
| bias_start | at most 2 µs | 1.35 µs | ss, -40 °C | bias |
| ldo_bandwidth | at least 30 MHz | 34.5 MHz | ss, 125 °C | ldo |
| ldo_margin | at least 60° | 70.0° | ff, -40 °C | ldo |
| ldo_dropout | at most 200 mV | 112 mV | ss, 125 °C | ldo |
| ldo_noise | at most 7.8 nV/√Hz at 10 kHz | 53.2 nV/√Hz, unmet | ss, 125 °C | ldo |
| spine_rise, spine_fall | at most 150 ps | 147.1 ps | ss, 125 °C | outbuf |
| spine_duty | 47 to 53 % | 49.7 % | ss, -40 °C | outbuf |
| pfd_reset | 150 to 300 ps | 156.1 to 289.2 ps | ff -40 °C, ss 125 °C | pfd |
| cp_mismatch | at most 2 % | 1.24 % | ff, 125 °C | cp |
| preset_hold | at most 5 mV | 0.0017 mV | ss, 125 °C | cp |
| ring_startup | at most 50 ns | 7.7 ns | ss, -40 °C | osc |
| tap_duty | at most 3 % from 50 % | 1.76 % | ss, -40 °C | osc |

At tt the loop bench finds band 44, locks VCTRL at 0.700 V, measures the gain through the
regulator as 1.82 GHz/V and so picks pump setting 0 (7.11 µA up, 7.15 µA down), with the filter
at 9.95 kΩ, 90.1 pF and 5.01 pF. At ss it finds band 59 at 0.668 V, 1.92 GHz/V and setting 0
(6.04 µA), with 11.1 kΩ, 99.2 pF and 5.51 pF. Both start 0.10 UI out of phase and settle within
about 0.5 µs (`doc/lock_tt.png`, drawn from the tt run). In that run the ff loop stopped at the
probe's operating point, because the ring's nodes were held by .ic to start it. The bench now
lets the ring start by itself from the operating point, which converges at all three corners
and starts the ring within about 5 ns (hand runs of the probe deck), and the ff lock figure comes
from the next CI run. The planted fault that draws the bit 4 band capacitor at the unit size is
caught by row band_step.

Rows not listed here are open and stand in `signoff/pending` with their reasons. They are the
sampled loop model with its bandwidth, peaking and agreement rows, the jitter estimate, the drawn
ring and its tap spacing, the drift tracking, the logic with its monitor, reset test and flow, the
window comparators and the prescaler. The power figure leaves out the frequency monitor, because
the prescaler and the monitor logic are not built yet.

## Use

The main job is the loop bench at the typical corner. It runs the settling run, with the
transistor bias, detector, pump, filter and regulator around a ring and divider fitted at the
corner, and then ten reference cycles of the whole loop on transistors started in lock. It prints
both runs' figures and draws `doc/lock_tt.png` and `doc/model_step_tt.png` from `build/loop_tt/`,
in about seven minutes:

    make loop

The tests are the unit tests of the measurement code, the model and the logic's benches, the
divider test (nine ratios at ss and two at tt, the counter from its starting states at ss, and two
ratio writes through the divider reset), and the whole sign-off:

    make check

Each of the two commands makes `build/venv` from the pinned `requirements.txt` when it is missing
or older than that file. `make check` needs `signoff`, the project's sign-off tool, on the path,
together with ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. `.ci/run` installs make, patch and
python3-venv where they are missing and runs `make check`. The whole transistor loop, about an
hour a corner, is `make loop-full CORNER=tt` and stays outside CI (`doc/loop_cpu.md`). `make
rtl-check` synthesises the logic with Yosys and fails on a latch or a warning.

## Repository

| Folder | Contents |
|---|---|
| cells/ | Leaf blocks, one hand-written SPICE subcircuit each |
| top/ | `dravik_core.spice`, which wires the leaves with estimated wire loads |
| rtl/ | `dravik_ctrl` in SystemVerilog, its Gray edge counter and gain estimate, and the generated ICP table |
| model/ | The sampled loop model and the ICP table |
| benches/ | Block benches (ngspice decks), the swap script, and behavioural stand-ins under `benches/behavioural/` that never enter the IP |
| scripts/ | The oscillator, loop and model benches, block characterisation, the divider measurement, the measurement code and the plots |
| tests/ | Unit tests, the divider test, the logic's cocotb and Icarus benches, cases, and planted faults under `tests/faults/` |
| signoff/ | `dravik.toml`, the locked limits and `pending` |
| doc/ | Design review, notes on each block and bench, CPU record, crossed corners, failure notes and plots |
