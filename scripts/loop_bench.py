#!/usr/bin/env python3
"""Loop bench: the settling run on the fitted ring and divider, and ten cycles of the whole transistor loop."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lock_figures  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import ring_fit  # noqa: E402
import settling  # noqa: E402
import spice  # noqa: E402
import transistor_run  # noqa: E402

WORKERS = 2


class BenchError(RuntimeError):
    pass


# SETTLING SIDE
def settling_side(corner, setting, fit):
    """Pump and filter at the locked control, the run length, and the settling run."""
    icp_up, icp_dn = loop.pump_current(corner, fit.vctrl_lock, setting.icp)
    resistance, c1, c2 = loop.filter_values(corner)
    ratio = setting.n + setting.m / 4
    tau = settling.slow_time_constant((icp_up + icp_dn) / 2, resistance, c1, c2, fit.kvco, ratio)
    cycles = settling.settle_cycles(tau) + lock_figures.WINDOW_CYCLES
    result = settling.run(corner, setting, fit, cycles)
    result.update(icp_up=icp_up, icp_dn=icp_dn, resistance=resistance, c1=c1, c2=c2, tau=tau,
                  cycles=cycles)
    return result


# REPORT
def print_settling(result):
    print("SETTLING RUN (transistor bias, detector, pump, filter and regulator; fitted ring and divider)")
    print("cycle  time_us  phase_error_ui  vctrl_v")
    for index, (when, lag, volts) in enumerate(zip(result["times"], result["lags_ui"],
                                                   result["vctrl"])):
        print(f"{index:5d}  {when * 1e6:7.4f}  {lag:+.5f}  {volts:.5f}")
    window = result["window"]
    print(f"settling run: {result['cycles']} cycles from the slow time constant of "
          f"{result['tau'] * 1e6:.3f} us (1 % residual) plus the {lock_figures.WINDOW_CYCLES}-cycle window")
    print(f"settling run window: {window['ppm']:+.2f} ppm, mean {window['mean_ui']:+.5f} UI, "
          f"spread {window['spread_ui']:.5f} UI, drift {window['drift_ui']:+.5f} UI")
    print(f"settling run: {result['slips']} slips, VCTRL moved {result['vctrl_change_mv']:+.3f} mV "
          f"in the first {settling.CORRECTION_CYCLE + 1} cycles from a {result['lags_ui'][0]:+.4f} UI "
          f"error, correction {'right' if result['correction'] > 0 else 'WRONG'}")


def print_transistor(result, n, m):
    print("TRANSISTOR RUN (every block on transistors, ten cycles from lock)")
    print("cycle  time_us  phase_error_ui  vctrl_v  output cycles to the next DIV edge")
    for index, (when, lag) in enumerate(zip(result["times"], result["lags_ui"])):
        volts = f"{result['vctrl'][index]:.5f}" if index < len(result["vctrl"]) else "       "
        count = str(result["counts"][index]) if index < len(result["counts"]) else ""
        print(f"{index:5d}  {when * 1e6:7.4f}  {lag:+.5f}  {volts}  {count}")
    print(f"transistor run: output cycles per DIV period {' '.join(map(str, result['counts']))} "
          f"against N + m/4 = {n + m / 4:g}: {result['pattern_error'] or 'right'}")
    print(f"transistor run: VCTRL moved {result['vctrl_change_mv']:+.3f} mV over the run from a "
          f"{result['lags_ui'][0]:+.4f} UI error, correction "
          f"{'right' if result['correction'] > 0 else 'WRONG'}; error at the end "
          f"{result['lags_ui'][-1]:+.4f} UI")


def failures(settled, short):
    found = []
    if settled["slips"]:
        found.append(f"the settling run slipped {settled['slips']} cycles")
    if settled["correction"] < 0:
        found.append("the settling run corrected the phase error the wrong way")
    if short["slips"]:
        found.append(f"the transistor run slipped {short['slips']} cycles")
    if short["correction"] < 0:
        found.append("the transistor run corrected the phase error the wrong way")
    if short["pattern_error"]:
        found.append(f"the transistor divider count is wrong: {short['pattern_error']}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--out", help="run folder of a hand run")
    args = parser.parse_args(argv)
    corner = loop.Corner(args.corner, args.out)

    # BAND AND FIT
    vlo, vpre, vhi = ring_fit.ladder(corner)
    oscillator = loop.Oscillator(corner)
    band, _ = oscillator.search(vpre)
    fit = ring_fit.characterise(corner, band, vlo, vhi, loop.F_TARGET, WORKERS)
    setting = loop.Setting(band, fit.vctrl_lock, icp=loop.pump_setting(fit.kvco))

    # BOTH RUNS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        short_job = pool.submit(transistor_run.run, corner, setting)
        settled = settling_side(corner, setting, fit)
        short = short_job.result()

    settling.write_cycles(corner.folder / "phase_error.csv", settled)
    print_settling(settled)
    print_transistor(short, setting.n, setting.m)

    window = settled["window"]
    figures = {
        "band": band, "vctrl_lock_v": fit.vctrl_lock, "vlo_v": vlo, "vhi_v": vhi,
        "kvco_mhz_per_v": fit.kvco / 1e6, "icp_setting": setting.icp,
        "ring_current_ma": fit.i0 * 1e3, "ring_supply_pf": fit.csupply * 1e12,
        "icp_up_ua": settled["icp_up"] * 1e6, "icp_dn_ua": settled["icp_dn"] * 1e6,
        "r_kohm": settled["resistance"] / 1e3, "c1_pf": settled["c1"] * 1e12,
        "c2_pf": settled["c2"] * 1e12, "settling_cycles": settled["cycles"],
        "settling_initial_ui": settled["lags_ui"][0], "lock_ppm": abs(window["ppm"]),
        "settling_spread_ui": window["spread_ui"], "settling_drift_ui": window["drift_ui"],
        "settling_slips": settled["slips"], "settling_correction": settled["correction"],
        "settling_wall_s": settled["wall_s"],
        "transistor_initial_ui": short["lags_ui"][0], "transistor_final_ui": short["lags_ui"][-1],
        "transistor_long_periods": int(sum(short["counts"] > setting.n)),
        "transistor_periods": len(short["counts"]),
        "transistor_vctrl_change_mv": short["vctrl_change_mv"],
        "transistor_correction": short["correction"], "transistor_slips": short["slips"],
        "power_mw": short["power_mw"], "transistor_wall_s": short["wall_s"],
        "bench_cpu_s": loop.cpu_seconds(),
    }
    for name, value in figures.items():
        print(spice.figure_line(name, value))

    found = failures(settled, short)
    if found:
        raise BenchError("; ".join(found))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loop.BenchError, ring_fit.FitError, settling.SettlingError,
            lock_figures.LockError, spice.SpiceError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
