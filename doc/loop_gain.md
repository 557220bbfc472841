# Loop gain over the temperature ramp

At a fixed control voltage the ring's gain falls by 1.48 to 1.60 times from -40 to 125 °C in every
band (the committed parameter sets in tests/cases, the frequency span VLO to VHI of one band at
each end). The logic picks the pump setting from the gain count at calibration and renews it only
at a band step, from the step's estimate. Inside a band nothing renews it, and the ring can hold
one band for most of the range: at tt the window spans about 26 % of frequency while the ring
slows by about 10 % from -40 to 125 °C. The loop's bandwidth then follows the ring's gain across
the band.

This note amends the plan's sections Loop and Sampled loop model: the model bench judges the
bandwidth rows over the whole ramp, and the gain control needs a term that follows the ring inside
a band.

## Bench model over the ramp

For each of the 13 ratios, bench model calibrates at one end of the range as the logic counts it
and ramps the die to the other end in 1 °C steps, both ways. At each degree drift tracking moves
the band on from where it was, and the logic holds the setting of the calibration or of its last
band step. Each point is evaluated at that setting and at every setting that the count's error
allows (doc/loop_model.md, section Cases). The block parameters at a temperature between the two
that the characterisation measures are linear in temperature. The bench prints each ramp's
narrowest and widest point and writes every point to ramp.csv in its run folder. The ramp adds
about 20 CPU seconds a corner to the bench.

| Corner | bw_min_mhz | bw_max_mhz | peaking_db | Narrowest point |
|---|---|---|---|---|
| tt | 1.324 | 2.630 | 1.344 | N 10 m 1, calibrated at -40 °C in band 37 with setting 1, held to 114 °C |
| ss | 1.678 | 2.941 | 1.504 | N 12 m 0, calibrated at -40 °C in band 59 with setting 1, held to 125 °C |
| ff | 1.483 | 2.481 | 1.425 | N 9 m 0, calibrated at -40 °C in band 0 with setting 2, held to 76 °C |

