# CPU time of the benches

CI runs `make -j2 check`: the unit tests and the divider test (one ngspice process a core) beside
`signoff run signoff/dravik.toml`, which runs every bench at tt, ss and ff, each at -40 and 125 °C
where its rows ask for both, and then reruns the row of each planted fault at every corner. Every
ngspice run has one thread. The machine is an 8-core AMD EPYC (family 25, model 1,
`/proc/cpuinfo`), a virtual machine whose speed moves with its host's load.

Each bench runs its own simulations. No run is shared between benches or kept for a fault's
rerun, so benches model and drift each sweep the ring's bands at their corner as bench osc does,
and the fault on the pump's mirror reruns bench model whole at every corner. The long benches
run their own decks side by side, one folder and one thread a run: bench osc on three workers,
and the characterisation of benches model and drift on a pool of three across both temperatures.

## Clean-clone run

`.ci/run` in a clean clone of commit c31fd43 with an empty HOME (2026-12-22) took 3640 s (60.7
minutes) of wall time on 8 cores with nothing else running, and /proc/stat read 26041 CPU seconds
(434 core-minutes) over the run. The spec stage of the sign-off took 2859 s and the faults 754 s,
the rerun of bench model at three corners under pump_diode_half being most of it. That is over
the plan's 45 minutes, and it stands in `signoff/pending` as `ci_time`. On a 2-core machine the
same work would not finish within CI's 120 minutes.

## Benches

CPU seconds for one corner, both temperatures together, from the benches' own reports in the
clean-clone run of commit c31fd43. The machine ran eight benches at a time, and each long bench
runs its own pool on top, so these are CPU figures of a loaded machine. The deck benches report no
CPU of their own, so theirs is the user time of ngspice in `signoff sim` runs of the same decks
(commits 00cb8d1 for wcomp and bias, cc6b2fb for cp, 11c69e6 for cp_preset and start).

| Bench | tt | ss | ff | What it runs |
|---|---|---|---|---|
| osc | 1018 | 1063 | 1024 | 64 bands at three levels, start-up and spacing, at each temperature |
| model | 1005 | 1070 | 921 | its own band sweeps, the pump through the leg, filter, regulator, leg poles and preset, then the model over the ramp |
| drift | 1195 | 1250 | 1213 | its own band sweeps and blocks, then the logic in Icarus around the model for the 1 ms ramp |
| loop | 1396 | 1657 | 1484 | ring fit, the settling run from the release and the ten-cycle transistor run |
| bank | 44 | 60 | 40 | each ring node's admittance at the band codes |
| cp | 325 | | | 20 mismatch samples and the nominal run at each temperature, setting 1 at VLO, VPRE and VHI |
| cp_preset | 218 | | | preset hold and span with the logic's sequence |
| wcomp | 1893 | | | 20 mismatch samples and the nominal run at each temperature (tt alone carries samples) |
| bias | 384 for the three corners | | | Icp·R at VLO, VPRE and VHI and the start of IB_CP |
| start | about 62 | | | VCTRL from 0 V at EN_LDO, both temperatures |
| logic | 338 | | | 61 cocotb cases on the model, no corner |

Empty cells were not run alone. The unit and divider tests took 25 minutes of wall time beside the
sign-off, whose benches shared the cores with them.

## What costs the most

- Benches model and drift each sweep all 64 bands at both temperatures before their model runs,
  as bench osc does, which is about two thirds of each. The drift bench reads only the bands near
  562.5 MHz, so a sweep limited to the bands that its search and ramp reach is the first cut.
- The loop bench's two runs are about 1400 to 1850 s a corner, most of it the settling run.
- The mismatch samples of benches cp (120 runs over the three corners) and wcomp (42 runs at tt).
- The fault on the pump's mirror reruns bench model at three corners, about 3200 s.
