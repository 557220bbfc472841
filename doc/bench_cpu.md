# CPU time of the benches

CI runs `make check`: the unit tests, the divider test with one ngspice process a core, and then
`signoff run signoff/dravik.toml`, which runs every bench at tt, ss and ff, each at -40 and
125 °C where its rows ask for both, and then reruns the row of each planted fault at every
corner. Every ngspice run has one thread. The machine is an 8-core Intel Xeon Processor at
2.00 GHz (`/proc/cpuinfo`), a virtual machine whose speed moves with its host's load.

## Clean-clone run

`.ci/run` in a clean clone of commit b5d6d73 with an empty HOME (2026-12-21) took 3932 s (65.5 minutes)
of wall time on 8 cores and 18,564 CPU seconds (309 core-minutes), read from /proc/stat (user, nice, system, irq and
softirq) over the run with nothing else running. That is over the plan's 45 minutes and 150
core-minutes (pending `ci_time`). The unit and divider tests took 5.8 minutes of wall time and the
specification rows 37 minutes.

The benches that report their own CPU gave the figures below, in CPU seconds for one corner, both
temperatures together. The machine ran eight benches at a time, and the loop bench runs its ring
fit and its two runs in parallel on top.

| Bench | tt | ss | ff | What it reports |
|---|---|---|---|---|
| osc | 1129 | 1181 | 1133 | ngspice, both temperatures |
| loop | 741 | 1344 | 1477 | ngspice and the script; tt from the bench alone with the cuts of the loop bench note (674 s in a run with a shorter ladder probe), 786 s before them |
| model | 623 | 507 | 779 | ngspice and the script |
| drift | 545 | 540 | 741 | ngspice, the script and cocotb |
| bank | 48 | 68 | 58 | ngspice, both temperatures |
| logic | 173 | | | 53 cocotb cases, no corner |

The fault pump_diode_half reruns bench model at every corner (665, 533 and 757 s at tt, ss and ff), band_unit_weight
reruns bench bank (172 s in all) and pump_tied reruns bench logic (162 s). The deck benches
(wcomp with 20 mismatch samples at tt, cp_preset, cp, ldo, pfd, outbuf, bias) report no CPU of
their own.

## Where the time went

The same benches cost about 1.5 times what the record of commit bc54c39 gave, on code that did
not change (bench osc 1129 to 1181 s a corner against 743 to 784 s), so the machine ran slower
than when that record was made. On top of that the calibration path added work:

- Benches model and drift measure the pump at eight compliance levels from rail to rail at every
  setting (88 operating points, about 55 s a temperature at tt), the preset's step, the
  regulator's dropout and, in drift, the tuning reach of the tracked bands.
- Bench loop carries the comparators with their preamplifiers, the pump's preset buffer and the
  logic's three kit flip-flops in both runs.
- Bench wcomp makes 15 decisions a run (about 24 s a run, 42 runs at tt), and the unit tests run
  the drift ramp on two patched copies of the logic (about 50 s each).

The largest parts, in the order they could be cut: the pump table's operating points (a DC sweep
per setting and direction in place of 88 separate points), the settling run's new devices, and
bench model's rerun under fault pump_diode_half.
