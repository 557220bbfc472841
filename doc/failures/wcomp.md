# Window comparator failures

Each half of dravik_wcomp is a StrongARM comparator with an NMOS input pair (w = 20 um, l = 2 um,
sized for offset), a latch at l = 0.5 um and four precharge switches, followed by a set-reset latch
that holds the result between clocks. The HI half compares VCTRL with VHI and the LO half VLO with
VCTRL. Neither half needs a bias current, so IB only terminates the bias's IB_WC sink in a PMOS diode.

The wcomp bench sweeps VCTRL 6 mV either side of each threshold, up and back down in 1 mV for each
decision, and samples HI and LO with a kit flip-flop half a reference period after each clock edge.

## Hysteresis from the set-reset latch

The first cut drove a NAND set-reset latch straight from the StrongARM outputs. A NAND input's
capacitance depends on the state of the gate's other input, so the output that the latch held loaded
one side of the comparator more than the other. The trip going up and the trip going down were about
5 mV apart (tt, -40 C, schematic). Equal inverters now buffer both outputs into a NOR latch, and the
two trips lie within one sweep step of each other.

## Glitch at a slow decision

When VCTRL sits within a fraction of a millivolt of the trip, both StrongARM outputs fall together
for a while before the latch parts them, and both inverters can switch. The set-reset latch then
clears both outputs for a moment, and LO showed a pulse of about 0.6 ns before it settled (tt, -40 C,
schematic). The output is valid well within half a reference period, and the logic samples it later
through flip-flops, so this is left as it is. The bench therefore takes each decision from the
flip-flop's sample and the output's last crossing before that sample.
