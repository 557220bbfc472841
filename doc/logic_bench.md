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
them, and a unit test checks that the committed sets are what it writes.

| Case | Parameter set | What must happen |
|---|---|---|
| cold_start_locks (39 cases) | each corner, at the corner's temperature, every ratio | LOCKED within 8000 REF cycles, a right band and pump setting, then 256 cycles with no slip and no LOL |
| unreachable_top_ratio_fails_calibration | ss bands scaled until band 63 at VHI is 10 % short of 600 MHz | CAL_FAIL at 12.00, never LOCKED, STATUS bit 2 set |
| unreachable_bottom_ratio_fails_calibration | ff bands scaled until band 0 at VLO is 11 % over 450 MHz | CAL_FAIL at 9.00, never LOCKED |
| end_band_reaching_above_vpre_locks | ss bands scaled so that 600 MHz lies halfway between band 63 at VPRE and at VHI | lock on band 63 at 12.00 without CAL_FAIL |
| ratio_change_relocks | tt | lock at 9.00, then 12.00 and 9.00 written without a reset, each relocking |
| stopped_divider_raises_lol | tt | DIV stopped in lock: LOL within 64 cycles, no LOCKED over the next 4000 |
| invalid_ratio_is_refused | tt | six invalid RATIO writes in lock each set ratio_refused, RATIO reads back 11.25, and band, ICP, N, m, lock and the divider reset do not move |
| gain_count_picks_within_one_setting | tt with the tuning slope scaled so that the search's band counts exactly on a pick threshold | pump setting within one of the setting that brings the loop gain nearest its design value |
| icp_follows_band_steps | tt, ramped from -40 to 125 °C in 0.25 ms | after every band step the pump setting is one that the table gives for the new band at that temperature |

A band is right when its VPRE frequency is at most two counts of the 128-cycle search farther from
the target than the nearest band's, because each count is off by less than one edge. Where no
band reaches, only CAL_FAIL is right. A pump setting is right when the table picks it for the
band's count difference at VLO and VHI within two counts.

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

`signoff sim signoff/dravik.toml logic` on the committed parameter sets ran all 47 cases with no
failure (logic.failures = 0), in 78 s of CPU time. With tests/faults/nearest_band_swapped.patch
applied to a copy, the same bench failed 18 cases, 13 of them cold starts that ended in the
farther band of the bracket.

The drift figures below come from `signoff sim signoff/dravik.toml drift --corner CORNER` on the
schematic blocks. They are model figures on parameters characterised at each corner. The tt and
ff runs have the present pump cell. The ss run had the pump cell before its last change (bias
diode of 40 rather than 41 units, about 2 % more pump current) and the previous pick thresholds.
CPU time is the whole run's, characterisation included.

| Corner | Band at -40 °C, at 125 °C | Band steps | Slips | Peak phase error | LOL events | CPU |
|---|---|---|---|---|---|---|
| tt (1.2 V) | 42, 43 | 1 | 0 | 0.134 UI | 0 | 580 s |
| ss (1.14 V) | 58, 58 | 0 | 0 | 0.001 UI | 0 | 684 s |
| ff (1.26 V) | 17, 24 | 7 | 0 | 0.112 UI | 0 | 523 s |

After the ring gained its wire loads, wider stages and the core's tap loads, the same bench gave
the figures below. ss was not rerun.

| Corner | Band at -40 °C, at 125 °C | Band steps | Slips | Peak phase error | LOL events | CPU |
|---|---|---|---|---|---|---|
| tt (1.2 V) | 41, 42 | 1 | 0 | 0.125 UI | 0 | 1071 s |
| ff (1.26 V) | 16, 23 | 7 | 0 | 0.097 UI | 0 | 1174 s |

The VLO to VHI window spans about ±13 % of frequency at tt and ±16 % at ss at -40 °C, against the
plan's ±6 %, because the measured gain through the regulator is about twice the planned one. At
ss the ring slows by only 3.6 % over the ramp, so the loop never reaches VHI and the drift
tracking takes no step there. The ss figures therefore show the loop holding lock inside one
band, not a band step.

The characterisation takes about 8 of the 9 to 11 CPU minutes of each drift run in the first
table, and about 85 % of the 18 to 20 minutes in the second, most of it in the three sweeps of 64
bands at each temperature.
