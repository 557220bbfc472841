# CPU time of the benches

CI runs `make check`: the unit tests, the divider test with one ngspice process a core, and then
`signoff run signoff/dravik.toml`, which runs every bench at tt, ss and ff, each at -40 and
125 °C where its rows ask for both, and then reruns the row of each planted fault at every
corner. Every ngspice run has one thread.

## Clean-clone run

`.ci/run` in a clean clone of commit 1689916 with an empty HOME (2026-12-21) took 2515 s of wall
time on 8 cores. The machine's CPU time over the run, read from /proc/stat with nothing else
running, was 13,065 s, or about 218 core-minutes, against the plan's 180. The unit and divider
tests took 169 s of wall time, the specification rows 1368 s and the three faults 952 s. An
earlier clean-clone run the same night, of commit 4f7f3d9 without the supply and bias wires on
the oscillator circuit, took 2225 s and 192 core-minutes, and its unit and divider tests, which
did not change between the two, took 112 s.

The benches that report their own CPU gave the figures below, in CPU seconds for one corner, both
temperatures together. The machine ran eight benches at a time, and the loop bench runs its ring
fit in parallel on top, so each took longer than alone.

| Bench | tt | ss | ff | What it reports |
|---|---|---|---|---|
| osc | 1107 | 1158 | 1071 | ngspice, both temperatures |
| loop | 755 | 736 | 810 | ngspice and the script |
| model | 476 | 314 | 641 | ngspice and the script |
| drift | 329 | 283 | 444 | ngspice, the script and cocotb |
| bank | 44 | 57 | 34 | ngspice, both temperatures |

The fault pump_diode_half reruns bench model at every corner, about 1430 s more, and the fault
band_unit_weight reruns bench bank, about 110 s. The deck benches report no CPU of their own. Their
figures come from `signoff sim` runs of each bench alone while it was built, and add up to about
2100 s over the three corners:

| Bench | tt | ss | ff | Source |
|---|---|---|---|---|
| cp and cp_preset | 178 | 163 | 173 | `doc/pump.md` |
| wcomp (20 samples at tt) | 434 | 26 | 26 | `doc/wcomp.md` |
| ldo | about 170 | about 170 | about 170 | ldo branch, 502 s for six runs |
| pfd | about 84 | about 84 | about 84 | ldo branch, 252 s for six runs |
| outbuf | under 60 | under 60 | under 60 | not timed separately |
| bias | 27 | 30 | 21 | pump branch |
| logic | 72 | | | 47 cocotb cases, no corner |

## Where the time went

Before this run CI took 72 minutes and about 400 core-minutes. The benches were cut as below;
each bench's own note has its checks against tighter runs.

| Bench | Before, a corner | After, alone | Cut |
|---|---|---|---|
| osc | 1600 to 1780 | about 800 | sweeps planned from probes at VLO and VHI, looser error under a ceiling of the fastest band's period over 30, shorter spacing and start-up runs (`doc/osc_bench.md`) |
| model | 1240 to 1530 | 270 to 530 | only the band entries that the search, the gain count and drift tracking read (`doc/loop_model.md`) |
| drift | 1070 to 1170 | 250 to 410 | the same, for the ramp at 562.5 MHz |
| loop | 920 to 1030 | 490 to 610 | the pair of bands that the search ends between, three fit points, a short transistor probe (`doc/loop_bench.md`) |
| cp | about 300 | 163 to 178 | the preset run in bench cp_preset without the static pump |
| wcomp | 1200 at tt | 434 at tt | trips found by a bisection and two short sweeps in one stopped run |
| fault band_unit_weight | about 4800 in all | about 110 in all | aimed at row band_dnl (bench bank) |

The budget is still missed by about 38 core-minutes in the last run (12 in the one before),
while the pump fault's rerun of bench model alone costs about 24. `ci_time` stands in `signoff/pending` until it is met.
