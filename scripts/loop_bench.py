#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise  # noqa: E402
import lock_figures  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import model_step  # noqa: E402
import ring_fit  # noqa: E402
import settling  # noqa: E402
import spice  # noqa: E402
import transistor_run  # noqa: E402
from model import icp_table, loop_model  # noqa: E402

WORKERS = 2


class BenchError(RuntimeError):
    pass


# SETTLING SIDE
def settling_side(corner, setting, fit, levels):
    """The model from the logic's release sets the run's length, then the settling run and the
    model's prediction of it from the run's own start."""
    blocks = model_step.corner_blocks(corner, fit, levels)
    measured = blocks.at(corner.temp)
    planned = model_step.released(blocks, setting, corner.temp, model_step.release_state(measured),
                                  -settling.RELEASE_UI, model_step.LONGEST_CYCLES)
    acquired = model_step.acquired_cycle(planned)
    window = lock_figures.window_cycles(measured.r_ohm, measured.c1_f, loop.T_REF)
    result = settling.run(corner, setting, fit, measured.vpre_v, acquired, window)
    result["blocks"] = blocks
    result["offset_ui"] = result["window"]["mean_ui"]
    result.update(predicted(result, blocks, setting, corner.temp, fit, result["offset_ui"]))
    return result


def predicted(result, blocks, setting, temp, fit, offset):
    """The model's errors for a run from the run's own start state and first error, and the
    largest difference in % of that error."""
    start = result["start"]
    state = model_step.run_state(fit, blocks.at(temp), start[f"v({loop.FILTER_NODE})"],
                                 start["v(xcore.vctrl)"], start["v(xcore.vreg)"])
    model = model_step.prediction(blocks, setting, temp, state, result["lags_ui"], offset)
    return {"model_state": state, "model_ui": model,
            "model_error_pct": model_step.error_pct(result["lags_ui"], model)}


def leg_comparison(result, measured, setting, fit, vdd):
    """The pump's charge in each cycle of the transistor run, and the model's from the run's
    VCTRL, VREG and detector: through the leg's measured poles, and with the leg settled to
    VCTRL at every instant as the table holds it. Each difference is the largest, in % of the
    run's first charge."""
    t, data = result["wave"]
    edges = result["times"][:-1]

    def table(vctrl):
        return measured.pump(setting.icp, vctrl)

    def through_poles(vctrl, vreg):
        return measured.leg_factor(vctrl, fit.control(vreg))

    charges = {"run": result["pump_charge"]}
    for name, factor in (("poles", through_poles), ("settled", lambda vctrl, vreg: 1.0)):
        current = transistor_run.model_pump(t, data, vdd, table, factor, measured.leg_pole_hz)
        charges[name] = transistor_run.cycle_charges(edges, t, current)
    return {"charges": charges, "poles_pct": transistor_run.charge_difference(charges["run"],
                                                                              charges["poles"]),
            "settled_pct": transistor_run.charge_difference(charges["run"], charges["settled"]),
            "poles_hz": np.asarray(measured.leg_pole_hz, dtype=float)}


# REPORT
def correction_text(result, span):
    return (f"VCTRL moved {result['vctrl_change_mv']:+.3f} mV {span} from a "
            f"{result['lags_ui'][0]:+.4f} UI error, correction "
            f"{'right' if result['correction'] > 0 else 'WRONG'}")


def print_comparator(run, result, levels):
    delays = [f"{len(edges)} times, {edges.mean() * 1e12:.0f} ps after its REF rises" if len(edges)
              else "no time" for edges in (result["wclk_rise_delays"], result["wclk_fall_delays"])]
    print(f"{run}: WCLK rose {delays[0]}, and fell {delays[1]}")
    print(f"{run}: comparator decisions, VCTRL half a cycle before the WCLK rise against "
          f"VLO {levels[0]:.4f} V and VHI {levels[2]:.4f} V")
    print("  time_us  vctrl_v  HI LO")
    for when, volts, hi, lo in zip(result["wclk_rises"], *result["decisions"]):
        print(f"  {when * 1e6:7.4f}  {volts:.5f}  {int(hi):2d} {int(lo):2d}")


def wrong_decisions(result, levels):
    return lock_figures.wrong_decisions(*result["decisions"], levels[0], levels[2])


def print_settling(result):
    print("SETTLING RUN (transistor bias, detector, pump, filter and regulator; fitted ring and divider)")
    print_state("settling run", result)
    print("cycle  time_us  phase_error_ui  model_ui  vctrl_v")
    for index, (when, lag, model, volts) in enumerate(zip(result["times"], result["lags_ui"],
                                                          result["model_ui"], result["vctrl"])):
        print(f"{index:5d}  {when * 1e6:7.4f}  {lag:+.5f}  {model:+.5f}  {volts:.5f}")
    window = result["window"]
    print(f"settling run: {result['cycles']} cycles, acquired at cycle {result['acquired']}, where the "
          f"model's residual stays under {model_step.RESIDUAL:.0%} of the initial error, then the "
          f"{result['window_cycles']}-cycle window")
    print(f"model against the settling run: largest difference {result['model_error_pct']:.2f} % "
          f"of the initial error")
    print(f"settling run window: {window['ppm']:+.2f} ppm, mean {window['mean_ui']:+.5f} UI, "
          f"spread {window['spread_ui']:.5f} UI, drift {window['drift_ui']:+.5f} UI")
    before = ", ".join(str(cycle) for cycle in result["wraps_before"]) or "none"
    print(f"settling run: wraps before acquisition at cycles {before}; {result['slips']} slips "
          f"after it; {correction_text(result, 'up to the first WCLK rise')}")


