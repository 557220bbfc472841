# Logic and drift benches

Both benches run dravik_ctrl in Icarus under cocotb with its loops closed around the sampled loop
model (model/loop_model.py). A small SystemVerilog wrapper (tests/logic/dravik_bench.sv) makes
REF, and once a reference cycle Python reads the logic's outputs at the falling edge of REF,
applies them to the model and steps the model to the next-but-one REF edge. The model's DIV edges
for that cycle go back to the wrapper as delays, which it turns into div_clk pulses two VCO
periods wide. Every DIV edge is therefore scheduled at least half a reference period ahead, and
the controls reach the model one reference cycle after the logic sets them.

| Logic output | Model input |
|---|---|
| band, icp | `set_band`, `set_icp` |
| n, m | `set_ratio` |
| preset with vset_sel | `preset('lo' / 'pre' / 'hi')`, or `preset(None)` when PRESET is low |
| hold | `hold` |
| en, div_rst_n | DIV edges are dropped while either is low |

The window comparators are two latches in the wrapper. At each rising edge of wcomp_clk they
compare the model's VCTRL with the measured VLO and VHI and settle half a reference period later,
the plan's budget for a decision. Both power up high. The comparator offset is zero until
dravik_wcomp has a bench. The prescaler input runs at one eighth of the model's VCO frequency.

## Logic bench

`python3 tests/logic/run.py` (bench logic, no corners) runs every case and prints each with its
outcome, then `failures = N`. A case that raises, times out or reads an unknown output counts as
a failure. The parameter sets are tests/cases/blocks_tt.json, blocks_ss.json and blocks_ff.json
from the model bench's characterisation. tests/logic/make_cases.py derives the special sets from
them. The three end-band sets are committed, and a unit test checks that they are what it writes.
The gain check's sets are made in memory by the bench, so they follow the corner's set and the
check's bounds in model/icp_table.py.

| Case | Parameter set | What must happen |
|---|---|---|
| cold_start_locks (39 cases) | each corner, at the corner's temperature, every ratio | LOCKED within 8000 REF cycles, a right band and pump setting, then 256 cycles with no slip and no LOL |
| cold_start_at_the_other_extreme_locks (6 cases) | ss at -40 °C and ff at 125 °C, at 9.00, 11.25 and 12.00 | as a cold start |
| unreachable_top_ratio_fails_calibration | ss bands scaled until band 63 at VHI is 10 % short of 600 MHz | CAL_FAIL at 12.00, never LOCKED, STATUS bit 2 set |
| unreachable_bottom_ratio_fails_calibration | ff bands scaled until band 0 at VLO is 11 % over 450 MHz | CAL_FAIL at 9.00, never LOCKED |
| end_band_reaching_above_vpre_locks | ss bands scaled so that 600 MHz lies halfway between band 63 at VPRE and at VHI | lock on band 63 at 12.00 without CAL_FAIL |
| ratio_change_relocks | tt | lock at 9.00, then 12.00 and 9.00 written without a reset, each relocking with ICP at the fixed setting from the write to the end of the gain count |
| stopped_divider_raises_lol | tt | DIV stopped in lock: LOL within 64 cycles, no LOCKED over the next 4000 |
| invalid_ratio_is_refused | tt | six invalid RATIO writes in lock each set ratio_refused, RATIO reads back 11.25, and band, ICP, N, m, lock and the divider reset do not move |
| gain_check_steps_one_setting (6 cases) | slow_gain and fast_gain, at 9.00, 11.25 and 12.00 | lock as in a cold start, exactly the check's setting for the count (one above and one below the fixed setting), read back from ICP |
| restart_and_ratio_write_take_the_fixed_setting | fast_gain at 11.25 | after calibration the setting below the fixed one; a restart, a write of 12.00 and one of 11.25 each hold the fixed setting from the write to the end of the gain count, then the check's setting and lock |
| manual_icp_write_holds | tt at 11.25 | an ICP write in automatic mode is ignored; in manual mode the written setting acts at once and holds in lock with the band; leaving manual mode takes the fixed setting and calibrates again |
| icp_holds_through_band_steps (2 cases) | ff, and slow_ramp, at 11.25, ramped from -40 to 125 °C in 0.25 ms | the check's setting after the calibration at -40 °C, the same setting in every cycle of the ramp, and at least five band steps |

A band is right when its VPRE frequency is at most two counts of the 128-cycle search farther from
the target than the nearest band's, because each count is off by less than one edge. Where no
band reaches, only CAL_FAIL is right. A pump setting is right when the check (`icp_table.check`)
gives it for the band's count difference at VLO and VHI within two counts.

### Pump setting

The loop runs at the fixed setting, and the gain count moves it one setting only beyond the
check's bounds (ICP_CHECK_LOW and ICP_CHECK_HIGH). Every count of the committed sets inside the
specification's ranges lies between the bounds, so every cold start expects the fixed setting.
The gain check's sets scale a corner's tuning about VPRE, which leaves the search's bands as they
are, until the mean count over the bands the search may end on lies 15 % beyond a bound at the
case's ratio and temperature.

