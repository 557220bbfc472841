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
  between VLO, VPRE and VHI and, outside the window, between its compliance levels from 0 V to
  the supply, so the mismatch and the loss of current near either rail are the measured ones.
  The table holds VCTRL and VREG settled together, so it carries the tracked leg's DC current.
- The legs copy the tracked current of dravik_icpbias, which follows VREG through two poles. Two
  more states follow VREG in turn,

      dW1/dt = 2π f1 (VREG - W1)
      dW2/dt = 2π f2 (W1 - W2)

  and the pump's current is the table's times L(W2 / g) / L(min(VCTRL, Vtop)), where L is the
  leg's measured current against the held VCTRL and Vtop the reach's top. In DC the factor is 1.
  While a pulse runs, VCTRL and VREG move and the leg lags them, so a long UP pulse runs high and
  a long DN pulse low, as the circuit does. Within a pulse the current is taken at both ends of
  steps of at most 2 ns (Heun's rule). Where the leg carries under 1 % of its current at VPRE
  (the regulator's start-up floor) the table alone gives the current. A set without the leg's
  fields keeps the three states and the table alone.
- VREG stops at the supply less the regulator's measured dropout. While it is held there the
  ring runs at the top of its curve, whatever VCTRL does.
- The ring runs at F(VREG / g), where F is the band's measured curve: the parabola through its
  frequencies at VLO, VPRE and VHI, and beyond each end a parabola that keeps the slope there and
  meets the band's measured frequency at the reach level (below). Its phase is the integral of F
  over each interval, with F linear in VREG about the interval's start. F is never read outside
  the measured range, and a read there stops the run with an error that names the band, the
  control voltage and the range.
- The next DIV edge is where that phase reaches N plus the m tap advances past the last edge. The
  tap phases are ideal quarters, because the tap bench on the extracted ring is not built yet. A
  divider held in reset gives no edge, to the logic or to the model's detector, and starts the
  pattern again when released.
- PRESET drives VCTRL from the selected level through the preset's measured source resistance Rp,
  so C2 follows at once and C1 through R, and the leg follows VREG as before:

      C2 dVCTRL/dt = (VLEVEL - VCTRL) / Rp - (VCTRL - V1) / R

## Limits of the blocks

A loop that tracks the wrong way, or not at all, drives VCTRL out of the window until the ring can
go no further. The model therefore carries what the blocks do there, each measured by the
characterisation at the corner and temperature.

| Limit | Measured as | Used as |
|---|---|---|
| Regulator dropout | VREG with VCTRL at the supply, the ring running in the band the search ends on for 562.5 MHz as its load, extrapolated from three 5 ns means over the last 15 ns of a 20 ns run | VREG at most the supply less the dropout |
| Pump compliance | Up and down currents at every setting at 0, 0.15, 0.3, 0.45, 0.7, 0.8, 0.9 and 1.0 of the supply | Interpolated between the levels, with the window's three |
| Tuning reach | Each band that the run can reach at two more control levels, the floor half a window (VHI - VLO) below VLO, and the top where g·VCTRL meets the supply less the dropout | The curves' ends |
| Preset source | VCTRL's settling from VPRE to VLO and then to VHI, 21.8 µs each, with the transistor bias, pump and filter, fitted by least squares to the equation above | Rp in the preset |

The ring reads its curve at VREG / g, which the dropout holds at or below the top, so the top is
never passed. The floor lies half a window below VLO. A band step moves the frequency by at most
about half the window's span (the band_step row against the window's 12 %), so after a step VCTRL
settles inside the window, and the floor leaves as much again for the loop's transient. Only a run
far outside the loop's working range (a stalled loop, or tracking that runs away downward) reaches
the floor, where it stops with an error rather than run on an invented curve. A whole window below
VLO the sweep found no whole cycle in bands 52 to 63 at ss and -40 °C.

The bench model measures the reach in no band, since its cases lock inside the window. The drift
bench measures it in the bands that tracking passes through from the search's end, at both
temperatures, and a set written for the logic bench measures it in every band.

## Gain counts behind the preset

The logic moves the preset to VLO, waits LEVEL_SETTLE_CYCLES (`model/icp_table.py`, the same
constant the RTL includes), counts DIV edges for 1024 cycles, then does the same at VHI. An end
band's recount first counts 128 cycles at VHI (band 63) or VLO (band 0) after the same wait. The
model's calibration takes each count from VCTRL's trajectory behind Rp from VPRE, settled by the
search, and not from the band table's value at the level (`loop_model.level_counts`, passed to
`gain_estimate.calibrate`). With the buffered preset, 1.6 to 2.2 kΩ at tt, the
time constant (R + Rp) C1 is about 1.1 µs, or 55 REF cycles, and the 256-cycle wait leaves the
counts within a fraction of an edge of the settled ones. The cocotb bench sees the same settling, because the model's preset
drives its own VCTRL.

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
| VLO, VPRE, VHI | Operating point of the bias ladder, the first time point of the osc bench's planning probe of band 0 |
| Pump up and down currents, leg current | One DC sweep for each of the four settings and each direction, VCTRL held in rising order at the measured VLO, VPRE and VHI and at the compliance levels, each point starting from the last. dravik_icpbias feeds the legs from the VREG of a dravik_ldo on the held VCTRL, with the core's wire loads (20 fF on VREG and on IBT), and an ammeter on IBT reads the leg. The ring is a resistor on VREG that draws its measured mean current (below) |
| Ring load | VREG over the ring's mean supply current, over the whole periods before the regulator's step, through an ammeter between the regulator and the ring's supply pin |
| Leg poles | The pump at setting 1 with UP held on into the filter through an ammeter, the regulator's input stepped by 20 mV at VPRE, followed for 500 ns. The current's response to VREG is fitted by least squares on the two time constants (held at least 1.2 apart), with the gain and offset solved at each |
| R, C1, C2 | Filter admittance at 1 kHz and 100 MHz |
| Regulator gain and pole | A 5 mV step on VCTRL with the ring running as the load, in the band that the search ends on for 562.5 MHz, 25 ns after the kick and followed for 35 ns under the osc bench's quick options. VCTRL and VREG are averaged over one ring period and fitted to the first-order equation above by least squares on its integral |
| Reset pulse | UP and DN widths with REF and DIV in phase, into the pump and filter, at the second pair of edges, the pump fed as in the pump table |
| Band curves | Every band at VLO, VPRE and VHI, on the osc bench's own probes and sweeps (below), and at the reach levels in the bands the run can reach |
| Dropout, preset source | As in the section on limits, the preset's pump fed as in the pump table |

