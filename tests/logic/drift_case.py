import json
import os

import cocotb

from closure import locked_run
from model.loop_model import T_REF, Blocks
from tracking import count_rises, count_slips, step_peaks, window_misses

RATIO = (11, 1)
SETTLE_CYCLES = 512
RAMP_S = 1e-3
HOLDOFF_CYCLES = 256     # the logic's settling time after a band step
SAMPLE_CYCLES = 16       # between window comparator samples
DRIFT_SAMPLES = 3        # agreeing samples before a band step
# A crossing waits up to one sample period for its first sample, then the agreeing samples and
# the hold-off, before VCTRL must be back inside the window.
WINDOW_ALLOWANCE = HOLDOFF_CYCLES + (DRIFT_SAMPLES + 1) * SAMPLE_CYCLES
TAIL_CYCLES = 2 * HOLDOFF_CYCLES
TAIL_LIMIT = 4096


@cocotb.test()
async def drift_ramp(dut):
    blocks = Blocks.load(os.environ["DRIFT_BLOCKS"])
    cold, hot = min(blocks.temps), max(blocks.temps)
    n, m = RATIO
    bench = await locked_run(dut, blocks, cold, n, m)
    await bench.run(SETTLE_CYCLES)
    chosen = bench.now.band

    # RAMP
    start = len(bench.record.ref_edges)
    ramp_cycles = round(RAMP_S / T_REF)
    await bench.ramp(cold, hot, ramp_cycles)

    # a step late in the tail still gets its whole window
    last_step = 0
    for k in range(TAIL_LIMIT):
        band = bench.now.band
        if (await bench.cycle()).band != band:
            last_step = k
        if k >= TAIL_CYCLES and k - last_step > HOLDOFF_CYCLES:
            break

    # FIGURES
    ref, div = bench.since(start)
    outputs = bench.record.outputs[start:]
    steps = [ref[k] for k in range(1, len(outputs)) if outputs[k].band != outputs[k - 1].band]
    peaks = step_peaks(ref, div, steps, HOLDOFF_CYCLES) if steps else []
    whole = step_peaks(ref, div, [ref[0]], len(ref) - 2)[0]
    result = {
        "band_chosen": chosen,
        "band_end": outputs[-1].band,
        "icp_end": outputs[-1].icp,
        "step_times_s": [when - ref[0] for when in steps],
        "step_peaks_ui": peaks,
        "slips": count_slips(ref, div),
        "peak_phase_ui": whole,
        "lol_events": count_rises([out.lol for out in outputs]),
        "band_steps": len(steps),
        "cal_fail": any(out.cal_fail for out in outputs),
        "vctrl_range_v": [min(bench.record.vctrl[start:]), max(bench.record.vctrl[start:])],
        "window_misses": window_misses(bench.record.vctrl[start:], bench.record.vlo[start:],
                                       bench.record.vhi[start:], WINDOW_ALLOWANCE),
    }
    with open(os.environ["DRIFT_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)
