# CPU time of the benches

CI runs `make check`: the unit tests, the divider test with one ngspice process a core, and then
`signoff run signoff/dravik.toml`, which runs every bench at tt, ss and ff, each at -40 and
125 °C where its rows ask for both, and then reruns the row of each planted fault at every
corner. Every ngspice run has one thread. The machine is an 8-core AMD EPYC (family 25, model 1,
`/proc/cpuinfo`), a virtual machine whose speed moves with its host's load.

## Clean-clone run

`.ci/run` in a clean clone of commit edc55fa with an empty HOME (2026-12-21) took 1005 s (16.8
minutes) of wall time on 8 cores with nothing else running, and its process tree used 5294 CPU
seconds (88 core-minutes); /proc/stat read 5319 s over the run. The unit and divider tests took
2.2 minutes of wall time and the faults 61 s. The plan allows 45 minutes and 150 core-minutes.
Spread over two cores the same work is about 45 minutes, before the waits at the end of the run.

The machine is a virtual machine whose speed moves from run to run by more than the benches
differ. A clean-clone run of commit 4e83b02, with the same benches and figures, took 27.6 minutes
and 8385 CPU seconds of its process tree (140 core-minutes) while another simulation of up to two
ngspice processes shared the machine. Runs of earlier commits took 6133 to 8800 CPU seconds with
fewer benches. On the slow side the budget keeps about 7 % in hand.

The benches that report their own CPU gave the figures below, in CPU seconds for one corner, both
temperatures together, in the runs of edc55fa and, in brackets, of 4e83b02. The machine ran eight
benches at a time, and the loop bench runs its ring fit and its two runs in parallel on top. A run
that took its results from another bench's identical run (below) counts only in the bench that made
it.

| Bench | tt | ss | ff | What it reports |
|---|---|---|---|---|
| osc | 355 (543) | 366 (589) | 390 (625) | ngspice, both temperatures |
| loop | 559 (926) | 674 (1150) | 581 (932) | ngspice and the script |
| model | 95 (157) | 91 (145) | 59 (67) | ngspice and the script, the ramp's 13 ratios both ways in 1 °C steps included |
| drift | 38 (54) | 40 (53) | 63 (118) | ngspice, the script and cocotb |
| bank | 15 (20) | 22 (35) | 18 (32) | ngspice, both temperatures |

The settling run from the release is 232 to 355 cycles long, where the run from lock was 133 to
163 (doc/loop_bench.md), and it raised the loop bench by 180 to 430 s a corner in runs at the same
machine speed. The model's ramp costs about 20 s a corner, with
the numerical library held to one thread (the Makefile sets OMP_NUM_THREADS and
OPENBLAS_NUM_THREADS to 1): with its default threads the same evaluation took six times the CPU
for the same wall time.

The deck benches report no CPU of their own. Run alone at tt on commit 19e47c7 with the same
decks (`signoff sim signoff/dravik.toml BENCH --corner tt`, both temperatures, user and system
time of the command), they took: wcomp 837 s (20 mismatch samples at each temperature and the two
nominal runs), ldo 162 s, cp_preset 93 s, bias 44 s, pfd 33 s, cp 22 s, outbuf 5 s, and the
logic bench 76 s (53 cocotb cases, no corner). The divider test took 438 CPU seconds in 84 s with
eight workers, and the other unit tests about 130 s. All three faults together took 73 s of wall
time, since the rerun of bench model under pump_diode_half simulates again only the decks that
reach dravik_cp.

## Runs shared within a sign-off

`make signoff` points DRAVIK_RUN_CACHE at build/run_cache, emptied first, and scripts/spice.py
then runs a deck only once in the sign-off. The key (scripts/run_cache.py) holds the deck's own
lines, the digest of every project file it includes or names, and the text of only those
subcircuits that its instances reach, at any depth, taking the first definition of a name as
ngspice does. Kit files and ngspice are keyed by path, size and time. The store's path is
absolute, so a fault's copy of the project uses the same store, where its decks that reach the
patched cell key differently and are simulated. A second bench that asks
for a deck in flight waits for it. A hand run, with the variable unset, stores nothing.

- Benches model and drift take their band tables from the osc bench's own probes and sweeps, so
  the three benches share those runs at each corner and temperature.
- Benches model and drift share their block runs (pump table, filter, detector, preset, regulator
  step and dropout).
- The rerun of bench model under fault pump_diode_half simulates again only the decks that reach
  dravik_cp (the pump table, the detector and the preset). In the runs of 4e83b02 and edc55fa,
  over the ramp, it read 4.62 to 4.80 MHz in row bandwidth_high (model), which it must miss.

The run of 1b91514 took 152 runs from another bench's identical run. At tt, benches osc, model
and drift run together this way took 775 CPU seconds, against 1318 for the three run apart
before (`signoff sim signoff/dravik.toml osc model drift --corner tt -j 4`). The osc figures are
the same to the last digit, and bench model reads its bandwidths on the osc bench's sweeps
(doc/loop_model.md).

## Other cuts

- The pump table takes one DC sweep a setting and direction over the window's levels and the
  compliance levels, 8 cold operating points where there were 88 (doc/loop_model.md).
- The preset step runs under a 100 ns ceiling, the loop bench's settling probe stops at the first
  DIV edge, and its transistor run ends 0.3 of a period past its last REF edge (doc/loop_bench.md).

What is left is mostly the loop bench's settling and transistor runs, the osc bench's sweeps and
the comparator bench's 42 runs at tt, each of which measures what its rows need at the accuracy
that they need (doc/loop_bench.md, doc/osc_bench.md, doc/wcomp.md).