### Bands measured

Every band is measured at VLO, VPRE and VHI at both temperatures by the osc bench's own probes and
sweeps (`osc.tuning`), in decks equal to the osc bench's at that corner and temperature. Each
bench runs its own: the osc, model and drift benches share no results.
The ladder levels are the first time point of the probe of band 0 at VLO. Beyond the window the
reach sweeps measure only the bands that a reader can reach: the bands that drift tracking visits
from the end of each search at the other temperature. Every other reach entry is left out (NaN,
and null in a saved set), and reading one raises an error that names the band. A saved set is
version 4 (section Parameter sets). Loading a set of another version fails and names the fields it
lacks.

Against the sweeps that the model bench planned for itself before, which settled each band as the
quick sweep does and timed it on the taps, the osc bench's sweeps time each band on the ring's
eight phases over 1.17 periods. At tt bench model then reads bw_min_mhz 1.615, bw_max_mhz 2.630
and peaking_db 1.196 against 1.567, 2.619 and 1.216 (`signoff sim signoff/dravik.toml osc model
drift --corner tt`, schematic blocks, model figures). A gain count moves by one edge for 0.1 % in
a level's frequency, which is about the spread of the sweeps themselves, so the cases move by a
few percent with any change in what a sweep holds.

### Run lengths

- The probes are the osc bench's planning probes, band 0 for 30 ns and band 63 for 15 ns under its
  quick options. Band 0 keeps the 50 ps ceiling. Under 100 ps it took a fifth fewer iterations,
  but its frequency moved by 0.6 %, and the sweeps planned from it read bands up to 0.3 % apart.
