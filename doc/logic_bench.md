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
| gain_count_picks_exact_setting (6 cases) | ss at -40 °C and ff at 125 °C, at 9.00, 11.25 and 12.00 | lock as in a cold start, and exactly the table's pick for the band's count difference |
| icp_follows_band_steps | ff at 11.25, ramped from -40 to 125 °C in 0.25 ms | the counts held inside dravik_ctrl within one edge of the set's own, exactly the table's pick at calibration and, at every band step, exactly the pick of the step estimate of model/gain_estimate.py from those counts; at least five band steps and more than one setting |

A band is right when its VPRE frequency is at most two counts of the 128-cycle search farther from
the target than the nearest band's, because each count is off by less than one edge. Where no
band reaches, only CAL_FAIL is right. A pump setting is right when the table picks it for the
band's count difference at VLO and VHI within two counts. Every count of the corners' cold starts
lies at least 26 edges from a threshold, so this admits one setting there.

### Pump setting

At its own temperature every corner's count gives setting 2 (tt at 27 °C, ss at 125 °C and ff at
-40 °C, 209 to 240 counts), so the cold starts alone would pass a pump tied to setting 2. The
sets of ss and ff also hold their other temperature extreme, measured by the same block benches,
and there the gain counts lie well inside settings 1 and 3. The cases on them expect the table's
exact pick, and a unit test (tests/test_logic_cases.py) holds every such count, for every band
the search may end on, at least 8 edges from a threshold, so a regenerated set that drifts onto a
threshold fails there rather than in the bench. The counts below are the model's bit-exact mirror
of the logic's search and gain count (model/gain_estimate.py) on the committed sets.

| Condition | Set | Supply | Temperature | Ratio | Band | Count | Setting |
|---|---|---|---|---|---|---|---|
| slow and cold | ss | 1.14 V | -40 °C | 9.00 | 52 | 339 | 1 |
| slow and cold | ss | 1.14 V | -40 °C | 11.25 | 58 | 328 | 1 |
| slow and cold | ss | 1.14 V | -40 °C | 12.00 | 60 | 331 | 1 |
| fast and hot | ff | 1.26 V | 125 °C | 9.00 | 12 | 157 | 3 |
| fast and hot | ff | 1.26 V | 125 °C | 11.25 | 28 | 159 | 3 |
| fast and hot | ff | 1.26 V | 125 °C | 12.00 | 32 | 158 | 3 |

The thresholds are 178, 267 and 392 counts. Both sets are regenerated with the corners' own
command, `python3 scripts/pll.py model --corner ss --write tests/cases/blocks_ss.json` (and
`--corner ff`), so the cases follow the block benches with no set of their own.

No condition inside the specification's ranges counts above 392 on the schematic ring, so no
case sees setting 0. The highest count is 340 (ss, 1.14 V, -40 °C, 9.25). The kit's sf devices
(slow NMOS, fast PMOS) with wcs passives at 1.14 V and -40 °C count 279 at 11.25 in band 47, from
one search and two counts on the osc bench's circuit, run once outside CI. The loop runs at the
crossings of doc/crossings.md count 176 to 238. A tie to setting 0 still fails every cold start,
each of which expects setting 2.

The ramp runs the ff set, whose ring slows most over the ramp. On the set's own curves the
mirror calibrates at -40 °C in band 17 with 215 counts (setting 2), and the seven steps to band 24
give estimates of 161 down to 126 counts, all setting 3. The check at each step uses the counts that the logic itself holds, so
a count one edge off the set's cannot move the expected pick, and it also keeps the earlier check
that the setting is one the table gives for the new band's own count at that temperature.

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

The logic bench ran on commit cfbfefd, through `signoff sim signoff/dravik.toml logic` and with
`python3 tests/logic/run.py --rtl COPY` on patched copies of rtl/. Its figures come from Icarus and
the model on the committed parameter sets.

| Logic | Cases | Failures | Failed cases |
|---|---|---|---|
| rtl/ as it stands | 53 | 0 | none |
| tests/faults/pump_tied.patch (the planted fault) | 53 | 7 | the six exact picks and the ff ramp, at its first band step |
| tests/faults/nearest_band_swapped.patch | 53 | 19 | 13 cold starts, 2 exact picks and 4 cases on tt at 9.00 or 11.25, each in the farther band of the bracket |

The bench took 119 s of CPU time on a 2.0 GHz Xeon shared with other runs, against 117 s for the
earlier 47 cases run beside it. The swapped nearest band is kept as a unit test
(tests/test_logic_faults.py), which runs three cold starts on a patched copy and requires each
to fail on its band.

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
