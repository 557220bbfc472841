# Dravik

Dravik is a 450 to 600 MHz clock PLL for IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C).
It is a supply-regulated ring PLL. The charge pump's control voltage VCTRL sets, through a
regulator with a gain of 4/3, the supply of a four-stage pseudo-differential ring, and 64 switched
MIM bands set the ring's range. The fractional ratio N + m/4 (N from 9 to 12, m from 0 to 3,
capped at 12.00) comes from a phase-rotating divider. It steps the ring's quadrature taps by one
quarter period, m times in every divider cycle, each step made while both phases are low. From a
50 MHz reference this gives 13 settings from 450 to 600 MHz in 12.5 MHz steps, with no sigma-delta
modulator and a single fractional spur at 12.5 MHz. The pump's legs copy a current that follows
VREG less a PMOS threshold, as the ring's gain does, so the loop holds its bandwidth over the
temperature ramp at one pump setting.

```
                        ┌──────── IBT ◄── ICPBIAS ((VREG - VSG)/R_b leg) ◄───────┐
                        ▼                                                        │
REF ──► PFD ──UP/DN──► CP + replica ──VCTRL──► LDO (OTA + PMOS pass, x4/3) ──VREG──► RING (4 stages, 6-bit bands)
         ▲  HOLD         LPF (R, C1, C2)                                                          │ P0 P90 P180 P270
         │                                                                                        ▼ tap buffers
         └── DIV ◄── TSPC ÷N counter ◄── CKSEL ◄── quarter-phase selector (m advances) ◄──────────┤
                                                                                                  └──► OUTBUF ──► 1 pF spine
```

## Results

Every figure below comes from `signoff run signoff/dravik.toml`, run by `.ci/run` in a clean
clone of commit c31fd43 with an empty HOME on 2026-12-22, unless its row names another run.
Figures of benches osc, bank, loop and the block benches are from the schematic. Figures of
benches model and drift come from the sampled loop model fed by schematic block runs at the same
corner, and the logic's figures from Icarus. A worst case is taken over the corners tt (1.2 V), ss
(1.14 V) and ff (1.26 V), each at -40 and 125 °C where the row asks for both.