| Set | From | Temperature | Count | Setting |
|---|---|---|---|---|
| slow_gain | tt | 27 °C | 15 % below ICP_CHECK_LOW | the fixed setting plus one |
| fast_gain | tt | 27 °C | 15 % above ICP_CHECK_HIGH | the fixed setting less one |
| slow_ramp | ff | -40 °C | 15 % below ICP_CHECK_LOW, at 11.25 | the fixed setting plus one |

Each case takes its expected setting from the model's bit-exact mirror of the search and gain
count (model/gain_estimate.py) and `icp_table.check`, and requires the count to lie at least 8
edges from either bound. Unit tests (tests/test_logic_cases.py) hold every band the search may end
on to the same margin and setting, and check that the ramp sets step at least five bands on the
mirror. A count above ICP_CHECK_HIGH now expects setting 0, which fast_gain reaches. No condition
inside the specification's ranges counts beyond a bound on the schematic ring, so only the
scaled sets move the setting.

The ff ramp catches a band step that writes any setting but the fixed one, and slow_ramp catches
one that writes the fixed setting over the check's. The restart case catches a restart that
keeps the checked setting, and the manual case a lost manual write.

## Drift bench

`python3 tests/logic/drift.py` (bench drift, at every corner) characterises the blocks at the
corner's process and supply at -40 and 125 °C with scripts/characterise.py, so it takes the band
curves, VLO, VPRE, VHI and the pump table from simulation. It then starts the logic at -40 °C and
562.5 MHz, waits 512 cycles in lock and ramps the model's temperature to 125 °C in 1 ms, updating
it every 16 reference cycles. The model interpolates the band curves linearly in temperature. The
run goes on at 125 °C until 256 cycles have passed since the last band step.

| Figure | Measurement (scripts/tracking.py) |
|---|---|
| drift.slips | changes of the DIV count less the REF count, both read halfway between REF edges, over the ramp and its tail |
| drift.peak_phase_ui | largest DIV-to-REF phase error over the ramp and its tail, in reference periods. A REF edge with no DIV edge within half a period counts as 0.5. Each band step's own peak over 256 cycles is printed too |
| drift.lol_events | rising edges of LOL, one more if it is high at the start |
| drift.band_steps | band changes during the ramp and its tail |

## Results

The logic bench ran on commit 1349620 through `signoff sim signoff/dravik.toml logic`, in a clean
copy of that commit and again with tests/faults/band_step_pump.patch applied to a copy, and with
`python3 tests/logic/run.py --rtl COPY` on a copy of rtl/ with
tests/faults/nearest_band_swapped.patch. Its figures come from Icarus and the model on the
committed parameter sets, whose pump is fed by the tracked leg.

| Logic | Cases | Failures | Failed cases |
|---|---|---|---|
| rtl/ as it stands | 61 | 0 | none |
| tests/faults/band_step_pump.patch (the planted fault) | 61 | 1 | the ff ramp, at its first band step |
| tests/faults/nearest_band_swapped.patch | 61 | 12 | 9 cold starts and 3 at the other extremes, each in the farther band of the bracket |

The bench took 408 to 458 s of CPU time on a 2.0 GHz Xeon shared with other runs, against 213 s
for the same cases on the parameter sets before the tracked leg. The swapped nearest band is kept
as a unit test (tests/test_logic_faults.py), which runs three cold starts on a patched copy and
requires each to fail on its band.

The drift figures below come from `signoff sim signoff/dravik.toml drift --corner tt` on the
schematic blocks, in a clean copy of commit d5090f1 with the characterisation's pool of ngspice
runs cut from three to two, which changes no figure. They are model figures on parameters
characterised at the corner, with the pump fed by the tracked leg and held at the fixed setting.
CPU time is the whole run's, characterisation included. ss and ff were not run on this logic.

| Corner | Band at -40 °C, at 125 °C | Band steps | Slips | Peak phase error | LOL events | ICP | CPU |
|---|---|---|---|---|---|---|---|
| tt (1.2 V) | 41, 42 | 1 | 0 | 0.116 UI | 0 | 1 | 1409 s |

The same ramp on the committed sets of commit 0b42af8 (`python3 tests/logic/drift.py --corner C
--blocks tests/cases/blocks_C.json`, a hand run with no characterisation, pump measured before the
legs took the tracked current) gave no slip, no LOL event and no window miss at tt (one step, peak
0.167 UI) and at ff (seven steps from band 16 to 23, peak 0.130 UI), with ICP at setting 1
throughout.

The VLO to VHI window spans about ±13 % of frequency at tt and ±16 % at ss at -40 °C, against the
plan's ±6 %, because the measured gain through the regulator is about twice the planned one. At
ss the ring slows by only 3.6 % over the ramp, so the loop never reaches VHI and the drift
tracking took no step there in the drift bench's last ss run, made before the pump was fixed.
That run shows the loop holding lock inside one band, not a band step.

The characterisation takes most of each drift run's CPU time, in the osc bench's sweeps of 64
bands at each temperature.
