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

Benches model and drift at tt were run again with `signoff sim signoff/dravik.toml BENCH --corner
tt -j 2` on the schematic blocks, before (commit 19e47c7) and after (commit 16c90f6) the pump
table's DC sweeps and the preset step's wider ceiling, each beside one other bench. Every row
figure and every printed block parameter stayed the same, and so did the case table of bench
model.

| Bench | tt before, CPU s | tt after, CPU s | Row figures before and after |
|---|---|---|---|
| model | 380 | 238 | bw_min_mhz 1.567, bw_max_mhz 2.619, peaking_db 1.216 |
| drift | 302 | 201 | 0 slips, 0.147 UI, no loss of lock, one band step, no window miss |

The unchanged band sweeps and probes of bench model took 224 CPU s in the run before and 173 s in
the run after, so part of the difference is the machine's load. Without them the rest of the
bench took 157 s before and 65 s after.

The fault pump_diode_half reruns bench model at every corner (665, 533 and 757 s at tt, ss and ff), band_unit_weight
reruns bench bank (172 s in all) and pump_tied reruns bench logic (162 s). The deck benches
(wcomp with 20 mismatch samples at tt, cp_preset, cp, ldo, pfd, outbuf, bias) report no CPU of
their own.

## Where the time went

The same benches cost about 1.5 times what the record of commit bc54c39 gave, on code that did
not change (bench osc 1129 to 1181 s a corner against 743 to 784 s), so the machine ran slower
than when that record was made. On top of that the calibration path added work:

- Benches model and drift measure the pump at eight compliance levels from rail to rail at every
  setting, the preset's step, the regulator's dropout and, in drift, the tuning reach of the
  tracked bands. In the clean-clone run the pump took 88 separate operating points, about 55 s a
  temperature at tt. It now takes one DC sweep a setting and direction, about 14 s for both
  temperatures.
- Bench loop carries the comparators with their preamplifiers, the pump's preset buffer and the
  logic's three kit flip-flops in both runs.
- Bench wcomp makes 15 decisions a run (about 24 s a run, 42 runs at tt), and the unit tests run
  the drift ramp on two patched copies of the logic (about 50 s each).

The largest parts left, in the order they could be cut: the settling run's new devices and bench
model's rerun under fault pump_diode_half.

## Runs shared within a sign-off

`make signoff` points DRAVIK_RUN_CACHE at build/run_cache, emptied first, and scripts/spice.py
then runs a deck only once in the sign-off. The key (scripts/run_cache.py) holds the deck's own
lines, the digest of every project file it includes or names, and the text of only those
subcircuits that its instances reach, at any depth, taking the first definition of a name as
ngspice does. Kit files and ngspice are keyed by path, size and time. Benches model and drift take
their band tables from the osc bench's own probes and sweeps, so the three benches share those
runs at each corner and temperature, and model and drift share their block runs too (pump table,
filter, detector, preset, regulator step and dropout). The rerun of bench model under fault
pump_diode_half simulates again only the decks that reach dravik_cp. A second bench that asks for
a deck in flight waits for it. A hand run, with the variable unset, stores nothing.

At tt, benches osc, model and drift run together this way took 775 CPU seconds, against 1318 for
the three run apart before (`signoff sim signoff/dravik.toml osc model drift --corner tt -j 4`).
The osc figures are the same to the last digit. Bench model reads bw_min_mhz 1.615, bw_max_mhz
2.630 and peaking_db 1.196 on the osc bench's sweeps, against 1.567, 2.619 and 1.216 on its own
(doc/loop_model.md), and bench drift a peak phase of 0.137 UI against 0.147 UI.