- The regulator's step runs under the quick options. The model's figures move by 0.6 % for 20 %
  in the pole. A shorter lead or span moves the fitted pole by up to 30 %, since VCTRL and VREG
  settle for about 20 ns after the kick. The step and the dropout keep the osc bench's 50 ps
  ceiling. Under 100 ps the pole moved by 6 % at tt and -40 °C.
- The detector's run ends at 24 ns, 2 ns after the second pair of edges. Its 20 ps ceiling stays,
  since 50 ps widens the pulses by 9 to 12 ps at tt and -40 °C.
- The pump deck sweeps VCTRL over the window's levels and the compliance levels together, one DC
  sweep a setting and direction, so 8 of its 88 points are cold operating points. Under reltol
  1e-6 the currents above 10 nA agree with separate operating points within 1.2e-7 of their value
  at tt, both temperatures, and the eight near 0.2 nA at the rails within 1e-12 A, ngspice's
  current tolerance. At the default tolerance a sweep's later points were up to 7e-5 off.
- The preset step runs under a 100 ns ceiling, since VCTRL settles within a few microseconds of
  each move and then sits flat. Against a 20 ns ceiling the fitted source moved from 1.617 to
  1.623 kΩ at -40 °C and from 2.151 to 2.154 kΩ at 125 °C (tt), within the fit's own error.

The figures on the ceilings and the pump deck come from the decks of bench model's run at tt on
commit 19e47c7 (`signoff sim signoff/dravik.toml model --corner tt`, schematic blocks), run again
by hand with only the one change.

## Cases

For each ratio and for each temperature extreme, the bench repeats the calibration as the logic
counts it, from the band table at that temperature (`model/gain_estimate.py`). The six trials and
the bracket count DIV edges over 128 REF cycles at VPRE, and the nearer band of the bracket is
taken as the logic takes it, by its count. The chosen band is then counted over 1024 cycles at
VLO and at VHI, each behind the preset's settling as described above. The calibration keeps the
two counts, their difference, the band and the bracket slope (the upper bracket count less the
lower, zero after an end-band search).

The pump runs at setting 1 from the tracked leg. The gain count is a check at calibration
(`icp_table.check`): a count difference below CHECK_LOW takes setting 2, one above CHECK_HIGH
setting 0, and band steps leave the setting (doc/loop_gain.md). The die then ramps from the
calibration's extreme to the other in 1 °C steps, and the loop is evaluated at every degree. At
each degree drift tracking steps the band one at a time, from where it was, while the locked
VCTRL lies outside VLO to VHI.

Each case is also run with every setting that the check gives for counts within their error. The
count difference may be off by one edge in each of its two counts and by 5 % for a supply that
moves the VDD-proportional window between the count and the run.

## Results

Bench model at each corner (`signoff sim signoff/dravik.toml model --corner CORNER`, schematic
blocks, model figures). The CPU time is the bench's process tree at that corner.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db | CPU s | Commit |
|---|---|---|---|---|---|
| tt | 2.011 | 2.166 | 1.070 | 893 | d5090f1, the check's upper bound at 392 |
| ss | 1.963 | 2.201 | 1.040 | 1069 | d5090f1 |
| ff | 1.989 | 2.115 | 1.192 | 1057 | d5090f1 |
| tt | 2.010 | 2.165 | 1.070 | 953 | 9069419, the pump's NMOS mirror resized by cc6b2fb |
| ss | 1.963 | 2.201 | 1.040 | 997 | c3f5113, the same mirror |

Every case of the three runs holds setting 1, as the check leaves it. No tt count with its error
passes 300, so the upper bound made no difference there. The narrowest and widest points and the
survey of the check are in doc/loop_gain.md. Each run took about 11 minutes of wall time, three
ngspice runs at a time, on a machine shared with other simulations.

## Planted fault

