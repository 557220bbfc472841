# Ring oscillator failures

## Ring far slower than the band plan

The plan asks for about 560 MHz at a mid code and 1 GHz at band 63 with VREG at 0.70 V (tt, 27 C). Our first
cut reaches about 570 MHz at band 63 and about 330 MHz at band 32, from schematic runs with VREG forced
to 0.70 V and a kick on node 1. The cause is self-loading at a low supply. At 0.70 V the kit's lv NMOS
gives about 66 uA/um and the lv PMOS about 29 uA/um at minimum length, so a stage with its latch, the next
stage's gates and the switch junctions settles in about 220 ps whatever its width. Scaling the devices up
only moves the limit towards that figure.

- Widening the stage does not help once its own capacitance dominates.
- A weaker latch is faster but leaves the ring stuck at power-up (below).
- This is open. The likely fixes are a higher regulated supply or a ring with fewer loads on each node,
  and both change the architecture.

## PMOS at twice the minimum length

With every device at 0.26 um the ring ran at 227 MHz in band 63. The lv PMOS at 0.26 um gives only
16 uA/um at 0.70 V. We put the PMOS at minimum length and kept the NMOS at 0.26 um, which at this supply
carries more current than at 0.13 um (the halo implant raises the short device's threshold).

## Common-mode latch at power-up

From all nodes at 0 V with VREG ramping up, the four stages form an even loop for the common mode, and the
ring settles with both nodes of each pair high or both low. With the latch at 0.4 or 0.5 of the stage that
state was stable, and the ring had not started after 30 ns. At 0.6 the pair latch splits the state and the
ring starts. In a symmetric schematic the split grows from rounding error, so the simulated start-up time
is longer than in silicon, where mismatch and noise give a much larger seed.

## Tap level shifter stuck

The first level shifter used 1 um NMOS and 0.3 um minimum-length PMOS. With only VREG on the NMOS gates the
PMOS won, and P0 stayed low. With 2 um NMOS and 0.8/0.4 um PMOS it worked at tt, ss and ff, and a skewed
output inverter brought the duty to 49 % in band 63 at tt. At ss and -40 C (VDD 1.14 V, VREG 0.70 V) the
shifter stuck again while the ring itself ran at 319 MHz. The NMOS is now 3 um and the PMOS 0.5/0.6 um,
which switches at every corner and temperature we tried.

- The duty is still open. The shifter's internal node rises through the weak PMOS and falls through the
  strong NMOS, and the skewed output inverter (5 um NMOS, 0.25 um PMOS) only partly corrects it. Band 63
  gives 64 % at tt, 54 % at ss and -40 C, and band 0 gives 57 % at ff and 125 C, against 50 +- 3 %.
- A shifter that is symmetric by construction (both outputs used, or a second latch stage) is the next step.

## Band switch junctions

With 0.3 um for the bit 0 switch, the drain junctions of the open switches in series with their MIM caps
cost 10 % of the band 63 frequency. The bit 0 switch is now at the 0.15 um minimum width and the others
scale with their cap.

## Operating point of the bias

The bench's operating point warned of a singular matrix at an internal node of the bias ladder before gmin
stepping converged. A nodeset on VLO, VPRE and VHI at their nominal fractions of VDD removes it.

## Range at the corners

Band 63 with VREG at VHI of the slow corner (0.698 V) runs at 440 MHz at ss and 125 C, and at about
305 MHz at ss and -40 C, so the range row cannot be met at the slow corner with this ring. Band 0 at ff
(VREG 0.698 V) runs at 325 to 356 MHz, well under 450 MHz. These come from single-band schematic runs with
VREG forced, not from the osc bench.

## Regulator start-up

With the regulator enabled at t = 0, VREG first fell to about -0.25 V and then took longer than 250 ns to
pass 0.25 V. The osc bench therefore enables the regulator at the operating point and measures the ring's
start from all ring nodes held at 0 V, not from a VREG ramp.

## Tuning at tt and the bench's run time

The osc bench at tt and 27 C (schematic, `python3 scripts/osc.py` outside signoff) gives 184 MHz for band 0
at VLO and 631 MHz for band 63 at VHI. The largest step is 2.5 % and the smallest overlap 35 %. The overlap
is far above the plan's 10 % because the gain through VREG is about 2.5 GHz/V rather than 1 GHz/V, and
562.5 MHz is reached only in bands 61 to 63 (band 63 at VREG 0.709 V).

The run took 22.6 min of CPU on one core, 4 min for each control voltage. That is over the bench's
20 min allowance, so signoff will stop it. The next step is fewer time points for each band, or one
ngspice process for each control voltage.

# Second cut, with the regulator at a gain of 4/3

The regulator now makes VREG = 4/3 VCTRL, so the ring runs from 0.84 to 1.03 V over the corners and the
drift window. The notes below are about this cut. Unless a run is named, the figures come from single
schematic runs of the ring with VREG forced and the band code held, 25 ns from a kick on node 1.

## First-cut sizes run twice too fast

With the first cut's stage (8 um PMOS, 4 um NMOS) band 63 ran at 1.26 GHz at tt and 0.933 V, and band 0 ran
at 722 MHz at ff, -40 C and 0.931 V, against the 450 MHz that band 0 must stay under at VLO. The PMOS at
0.26 um, which we wanted for flicker, went the other way. Band 63 then gave only 626 MHz at ss, -40 C and
VHI (0.931 V). We kept the PMOS at 0.13 um, left the NMOS at 0.26 um, and shrank the stage to 3.8 um and
1.9 um. The band capacitors did not change, so they are now a larger share of each node, and the range
grew from 2.5 to 3.6 to 1 at tt.

## Range against the band step

The corners spread the ring more than the band plan allowed for. At the same VREG of 0.931 V (VHI at ss,
VLO at ff), band 63 at ss and 125 C runs at 0.74 of tt and band 0 at ff and -40 C at 1.43 of tt. Covering
450 to 600 MHz with some room at both ends therefore needs a range of about 3.5 to 1. With binary weights
the step at the fast end is then near (3.5 - 1) / 63, so the largest step is about 4.5 % rather than the
plan's 3 %. We chose the margin above 600 MHz, which the extracted ring will use up, over the smaller step.

- In the forced-VREG runs, band 63 at ss, 125 C and 0.931 V gives 774 MHz, and band 0 at ff, -40 C and
  0.931 V gives 413 MHz.
- The step is uneven at the carries. The 47 to 48 step is 0.9 % and the 48 to 49 step 3.8 % at VLO (tt),
  because each MIM's perimeter adds a little more than its binary share.

## Tap duty at a 0.93 V ring supply

The first cut's shifter gave 56 to 57 % duty in band 63 at 0.93 V. Its output node falls through the
NMOS but rises only after the other side has fallen and turned its load on. We now share one
differential shifter between the two nodes of a pair and use both of its outputs (P0 and P180 from
nodes 1 and 1b), with a weak latch across the two outputs. This halves the shifters, so the cell stays at
140 devices with the latch included.

Symmetry alone does not fix the duty. The shifter's two fast edges are both falling edges, and turning a
falling edge into a pull-down always takes one inversion more than turning it into a pull-up, so each
tap still falls about one device delay late. We skewed the output inverter (1 um PMOS, 2 um NMOS), which
brought the duty to 49.1 to 49.8 % over tt, ss and ff at both temperatures in the forced-VREG runs. A 2 um
shifter load stopped the taps switching at tt.

## Tap shifter stuck at ss, -40 C and VLO

The first osc run at ss stopped at -40 C with every band short of edges at VLO. The ring itself was
still running at VREG 0.842 V, but the taps had stopped after about ten cycles. With only 0.84 V on its
gate at ss and -40 C, the 2 um shifter NMOS barely beat its 1 um load, and the charge kick of a band change
left the shifter latched. The shifter is now 3 um against a 0.8 um load. The taps then switch through a
band sweep at ss and -40 C at VLO, and the duty in the forced-VREG runs is 50.1 to 50.5 %.

- The forced-VREG runs at a fixed band did not show this, because the shifter held on as long as
  nothing disturbed it. A band sweep is needed to see it.
- A netlist with the new sizes on only one half of each shifter (3 um and 0.8 um against 2 um and 1 um)
  gave 8.9 % duty error at ss and 125 C and stuck again at -40 C. The two halves must stay identical.

## Bench run time

Each time point costs 13 to 19 ms, and 93 % of that is device evaluation in the PSP models, so the number
of time points sets the run time.

- A fixed 40 ps step gave 3.5 min for one control voltage, and 20 ps would be needed for 0.3 % at 1 GHz.
- trtol 2 with a 200 ps ceiling was within 0.3 % of a 10 ps run, but it rejected a third of its steps
  and the whole run took 10.3 min.
- trtol 4 with a 50 ps ceiling halved that. It reads 0.8 % slow at 1 GHz and 0.15 % slow at 280 MHz
  against 10 ps, which is smooth across adjacent bands and on the safe side for fmax.
- Each band is now timed from whichever tap completes a cycle first, and the duty from every tap with a
  whole high and low interval, so the window is 1.3 periods rather than two periods of P0.
- The final bench takes 5.3 to 5.9 min a run at tt and 4.8 to 5.3 min at ff on one core. At ss the ring
  is slower, so the same number of periods covers more time, and a run takes up to 9.5 min. That is
  inside the bench's 20 min but over the 5 min we aimed at.

## Settling after a carry

With 0.4 periods of settling, bands that follow a change of three bits or more read up to 0.9 % slow
(band 48 at VLO, tt) against a run with longer dwells. The capacitors connected by the carry have floating
plates that discharge through their switches in the first period. Those bands now settle for one more
period for each bit past the second.

- Against a run with every dwell doubled (`python3 scripts/osc.py --dwell 2`, tt and 27 C), the 192
  frequencies differ by 0.08 % rms and by at most 0.38 % (band 50 at VHI). Seven of them differ by more
  than 0.2 %, all above 600 MHz and with both signs, and none follows a carry. We read these as the time
  step's error, which moves with where the steps fall in the fast bands, rather than as
  settling. A tighter trtol would close it at about twice the run time.

## Operating point of the sweep

With the kick on node 1 the operating point hit a singular matrix at the regulator's divider, and only
source stepping converged, which the run treats as a failure. A nodeset on VCTRL and VREG at their
expected values removes it.

## Sweep plan against a wrong weight

The sweep's dwell for each band is planned from band 32's frequency and a capacitance model. With bit 4
drawn at unit size (tests/faults/band_unit_weight.patch), 35 bands at VLO ran slower than the plan and the
bench stopped with an error rather than a figure. Sweeping the whole control voltage again with longer
dwells still left one band short after three tries. The bands whose window held no whole cycle are now
swept again on their own, with a dwell from the edges they did show, so that the band_step row reports
such a fault. With the patch applied, `python3 scripts/osc.py` at tt and 27 C swept 34 bands again once and
gave a band_step of 40.6 % and an overlap of -10.5 %.

## Gain through the regulator

The plan asks for about 1 to 1.5 GHz/V from VCTRL near 562.5 MHz at tt. Band 44 gives 562.5 MHz at VCTRL
0.701 V (VREG 0.934 V) at tt and 27 C, and it moves from 498 to 627 MHz across the window, which is
1.83 GHz/V from VCTRL (1.37 GHz/V from VREG). Over the corners the figure runs from 1.18 GHz/V (ff, 125 C)
to 2.70 GHz/V (ss, -40 C). Near 0.93 V the ring moves by 2.4 % for 10 mV of VREG,
and the regulator's gain of 4/3 adds a third, so this is open. The loop model must take the measured
figure, and the ICP choice has to cover the larger spread.

## Figures of this cut

From `signoff sim signoff/dravik.toml osc` at each corner (schematic), and `python3 scripts/osc.py` at tt
and 27 C for the middle row. doc/tuning_tt.png is drawn from the three tt runs. Kvco is dF/dVCTRL of the
band nearest 562.5 MHz, and the duty error is the worst distance from 50 % over the four taps, every band
and the three control voltages.

| Corner | Temp (C) | fmin (MHz) | fmax (MHz) | Step (%) | Overlap (%) | Kvco (GHz/V) | Duty error (%) | Start (ns) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 254.4 | 1177 | 4.43 | 22.8 | 2.07 | 1.20 | 2.8 |
| tt, 1.2 V | 27 | 247.1 | 1104 | 4.63 | 19.5 | 1.83 | 0.83 | 3.0 |
| tt, 1.2 V | 125 | 238.7 | 1006 | 4.17 | 15.0 | 1.50 | 0.80 | 2.5 |
| ss, 1.14 V | -40 | 144.7 | 801 | 5.04 | 31.4 | 2.70 | 1.76 | 7.7 |
| ss, 1.14 V | 125 | 149.7 | 732 | 4.87 | 19.4 | 1.89 | 1.05 | 4.7 |
| ff, 1.26 V | -40 | 406.6 | 1614 | 4.09 | 18.3 | 1.58 | 1.32 | 1.8 |
| ff, 1.26 V | 125 | 358.5 | 1325 | 3.72 | 12.0 | 1.18 | 0.89 | 2.1 |

Every osc row is met at every corner and temperature. The margins are 22 % above 600 MHz (ss, 125 C) and
10 % under 450 MHz (ff, -40 C). The largest step, 5.0 % at ss and -40 C, is the open point against the
plan's 3 %.

# Third cut: node-2 output tap, wire loads and the MIM unit

## Output buffer on P0

The output buffer hung about 6 um of gate on P0 alone, behind the tap's 1 um output PMOS. At ss and
125 C the rising edges of the four taps were 388, 442, 455 and 484 ps apart against 442 ps, an error of
3.05 % of the period on the schematic. The buffer now takes PCLK, the tap of the node-2 pair, which was a
dummy. The four selector taps now carry the selector and 40 um of wire each, and no more.

## Wire loads on the ring nodes

The ring nodes carried no wire. With the floorplan's estimate of about 50 um (10 fF) on each node, band
63 at ss and 125 C fell from 883 to 756 MHz, and band 0 at ff and -40 C from 430 to 412 MHz (single-band
runs with VREG forced to 0.931 V, schematic). The first cut's sizes would have left band 63 near
625 MHz, about 4 % over 600 MHz against the 20 % we keep for extraction.

- Widening the stage by 1.5 and the caps by 1.3 held band 63 at 737 MHz but put band 0 at ff and -40 C at
  445 MHz, 1 % under the range_low limit.
- Halving the off-state drain of the band switches (0.105 um a unit) gained about 4 % at band 63.
- The stage at 1.6 and the unit at 1.14 x 1.78 um (1.55 times the old area) give 759 MHz and 413 MHz in
  the same runs. The largest step at ss and -40 C (band 62 to 63 at 0.842 V) is 5.0 %.

## Operating point with the core's tap loads

With the selector, the counter and the output buffer on the taps, the bench's operating point failed at
tt and -40 C. A kick on node 1 alone leaves the other stages near their mid-rail balance, and from there
the output chain's gain and the counter's dynamic nodes stalled gmin and source stepping. The bench now
holds every ring node at one instant of a cycle, sets the taps and the output chain on the rails that
follow, and keeps the counter in reset for the first 2 ns.

## Selector load on the taps

The selector connects the tap it passes to the multiplexer's internal nodes and the CKSEL driver's
gate, so that tap carries more load than the other three. With the divider at N = 11 and m = 1 the extra
load rotates with the pointer. In a run at tt and 27 C (575 MHz) the pattern of spacing errors changes
each time the pointer moves and holds within about 0.1 % while it stands, and the worst error of each
pattern is 0.9 to 1.3 % of the period. This takes most of the budget before extraction and mismatch. A stronger tap output stage or a
buffer inside the selector for each tap would remove it.

## Start-up from the regulator's enable

The start-up run now enables the regulator at 1 ns with VREG and every ring node at 0 V. At tt and 125 C
VREG first dips to -0.09 V, starts to rise at about 40 ns, and the ring starts at 71 ns when VREG
reaches about 0.8 V. VREG then overshoots to 1.12 V against 0.93 V. The ring itself needs only a few ns
once VREG is up, so the row ring_startup (50 ns) is set by the regulator's start. At ss and -40 C VREG
was still under 0.1 V 95 ns after EN, and the ring did not start within the 100 ns run.

## Figures of this cut

From `signoff sim signoff/dravik.toml osc` at each corner and temperature (schematic). The spacing is the
worst quarter spacing at the taps with the divider at N = 11 and m = 1, in the band nearest 562.5 MHz at
VPRE, whose frequency is given. A start-up marked as over 100 ns means that some pair had not held 0.6 V
by the end of the run, so the bench printed no figure.

| Corner | Temp (C) | fmin (MHz) | fmax (MHz) | Step (%) | Overlap (%) | Kvco (GHz/V) | Duty error (%) | Spacing (%) | At (MHz) | Start, band 0 / 63 (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 259.0 | 1210 | 4.49 | 22.8 | 2.08 | 2.25 | 1.26 | 564.9 | over 100 / over 100 | 818 |
| tt, 1.2 V | 125 | 242.1 | 1031 | 4.27 | 14.8 | 1.53 | 1.88 | 1.22 | 568.0 | 71.2 / 65.6 | 766 |
| ss, 1.14 V | -40 | 147.8 | 826 | 4.91 | 32.0 | 2.75 | 2.46 | 1.61 | 554.2 | over 100 / over 100 | 835 |
| ss, 1.14 V | 125 | 152.3 | 750.5 | 4.75 | 19.4 | 1.92 | 1.99 | 1.63 | 552.1 | over 100 / 90.8 | 766 |
| ff, 1.26 V | -40 | 413.3 | 1653 | 3.72 | 18.1 | 1.60 | 2.32 | 1.01 | 562.0 | 79.7 / 75.3 | 842 |
| ff, 1.26 V | 125 | 361.8 | 1346 | 3.56 | 12.2 | 1.21 | 1.97 | 1.00 | 562.0 | 51.4 / 48.3 | 752 |
| ff, 1.14 V (crossing) | 125 | 303.6 | 1156 | 3.65 | 13.6 | 1.45 | 1.95 | 1.01 | 562.9 | 55.3 / 51.8 | 701 |

The crossing at ff, 1.14 V and 125 C was run as `--corner ff --at vdd=1.14 --at temp=125`. The slow
and cold crossing (ss, 1.14 V, -40 C) is the ss row at -40 C. The ss and 125 C row comes from an
earlier revision of the bench, which took the bias levels from a separate operating point and had no
shunt on the nodes. The others are from the committed bench.

Every range, step, overlap, spacing and duty row is met. Band 63 at ss and 125 C keeps 25 % over
600 MHz, and band 0 at ff and -40 C stays 8 % under 450 MHz. Row ring_startup is missed everywhere,
by the regulator's start. The bench now takes 13 to 14 min of CPU at each temperature, about 26 min a
corner, against about 20 min before, because the selector, the counter and the output buffer add about
160 devices and the start-up runs are four times longer.

## Tap spacing under a 50 ps step ceiling

Under trtol 4 and a 50 ps ceiling the spacing run's error alternated between about 1.2 % and 0.75 %
from one DIV cycle to the next, at tt, -40 °C and band 41. A run with trtol 1 under a 5 ps ceiling gave
0.99 to 1.02 % in every cycle, so the pattern came from the time step, and row tap_spacing read up to
0.3 % high. A 20 ps ceiling with trtol 7 and reltol 3e-3 gave 0.98 to 1.03 %. The spacing run now takes those
options under a 30 ps ceiling, and bench osc reads 1.03 % there.
The note on the oscillator bench has the runs.

## Oscillator circuit without the supply and bias wires

The oscillator circuit, which benches osc, model, drift and loop use for the ring, put the core's
wire loads on the taps, PCLK and CKSEL only. VREG (20 fF), VCTRL (16 fF), TC, the ladder and the
bias lines had none, so the regulator's step and the ring's start-up ran on lighter nodes than in
the core. Bench bank added three of them by hand.

- The circuit now reads the core's wire load for every core net it holds, and bench bank takes
  them from it.
