import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise  # noqa: E402
from model import loop_model  # noqa: E402

RESIDUAL = 0.01
LONGEST_CYCLES = 2000


class StepError(ValueError):
    pass


def corner_blocks(corner, fit, levels):
    """Block parameters at the corner's own temperature, with the tuning curve of the chosen band only.

    The other bands and the reach are left unmeasured (NaN), because the step response never
    leaves the band's window, and so is the preset, which it never uses.
    """
    compliance = characterise.compliance_levels(corner.vdd)
    up, down = characterise.pump_table(corner, list(levels) + compliance, checked=3)
    resistance, c1, c2 = characterise.filter_values(corner)
    reset_up, reset_down = characterise.reset_pulse(corner, levels[1])
    gain, pole = characterise.regulator(corner, fit.band, levels[1])
    lost = characterise.dropout(corner, fit.band)
    bands = np.full((loop_model.BANDS, 3), np.nan)
    bands[fit.band] = fit.level_frequencies()
    measured = loop_model.Measured(
        vlo_v=levels[0], vpre_v=levels[1], vhi_v=levels[2], pump_up_a=up[:3], pump_dn_a=down[:3],
        compliance_v=compliance, compliance_up_a=up[3:], compliance_dn_a=down[3:],
        r_ohm=resistance, c1_f=c1, c2_f=c2, preset_ohm=np.nan, ldo_gain=gain, ldo_pole_hz=pole,
        dropout_v=lost, reset_up_s=reset_up, reset_dn_s=reset_down, bands_hz=bands,
        reach_v=characterise.reach_levels(levels, corner.vdd, lost, gain),
        reach_hz=np.full((loop_model.BANDS, 2), np.nan))
    return loop_model.Blocks(corner.name, corner.vdd, {corner.temp: measured})


def response(blocks, setting, temp, step_ui, cycles):
    """DIV minus REF in UI for each reference cycle after REF falls STEP_UI late, from lock."""
    return loop_model.phase_step(blocks, setting.n, setting.m, setting.icp, setting.band, temp,
                                 step_ui, cycles)


def settled_cycle(errors, step_ui, residual=RESIDUAL):
    """First cycle from which the error stays within RESIDUAL of the step around its final value.

    The response must then hold for its last quarter, or it has not settled.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise StepError("the step response needs two finite cycles")
    if step_ui <= 0:
        raise StepError("the step must be positive")
    outside = np.nonzero(np.abs(errors - errors[-1]) >= residual * step_ui)[0]
    settled = int(outside[-1]) + 1 if len(outside) else 0
    if settled > 3 * len(errors) // 4:
        raise StepError(f"the response settles only at cycle {settled} of {len(errors)}")
    return settled


def step_error_pct(run, model, window):
    """Largest difference of two step responses about their own final values, in % of the step.

    Each response is taken about the mean of its last WINDOW cycles, which removes a static phase
    offset that the model does not carry, and the step is the run's own distance from that mean
    at its first cycle.
    """
    run = np.asarray(run, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(run) != len(model) or len(run) <= window:
        raise StepError("the responses must be equally long and longer than the window")
    if not (np.all(np.isfinite(run)) and np.all(np.isfinite(model))):
        raise StepError("a response holds a value that is not finite")
    run = run - np.mean(run[-window:])
    model = model - np.mean(model[-window:])
    step = abs(run[0])
    if step == 0:
        raise StepError("the run starts with no phase error")
    return 100 * float(np.max(np.abs(run - model))) / step
