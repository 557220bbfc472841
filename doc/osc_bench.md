# Oscillator and band capacitor benches

## Oscillator bench

Bench `osc` (`scripts/osc.py`) holds the bias, the regulator and the ring with the core's tap
loads: the selector, the counter in the spacing run, the output buffer with its spine, and the
core's wire loads on every core net in the circuit (the taps, PCLK, CKSEL, TC, VREG, VCTRL, the
ladder and the bias lines). It runs once at -40 °C and once at 125 °C at each corner. Every run
logs ngspice's analysis time and its Newton iterations, and the bench prints the CPU time of all
its ngspice runs at the end. Benches model and drift make their band tables with the same code
(`osc.tuning`), each in its own runs.

| Run | What it gives | Simulated |
|---|---|---|
| probes | ladder levels, bands 0 and 63 at VLO and band 63 at VHI, which plan the sweeps | 30 ns at band 0 under 100 ps, 15 ns at band 63 under 50 ps |
| sweep at VLO, VHI, then VPRE | every band's frequency and every tap's duty | 64 bands in a slow and a fast part, each band 0.25 periods to settle and 1.17 to measure, 0.5 more per changed bit past the second |
| spacing | quarter spacing with the selector rotating at N = 11, m = 1 | 4 ns, then 40 periods at 562.5 MHz |
| start-up at bands 0 and 63 | time from EN until every pair holds 0.6 V | 60 ns each, band 0 under 100 ps and band 63 under 50 ps |

The sweep at VLO is planned from its two probes, since the period is straight in the band code
within about 1.5 %. The sweep at VHI is planned from VLO's measured periods, scaled so that band
63 meets its probe at VHI. The ratio of the two periods is flat within 0.3 % up to band 60 and
falls by 1.5 % at band 63, so the other bands are planned 1.1 to 1.5 % long at tt. The sweep at
VPRE is planned from the geometric mean of the two measured tables, which is 0.4 to 0.9 % slower
than VPRE itself. These two sweeps take no margin on their plans, and the one at VLO takes 2 %. A
band that still runs past its window is swept again, as before. With the planted fault
`tests/faults/band_unit_weight.patch` applied to a copy of the tree, 13 bands at VLO ran slower
than planned at tt and -40 °C, were swept again, and the bench read a largest step of 40.4 % and
an overlap of -7.3 % in 409 CPU seconds.

### Runs side by side

Runs that need nothing from each other run side by side, each in a folder of its own under the
bench's folder and each with one thread. The bench keeps three workers: the two start-up runs
start at once beside the first probe, the two later probes run together, and so do the two parts
of each sweep. The sweep at VHI still waits for the one at VLO, and the one at VPRE for both, and
the spacing run for the table. `osc.tuning` called from another bench keeps a pool of two. The
analysis time that each run logs is ngspice's own, because the CPU time of the bench's child
processes mixes runs that overlap.

A hand run at tt and 27 °C (`python3 scripts/osc.py --workers 2`, schematic, commit 52f737b)
gave the same tuning table and figures, to the last digit, as the runs one after another of
commit 3dbe263, in 593 against 596 CPU seconds of ngspice and 8.0 against 10.6 minutes of wall
time, on a machine that other simulations loaded to about 14 processes.

### Sweep parts

Each sweep runs in two parts. The slow part runs from band 0 to the band planned nearest the
geometric mean of the end periods (band 41 at tt), and the fast part from that band to band 63.
Each part's ceiling is its shortest planned period over 30, so the slow bands get a ceiling near
twice the fast part's and each part's fastest band keeps 30 steps a period.

The ceiling's error follows the steps a period, so it jumps where the parts meet. Band 41 at tt
and -40 °C reads 489.2 MHz at the slow part's end and 492.7 MHz at the fast part's start, 0.7 %
apart. The step and overlap figures therefore take every pair of adjacent bands from one part,
which the shared band allows. The table and the figures fmin and fmax take the shared band from
the fast part.

The number of time points alone overstates the saving. A slow band under the larger ceiling takes
about 5.5 Newton iterations a point where a fast one takes 4.1, and its edges still cut the step.
The first 60 ns of the slow part at VLO (tt, -40 °C) took 6970, 5970, 5220 and 4850 iterations
under ceilings of 36.6, 50, 68.5 and 100 ps. Looser options in the slow part gave little: reltol
5e-3 and trtol 12 each saved about 6 % of its iterations, and gear took 24 % more.