| Row | Limit | Figure | Where | Bench | Source |
|---|---|---|---|---|---|
| lock_typical | at most 100 ppm | 28.9 ppm | tt, 27 °C | loop, settling run from the release | schematic |
| lock | at most 100 ppm | 28.9, 17.1 and 30.0 ppm | tt, ss, ff | loop, settling run from the release | schematic |
| model_agreement | at most 20 % | 2.81, 4.05 and 2.67 % | tt, ss, ff | loop, the larger of the settling run's and the transistor run's comparison with the model | schematic and model |
| power | at most 14 mW | 4.10 mW, without the monitor | tt, 27 °C | loop, transistor run | schematic |
| range_low | at most 450 MHz | 412.8 MHz | ff, -40 °C | osc | schematic |
| range_high | at least 600 MHz | 748.0 MHz | ss, 125 °C | osc | schematic |
| band_step | at most 6 % | 5.05 % | ss, -40 °C | osc | schematic |
| band_overlap | at least 3 % | 12.1 % | ff, 125 °C | osc | schematic |
| bandwidth_low | at least 1.5 MHz | 2.010, 1.967 and 2.015 MHz | tt, ss, ff, over the temperature ramp | model | model |
| bandwidth_high | at most 3 MHz | 2.167, 2.202 and 2.124 MHz | tt, ss, ff, over the temperature ramp | model | model |
| peaking | at most 2 dB | 1.19 dB | ff, over the temperature ramp | model | model |
| drift_slips | no slip | 0 | tt, ss, ff | drift | model |
| drift_phase | at most 0.35 UI | 0.116 UI | tt | drift | model |
| drift_lock | no LOL | 0 | tt, ss, ff | drift | model |
| drift_window_misses | none | 0 | tt, ss, ff | drift | model |
| logic_bench | no failure | 0 of 61 cases | no corner | logic | Icarus and model |
| logic_reset | no unknown output | 0 | no corner | reset | Icarus |
| band_dnl | within ±1 step | -0.40 step | ff, -40 °C | bank | schematic |
| icp_r_{lo,pre,hi}_{tt,ss,ff}_{cold,hot} | each its corner's range (doc/icpbias.md) | 41.2 / 46.9 / 52.9 and 60.5 / 66.2 / 72.1 mV at tt; 29.4 / 34.5 / 39.6 and 47.8 / 53.0 / 58.3 mV at ss; 54.0 / 60.7 / 67.5 and 74.5 / 80.9 / 87.4 mV at ff | VLO / VPRE / VHI at -40 and 125 °C | bias | schematic |
| bias_start | at most 2 µs | 1.59 µs | ss, -40 °C | bias | schematic |
| vctrl_start | at most 5.12 µs | 3.38 µs | ss, 125 °C | start | schematic |
| cp_mismatch | within ±2 %, 3σ of 20 samples | -1.68 % | ss, -40 °C | cp | schematic |
| preset_hold | at most 0.5 mV | 0.120 mV | ff, 125 °C | cp_preset | schematic |
| preset_span | within ±1 % | 0.074 % | ff, -40 °C | cp_preset | schematic |
| ldo_bandwidth | at least 30 MHz | 54.0 MHz | ss, 125 °C | ldo | schematic |
| ldo_margin | at least 60° | 65.5° | ff, -40 °C | ldo | schematic |
| ldo_dropout | at most 200 mV | 28.9 mV | ff, 125 °C | ldo | schematic |
| ldo_noise | at most 7.8 nV/√Hz at 10 kHz | 57.0 nV/√Hz, unmet | ff, 125 °C | ldo | schematic |
| pfd_reset, pfd_reset_long | 150 to 300 ps | 156.4 to 293.0 ps | ff -40 °C, ss 125 °C | pfd | schematic |
| wcomp_offset_hi, wcomp_offset_lo | within ±5 mV, 3σ | -3.69 mV (HI) and 3.37 mV (LO) over 20 samples | tt, 125 °C | wcomp | schematic |
| wcomp_decision | at most 10 ns | 3.45 ns | ss, 125 °C | wcomp | schematic |
| wcomp_kick_vctrl | at most 0.5 mV | 0.218 mV | tt, ss, ff | wcomp | schematic |
| wcomp_kick_ladder | at most 1.5 mV | 0.232 mV | tt, ss, ff | wcomp | schematic |
| wcomp_wrong_decisions | none | 0, every sample | tt, ss, ff | wcomp | schematic |
| spine_rise, spine_fall | at most 150 ps | 147.1 ps | ss, 125 °C | outbuf | schematic |
| spine_duty | 47 to 53 % | 48.3 % | ss, -40 °C | outbuf | schematic |
| ring_startup | at most 50 ns | 40.0 ns | ss, -40 °C | osc | schematic |
| tap_duty | at most 3 % from 50 % | 2.48 % | ff, -40 °C | osc | schematic |
| tap_spacing | at most 2 % | 1.61 % | ss, 125 °C, no mismatch | osc | schematic |

The loop bench is the specification's two runs. In the settling run the transistor bias, detector,
pump, filter, regulator and window comparators close the loop around a ring and divider fitted at
the corner. It starts where the logic releases the loop, with VCTRL and C1 at VPRE, the band of the
logic's search, the pump at the logic's fixed setting and REF 0.37 UI after DIV, and runs until the
model's residual is under 1 % of that error, then judges lock over at least three R·C1 (135
cycles). In both runs the comparators are clocked as the logic clocks them, from the release on.
Ten reference cycles of the whole loop on transistors, started in lock with a 0.3 UI step on REF,
then show the count pattern (three periods of 11 and one of 12 at 11.25) and a correction of the
right sign, give the power, and compare the pump's charge each cycle with the model's pump
through the tracked leg's measured poles. The model, started from each run's own state, predicts both runs, and
model_agreement is the larger difference. At tt the bench finds band 43, locks VCTRL near 0.699 V
with a gain of 1.85 GHz/V through the regulator, and the gain count's check keeps setting 1. The
settling run is drawn in `doc/lock_tt.png` and compared with the model in `doc/model_step_tt.png`,
both drawn by `scripts/plot_lock.py` and `scripts/plot_model_step.py` from the loop bench's
`phase_error.csv` at tt in a `signoff sim` run of commit 73b2c2f, with the leg in the core (`doc/loop_bench.md`).

