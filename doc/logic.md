# Logic

The logic dravik_ctrl (rtl/dravik_ctrl.sv) runs on REF with an active-low asynchronous reset. It
starts the loop, finds the band, measures the oscillator gain to choose the pump setting, watches
for lock and steps the band as the die drifts. DIV clocks a 4-bit Gray counter of its own
(rtl/dravik_edge_counter.sv). REF captures it on its falling edge through two flip-flops and
takes the difference of successive captures as the DIV edges of each REF cycle. In lock the DIV
and REF rising edges coincide, so the capture sits half a period away from any change. The
prescaler output has the same counter, reserved for the frequency monitor, and FREQ_ALARM is
held low until the monitor is built.

## Sequencer

The state is read back in STATUS bits 7:5.

| Code | State | PRESET, HOLD | VSET_SEL | Leaves when |
|---|---|---|---|---|
| 0 | IDLE | high | VPRE | enable is set (EN is low only here) |
| 1 | BIAS | high | VPRE | 128 cycles have passed. EN_LDO is raised on leaving |
| 2 | PRESET | high | VPRE | 256 cycles have passed. DIV_RST_N is low for the first 16 |
| 3 | SEARCH | high | VPRE, then VHI or VLO for an end band | the band is chosen, or CAL_FAIL |
| 4 | GAIN | high | VLO, VHI, then VPRE | both gain counts are done and VCTRL has settled at VPRE |
| 5 | ACQUIRE | low | VPRE | four good windows in a row |
| 6 | LOCKED | low | VPRE | a slip |
| 7 | FAIL | high | VPRE | restart, an accepted ratio or disable |

EN starts the bias when the sequencer leaves IDLE, and EN_LDO starts the regulator only when it
leaves BIAS, since the bias takes up to 1.35 µs to start and the regulator's start-up (row
ring_startup) assumes a running bias. Both fall when enable is cleared.

After reset CTRL holds enable and drift_enable, so the loop starts at 562.5 MHz without a write.
A restart, an accepted RATIO write or a change of manual_band sends every state from PRESET on
back to PRESET, which also resets the divider. In IDLE and BIAS such a write takes effect at the
next PRESET. Clearing enable returns to IDLE from any state.

## Band search

The search counts DIV edges over 128 REF cycles with VCTRL held at VPRE. A band on frequency
gives exactly 128 at any ratio, so 128 is the only target. Six trials from bit 5 down keep a bit
when its count is below 128, which ends on band B, the highest band found slow. The one band of
the pair B, B+1 that the last trial did not count is then counted, and the band whose count is
nearer 128 is taken (B on a tie). If band 63 counts slow, or band 0 counts above 128, that band is
counted again with VCTRL at VHI or VLO. CAL_FAIL is asserted, with PRESET held, only if it still
misses. A settle of 16 cycles comes before each count at VPRE and 256 cycles
(LEVEL_SETTLE, generated with the pump table by `model/icp_table.py`) before each count after
VSET_SEL changes, which covers the preset buffer's settling at the slowest corner.

## Gain count and pump setting

The chosen band is counted over 1024 cycles at VLO and then at VHI. The difference selects ICP by
the thresholds of rtl/dravik_icp_table.svh, which model/icp_table.py generates (setting 3 below
the lowest threshold, 0 at or above the highest). VCTRL then settles at VPRE for 256 cycles and
PRESET and HOLD are released together.

The thresholds are 178, 267 and 392. Inside one band the ring's gain moves by about 1.5 times
between -40 and 125 °C, and the drift window often holds the loop in its band over that range, so
no step renews the setting. The table therefore corrects only half of the count's departure from
198 counts, in log, rather than holding Icp·Kvco at its design value. The model bench's cases and
the attempts that led to this law are in Sampled loop model, section Attempts on the bandwidth
rows.