### Timing on the ring's phases

The four taps rise a quarter period apart, so a window of 1.25 periods is the least that holds two
rising edges of one tap whatever its phase. Their falling edges add nothing, since each tap falls
as its opposite tap rises. The sweeps therefore time each band on the differences of the ring's
four pairs and their negatives, eight phases an eighth of a period apart, so 1.125 periods hold a
whole cycle of one of them. The window is 1.17 planned periods. Each tap's duty is its mean high
interval in the window times the band's frequency. On the same waveforms this reads within 0.2 %
of the old measurement from whole high and low intervals, 0.02 % on average, over 135 windows of
a tap at VLO and VHI (tt, -40 °C).

### Operating points

Every run first found its operating point by gmin stepping, about 650 iterations or 2.7 s. The
first probe's solution, less the nodes that the kick or the deck set and the ladder resistor,
now goes into every later probe and sweep as .nodeset lines, and their operating points take 40
to 50 iterations. The solution does not move by more than 0.3 mV on any node. The start-up runs
find their own, because the nodesets turned the selector's latch over when tried there, and the
spacing run finds its own, because the probes have no counter.

### Spacing window

The counter leaves reset at 2 ns and gives its first rising DIV edge near 9.4 ns, and the selector
takes the next tap at each falling DIV edge, near 21.8, 41.7, 61.6 and 81.5 ns at tt. The window
now ends 40 periods after the 4 ns run-in, near 78.7 ns, where it ended after 48. It still holds
four rising DIV edges and each of the four taps for at least eight periods. Cut at 78.7 ns, the
old runs' waveforms at tt give the same spacing error at both temperatures (1.0296 and 1.1623 %).
A 40 ps ceiling saved a quarter of the run's time points but let the error of single cycles
scatter by 0.1 %, and the worst read 1.114 % against 1.030 % at -40 °C, so the run keeps 30 ps.

### Simulator options

The sweeps and the spacing run take trtol 7 and reltol 3e-3. The probes and the start-up runs
take the same options under 50 ps, and band 0's under 100 ps, since they only plan the sweeps or
time a swing to a tenth of a nanosecond. Band 0's start at tt and -40 °C reads 19.75 ns under
100 ps, 19.67 ns under 50 ps and 19.69 ns under 25 ps. We checked the options of the first cut on
short runs at tt and -40 °C against trtol 1 under a 5 ps ceiling: bands 56 to 63 at VHI, bands 0
to 7 at VLO, and 27 periods of the spacing run at band 41. Those figures come from the circuit
before the core's wire loads went in.

| Options | Band 63 at VHI | Band 0 at VLO | Duty error, bands 56 to 63 | Spacing error | CPU, bands 56 to 63 | CPU, bands 0 to 7 |
|---|---|---|---|---|---|---|
| trtol 1, 5 ps (reference) | 1214.2 MHz | 259.24 MHz | 1.88 % | 0.99 to 1.02 % | 51 s | 117 s |
| trtol 4, 50 ps | -0.43 % | -0.08 % | 2.50 % | 0.72 to 1.28 % | 29 s | 36 s |
| trtol 7, reltol 3e-3, 50 ps (probes, start-up) | -2.5 % | -0.11 % | 2.61 % | | 15 s | 20 s |
| trtol 7, reltol 3e-3, 30 ps (sweeps, spacing) | -1.1 % | -0.05 % | 2.42 % | 1.03 % in the whole bench | 14 s | 24 s |
| trtol 7, reltol 3e-3, 20 ps | -0.35 % | -0.02 % | 2.08 % | 0.98 to 1.03 % | 17 s | 46 s |

Under the 50 ps ceiling the spacing error alternates between about 1.2 % and 0.75 % from one DIV
cycle to the next. Under 50 ps with the looser options the step from band 62 to band 63 read 3.2 %
against the reference's 4.2 %, so each part keeps 30 steps a period at its fastest band. Where
ngspice cuts its step below a femtosecond the output repeats a time stamp, and the bench keeps
the last point of such a run.

### Settling