The model follows the logic's own counts: the search and gain count at one temperature extreme,
then a ramp of the die to the other in 1 °C steps with drift tracking, at every ratio, in both
directions and at every pump setting that the counts' error allows. The pump's legs copy the
current of dravik_icpbias, 1.875·(VREG − VSG)/R_b, which follows the ring's gain over process,
temperature and ratio (`doc/icpbias.md`). The logic holds the pump at setting 1, and the gain count
stays as a check that steps it one setting only outside the counts of the schematic corners
(`doc/loop_gain.md`). Bench model measures the pump through the leg at its corner and follows VREG
through the leg's two measured poles, so long pulses in acquisition run UP high and DN low as the
circuit does. The planted faults on the band weights, a band step that writes a pump setting and the
pump's tracked mirror diode are aimed at rows band_dnl, logic_bench and bandwidth_high. The model
limits VREG to the supply less the regulator's measured dropout, takes the pump through its
measured compliance, reads each tuning curve only inside its measured reach, and presets VCTRL
through the preset buffer's measured source over the logic's own wait; copies of the logic that
track the wrong way or not at all fail the drift rows at ff (`tests/test_tracking_faults.py`).

Rows not listed here are open and stand in `signoff/pending` with their reasons: the jitter
estimate, the drawn ring and its tap bench, the frequency monitor and its prescaler, the logic's
flow and the regulator's noise. The power figure leaves out the monitor. The planted faults were caught by their rows in the
same run: band_unit_weight gave -20.2 steps in band_dnl, band_step_pump one failure in
logic_bench, and pump_diode_half 3.79 to 4.05 MHz in bandwidth_high at every corner. The
clean-clone run took 60.7 minutes on 8 cores and 26041 CPU seconds (434 core-minutes), over the
plan's 45 minutes, since no run is shared between benches any more and the pump's samples run at
every corner; it stands in `signoff/pending` (`ci_time`), and each bench's CPU time is in
`doc/bench_cpu.md`.

## Use

The main job is the loop bench at the typical corner. It runs the settling run, with the
transistor bias, detector, pump, filter and regulator around a ring and divider fitted at the
corner, and then ten reference cycles of the whole loop on transistors started in lock. It prints
both runs' figures and draws `doc/lock_tt.png` and `doc/model_step_tt.png` from `build/loop_tt/`,
in about 1400 CPU seconds on two workers:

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
python3-venv where they are missing and runs `make -j2 check`, so the unit tests run beside the
sign-off. The whole transistor loop, about an
hour a corner, is `make loop-full CORNER=tt` and stays outside CI (`doc/loop_cpu.md`). `make
rtl-check` synthesises the logic with Yosys and fails on a latch or a warning.

## Repository

| Folder | Contents |
|---|---|
| cells/ | Leaf blocks, one hand-written SPICE subcircuit each |
| top/ | `dravik_core.spice`, which wires the leaves with estimated wire loads |
| rtl/ | `dravik_ctrl` in SystemVerilog, its Gray edge counter, and the generated ICP table with the gain check's bounds |
| model/ | The sampled loop model and the ICP table |
| benches/ | Block benches (ngspice decks), the swap script, and behavioural stand-ins under `benches/behavioural/` that never enter the IP |
| scripts/ | The oscillator, loop and model benches, block characterisation, the divider measurement, the measurement code and the plots |
| tests/ | Unit tests, the divider test, the logic's cocotb and Icarus benches, cases, and planted faults under `tests/faults/` |
| signoff/ | `dravik.toml`, the locked limits and `pending` |
| doc/ | Design review, notes on each block and bench, CPU record, crossed corners, failure notes and plots |
