# Logic failures

The logic is dravik_ctrl. The runs below are the cocotb logic bench around the sampled loop model,
on the parameter sets in tests/cases, and the Icarus self-check.

## Pump setting one off after the first drift step

The first drift tracking scaled the measured count difference by 1/32 at each band step, since
the parameter sets lose about 4 % of it per band over the ramp. The logic bench's case
icp_follows_band_steps failed at 11.25 on the tt set: the first step, to band 45, came at 89.7 °C
and the logic chose setting 2 where the table gives 3 for that band and temperature. The drift
window spans about ±11 % of frequency, so the loop reaches VHI only after most of the ramp, and
the gain has fallen by 16 % by the first step rather than 4 %.

- We then estimated the gain from how far the ring has slowed since the calibration. At a step up
  from band b that is the calibration's VHI count over 1024, plus the bracket count difference
  for each band above the calibrated one (the VLO count for a step down). A count difference
  falling as the 1.5th power of the slow-down fitted the first parameter sets, and the bench
  passed all 45 cases.
- The tt set was then replaced by one characterised from the block benches, and the same case
  failed again (setting 2 after the step to band 43 at 104 °C, where the table gives 3). In that
  set the count difference falls as the 2.8th to 2.9th power of the slow-down. The logic now
  divides by the slowed count three times, and the exponent is a property of the ring that the
  characterisation at each corner must confirm.

## Restart cut the bias wait short

A ratio write during the bias wait sent the sequencer straight to PRESET, so the search could
start before the bias had settled. A restart is now taken only from PRESET on, and the self-check
writes a ratio in BIAS and checks that the wait continues.

## Pump setting unseen by the logic bench

A copy of dravik_ctrl with ICP tied to setting 2 passed all 47 cases of the logic bench. Every
cold start ran a corner's set at the corner's own temperature, where every count gives setting 2,
and the ramp ran the tt set, whose one band step also keeps setting 2. The gain-count case sits on
a threshold by design and admits the settings on both sides of it.

- The ss set at -40 °C and the ff set at 125 °C, both measured by the corners' own block benches,
  count well inside settings 1 and 3, and six cases on them expect the table's exact pick.
- The ramp now runs the ff set, which steps seven bands and moves from setting 2 to 3, and checks
  each step against the step estimate of the counts the logic holds.
- With the pump tied to setting 2 the bench fails 7 of 53 cases, and the tie is the logic's
  planted fault. No condition inside the specification's ranges reaches setting 0 on the
  schematic ring, so no case picks it.

## Pump pick on top of the tracked bias

Once the pump's legs copied the tracked current of dravik_icpbias, the pick from the gain count
scaled a current that already follows the ring's gain. Over the model's temperature ramps the
pick with the tracked current gave 2.019 to 3.036 MHz at tt and 2.292 to 3.128 MHz at ff, past
row bandwidth_high, because the logic picked setting 2 or 3 where the tracked current wants 1
(model figures, Design review, section Review of the pump bias that follows the ring's gain).

- The logic now holds ICP at the fixed setting from reset, at enable and at every entry to PRESET
  in automatic mode, and a band step leaves it. The gain count only checks the setting, one step
  up below ICP_CHECK_LOW and one down above ICP_CHECK_HIGH. The band-step estimate left
  dravik_ctrl, and the design went from 319 to 154 flip-flops.
- Case icp_follows_band_steps required more than one setting over the ff ramp and could no longer
  pass. The logic bench's ramps now require the calibrated setting in every cycle, on the ff set
  and on the ff set with its tuning scaled below ICP_CHECK_LOW.
- The planted fault that tied the pump to setting 2 stopped applying once the pick was gone. A
  band step that writes the setting above the fixed one replaces it, and the ff ramp catches it
  at its first step.
