# Loop swap failure notes

## Stand-in nodes merged with ports

The first stand-ins named internal nodes after their ports in lower case (up and UP in the pump,
en and EN in the bias and regulator, cksel and CKSEL in the selector, p0 and P0). ngspice folds
node names to lower case, so each pair was one node. The selector failed at parse time because
its dac_bridge then drove its own input. The pump and the bias would have run with a behavioural
source fighting the port.

- Every internal node now has a name that no port has in any case (up_on, enable, cksel_d, ph0).

## Unloaded bias sink made the matrix singular

The loop core routes IB_WC nowhere, because the window comparators sit outside it. The stand-in
bias drove that node with a current source and nothing else, and the operating point stopped
with a singular matrix at xcore.ib_wc.

- Each stand-in sink has 1 GOhm of drain leakage to VSS. The transistor bias has a real drain
  there and needs nothing.

## Preset VCTRL wrong after the regulator gained 4/3

With the regulator cell at a gain of 4/3, the loop preset to VCTRL = 0.70 V started with VREG at
0.9325 V. The stand-in ring, which keeps the interface value of 562.5 MHz at VREG = 0.70 V, then
ran near 795 MHz, and the probe showed DIV edges 0.707 UI apart instead of 1 UI.

- We preset VCTRL to 0.525 V (0.70 V times 3/4) whenever the regulator cell is in the loop. The
  stand-ins still follow the interface (VREG = VCTRL).

## Swap runs too long for 3 us

Once the detector, pump, filter and buffer were transistors, one Newton iteration cost 2.6 ms and
a 3 us run would have taken about 45 minutes (5.4 ms and about 100 minutes with the divider).

- We start those runs from a 0.02 UI step instead of 0.1 UI and stop at 1 us. The residual drift
  then stays under 100 ppm, which shows that lock is held, but the ppm figure is the drift of an
  unsettled run and not the lock error.
