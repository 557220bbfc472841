# Loop swaps

The first closed loop runs on behavioural stand-ins of every leaf block. The blocks are then
replaced by their transistor cells one at a time, and the loop must still lock after each swap.
Every run is a schematic simulation at the typical corner (tt, 1.2 V, 27 C) made by
benches/loop_swap.py, at N = 11, m = 1 and ICP setting 1, against 562.5 MHz.

The runs up to the divider were made with the first version of that script, which drove every
code through a kit inverter. The script now builds its deck with scripts/loop.py, the whole loop,
where the static codes come through 2 kOhm and only REF, RSTB and HOLD switch through kit
inverters. The last swap, the ring, is the whole transistor loop, which was the loop bench until
the bench became two shorter runs and is now `make loop-full`.

## Testbench

The deck includes top/dravik_core.spice and, for each leaf, either benches/behavioural/NAME.spice
or cells/NAME.spice. The `--cells` option lists the blocks taken from cells/.

- REF is a 50 MHz PWL source with 100 ps edges behind a kit inverter (sg13g2_inv_1).
- Every code, RSTB and HOLD comes through a kit inverter from its own source.
- OUT drives a 1 pF spine of five 20 Ohm, 200 fF sections. The output frequency is taken at
  the far end.
- VCTRL is preset by .ic (0.70 V unless stated), RSTB is released at 10 ns, and HOLD is
  released 3 ns before the DIV edge that starts the run.
- A 90 ns probe run with HOLD kept high finds that DIV edge first, and warns if the next DIV
  edge is not 1 UI later. The first REF edge is then placed 0.1 reference UI after it (the
  `--step-ui` option), so the run starts with a pure phase step with DIV early.
- The largest time step is T/50 of the 562.5 MHz output (35.6 ps), with method=trap and one
  thread.