def print_state(run, result):
    start, state = result["start"], result["model_state"]
    print(f"{run}: at its first DIV edge V1 {start[f'v({loop.FILTER_NODE})']:.5f} V, VCTRL "
          f"{start['v(xcore.vctrl)']:.5f} V, VREG {start['v(xcore.vreg)']:.5f} V, which the model "
          f"takes as VREG {state[2]:.5f} V; first error {result['lags_ui'][0]:+.5f} UI")


def print_transistor(result, n, m):
    print("TRANSISTOR RUN (every block on transistors, ten cycles from lock)")
    print_state("transistor run", result)
    print("cycle  time_us  phase_error_ui  model_ui  vctrl_v  output cycles to the next DIV edge")
    for index, (when, lag, model) in enumerate(zip(result["times"], result["lags_ui"],
                                                   result["model_ui"])):
        volts = f"{result['vctrl'][index]:.5f}" if index < len(result["vctrl"]) else "       "
        count = str(result["counts"][index]) if index < len(result["counts"]) else ""
        print(f"{index:5d}  {when * 1e6:7.4f}  {lag:+.5f}  {model:+.5f}  {volts}  {count}")
    print("transistor run: each reference period about its REF edge, the mean VREG and leg current "
          "into IBT, and the pump's charge into VCTRL")
    print("cycle  vreg_v  ibt_ua  pump_fc")
    for index, (vreg, ibt, charge) in enumerate(zip(result["vreg"], result["ibt"],
                                                    result["pump_charge"])):
        print(f"{index:5d}  {vreg:.5f}  {ibt * 1e6:7.4f}  {charge * 1e15:+8.3f}")
    leg = result["leg"]
    print(f"transistor run: the leg's current follows VREG by {leg['gain_a_per_v'] * 1e6:.2f} uA/V "
          f"through one pole of {leg['tau_s'] * 1e9:.2f} ns ({pole_mhz(leg['tau_s']):.2f} MHz) and "
          f"{leg['through_f'] * 1e15:+.2f} fF straight through, over ring periods; rms residual "
          f"{leg['residual_a'] * 1e9:.2f} nA against an rms swing of {leg['spread_a'] * 1e9:.2f} nA")
    print(f"model against the transistor run: largest difference {result['model_error_pct']:.2f} % "
          f"of the initial error")
    print(f"transistor run: output cycles per DIV period {' '.join(map(str, result['counts']))} "
          f"against N + m/4 = {n + m / 4:g}: {result['pattern_error'] or 'right'}")
    cycles = lock_figures.CORRECTION_CYCLE + 1
    print(f"transistor run: {result['slips']} slips; "
          f"{correction_text(result, f'in the first {cycles} cycles')}; error at the end "
          f"{result['lags_ui'][-1]:+.4f} UI")


def print_leg_comparison(comparison):
    poles = comparison["poles_hz"] / 1e6
    print(f"transistor run: the pump's charge each cycle against the model's from the run's VCTRL, "
          f"VREG and detector, through the leg's poles at {poles[0]:.2f} and {poles[1]:.2f} MHz "
          f"and with the leg settled to VCTRL")
    print("cycle  run_fc  poles_fc  settled_fc")
    charges = comparison["charges"]
    for index, values in enumerate(zip(charges["run"], charges["poles"], charges["settled"])):
        print(f"{index:5d}  " + "  ".join(f"{value * 1e15:+8.3f}" for value in values))
    print(f"transistor run: the model's charge differs by at most {comparison['poles_pct']:.2f} % of "
          f"the first cycle's through the poles and {comparison['settled_pct']:.2f} % settled")


def pole_mhz(tau):
    return 1 / (2 * math.pi * tau) / 1e6


