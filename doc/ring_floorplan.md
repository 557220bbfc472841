# Ring floorplan

This is the floorplan we use to estimate the wire loads of dravik_ring until the ring is drawn. The
drawn ring and its extraction will replace every figure here.

## Arrangement

The four stages sit in a 2 x 2 cluster of tiles, and the ring runs once around the cluster, so every
stage drives the next one over the same distance. Each tile holds one stage pair with its latch and the
level shifter and output inverters of that pair's taps. A tile is about 14 um wide and 12 um tall.

Each ring node has its own bank of six MIMs, one for each band bit. The banks of stages 1 and 2 stand
above the cluster and those of stages 3 and 4 below it, each bank next to the tile that drives it. Every
MIM sits on its own Metal5 bottom plate, enclosed by 0.6 um (MIM.c), so the plates of a bank are about
1.4 um apart. A bank is a column about 6 um wide and 36 um tall, with bit 0 at the foot next to the
stage:

| Bit | Units | MIM (w x l, um) | Area (um2) | Place in the bank |
|---|---|---|---|---|
| 5 | 32 | 4.56 x 14.24 | 64.9 | far end |
| 4 | 16 | 4.56 x 7.12 | 32.5 | fourth row |
| 3 | 8 | 4.56 x 3.56 | 16.2 | third row |
| 2 | 4 | 2.28 x 3.56 | 8.1 | second row, beside bit 1 |
| 1 | 2 | 1.14 x 3.56 | 4.1 | second row |
| 0 | 1 | 1.14 x 1.78 | 2.03 | foot |

The unit is 1.14 x 1.78 um, above the 1.30 um2 that MIM.f asks for, and every bit keeps its binary
weight in area. The ring node connects to the top plates, and the switch to the bottom plate, so the
bottom plate's parasitic sits on the switched side. The band switches sit beside their bank.
Four banks side by side at a 7 um pitch take 28 um, the width of the cluster. The ring is therefore
about 28 um wide and 100 um tall, with the six band drivers along one side.

## Wire loads

The loads are plain capacitors at 0.2 fF/um, the rate used across the core.

| Net | Route | Length (um) | Load (fF) |
|---|---|---|---|
| Each ring node (n1 to n4b) | stage output to its bank (5), along the bank to the near edge of bit 5 (22), to the next stage (12), to the latch and tap shifter (3) | about 42, carried as 50 | 10 |
| Band gate lines g0 to g5 | from the drivers past all eight banks' switches | about 140 | 28 |
| Shifter nodes and dummy tap outputs | inside the tile | about 5 | 1 |
| Taps P0, P90, P180, P270 | to the selector (top/dravik_core.spice) | 40 | 8 |
| PCLK | to the output buffer (top/dravik_core.spice) | 40 | 8 |

Every ring node carries the same load, and so does every selector tap. The switch drains reach their
MIM's bottom plate through a short via stack and carry no estimated load.

## Cost of the wire loads

The wire on the ring nodes costs speed most in the fastest band. In single-band runs of the
schematic with VREG forced to 0.931 V (VHI at ss, VLO at ff), kit inverters on the taps, and the
ring nodes with and without their 10 fF:

| Case | Without (MHz) | With (MHz) | Change |
|---|---|---|---|
| Band 63, ss, 125 C | 882.8 | 756.2 | -14.3 % |
| Band 0, ff, -40 C | 429.7 | 411.7 | -4.2 % |

To hold 20 % over 600 MHz with these loads, the stage devices were widened by 1.6 (6 um PMOS and
3 um NMOS, latch at 0.6 of that) and the unit MIM grew to 1.14 x 1.78 um, so that band 0 stays under
450 MHz at ff. The band switches went down to 0.105 um a unit (bit 0 at the 0.15 um minimum) to
lighten their off-state drains. In the same kind of run the ring draws 0.69 mA at tt in band 44
(579 MHz at 0.933 V) and 1.28 mA at ff, -40 C in band 63 at 1.029 V (VHI), so the regulator's load
grew by about 1.6.