A band step in lock cannot count the gain again without opening the loop, so the logic keeps the
counts of the calibration and estimates the gain at each step from a law of the characterised band
curves. A step up leaves band b on target at VHI, so the ring has slowed since the calibration by
the VHI count over 1024, with the slope added for every band above the calibrated one. The slope is
the difference of the two bracket counts, times 8. A step down uses the VLO count in the same way.
In the tt parameter set (tests/cases, characterised at -40 and 125 °C) the count difference at the
locked frequency falls as the 2.8th to 2.9th power of that slow-down at 9.00, 10.50, 11.25 and
12.00, so the logic divides the calibrated difference by the slowed count over 1024 three times
(rtl/dravik_gain_estimate.sv, one quotient bit a cycle). Through the logic's own counts, with the
slope in whole edges of the 128-cycle bracket, the power is 3.0 to 3.4 at tt and 2.1 to 3.6 at ff,
and the ss set takes no step. Estimates for the next step up and down are
kept ready, and each is renewed within 140 cycles, well inside the hold-off. ICP is picked from them
with the same thresholds. After an end-band search there is no bracket, so the slope is taken as
zero. The logic bench's case icp_follows_band_steps checks the setting at every step of a ramp
against the table's choice for the band at that temperature.

## Lock, loss of lock and drift

WCOMP_CLK starts with the release of PRESET. It is high for 8 of every 16 REF cycles, and HI and
LO are taken through two flip-flops and sampled 4 cycles after its rising edge, while the clock is
still high. A window is 64 cycles and holds four samples. A slip is a REF cycle in which the DIV
count did not advance by exactly one.

- Lock is declared after four consecutive windows with no slip and every sample inside the window.
- In LOCKED a slip raises LOL and lol_seen and returns to ACQUIRE. If the last sample was outside
  the window, the search starts again.
- In ACQUIRE with LOL raised, any sample outside the window starts the search again. No lock
  within 64 windows after release raises LOL.
- LOL falls when lock is declared again.
- With drift_enable set and manual_band clear, three samples in a row above VHI step the band up
  and three below VLO step it down. ICP is updated with each step, and samples are ignored for 256
  cycles after it.

## Registers

| Register | Address | Bits | Reset | Access |
|---|---|---|---|---|
| CTRL | 0x0 | enable (0), drift_enable (1), manual_band (2), restart (3) | 0x03 | restart reads 0 and acts once |
| RATIO | 0x1 | N (3:0), m (5:4) | 0x1b (11.25) | a ratio outside 9.00 to 12.00 is refused and sets ratio_refused |
| BAND | 0x2 | band (5:0) | 32 | reads the band in use; written only with manual_band set |
| STATUS | 0x3 | locked (0), lol_seen (1), cal_fail (2), freq_alarm (3), ratio_refused (4), state (7:5) | 0x00 | writing 1 clears lol_seen or ratio_refused |
| ICP | 0x4 | setting (1:0) | 0 | reads the setting in use; written only with manual_band set |

With manual_band set the sequencer skips the search and the gain count and releases PRESET
after the PRESET state. BAND and ICP writes then act at once, and drift tracking is off.
Unused addresses read 0.

## Timing

| Constant | REF cycles |
|---|---|
| Bias wait | 128 |
| Preset at VPRE | 256 |
| Divider reset at the start of PRESET | 16 |
| Settle before a search count | 16 |
| Search count | 128 |
| Settle after a change of VSET_SEL | 64 |
| Gain count, each level | 1024 |
| Settle at VPRE before release | 256 |
| Comparator clock period, high time, sample delay | 16, 8, 4 |
| Lock window, windows for lock | 64, 4 |
| Acquisition limit before LOL | 64 windows |
| Agreeing samples for a band step | 3 |
| Hold-off after a band step | 256 |

In the self-check a cold start releases PRESET about 4220 cycles (84 µs) after reset.

## Checks

- `make rtl-check` takes the RTL through Yosys (read_slang, generic synth) and fails on a latch
  or a Yosys warning. The design has 319 flip-flops.
- Bench `reset` runs tests/reset/tb_reset.sv in Icarus. It asserts reset, drives every input,
  and counts the output ports found unknown from then on through a cold start, lock, drift,
  ratio writes, manual mode and disable.
- tests/rtl/tb_ctrl.sv checks the search, the end bands, CAL_FAIL, the gain count, lock, drift,
  loss of lock and the registers against a behavioural DIV, and every count through the Gray
  counter to within one edge. It runs under pytest (tests/test_rtl.py).
- tests/rtl/tb_gain_estimate.sv forces the calibration's counts, the band and the slope inside
  dravik_ctrl and compares both band-step estimates with the model's mirror
  (model/gain_estimate.py) on 41 vectors. It runs under pytest (tests/test_gain_estimate.py).
- The cocotb logic bench (bench `logic`) closes the loop around the sampled model.