def failures(settled, short):
    found = []
    if settled["slips"]:
        found.append(f"the settling run slipped {settled['slips']} cycles after acquisition")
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
    parser = argparse.ArgumentParser(
        description="loop bench: the settling run and ten cycles of the whole transistor loop")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--out", help="run folder of a hand run")
    args = parser.parse_args(argv)
    corner = loop.Corner(args.corner, args.out)

    # BAND AND FIT
    levels, slowest = ring_fit.ladder(corner)
    oscillator = characterise.Oscillator(corner, [(0, levels[1], slowest)])
    band, f_band = oscillator.nearest(levels[1])
    searched = loop.cpu_seconds()
    fit = ring_fit.characterise(corner, band, levels, loop.F_TARGET, f_band, WORKERS)
    print(f"CPU seconds: {searched:.0f} to band {band} in {oscillator.runs} runs, "
          f"{loop.cpu_seconds() - searched:.0f} for the ring fit")
    f_lo, _, f_hi = fit.level_frequencies()
    # The logic holds the pump at its fixed setting and moves it one step only when the gain
    # count falls outside the check's bounds
    delta, _ = characterise.gain_setting(f_lo, f_hi)
    icp = icp_table.check(delta)
    setting = loop.Setting(band, fit.vctrl_lock, icp=icp)

    # BOTH RUNS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        short_job = pool.submit(transistor_run.run, corner, setting)
        settled = settling_side(corner, setting, fit, levels)
        short = short_job.result()
    # The transistor run is too short to show the loop's static phase error, so the settling
    # run's, on the same detector, pump, filter and regulator, stands in for it
    short.update(predicted(short, settled["blocks"], setting, corner.temp, fit,
                           settled["offset_ui"]))
    model_error = model_step.agreement(settled["model_error_pct"], short["model_error_pct"])
    measured = settled["blocks"].at(corner.temp)
    comparison = leg_comparison(short, measured, setting, fit, corner.vdd)

    settling.write_cycles(corner.folder / "phase_error.csv", settled)
    print_settling(settled)
    print_comparator("settling run", settled, levels)
    print_transistor(short, setting.n, setting.m)
    print_leg_comparison(comparison)
    print_comparator("transistor run", short, levels)

    window = settled["window"]
    icp_up, icp_dn = measured.pump(setting.icp, fit.vctrl_lock)
    figures = {
        "band": band, "vctrl_lock_v": fit.vctrl_lock, "vlo_v": levels[0], "vpre_v": levels[1],
        "vhi_v": levels[2], "kvco_mhz_per_v": fit.kvco / 1e6, "gain_count_delta": delta,
        "icp_setting": setting.icp, "ring_current_ma": fit.i0 * 1e3,
        "ring_supply_pf": fit.csupply * 1e12, "icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6,
        "r_kohm": measured.r_ohm / 1e3, "c1_pf": measured.c1_f * 1e12, "c2_pf": measured.c2_f * 1e12,
        "ldo_gain": measured.ldo_gain, "ldo_pole_mhz": measured.ldo_pole_hz / 1e6,
        "settling_cycles": settled["cycles"], "settling_acquired_cycles": settled["acquired"],
        "settling_window_cycles": settled["window_cycles"], "model_error_pct": model_error,
        "model_error_settling_pct": settled["model_error_pct"],
        "model_error_transistor_pct": short["model_error_pct"],
        "settling_initial_ui": settled["lags_ui"][0], "settling_offset_ui": settled["offset_ui"],
        "lock_ppm": abs(window["ppm"]),
        "settling_spread_ui": window["spread_ui"], "settling_drift_ui": window["drift_ui"],
        "settling_wraps_before": len(settled["wraps_before"]),
        "settling_slips": settled["slips"], "settling_correction": settled["correction"],
        "settling_wall_s": settled["wall_s"],
        "settling_wclk_rises": len(settled["wclk_rise_delays"]),
        "settling_wrong_decisions": wrong_decisions(settled, levels),
        "wclk_delay_ps": settled["wclk_rise_delays"].mean() * 1e12,
        "transistor_initial_ui": short["lags_ui"][0], "transistor_final_ui": short["lags_ui"][-1],
        "transistor_long_periods": int(sum(short["counts"] > setting.n)),
        "transistor_periods": len(short["counts"]),
        "transistor_vctrl_change_mv": short["vctrl_change_mv"],
        "transistor_correction": short["correction"], "transistor_slips": short["slips"],
        "transistor_wclk_rise_ns": (short["wclk_rises"][0] - short["times"][0]) * 1e9,
        "transistor_wrong_decisions": wrong_decisions(short, levels),
        "power_mw": short["power_mw"], "transistor_wall_s": short["wall_s"],
        "transistor_step_ui": transistor_run.STEP_UI,
        "transistor_ibt_ua": short["ibt"][0] * 1e6,
        "transistor_ibt_swing_ua": float(np.ptp(short["ibt"])) * 1e6,
        "transistor_vreg_swing_mv": float(np.ptp(short["vreg"])) * 1e3,
        "transistor_first_charge_fc": short["pump_charge"][0] * 1e15,
        "transistor_leg_gain_ua_per_v": short["leg"]["gain_a_per_v"] * 1e6,
        "transistor_leg_pole_mhz": pole_mhz(short["leg"]["tau_s"]),
        "leg_pole_low_mhz": comparison["poles_hz"].min() / 1e6,
        "leg_pole_high_mhz": comparison["poles_hz"].max() / 1e6,
        "transistor_charge_poles_pct": comparison["poles_pct"],
        "transistor_charge_settled_pct": comparison["settled_pct"],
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
    except (BenchError, characterise.BenchError, ring_fit.FitError, settling.SettlingError,
            model_step.StepError, loop_model.ModelError, lock_figures.LockError, spice.SpiceError,
            measure.MeasureError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
