import cocotb

from closure import (CAL_FAIL_BIT, RATIO, REFUSED_BIT, START_LIMIT, STATUS, check, cold_start,
                     locked_run)
from expect import (COUNT_MARGIN, PUMP_CASES, PUMP_RATIOS, calibration, corner_temps,
                    expected_bands, expected_icp, ideal_icp, load_blocks, picked_icp, ratio_code,
                    threshold_margin)
from model import gain_estimate, icp_table
from tracking import count_slips

SETTLED_CYCLES = 256     # watched after LOCKED
STOPPED_CYCLES = 4000    # watched with DIV stopped
FAST_RAMP_CYCLES = 12500  # -40 to 125 C in a quarter of the drift ramp's time
RAMP_SET = "ff"           # the corner whose ring slows most over the ramp
RAMP_STEPS = 5            # band steps the ramp must take at least
RATIOS = {n + m / 4: (n, m) for n, m in icp_table.RATIOS}
TEMPS = corner_temps()


async def check_lock(bench, n, m, temp):
    """LOCKED with a right band and pump setting, then no slip and no LOL while it holds."""
    now = bench.now
    ratio = f"{n + m / 4:.2f}"
    check(not now.cal_fail, f"CAL_FAIL at {ratio}")
    bands = expected_bands(bench.blocks, n, m, temp)
    check(now.band in bands, f"band {now.band} at {ratio}, expected one of {sorted(bands)}")
    settings = expected_icp(bench.blocks, now.band, n, m, temp)
    check(now.icp in settings, f"ICP {now.icp} at {ratio} in band {now.band}, "
                               f"expected one of {sorted(settings)}")

    start = len(bench.record.ref_edges)
    await bench.run(SETTLED_CYCLES)
    outputs = bench.record.outputs[start:]
    check(all(out.locked and not out.lol for out in outputs), f"lock not held at {ratio}")
    slips = count_slips(*bench.since(start))
    check(slips == 0, f"{slips} slips while LOCKED at {ratio}")


async def locked_case(dut, name, corner, n, m):
    """Cold start on parameter set NAME at the corner's temperature, checked in lock."""
    temp = TEMPS[corner]
    bench = await locked_run(dut, load_blocks(name), temp, n, m)
    await check_lock(bench, n, m, temp)
    return bench


# COLD START
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], ratio=list(RATIOS))
async def cold_start_locks(dut, corner, ratio):
    await locked_case(dut, corner, corner, *RATIOS[ratio])


# CALIBRATION AT THE END BANDS
async def failed_calibration(dut, name, corner, n, m):
    blocks = load_blocks(name)
    temp = TEMPS[corner]
    check(not expected_bands(blocks, n, m, temp), f"the {name} set reaches {n + m / 4:.2f}")
    bench = await cold_start(dut, blocks, temp, n, m)
    taken = await bench.until(lambda out: out.cal_fail, START_LIMIT)
    check(taken is not None, "no CAL_FAIL")
    await bench.run(SETTLED_CYCLES)
    check(not any(out.locked for out in bench.record.outputs), "LOCKED claimed")
    status = await bench.get(STATUS)
    check(status & CAL_FAIL_BIT, f"STATUS {status:#04x} lacks cal_fail")


@cocotb.test()
async def unreachable_top_ratio_fails_calibration(dut):
    await failed_calibration(dut, "slow_bands", "ss", 12, 0)


@cocotb.test()
async def unreachable_bottom_ratio_fails_calibration(dut):
    await failed_calibration(dut, "fast_bands", "ff", 9, 0)


@cocotb.test()
async def end_band_reaching_above_vpre_locks(dut):
    await locked_case(dut, "end_band", "ss", 12, 0)


# RATIO CHANGE WITHOUT RESET
@cocotb.test()
async def ratio_change_relocks(dut):
    temp = TEMPS["tt"]
    bench = await locked_case(dut, "tt", "tt", 9, 0)
    for n, m in ((12, 0), (9, 0)):
        await bench.put(RATIO, ratio_code(n, m))
        check(not bench.now.locked, f"LOCKED held through the write of {n + m / 4:.2f}")
        taken = await bench.until(lambda out: out.locked or out.cal_fail, START_LIMIT)
        check(taken is not None, f"no relock at {n + m / 4:.2f}")
        check((bench.now.n, bench.now.m) == (n, m), f"divider at {bench.now.n}, {bench.now.m}")
        await check_lock(bench, n, m, temp)


# STOPPED DIVIDER
@cocotb.test()
async def stopped_divider_raises_lol(dut):
    bench = await locked_case(dut, "tt", "tt", 11, 1)
    bench.div_stopped = True
    stop = len(bench.record.outputs)
    taken = await bench.until(lambda out: out.lol, 64)
    check(taken is not None, "no LOL within 64 cycles of the divider stopping")
    await bench.run(STOPPED_CYCLES)
    check(not any(out.locked for out in bench.record.outputs[stop + taken:]),
          "LOCKED claimed with the divider stopped")