A normal band change settles within half a period to about 0.3 %. A carry reconnects the
capacitors of every lower bit, whose floating plates then discharge, and the ring runs up to
2.7 % off for a period and about 0.3 % off for two more at the carry into bit 5. The windows
start 0.25 periods after a change and 0.5 periods later for each changed bit past the second. At
the carries into bits 4 and 5 this leaves up to about 0.2 % in that band's frequency, which moves
the steps beside it, not the fast end, where the largest step lies. After the kick, band 41 at
VLO (tt, -40 °C) holds its period within 0.2 % from 6 ns on, so the 10 ns run-in of each part
stays.

### Check against the reference

We ran bands of the current circuit under trtol 1 and a 5 ps ceiling, with the windows of the
old bench: at tt and -40 °C bands 55 to 63 at VLO and at VHI, bands 36 to 46 at VLO across the
parts' shared band, and bands 0 to 5 at VLO, and at ss and -40 °C bands 58 to 63 at VLO, where
the old bench found its largest step. Both benches' figures are from their runs side by side
below.

| Figure, tt, -40 °C | Reference | Old bench | New bench |
|---|---|---|---|
| band 0 at VLO (fmin) | 259.28 MHz | -0.05 % | -0.22 % |
| band 63 at VHI (fmax) | 1213.15 MHz | -0.89 % | -0.77 % |
| bands 55 to 63, VLO and VHI | | -0.54 to -1.04 % | -0.56 to -0.97 % |
| bands 36 to 40 at VLO | | -0.18 to -0.32 % | -0.66 to -0.73 % (slow part) |
| bands 41 to 46 at VLO | | -0.18 to -0.33 % | +0.06 to -0.31 % (fast part) |
| largest step of bands 55 to 63 | 4.14 % | 4.26 % | 4.32 % |
| steps of bands 0 to 5 | 1.04 to 1.24 % | within 0.03 % | within 0.03 % |
| steps of bands 36 to 46 | 1.98 to 2.50 % | within 0.15 % | within 0.14 %, pairs in one part |
| smallest overlap, bands 55 to 63 | 23.03 % | 22.88 % | 22.77 % |
| duty error, bands 55 to 63 at VHI | 2.02 % | 2.30 % in the whole bench | 2.56 % at band 63 |
| step from band 62 to 63 at VLO, ss, -40 °C | 4.76 % | 5.33 % | 4.96 % |

The fast part runs under the same ceiling as the old sweep, and a band there reads up to 0.3 %
differently from one run to the next as the steps fall differently on its edges, so its steps
move by up to 0.4 % and its duty by up to 0.3 %. The largest step and the duty error read high
against the reference in both benches, since each takes the worst of many such readings.

### CPU and figures before and after

CPU time on this machine moves by 25 % and more with its load, so the old bench (commit 4ccc3e2)
and the new one ran side by side, one process each, one temperature of one corner at a time, on
the schematic. The Newton iterations of the transient runs do not move with the load, and leave
out the operating points. Both temperatures together took 892, 1200 and 939 CPU seconds at tt, ss
and ff before, and 648, 927 and 750 after, 23 % less in all. The iterations fell by 21 % and the
time points by 31 %.

| Corner, temperature | CPU old | CPU new | Iterations old | Iterations new | Time points old | Time points new |
|---|---|---|---|---|---|---|
| tt, -40 °C | 493 s | 329 s | 144,017 | 113,251 | 33,414 | 23,015 |
| tt, 125 °C | 399 s | 319 s | 137,390 | 108,500 | 32,889 | 22,716 |
| ss, -40 °C | 599 s | 472 s | 154,875 | 119,486 | 36,510 | 23,714 |
| ss, 125 °C | 601 s | 455 s | 147,677 | 113,319 | 35,884 | 23,449 |
| ff, -40 °C | 490 s | 408 s | 140,938 | 114,851 | 32,032 | 23,084 |
| ff, 125 °C | 449 s | 342 s | 133,799 | 108,489 | 31,455 | 22,610 |

