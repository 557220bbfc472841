# CPU time of the benches

CI runs `make check`: the unit tests, the divider test with one ngspice process a core, and then
`signoff run signoff/dravik.toml`, which runs every bench at tt, ss and ff, each at -40 and
125 °C where its rows ask for both, and then reruns the row of each planted fault at every
corner. Every ngspice run has one thread.

## Clean-clone run

`.ci/run` in a clean clone of commit bc54c39 with an empty HOME (2026-12-21) took 1641 s of wall
time on 8 cores, against the plan's 45 minutes. The machine's CPU time over the run, read from
/proc/stat with nothing else running, was 9012 s, or about 150 core-minutes, against the plan's
180. The unit and divider tests took 120 s of wall time, the specification rows 950 s and the
three faults 543 s. A second clean-clone run, of commit 1e5ea65, which changes only documents and
the pending list, gave the same figures in 1512 s and about 138 core-minutes. A third, of commit
1dc96e7, where the oscillator circuit's regulator enable carries the core's wire load, took 1664 s
and about 156 core-minutes; README.md's figures come from it. The run before this round's cuts,
of commit 1689916, took 2515 s and about 218 core-minutes.

The benches that report their own CPU gave the figures below, in CPU seconds for one corner, both
temperatures together. The machine ran eight benches at a time, and the loop bench runs its ring
fit in parallel on top.

| Bench | tt | ss | ff | What it reports |
|---|---|---|---|---|
| osc | 743 | 784 | 764 | ngspice, both temperatures |
| loop | 654 | 649 | 703 | ngspice and the script |
| model | 327 | 213 | 364 | ngspice and the script |
| drift | 162 | 148 | 276 | ngspice, the script and cocotb |
| bank | 35 | 48 | 35 | ngspice, both temperatures |

The fault pump_diode_half reruns bench model at every corner, 243, 187 and 351 s, and the fault
band_unit_weight reruns bench bank, 101 s in all. The deck benches report no CPU of their own.
Their figures come from `signoff sim` runs of each bench alone while it was cut, and add up to
about 1500 s over the three corners:

| Bench | tt | ss | ff | Source |
|---|---|---|---|---|
| cp_preset and pfd | about 90 | 117 | 101 | `doc/pump.md`, `doc/pfd.md` |
| cp | 9 | | | |
| ldo | 124 to 160 | 158 | 154 | `doc/ldo.md` |
| wcomp (20 samples at tt) | 539 | 22 | 24 | `doc/wcomp.md` |
| outbuf | 5 | | | |
| bias | 20 | | | |
| logic | 72 | | | 47 cocotb cases, no corner |

CPU time on this machine moves by up to 25 % from run to run with the host's load, so each
bench's cut was measured against the old bench run beside it, and by its time points and Newton
iterations.

## Where the time went

| Bench | A corner before | After, alone | Cut |
|---|---|---|---|
| osc | 1071 to 1158 in CI | 648 to 927 | each sweep in a slow and a fast part under its own ceiling, bands timed on the ring's eight phases, three probes, operating points from the first probe, a 40-period spacing window (`doc/osc_bench.md`) |
| model | 314 to 641 in CI | 206 to 396 | the osc bench's band settling and planning probes, and only the deciding level in the bands that tracking passes (`doc/loop_model.md`) |
| drift | 283 to 444 in CI | 211 to 364 | the same settling and probes |
| loop | 736 to 810 in CI | 664 to 764 | a 1 ns ceiling in the settling run; its tolerances and the transistor run stay, since looser ones moved the lock figure (`doc/loop_bench.md`) |
| cp_preset | 141 at tt | 54 | the hold read from 0.1 to 0.6 µs |
| pfd | 94 at tt | 33 | one 70 ns run for the three cases |
| ldo | 138 at tt | 124 to 160 | the window from 20 ns and one noise sweep |
| wcomp | 434 at tt | 539 | the core's decision clock, 160 ns high and 160 ns low, which costs more (`doc/wcomp.md`) |
| divider test | 538 in all | 446 | time steps and run lengths by what each case reads (`doc/counter.md`) |

The budget now holds with about 30 core-minutes to spare for the drawn ring's and the monitor's
benches.