Fault pump_diode_half draws the pump's tracked diode XMPDT with 20 units in place of 41, so every
leg carries about twice its share of IBT. The bench sees it through its own pump table: setting 1
gives 9.71 µA at VPRE at tt and -40 °C against 4.75 µA. We applied the patch to a copy of commit
d5090f1 and ran bench model there at each corner (`signoff sim signoff/dravik.toml model --corner
CORNER` from the copy, schematic blocks, model figures).

| Corner | bw_min_mhz | bw_max_mhz | peaking_db | Rows missed | CPU s |
|---|---|---|---|---|---|
| tt | 3.570 | 3.881 | 1.838 | bandwidth_high | 982 |
| ss | 3.520 | 3.738 | 2.706 | bandwidth_high, peaking | 1103 |
| ff | 3.536 | 4.042 | 1.257 | bandwidth_high | 949 |

At 125 °C the doubled DN current falls short of UP at ss and ff (9.03 against 9.66 µA at ss,
14.6 against 18.0 µA at ff), which the table carries too.

## Bench cost

The bench's two temperatures run side by side, and every ngspice run of both (the osc bench's
probes and sweeps, and the block decks) goes through one pool of three workers, each run in a
folder of its own. The bench measures only what its rows read. The reset pulse, the dropout, the
leg's step and the reach sweeps enter only the time-domain model, so a bench run leaves them out
(NaN, and no leg poles), and a written set measures them all. At tt the osc bench's probes and
sweeps took 737 s of ngspice analysis of the bench's 893 CPU s, so the band tables are most of
the cost. Feeding the pump from the regulator and the leg costs about a minute of DC sweeps at each
temperature.

## Parameter sets for the logic bench

`python3 scripts/pll.py model --corner CORNER --write tests/cases/blocks_CORNER.json` writes the
measured set of each corner for the logic bench, which has no corners of its own. It runs the
same characterisation on a hand-run header (`scripts/spice.py`), and each file names the command
that made it. A set is version 4, which added the leg's currents and its poles. The leg's fields
come together or not at all, and a set without them runs the pump from its table alone.

The sets are regenerated whenever a block that the characterisation measures changes, and the
derived sets of the logic bench's special cases after them:

    python3 scripts/pll.py model --corner tt --write tests/cases/blocks_tt.json
    python3 scripts/pll.py model --corner ss --write tests/cases/blocks_ss.json
    python3 scripts/pll.py model --corner ff --write tests/cases/blocks_ff.json
    python3 tests/logic/make_cases.py

A whole set measures every band at VLO, VPRE and VHI and at the reach levels, at -40 and 125 °C.
The committed sets were written with one ngspice run at a time for each corner and the three
corners side by side. They took 33 to 41 minutes of wall time and 1790 to 2140 CPU s a corner (tt
2019 s, ss 2133 s, ff 1791 s) on a shared machine.

| Corner, °C | Setting 1 UP at VPRE | IBT at VPRE | Ring load | Leg poles |
|---|---|---|---|---|
| tt, -40 | 4.75 µA | 10.8 µA | 1.33 kΩ | 2.39 and 3.57 MHz |
| tt, 125 | 6.51 µA | 14.8 µA | 1.40 kΩ | 2.03 and 3.55 MHz |
| ss, -40 | 3.18 µA | 7.26 µA | 2.15 kΩ | 1.63 and 3.60 MHz |
| ss, 125 | 4.75 µA | 10.8 µA | 2.11 kΩ | 1.89 and 2.52 MHz |
| ff, -40 | 6.81 µA | 15.5 µA | 0.89 kΩ | 2.73 and 4.89 MHz |
| ff, 125 | 8.81 µA | 20.0 µA | 0.98 kΩ | 2.31 and 4.83 MHz |

These are schematic figures from the runs that wrote the committed sets (the regulator's VCTRL
held at VPRE). The sets hold dravik_cp as it stood at commit d5090f1, before cc6b2fb resized its
NMOS mirror, and are to be written again. UP at setting 1 is 0.44 of IBT everywhere, the 18 of 41 units that the mirror
gives, and IBT is the leg's current times 1.875. The leg's current rises by 1.29 to 1.49 times
from -40 to 125 °C at VPRE, which is what holds the loop gain while the ring's gain falls.