These are bench model's own runs at each corner (`signoff sim signoff/dravik.toml model --corner
CORNER` on commit 5de0850 at tt and 3b0ddc3 at ss and ff, which run the same bench; schematic
blocks, model figures, 624, 587 and 539 CPU s). The tt blocks equal the whole set
tests/cases/blocks_tt_ramp.json to the figures shown, and `doc/ramp_bandwidth.png` draws the three
runs. The narrowest point is always just before a band step, or at the end of the range, where the
setting picked for the other end of the band still holds. At the two ends alone the same tt
blocks give 1.5 MHz or more. Row bandwidth_low is missed at tt and ff, and bandwidth_high keeps
its limit but not a 5 % margin at ss (2.941 MHz against 2.85).

### Bands between the measured temperatures

The osc bench measured every band at 40 °C at tt (`signoff sim signoff/dravik.toml osc --corner tt
--at temp=40`, schematic). The model's linear reading of the same bands between bench model's runs
at -40 and 125 °C above reads every band 0.39 to 0.69 % fast (0.45 % at VLO, 0.59 % at VPRE and
0.69 % at VHI at most), and the span from VLO to VHI, which sets the gain, 1.05 to 1.87 % wide
(1.62 % on average). The bandwidth in the middle of the range is therefore about 1.5 % high in the
model, and a band step comes a degree or two late.

## Attempts on the gain control

Each attempt was evaluated by `scripts/gain_law_survey.py` on the committed parameter sets of the
three corners (tests/cases/blocks_tt.json, blocks_ss.json and blocks_ff.json), over the ramp in
5 °C steps and with every count that the count's error allows (model). A pump that the design has
not built is taken as a multiple of setting 0's measured currents. The survey searches the law
with the widest margin to both limits together: a law maps the count (the calibration's, or the
band step's estimate) to a setting that never falls as the count rises, and may add settings while
VCTRL is above VPRE. The margin is the factor by which both limits could close in and still be met.

| Law | Bandwidth over the three corners | Margin |
|---|---|---|
| Present pump and thresholds (bench model, 1 °C steps) | 1.324 to 2.941 MHz | 0.883 |
| Present pump, best law of the count | 1.490 to 2.916 MHz | 0.993 |
| 1. Present pump, one setting more above VPRE | 1.576 to 2.916 MHz | 1.029 |
| 2. Twelve settings 10 % apart, one more above VPRE | 1.561 to 2.881 MHz | 1.041 |
| 3. Twenty-four settings 5 % apart, two more above VPRE | 1.584 to 2.838 MHz | 1.056 |

A 5 % margin on both limits needs 1.053. Of these laws only the third reaches it, with 0.3 % to spare,
and only with an ideal comparison at VPRE and ideal pump steps.

1. A third comparison at VPRE in dravik_wcomp, clocked with the others, tells the logic which half
   of the window VCTRL is in. Heated from a calibration at -40 °C, the tt ring's VCTRL rises from
   near VPRE to VHI before its first band step, and one setting more above VPRE takes back about
   a fifth of the gain it loses. The present pump's steps are 20 % apart, so no law centres the ss
   cases.
2. Settings 10 % apart give the law finer steps, which helps most at ff, where the count's error
   then spans fewer settings.
3. Settings 5 % apart (3.2 to 9.7 µA) with two more above VPRE meet the margin on paper.

The review of the third attempt (doc/design_review.rst, section Review of the loop-gain control)
showed that it would not hold in the core. At ss the locked VCTRL moves only 6 to 12 mV over the
whole ramp, against the comparator's 5 mV offset, and after the search it locks within 9.4 mV of
VPRE, so the bit follows the part's offset rather than its temperature. The ss ring's curves pivot
near VLO, so its frequency at VPRE moves by only 3.5 % while its gain falls by 1.48 times. No term
in VCTRL's place in the window can follow that. A least-squares survey of the same points found no
law of the count, the step estimate and VCTRL's exact place whose spread was under 1.64 to 1
before the settings' steps and the count's error, against the 1.80 to 1 that the margin allows.

### A pump current that follows the ring's gain

The plan's section Loop notes that the ring's gain depends on VREG less the threshold voltage. At
the locked VREG of every point of the survey, the pump current that gives 2.12 MHz (the middle of
the margin) is close to a multiple of VREG less a threshold, whatever the corner, temperature and
ratio, while a fixed current spreads by 2.38 to 1 against it.

The cell dravik_icpbias (doc/icpbias.md) makes that current. A PMOS diode and an rppd R_b from VREG
set (VREG - VSG)/R_b, and a mirror sinks it from the pump's input in place of the bias's IB_CP. With
its DC currents from the schematic at each corner's own supply (benches/icpbias_study.py,
tests/cases/icpbias_study.csv) and the pump held at setting 1, the whole ramp of the survey gives:

| Law | Bandwidth over the three corners | Margin |
|---|---|---|
| 4. Pump fed by dravik_icpbias, setting 1, no count | 1.845 to 2.282 MHz, peaking at most 1.25 dB | 1.230 |

(`python3 scripts/gain_law_survey.py tests/cases/blocks_tt.json tests/cases/blocks_ss.json
tests/cases/blocks_ff.json --tracking tests/cases/icpbias_study.csv --setting 1`, model with the
schematic leg's DC currents.) No count and no comparison enter it, so neither the count's error
nor the settings' steps add to the spread, and R_b follows the filter resistor over the resistor
corners. The leg is a study. It is not in the core, and its review (doc/design_review.rst, section
Review of the pump bias that follows the ring's gain) lists what the core needs before it is: the
logic must hold the pump at one setting, the preset buffer must keep its bias from dravik_bias so
that start-up does not wait on VREG, every bench that feeds dravik_cp must feed it as the core
will, the plan's Icp·R budget (row icp_r) must be amended, the planted pump fault must move the
model's own characterisation, and the leg needs a mismatch run, the skewed corners and both
supply ends.

## What is built

The ramp bench, the survey and the pump bias leg with its DC study are built. No gain control that
meets the rows over the ramp is in the core, and neither are the logic cases that would follow the
pump across a band. Until they are, row bandwidth_low stands in signoff/pending with its figure,
and so do the control (gain_control) and its logic cases (logic_gain_cases).
