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
562.5 MHz is reached only in bands 61 to 63 (band 63 at VREG 0.709 V). doc/tuning_tt.png is drawn from
that run.

The run took 22.6 min of CPU on one core, 4 min for each control voltage. That is over the bench's
20 min allowance, so signoff will stop it. The next step is fewer time points for each band, or one
ngspice process for each control voltage.
