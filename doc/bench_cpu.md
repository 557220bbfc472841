# CPU time of the benches

CI runs `make check`: the unit tests, the divider test with one ngspice process a core, and then
`signoff run signoff/dravik.toml`, which runs every bench at tt, ss and ff, each at -40 and
125 °C where its rows ask for both, and then reruns the row of each planted fault at every
corner. Every ngspice run has one thread. The figures below are CPU seconds of one bench at one
corner, both temperatures together, from `signoff sim` runs of that bench on the schematic while
it was built, unless a row says otherwise.

| Bench | What it runs | tt | ss | ff | Source |
|---|---|---|---|---|---|
| osc | bias, regulator and ring with the core's tap loads; 64 bands at VLO, VPRE and VHI, the spacing run and the start-up runs, at -40 and 125 °C | 1584 | 1601 | 1594 | ring branch, commit b93c819 |
| loop | block runs, ring fit, settling run, ten-cycle transistor run | 650 | 578 | 722 | loopfb branch before the ring merge |
| model | block runs and 64-band sweeps at -40 and 125 °C, then the model over 13 ratios | 1040 | 657 before the ring merge | 1151 | merged design, commit a244016 (ss not rerun) |
| drift | the same characterisation, then the logic under cocotb for the 1 ms ramp | 1071 | 684 before the ring merge | 1174 | merged design, commit a244016 (ss not rerun) |
| cp | pump currents at every setting and level, and the preset run | 287 | 314 | 276 | pump branch |
| bias | ladder, pump current times R, start-up | 27 | 30 | 21 | pump branch |
| ldo | two ring copies, regulator small signal, noise, dropout | about 170 | about 170 | about 170 | ldo branch, 502 s for all six runs |
| pfd | reset pulses and gain near zero phase | about 84 | about 84 | about 84 | ldo branch, 252 s for all six runs |
| wcomp | offset sweep and decision time; 20 mismatch samples at tt | 1198 with samples | about 50 | about 50 | ldo branch, 46 runs |
| outbuf | inverter chain into the 1 pF spine | under 60 | under 60 | under 60 | not timed separately |
| logic | 47 cocotb cases of dravik_ctrl around the model, no corners | 78 | | | cocotb branch |
| reset | Icarus reset test, no corners | 1 | | | logic branch |

| Other work in CI | CPU seconds | Source |
|---|---|---|
| divider test (`tests/test_divider.py`, 19 cases at tt and ss) | 564 to 587 | counter branch, two runs |
| unit tests | about 20 | |
| fault band_unit_weight (reruns row band_step, bench osc, at every corner) | about 4800 | estimate from bench osc |
| fault nearest_band_swapped (reruns row logic_bench) | about 78 | estimate from bench logic |

The sum is about 21,000 CPU seconds, or 350 core-minutes, against the plan's 180. The pump's planted fault (`tests/faults/pump_diode_half.patch`, aimed at row bandwidth_high) would rerun bench model at every corner, another 55 core-minutes, so its entry waits in `signoff/pending`. On 8 cores that
is at least 43 minutes of wall time, and more in practice, since the longest single runs (the osc
sweeps at one temperature, about 13 minutes each) set the tail. The osc bench and its planted
fault are nearly half of the total, because the taps now carry the selector, the counter and the
output buffer as in the core. Benches model and drift each sweep every band at both
temperatures with the same loads. The budget is not met, and `ci_time` stands in `signoff/pending` until it is.

In the clean-clone run of commit 3beb712 (`.ci/run`, 2026-12-20) the benches that report their
own CPU gave the figures below, in CPU seconds of ngspice and the script for one corner. The
machine ran eight benches at a time, so each took longer in wall time than alone, and bench drift
stopped at its 20-minute time-out at every corner while characterising at 125 °C.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc (ngspice only, both temperatures) | 1691 | 1767 | 1778 |
| loop | 1020 | 918 | 1033 |
| model | 1387 | 1534 | 1240 |
