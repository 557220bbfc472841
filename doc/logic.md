# Logic

The logic dravik_ctrl (rtl/dravik_ctrl.sv) runs on REF with an active-low asynchronous reset. It
starts the loop, finds the band, checks the pump setting against the oscillator gain, watches for
lock and steps the band as the die drifts. DIV clocks a 4-bit Gray counter of its own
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
back to PRESET, which also resets the divider and, unless the mode is manual, returns ICP to the
fixed setting. In IDLE and BIAS such a write takes effect at the next PRESET. Clearing enable
returns to IDLE from any state.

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

The pump's legs copy a current that follows the ring's gain (dravik_icpbias), so the loop runs
at one fixed pump setting, ICP_FIXED_SETTING (setting 1), and the gain count only checks it.
The chosen band is counted over 1024 cycles at VLO and then at VHI. A difference below
ICP_CHECK_LOW, a ring slower to tune than the tracked current allows for, takes the next setting
up, and one above ICP_CHECK_HIGH the next setting down. Both bounds and the fixed setting come
from rtl/dravik_icp_table.svh, which model/icp_table.py generates with the same law (`check`).
VCTRL then settles at VPRE for 256 cycles and PRESET and HOLD are released together.

| Event | ICP |
|---|---|
| Reset | the fixed setting |
| Enable, from IDLE | the fixed setting |
| Restart, accepted RATIO write, leaving manual mode, search started again after a lost lock | the fixed setting, from the write on |
| End of the gain count at VHI | the check's setting: the fixed one, or one up or down |
| Band step in lock | unchanged |
| ICP write with manual_band set | the written setting, at once |

The bounds are set in model/icp_table.py from the model's survey of the tracked current. The count is taken once per calibration, so a setting stepped by the check holds
through every band step until the next restart. In manual mode the sequencer never writes ICP,
so a written setting holds through a restart or a lost lock, and entering manual mode keeps the
setting in use until the first write.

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
  and three below VLO step it down. ICP is left as it is, and samples are ignored for 256 cycles
  after the step.

## Registers

| Register | Address | Bits | Reset | Access |
|---|---|---|---|---|
| CTRL | 0x0 | enable (0), drift_enable (1), manual_band (2), restart (3) | 0x03 | restart reads 0 and acts once |
| RATIO | 0x1 | N (3:0), m (5:4) | 0x1b (11.25) | a ratio outside 9.00 to 12.00 is refused and sets ratio_refused |
| BAND | 0x2 | band (5:0) | 32 | reads the band in use; written only with manual_band set |
| STATUS | 0x3 | locked (0), lol_seen (1), cal_fail (2), freq_alarm (3), ratio_refused (4), state (7:5) | 0x00 | writing 1 clears lol_seen or ratio_refused |
| ICP | 0x4 | setting (1:0) | 1 (ICP_FIXED_SETTING) | reads the setting in use; written only with manual_band set |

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
| Settle after a change of VSET_SEL | 256 |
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
  or a Yosys warning. The design has 154 flip-flops (`make rtl-check` on commit 6fff84b).
- Bench `reset` runs tests/reset/tb_reset.sv in Icarus. It asserts reset, drives every input,
  and counts the output ports found unknown from then on through a cold start, lock, drift,
  ratio writes, manual mode and disable.
- tests/rtl/tb_ctrl.sv checks the search, the end bands, CAL_FAIL, the gain check on both sides
  of its bounds, the fixed setting at reset, enable, restarts and ratio writes, lock, drift with
  ICP held through the steps, loss of lock, manual mode and the registers against a behavioural
  DIV, and every count through the Gray counter to within one edge. It runs under pytest
  (tests/test_rtl.py).
- The cocotb logic bench (bench `logic`) closes the loop around the sampled model.
