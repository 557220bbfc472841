import cocotb

from closure import (CAL_FAIL_BIT, CTRL, DRIFT_ENABLE, ENABLE, ICP, MANUAL_BAND, RATIO,
                     REFUSED_BIT, RESTART, START_LIMIT, STATUS, check, cold_start, locked_run)
from expect import (COUNT_MARGIN, calibration, check_margin, corner_temps, expected_bands,
                    expected_icp, load_blocks, ratio_code)
from make_cases import check_set, check_temp
from model import icp_table
from tracking import count_slips

SETTLED_CYCLES = 256     # watched after LOCKED
STOPPED_CYCLES = 4000    # watched with DIV stopped
FAST_RAMP_CYCLES = 12500  # -40 to 125 C in a quarter of the drift ramp's time
RAMP_STEPS = 5            # band steps the ramp must take at least
RATIOS = {n + m / 4: (n, m) for n, m in icp_table.RATIOS}
TEMPS = corner_temps()
FIXED = icp_table.FIXED_SETTING

# Conditions inside the specification's ranges away from the corners' own temperatures
EXTREMES = {"slow_cold": ("ss", -40.0), "fast_hot": ("ff", 125.0)}
CHECK_RATIOS = ((9, 0), (11, 1), (12, 0))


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


async def locked_case(dut, blocks, temp, n, m):
    """Cold start on parameter set BLOCKS at TEMP, checked in lock."""
    bench = await locked_run(dut, blocks, temp, n, m)
    await check_lock(bench, n, m, temp)
    return bench


def checked_setting(blocks, n, m, temp):
    """The check's setting for the mirror's calibration, which must lie clear of both bounds."""
    mirror = calibration(blocks, n, m, temp)
    ratio = f"{n + m / 4:.2f}"
    check(mirror is not None, f"the {blocks.corner} set does not reach {ratio} at {temp:g} C")
    check(check_margin(mirror.delta) >= COUNT_MARGIN,
          f"the set counts {mirror.delta} at {ratio} and {temp:g} C, within {COUNT_MARGIN} of a "
          f"bound of the check")
    return icp_table.check(mirror.delta)


async def relock_at_fixed_setting(bench, address, data, n, m, temp):
    """Write DATA to ADDRESS in lock: ICP at the fixed setting from the write until the gain
    count ends, then the check's setting, and lock again."""
    start = len(bench.record.outputs)
    await bench.put(address, data)
    check(not bench.now.locked, f"LOCKED held through the write of {data:#04x} to {address}")
    taken = await bench.until(lambda out: out.locked or out.cal_fail, START_LIMIT)
    check(taken is not None, f"no relock after the write of {data:#04x} to {address}")
    check((bench.now.n, bench.now.m) == (n, m), f"divider at {bench.now.n}, {bench.now.m}")

    # the write acts at the first REF edge of put(), seen in its second output
    outputs = bench.record.outputs[start + 1:]
    released = next(k for k, out in enumerate(outputs) if not out.preset)
    last_high = max((k for k in range(released) if outputs[k].vset_sel == 2), default=None)
    check(last_high is not None, "no count at VHI between the write and the release")
    held = {out.icp for out in outputs[:last_high + 1]}
    check(held == {FIXED}, f"ICP {sorted(held)} from the write to the gain count's end, "
                           f"expected the fixed setting {FIXED}")
    await check_lock(bench, n, m, temp)
    check(bench.now.icp == outputs[last_high + 1].icp,
          f"ICP moved from {outputs[last_high + 1].icp} to {bench.now.icp} after the gain count")
    return bench


# COLD START
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], ratio=list(RATIOS))
async def cold_start_locks(dut, corner, ratio):
    await locked_case(dut, load_blocks(corner), TEMPS[corner], *RATIOS[ratio])


@cocotb.test()
@cocotb.parametrize(condition=list(EXTREMES), ratio=[n + m / 4 for n, m in CHECK_RATIOS])
async def cold_start_at_the_other_extreme_locks(dut, condition, ratio):
    name, temp = EXTREMES[condition]
    await locked_case(dut, load_blocks(name), temp, *RATIOS[ratio])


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
    await locked_case(dut, load_blocks("end_band"), TEMPS["ss"], 12, 0)


# RATIO CHANGE WITHOUT RESET
@cocotb.test()
async def ratio_change_relocks(dut):
    temp = TEMPS["tt"]
    bench = await locked_case(dut, load_blocks("tt"), temp, 9, 0)
    for n, m in ((12, 0), (9, 0)):
        await relock_at_fixed_setting(bench, RATIO, ratio_code(n, m), n, m, temp)


# STOPPED DIVIDER
@cocotb.test()
async def stopped_divider_raises_lol(dut):
    bench = await locked_case(dut, load_blocks("tt"), TEMPS["tt"], 11, 1)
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
    bench = await locked_case(dut, load_blocks("tt"), TEMPS["tt"], 11, 1)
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