| Figure | tt, -40 °C | tt, 125 °C | ss, -40 °C | ss, 125 °C | ff, -40 °C | ff, 125 °C |
|---|---|---|---|---|---|---|
| fmin_mhz | 259.16 → 258.72 | 242.15 → 241.74 | 147.75 → 147.57 | 152.25 → 152.08 | 413.30 → 412.83 | 362.14 → 361.61 |
| fmax_mhz | 1202.3 → 1203.8 | 1028.1 → 1029.0 | 822.5 → 822.7 | 748.8 → 748.0 | 1644.6 → 1647.1 | 1341.0 → 1342.6 |
| band_step_pct | 4.263 → 4.325 | 4.234 → 4.240 | 5.329 → 4.974 | 4.845 → 4.886 | 3.729 → 3.761 | 3.556 → 3.593 |
| band_overlap_pct | 22.88 → 22.77 | 15.19 → 14.89 | 31.84 → 31.62 | 19.35 → 19.30 | 17.93 → 17.93 | 12.34 → 12.10 |
| kvco_mhz_per_v | 2078 → 2083 | 1533 → 1536 | 2735 → 2744 | 1981 → 1990 | 1614 → 1614 | 1203 → 1203 |
| duty_err_pct | 2.305 → 2.558 | 1.767 → 2.115 | 2.390 → 2.287 | 2.017 → 2.007 | 2.275 → 2.459 | 1.996 → 1.876 |
| spacing_err_pct | 1.030 → 1.030 | 1.162 → 1.162 | 1.363 → 1.363 | 1.615 → 1.615 | 0.747 → 0.747 | 0.828 → 0.828 |
| startup_ns | 19.67 → 19.75 | 13.64 → 13.63 | 40.67 → 40.73 | 24.75 → 24.77 | 12.72 → 12.71 | 8.10 → 8.03 |

The spacing error does not move, since the shorter window still holds the worst cycle. The
largest step moves by up to 0.06 % except at ss and -40 °C, where the old bench's 5.33 % came from
one reading at VLO (4.73 and 4.54 % at VPRE and VHI) and the new bench reads 4.96 to 4.97 % at all
three, against 4.76 % in the reference. fmin reads 0.1 to 0.2 % lower from the slow part's coarser
ceiling. The duty error moves by up to 0.35 % either way, within its scatter from run to run. The
start-up times move by up to 0.07 ns, from band 0's coarser ceiling.

The first cut of this bench (from commit 82b2bc0, on the circuit without the core's wire loads)
took tt from 1726 to 807 CPU seconds for both temperatures, with the looser options under
ceilings of the fastest band's period over 30, the probes at VLO and VHI, and shorter spacing and
start-up runs.

## Band capacitor bench

Bench `bank` (`scripts/bank.py`) holds the same circuit with VCTRL on VPRE through the filter's
resistor, the band inputs through kit inverters and the core's wire loads, and finds its operating
point at the ring's balance. Each of the eight ring nodes meets an S-parameter port through
100 nF. One S-parameter point at 562.5 MHz at each of the codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31,
32 and 63 gives the short-circuit admittance of every node. With the other nodes grounded by
their ports the ring's loop is open, so the admittance holds the node's own capacitance, and the
switched part is the band bank. The band inputs are stepped with alter between the points.

The figure dnl_lsb is the differential nonlinearity of the largest magnitude over the carries
2^k - 1 to 2^k (k = 0 to 5) and the eight nodes, in units of the average step
(C(63) - C(0))/63, with its sign.

### Limit of row band_dnl

The ring's period is nearly proportional to its node capacitance, so a carry step of 1 + DNL
average steps moves the frequency by 1 + DNL times the nominal step there. The band plan's
largest nominal step is 3 %, at the fast end, and row band_step allows 6 %, so DNL up to +1
keeps band_step met at every carry. Below -1 the carry runs backwards and the bands fall out of
order, which the successive approximation of the band search does not allow. The row is
therefore -1 to +1 LSB.

| Corner | DNL at -40 °C | DNL at 125 °C | CPU, both temperatures |
|---|---|---|---|
| tt | -0.345 | -0.328 | 32 s |
| ss | -0.284 | -0.259 | 56 s |
| ff | -0.400 | -0.387 | 40 s |

Every node gives the same figures. The DNL falls with each higher bit, from about +0.04 at the
first carries to the worst at the carry into bit 5 (tt, -40 °C: +0.04, +0.04, -0.06, -0.14, -0.25
and -0.34 for k = 0 to 5). The planted fault
`tests/faults/band_unit_weight.patch`, applied to a copy of the tree, reads -20.1 LSB at tt, -20.0
and +20.1 at ss and -20.2 at ff, at both temperatures, in 113 s for all six runs. Row band_step
caught it before by rerunning bench osc at every corner, about 4800 s.
