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

RESULTS_TABLE

Rows not listed here are open and stand in `signoff/pending` with their reasons. They are the
sampled loop model with its bandwidth, peaking and agreement rows, the jitter estimate, the drawn
ring and its tap spacing, the drift tracking, the logic with its monitor, reset test and flow, the
window comparators and the prescaler. The power figure leaves out the frequency monitor, because
the prescaler and the monitor logic are not built yet.

## Use

The main job is the typical closed-loop run on transistors. It writes `doc/lock_tt.png`, the
lock transient, from its run folder `build/loop_tt/`:

    make loop

The tests are the unit tests of the measurement code, the divider test at all 13 ratios, and the
whole sign-off:

    make check

`make check` needs `signoff`, the project's sign-off tool, on the path, together with ngspice 45
and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `.ci/run` installs the Python packages into `build/venv` and runs `make check`.
The loop bench runs about 50 minutes a corner, and the three corners run in parallel.

## Repository

| Folder | Contents |
|---|---|
| cells/ | Leaf blocks, one hand-written SPICE subcircuit each |
| top/ | `dravik_core.spice`, which wires the leaves with estimated wire loads |
| benches/ | Block benches (ngspice decks), the swap script, and behavioural stand-ins under `benches/behavioural/` that never enter the IP |
| scripts/ | The oscillator and loop benches, the divider measurement, the measurement code and the plots |
| tests/ | Unit tests of the measurements, the divider test, and planted faults under `tests/faults/` |
| signoff/ | `dravik.toml`, the locked limits and `pending` |
| doc/ | Design review, loop notes, CPU record, failure notes and plots |