# GAIN CHECK
@cocotb.test()
@cocotb.parametrize(gain_set=["slow_gain", "fast_gain"],
                    ratio=[n + m / 4 for n, m in CHECK_RATIOS])
async def gain_check_steps_one_setting(dut, gain_set, ratio):
    n, m = RATIOS[ratio]
    blocks = check_set(gain_set, n, m)
    temp = check_temp(gain_set)
    wanted = checked_setting(blocks, n, m, temp)
    check(abs(wanted - FIXED) == 1, f"the {gain_set} set's count gives setting {wanted}, not one "
                                    f"step from {FIXED}")
    bench = await locked_case(dut, blocks, temp, n, m)
    check(bench.now.icp == wanted, f"ICP {bench.now.icp} at {ratio:.2f} in band {bench.now.band}, "
                                   f"the check gives {wanted}")
    icp = await bench.get(ICP)
    check(icp == wanted, f"ICP reads {icp:#04x}, the setting in use is {wanted}")


@cocotb.test()
async def restart_and_ratio_write_take_the_fixed_setting(dut):
    n, m = 11, 1
    blocks = check_set("fast_gain", n, m)
    temp = check_temp("fast_gain")
    wanted = checked_setting(blocks, n, m, temp)
    check(wanted != FIXED, f"the set's count gives the fixed setting {FIXED}")
    bench = await locked_case(dut, blocks, temp, n, m)
    check(bench.now.icp == wanted, f"ICP {bench.now.icp} after calibration, the check gives {wanted}")
    await relock_at_fixed_setting(bench, CTRL, ENABLE | DRIFT_ENABLE | RESTART, n, m, temp)
    check(bench.now.icp == wanted, f"ICP {bench.now.icp} after the restart, the check gives {wanted}")
    await relock_at_fixed_setting(bench, RATIO, ratio_code(12, 0), 12, 0, temp)
    await relock_at_fixed_setting(bench, RATIO, ratio_code(n, m), n, m, temp)
    check(bench.now.icp == wanted, f"ICP {bench.now.icp} back at {n + m / 4:.2f}, the check "
                                   f"gives {wanted}")


# MANUAL PUMP SETTING
@cocotb.test()
async def manual_icp_write_holds(dut):
    n, m = 11, 1
    temp = TEMPS["tt"]
    bench = await locked_case(dut, load_blocks("tt"), temp, n, m)
    automatic = bench.now.icp
    chosen = (automatic + 2) % 4

    # an ICP write in automatic mode is ignored
    await bench.put(ICP, chosen)
    check(bench.now.icp == automatic, f"ICP {bench.now.icp} after a write in automatic mode")

    # manual mode restarts without a search, keeps the band, and takes the written setting
    band = bench.now.band
    await bench.put(CTRL, ENABLE | MANUAL_BAND)
    check(bench.now.icp == automatic, f"ICP {bench.now.icp} on entering manual mode")
    await bench.put(ICP, chosen)
    check(bench.now.icp == chosen, f"ICP {bench.now.icp} after the manual write of {chosen}")
    taken = await bench.until(lambda out: out.locked, START_LIMIT)
    check(taken is not None, f"no lock in manual mode at setting {chosen}")
    start = len(bench.record.outputs)
    await bench.run(SETTLED_CYCLES)
    held = bench.record.outputs[start:]
    check(all(out.icp == chosen and out.band == band and out.locked for out in held),
          f"manual setting {chosen} and band {band} not held in lock")
    icp = await bench.get(ICP)
    check(icp == chosen, f"ICP reads {icp:#04x}, {chosen} was written")

    # leaving manual mode takes the fixed setting and calibrates again
    await relock_at_fixed_setting(bench, CTRL, ENABLE | DRIFT_ENABLE, n, m, temp)


# ICP THROUGH DRIFT
@cocotb.test()
@cocotb.parametrize(ramp_set=["ff", "slow_ramp"])
async def icp_holds_through_band_steps(dut, ramp_set):
    n, m = 11, 1
    blocks = load_blocks(ramp_set) if ramp_set == "ff" else check_set(ramp_set, n, m)
    cold, hot = min(blocks.temps), max(blocks.temps)
    wanted = checked_setting(blocks, n, m, cold)
    bench = await locked_case(dut, blocks, cold, n, m)
    check(bench.now.icp == wanted, f"ICP {bench.now.icp} after calibration, the check gives {wanted}")
    steps = []

    def watch(before, after):
        if after.band != before.band:
            steps.append(after.band)
        check(after.icp == wanted, f"ICP {after.icp} after {len(steps)} band steps, in band "
                                   f"{after.band}; calibrated at {wanted}")

    await bench.ramp(cold, hot, FAST_RAMP_CYCLES, watch)
    check(len(steps) >= RAMP_STEPS, f"{len(steps)} band steps through the ramp, "
                                    f"{RAMP_STEPS} are needed")