The script prints the REF-to-DIV phase error of every reference cycle and the output frequency
error over the last 32 reference cycles. A run counts as locked when that error is within
100 ppm (the specification's lock limit) and every REF edge of the window has a DIV edge
within half a period. Edge times and frequency come from scripts/measure.py.

The stand-in loop settles with a time constant near 0.75 us, so 3 us leaves about 10 ppm of
residual drift in the window. Once the pump, detector and filter are transistors, 1 us of loop
time costs about 15 minutes, and those runs start from a 0.02 UI step and stop at 1 us (see
below).

## Stand-ins

The stand-ins use B sources, XSPICE digital gates with bridges at VDD/2, and ideal R and C.
They are benches only and never enter the IP.

| Block | Stand-in |
|---|---|
| dravik_bias | VLO, VPRE, VHI at 0.554, 0.583, 0.6125 of VDD. IB_CP sinks VPRE / 70 kOhm, IB_LDO and IB_WC sink 10 uA |
| dravik_pfd | Two flip-flops and a reset AND, 200 ps reset pulse. HOLD forces reset |
| dravik_icpbias | A leg current of 7.0 uA/V times VREG less 0.48 V, through a 16 MHz pole, and 1.875 times it sunk at IB. A line through the cell's pump current at setting 1 at tt, 27 C (3.8 uA at VREG 0.80 V, 5.3 uA near lock) |
| dravik_cp | 7, 9, 11, 13 uA at 10 uA drawn from its square-law IBT diode, scaled by that current. A second diode takes IB. PRESET is a 1 kOhm switch to VLO, VPRE or VHI |
| dravik_lpf | 10 kOhm, 90 pF, 5 pF, internal node NZ as in the cell |
| dravik_ldo | VREG follows VCTRL through a 30 MHz pole |
| dravik_ring | Phase integrator, 562.5 MHz and 1 GHz/V at band 32 and 0.70 V, 1.53 % a band. Draws about 2 mA from VREG |
| dravik_phsel | One-hot pointer. TC at a CKSEL rise loads M, and each advance is made at the fall of the next phase |
| dravik_counter | Down counter N to 1. TC is high for the last cycle, and DIV is high for the two cycles after it |
| dravik_outbuf | Tanh buffer with 50 Ohm into the spine |
| dravik_wcomp | HI and LO follow VCTRL against VHI and VLO while the clock is high, unlatched and without kick |

The stand-in divider was checked open loop in a hand-run deck of the three stand-ins, with the
ring held at 0.70 V and band 32. It divides by 11.00, 11.25, 11.50 and 11.75 for m = 0 to 3.

## Swaps

The cells were still being written while these runs were made, and each run used the cell files
as they stood when it started. Every figure below is from the schematic at tt.

| Run | Transistor cells | VCTRL preset | Step | Length | Locked | Lock ppm | Mean phase error, last 32 cycles | ngspice transient |
|---|---|---|---|---|---|---|---|---|
| behavioural | none | 0.70 V | 0.1 UI | 4 us | yes | +9.3 | +0.0003 UI | 413 s, 277k points |
| bias | bias | 0.70 V | 0.1 UI | 3 us | yes | +8.1 | +0.0008 UI | 454 s, 208k points |
| bias_ldo | bias, ldo | 0.70 V | 0.1 UI | 3 us | yes | +13.9 | +0.0008 UI | 722 s, 208k points |
| through_cp | bias, ldo, outbuf, lpf, pfd, cp | 0.525 V | 0.02 UI | 1 us | yes | +95.5 | +0.0041 UI | 873 s, 93k points |
| through_counter | bias, ldo, outbuf, lpf, pfd, cp, phsel, counter | 0.525 V | 0.02 UI | 1 us | yes | +91.2 | +0.0030 UI | 1968 s, 93k points |
| ring | all (loop bench) | 0.700 V | 0.1 UI | 2.5 us | yes | +1.7 | about +0.004 UI | 3480 s wall |

The runs were made with these commands, from the work tree:

```
python3 benches/loop_swap.py --name behavioural --stop 4e-6
python3 benches/loop_swap.py --cells bias --name bias --stop 3e-6
python3 benches/loop_swap.py --cells bias,ldo --name bias_ldo --stop 3e-6
python3 benches/loop_swap.py --cells bias,ldo,outbuf,lpf,pfd,cp --name through_cp \
    --vctrl 0.525 --step-ui 0.02 --stop 1e-6
python3 benches/loop_swap.py --cells bias,ldo,outbuf,lpf,pfd,cp,phsel,counter \
    --name through_counter --vctrl 0.525 --step-ui 0.02 --stop 1e-6
```

Each run also has a probe of 90 ns with the loop held open, which took 8 to 20 s with the
stand-in detector and pump, 80 to 110 s with the transistor ones and 173 s with the transistor
divider.

### Behavioural loop

All stand-ins lock from the 0.1 UI step. The phase error crosses zero after about 12 reference
cycles, overshoots to +0.015 UI and decays with a time constant near 0.75 us (the slow pole
beside the 0.18 MHz zero). The residual spread of about 0.0017 UI (35 ps) over the last 32 cycles
comes from the XSPICE bridges, which place each digital edge on an analog time point.

### Bias

The bias cell swapped in with no change to the loop. Lock and settling match the stand-in run
within the bridge jitter, so IB_CP is close to its 10 uA (the stand-in pump scales with it).

### Regulator

The bias_ldo run used the regulator as a unity-gain follower and locked as before. The
regulator has since been given a gain of 4/3 (VREG = 4/3 VCTRL), which departs from the
interface, where VREG = VCTRL.

- The next run preset VCTRL to 0.70 V as before. Its probe showed DIV edges 0.707 UI apart, and
  VREG sat at 0.9325 V, so the stand-in ring ran near 795 MHz.
- The cause is the new gain. The stand-in ring keeps the interface (562.5 MHz at VREG = 0.70 V),
  so with this regulator the loop must sit at VCTRL = 0.525 V, below VLO.
- We preset VCTRL to 0.525 V for every later run. The stand-ins were left as the interface
  defines them. The interface or the regulator has to change before the transistor ring goes in,
  because the ring, the drift window and the pump headroom all assume one or the other.

### Output buffer, filter, detector and pump

These four went in together, because the detector and pump raise the cost of an iteration from
1.1 to 2.6 ms and a 3 us run would have taken about 45 minutes. The loop locked, but the run is
short. With a 0.02 UI step it overshoots to +0.0072 UI (36 % of the step, against 15 % on the
stand-ins) and is still settling at 1 us. The regulator gain of 4/3 raises the loop gain by the
same factor, which is the most likely cause, but the run does not separate it from the pump.
The 95.5 ppm is that residual drift and is close to the 100 ppm limit, so this run shows that
lock is held but does not measure the lock error. A 3 us run is needed for that figure.

### Selector and counter

The two divider cells went in together, since they share the TC handshake. The probe showed the
first DIV edge 5 ns after reset and the next one 1.0001 UI later, so the cells divide by 11.25
at the stand-in ring's 562.5 MHz. The loop locked with the same shape as the through_cp run
(overshoot +0.0060 UI, 91.2 ppm at 1 us, again the residual drift of a short run). The cost of an
iteration rose to 5.4 ms.

### Ring

The ring went in last, as the loop bench itself (`scripts/loop.py` under `signoff run`, in the
CI run of commit 70d052d). The bench searches the band at the corner (band 44 at tt), presets
VCTRL to 0.700 V and picks pump setting 0 from the measured gain of 1.82 GHz/V. From a 0.10 UI
step the loop locked, with 1.7 ppm over the last 32 reference cycles, and the phase error settled
within about 0.5 µs to a four-cycle pattern of +0.0035 and +0.0056 UI from the tap spacing. The
2.5 µs run took 3480 s. By then the regulator's gain of 4/3 was part of the design, so the
stand-ins' VCTRL of 0.525 V no longer applies.

## Simulation cost

The load of the devices dominates every run (86 to 90 % of the transient time). The cost of one
Newton iteration grew from 0.46 ms on the stand-ins (with 46 kit devices in the drivers) to 0.68
ms with the bias, 1.07 ms with the regulator, 2.6 ms with the detector, pump, filter and
buffer, and 5.4 ms with the divider. The machine was shared with other simulations, so these
times are indicative only.
