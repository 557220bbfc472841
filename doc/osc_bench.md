# Oscillator and band capacitor benches

## Oscillator bench

Bench `osc` (`scripts/osc.py`) holds the bias, the regulator and the ring with the core's tap
loads: the selector, the counter in the spacing run, the output buffer with its spine, and the
core's wire loads on every core net in the circuit (the taps, PCLK, CKSEL, TC, VREG, VCTRL, the
ladder and the bias lines). It runs once at -40 °C and once at 125 °C at each corner. Every run logs its
own CPU time.

| Run | What it gives | Simulated |
|---|---|---|
| probes | ladder levels, and bands 0 and 63 at VLO and at VHI, which plan the sweeps | 30 ns at band 0, 15 ns at band 63 |
| sweep at VLO, VHI, then VPRE | every band's frequency and every tap's duty | 64 bands, each 0.25 periods to settle and 1.3 to measure, 0.5 more per changed bit past the second |
| spacing | quarter spacing with the selector rotating at N = 11, m = 1 | 4 ns, then 48 periods at 562.5 MHz |
| start-up at bands 0 and 63 | time from EN until every pair holds 0.6 V | 60 ns each |

The sweeps at VLO and VHI are planned from their own probes, since the period is straight in the
band code within about 1.5 %. The sweep at VPRE is planned from the geometric mean of the two
measured tables, which is 0.4 to 0.9 % slower than VPRE itself at tt. A band that still runs
past its window is swept again, as before.

### Simulator options

The sweeps and the spacing run take trtol 7 and reltol 3e-3. Each sweep's ceiling is its
shortest planned period over 30, at most 30 ps, and the spacing run's is 30 ps. The probes and the
start-up runs take the looser options under the 50 ps ceiling, since they only plan the sweeps or
time a swing to a tenth of a nanosecond. Before, every run took trtol 4 under 50 ps. We checked
the options on short runs at tt and -40 °C against trtol 1 under a 5 ps ceiling: bands 56 to 63
at VHI, bands 0 to 7 at VLO, and 27 periods of the spacing run at band 41.

| Options | Band 63 at VHI | Band 0 at VLO | Duty error, bands 56 to 63 | Spacing error | CPU, bands 56 to 63 | CPU, bands 0 to 7 |
|---|---|---|---|---|---|---|
| trtol 1, 5 ps (reference) | 1214.2 MHz | 259.24 MHz | 1.88 % | 0.99 to 1.02 % | 51 s | 117 s |
| trtol 4, 50 ps (before) | -0.43 % | -0.08 % | 2.50 % | 0.72 to 1.28 % | 29 s | 36 s |
| trtol 7, reltol 3e-3, 50 ps (probes, start-up) | -2.5 % | -0.11 % | 2.61 % | | 15 s | 20 s |
| trtol 7, reltol 3e-3, 30 ps (now) | -1.1 % | -0.05 % | 2.42 % | 1.03 % in the whole bench | 14 s | 24 s |
| trtol 7, reltol 3e-3, 20 ps | -0.35 % | -0.02 % | 2.08 % | 0.98 to 1.03 % | 17 s | 46 s |

Under the 50 ps ceiling the spacing error alternates between about 1.2 % and 0.75 % from one DIV
cycle to the next. The reference shows no such pattern, so the old figure of tap_spacing was up
to 0.3 % high. Under 50 ps with the looser options the step from band 62 to band 63 read 3.2 %
against the reference's 4.2 %, so each sweep keeps 30 steps a period at its fastest band. Its
error then grows smoothly towards the fast end, and a step reads at most about 0.2 % low there.
We tried running the slower bands of each sweep apart under 50 ps. That left a jump of up to 0.9 %
in the step between the two runs and saved no CPU time that the machine's load did not hide, so
each sweep is one run. Where ngspice cuts its step below a femtosecond the output repeats a time stamp, and the bench
keeps the last point of such a run.

### Settling

A normal band change settles within half a period to about 0.3 %. A carry reconnects the
capacitors of every lower bit, whose floating plates then discharge, and the ring runs up to
2.7 % off for a period and about 0.3 % off for two more at the carry into bit 5. The windows now
start 0.25 periods after a change and 0.5 periods later for each changed bit past the second,
where they started 0.4 and 1.0 before. At the carries into bits 4 and 5 this leaves up to about
0.2 % in that band's frequency, which moves the steps beside it, not the fast end, where the
largest step lies.

### CPU and figures before and after

CPU time on this machine moves by up to 40 % with its load: one sweep deck took 98 s in one run
and 135 s when run again later. The old figures are from the bench as it stood at commit
82b2bc0, the new from the bench as this note describes it, both on the schematic. The runs at tt
and 125 °C took the sweeps at VLO and VPRE under 30 ps, where the bench now takes about 37 and
33 ps. The number of time points written is a measure of the work that the load does not move.

| Run, ff, -40 °C | CPU before | CPU after |
|---|---|---|
| probes | 57 s | 48 s |
| three sweeps | 576 s | 259 s |
| spacing | 145 s | 50 s |
| start-up runs | 166 s | 34 s |
| whole bench | 944 s | 391 s |

| Corner, temperature | CPU before | CPU after | Time points before | Time points after |
|---|---|---|---|---|
| tt, -40 °C | 894 s | 382 s | 51,633 | 33,447 |
| tt, 125 °C | 832 s | 425 s | 49,027 | 37,530 |
| ss, 125 °C | 842 s | 380 s | 56,089 | 35,875 |
| ff, -40 °C | 944 s | 391 s | 51,012 | 31,945 |

A version that swept the slower bands apart ran at the same time as the old bench at ff and
-40 °C and took 0.44 of its CPU time. At tt both temperatures together now take 807 s
against 1726 s before. The ss runs at -40 °C and the ff runs at 125 °C were not made.

| Figure | tt, -40 °C | tt, 125 °C | ss, 125 °C | ff, -40 °C |
|---|---|---|---|---|
| fmin_mhz | 259.07 → 259.18 | 242.10 → 242.26 | 152.28 → 152.25 | 412.71 → 413.38 |
| fmax_mhz | 1208.5 → 1202.1 | 1031.5 → 1027.3 | 750.7 → 747.2 | 1653.4 → 1647.9 |
| band_step_pct | 4.360 → 4.338 | 4.123 → 4.233 | 4.758 → 4.764 | 3.814 → 3.629 |
| band_overlap_pct | 23.03 → 22.88 | 14.91 → 14.77 | 19.43 → 19.29 | 17.87 → 18.44 |
| duty_err_pct | 2.386 → 2.377 | 1.912 → 1.862 | 1.976 → 2.057 | 2.317 → 2.383 |
| spacing_err_pct | 1.284 → 1.030 | 1.256 → 1.171 | 1.635 → 1.616 | 1.000 → 0.746 |
| startup_ns | 19.64 → 19.65 | 13.69 → 13.70 | 23.99 → 24.00 | 12.70 → 12.73 |

The spacing error falls by 0.02 to 0.25 %, since the old ceiling's alternating pattern set it. At
ss and 125 °C the spacing run took band 59 at 575.7 MHz, since the VPRE table put it nearest
562.5 MHz, where the old bench took band 58.

The other figures move by less than the two benches' own errors against the reference: fmax reads
up to 0.5 % lower, and the largest step moves by up to 0.2 % either way, at the fast end, where a
band change leaves the ring up to 1 % slow for half a period and both benches measure within a
period and a half of it.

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