# REFUSED RATIO
@cocotb.test()
async def invalid_ratio_is_refused(dut):
    bench = await locked_case(dut, "tt", "tt", 11, 1)
    before = bench.now
    start = len(bench.record.outputs)
    for n, m in ((12, 1), (12, 3), (8, 3), (13, 0), (0, 0), (15, 3)):
        await bench.put(RATIO, ratio_code(n, m))
        status = await bench.get(STATUS)
        check(status & REFUSED_BIT, f"ratio {n}, {m} not refused (STATUS {status:#04x})")
        ratio = await bench.get(RATIO)
        check(ratio == ratio_code(11, 1), f"RATIO reads {ratio:#04x} after ratio {n}, {m}")
        await bench.put(STATUS, REFUSED_BIT)
    await bench.run(SETTLED_CYCLES)
    for out in bench.record.outputs[start:]:
        check((out.n, out.m, out.band, out.icp) == (before.n, before.m, before.band, before.icp),
              f"setting moved to {out}")
        check(out.locked and out.div_rst_n and not out.lol, f"lock disturbed: {out}")


# GAIN COUNT
@cocotb.test()
async def gain_count_picks_within_one_setting(dut):
    bench = await locked_case(dut, "gain_edge", "tt", 11, 1)
    ideal = ideal_icp(bench.blocks, bench.now.band, 11, 1, TEMPS["tt"])
    check(abs(bench.now.icp - ideal) <= 1, f"ICP {bench.now.icp}, ideal {ideal}")


# PUMP SETTING AWAY FROM THE CORNERS' OWN
@cocotb.test()
@cocotb.parametrize(condition=list(PUMP_CASES), ratio=[n + m / 4 for n, m in PUMP_RATIOS])
async def gain_count_picks_exact_setting(dut, condition, ratio):
    name, temp = PUMP_CASES[condition]
    n, m = RATIOS[ratio]
    blocks = load_blocks(name)
    mirror = calibration(blocks, n, m, temp)
    check(mirror is not None, f"the {name} set does not reach {ratio:.2f} at {temp:g} C")
    check(threshold_margin(mirror.delta) >= COUNT_MARGIN,
          f"the {name} set counts {mirror.delta} at {ratio:.2f} and {temp:g} C, within "
          f"{COUNT_MARGIN} of a threshold")

    bench = await locked_run(dut, blocks, temp, n, m)
    await check_lock(bench, n, m, temp)
    picked = picked_icp(blocks, bench.now.band, n, m, temp)
    check(bench.now.icp == picked, f"ICP {bench.now.icp} at {ratio:.2f}, {temp:g} C in band "
                                   f"{bench.now.band}, the table picks {picked}")


# ICP THROUGH DRIFT
def held_calibration(dut):
    """Counts the logic holds from its calibration, read inside dravik_ctrl."""
    ctrl = dut.ctrl
    return gain_estimate.Calibration(int(ctrl.calibrated_band.value), int(ctrl.count_lo.value),
                                     int(ctrl.count_hi.value), int(ctrl.gain_delta.value),
                                     int(ctrl.band_slope.value))


@cocotb.test()
async def icp_follows_band_steps(dut):
    blocks = load_blocks(RAMP_SET)
    cold, hot = min(blocks.temps), max(blocks.temps)
    n, m = 11, 1
    bench = await locked_run(dut, blocks, cold, n, m)
    await check_lock(bench, n, m, cold)

    # the held counts against the mirror's in the same band, each off by less than an edge
    held = held_calibration(dut)
    measured = blocks.at(cold)
    mirror = [gain_estimate.edges(blocks.frequency(held.band, level, cold), n, m,
                                  gain_estimate.GAIN_CYCLES)
              for level in (measured.vlo_v, measured.vhi_v)]
    check(held.band == bench.now.band, f"calibrated band {held.band}, band {bench.now.band}")
    check(abs(held.count_lo - mirror[0]) <= 1 and abs(held.count_hi - mirror[1]) <= 1
          and held.delta == held.count_hi - held.count_lo,
          f"held counts {held}, the set gives {mirror[0]} and {mirror[1]}")
    check(bench.now.icp == held.setting, f"ICP {bench.now.icp} after calibration, count "
                                         f"{held.delta} picks {held.setting}")
    steps = []

    def watch(before, after):
        if after.band == before.band:
            return
        estimate = gain_estimate.step_estimate(held, before.band, after.band > before.band)
        steps.append((after.band, after.icp))
        wanted = icp_table.pick(estimate)
        check(after.icp == wanted, f"ICP {after.icp} after the step to band {after.band}, "
                                   f"the estimate {estimate} picks {wanted}")
        settings = expected_icp(blocks, after.band, n, m, bench.loop.temp)
        check(after.icp in settings, f"ICP {after.icp} after the step to band {after.band} at "
                                     f"{bench.loop.temp:.1f} C, expected one of {sorted(settings)}")

    await bench.ramp(cold, hot, FAST_RAMP_CYCLES, watch)
    check(len(steps) >= RAMP_STEPS, f"{len(steps)} band steps through the ramp, "
                                    f"{RAMP_STEPS} are needed")
    check(len({held.setting} | {icp for _, icp in steps}) > 1,
          f"the pump held setting {held.setting} through every step")
