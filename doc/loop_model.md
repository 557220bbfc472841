# Sampled loop model

The model (`model/loop_model.py`) steps the loop once a reference cycle, as the loop itself
does, from block parameters that `scripts/characterise.py` measures at the same corner. The
model bench (`scripts/pll.py model`, bench model in the sign-off configuration) runs that
characterisation and then evaluates the bandwidth and peaking rows over the 13 ratios.

## Equations

The state is the voltage V1 on C1, VCTRL on C2, VREG and the ring's phase. With the pump current
i constant between events, the filter and the regulator's pole obey

    C1 dV1/dt = (VCTRL - V1) / R
    C2 dVCTRL/dt = i - (VCTRL - V1) / R
    dVREG/dt = 2π fp (g VCTRL - VREG)

where g and fp are the regulator's measured gain and pole. The model solves these exactly in the
eigenvectors of the state matrix, so each interval costs three exponentials and no matrix
exponential at run time. The events are the REF and DIV edges and the ends of the reset pulse.

- The detector sets UP on a REF edge and DN on a DIV edge. Once both are set, UP and DN end after
  the measured in-phase widths of UP and DN. HOLD keeps both cleared.
- The pump drives its measured up or down current at the chosen setting, interpolated in VCTRL
  between VLO, VPRE and VHI, so the mismatch is the measured one.
- The ring runs at F(VREG / g), where F is the band's measured curve: the parabola through its
  frequencies at VLO, VPRE and VHI, and straight beyond them. Its phase is the integral of F over
  each interval, with F linear in VREG about the interval's start.
- The next DIV edge is where that phase reaches N plus the m tap advances past the last edge. The
  tap phases are ideal quarters, because the tap bench on the extracted ring is not built yet.
- PRESET ties VCTRL to VLO, VPRE or VHI, and C1 then charges through R.

Parameters between the two measured temperatures are linear in temperature, so `Loop.temp` can be
ramped during a run.

## Bandwidth and peaking

The bandwidth and peaking come from the model's linearised transfer function. We linearise one
reference cycle about lock: the charge Icp (tDIV - tREF) enters C2 at the REF edge, the filter and
regulator then evolve over the period through exp(A T), and the DIV edge moves by the extra ring
cycles over that period. This gives a four-state map from REF phase to DIV phase, evaluated on the
unit circle. The bandwidth is the -3 dB point against the response at DC, and the peaking is the
largest gain.

The tests check the map in three ways:
- the model's own time-domain response to a 0.01 UI sinusoid on REF agrees with it within 2 % at
  1 and 2.5 MHz, with a 2 % pump mismatch;
- with a slow loop and a regulator pole at 2 GHz it gives the continuous-time loop's bandwidth
  within 3 %, at two pump currents a factor of 2 apart;
- a 0.1 UI phase step starts at -0.1 UI and decays with that sign.

## Characterisation

Every block is simulated at the corner's process and supply, once at -40 °C and once at 125 °C,
through the corner's header with its temperature overridden.

| Parameter | How it is measured |
|---|---|
| VLO, VPRE, VHI | Operating point of the bias ladder (osc bench's start-up deck) |
| Pump up and down currents | Operating points at each of the four settings, VCTRL held at the measured VLO, VPRE and VHI |
| R, C1, C2 | Filter admittance at 1 kHz and 100 MHz |
| Regulator gain and pole | A 5 mV step on VCTRL with the ring running in the band nearest 562.5 MHz as the load. VCTRL and VREG are averaged over one ring period and fitted to the first-order equation above by least squares on its integral |
| Reset pulse | UP and DN widths with REF and DIV in phase, into the pump and filter |
| Band curves | Every band at VLO, VPRE and VHI, on the osc bench's sweep |

The band sweeps take most of the time, about 80 s of CPU each, six of them a corner.

## Cases

For each ratio and for each temperature extreme, the bench repeats the calibration as the logic
makes it: the six-step search at VPRE with the nearer of the bracketing bands, then the gain count
at VLO and VHI in that band and the pump setting from the ICP table. It then runs the loop at
both extremes with that setting held. At the other extreme the loop runs in the band that drift
tracking reaches, stepping while the locked VCTRL lies outside VLO to VHI. Each case is also run
with every setting that a count within its error picks: one edge in each of the two counts, and
5 % for a supply that moves the VDD-proportional window between the count and the run.

## Results

Model figures, from the sign-off runs of bench model on the schematic blocks with the present
pump (settings near 7, 9, 11 and 13 µA) and the provisional ICP table.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db | CPU s |
|---|---|---|---|---|
| tt | 2.537 | 5.162 | 3.104 | 598 |
| ss | 2.456 | 4.755 | 3.902 | 632 |
| ff | 2.589 | 4.875 | 1.766 | 485 |

Every corner misses bandwidth_high, and tt and ss miss peaking, because the present pump carries
about twice the current that the ICP table assumes (see the failure notes of the model bench).
The worst cases are all picked at one temperature extreme and run at the other.

| Corner | Figure | Case |
|---|---|---|
| tt | bw_min_mhz | N 11 m 0, searched at -40 °C (band 41, count 262), run at 125 °C in band 42, setting 1 as picked |
| tt | bw_max_mhz, peaking_db | N 11 m 0, searched at 125 °C (band 46, count 193), run at -40 °C in band 46, setting 3 as picked |
| ss | bw_min_mhz | N 11 m 3, searched at -40 °C (band 59, count 328), run at 125 °C in band 59, setting 0 as picked |
| ss | bw_max_mhz, peaking_db | N 9 m 2, searched at 125 °C (band 55, count 237), run at -40 °C in band 55, setting 2 as picked |
| ff | bw_min_mhz | N 10 m 2, searched at -40 °C (band 12, count 217), run at 125 °C in band 19, setting 2 as picked |
| ff | bw_max_mhz, peaking_db | N 9 m 1, searched at 125 °C (band 14, count 157), run at -40 °C in band 10, setting 3 as picked |

## Parameter sets for the logic bench

`python3 scripts/pll.py model --corner CORNER --write tests/cases/blocks_CORNER.json` writes the
measured set of each corner for the logic bench, which has no corners of its own. It runs the
same characterisation on a hand-run header (`scripts/spice.py`), and each file names the command
that made it.
