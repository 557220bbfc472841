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

    The pump and the tracked leg are measured with the leg on the VREG of a regulator that
    follows VCTRL and the ring's measured load, and the leg's two poles from a step on the
    regulator's input. The other bands and the reach are left unmeasured (NaN), because the step
    response never leaves the band's window, and so is the preset, which it never uses.
    """
    compliance = characterise.compliance_levels(corner.vdd)
    gain, pole, ring_ohm = characterise.regulator_and_load(corner, fit.band, levels[1])
    up, down, leg = characterise.pump_leg_table(corner, list(levels) + compliance, checked=3,
                                                ring_ohm=ring_ohm)
    resistance, c1, c2 = characterise.filter_values(corner)
    reset_up, reset_down = characterise.reset_pulse(corner, levels[1], ring_ohm)
    lost = characterise.dropout(corner, fit.band)
    poles, _ = characterise.leg_step(corner, levels[1], ring_ohm)
    bands = np.full((loop_model.BANDS, 3), np.nan)
    bands[fit.band] = fit.level_frequencies()
    measured = loop_model.Measured(
        vlo_v=levels[0], vpre_v=levels[1], vhi_v=levels[2], pump_up_a=up[:3], pump_dn_a=down[:3],
        compliance_v=compliance, compliance_up_a=up[3:], compliance_dn_a=down[3:],
        r_ohm=resistance, c1_f=c1, c2_f=c2, preset_ohm=np.nan, ldo_gain=gain, ldo_pole_hz=pole,
        dropout_v=lost, reset_up_s=reset_up, reset_dn_s=reset_down, bands_hz=bands,
        reach_v=characterise.reach_levels(levels, corner.vdd, lost, gain),
        reach_hz=np.full((loop_model.BANDS, 2), np.nan), leg_a=np.asarray(leg[:3]),
        compliance_leg_a=np.asarray(leg[3:]), leg_pole_hz=np.asarray(poles, dtype=float))
    return loop_model.Blocks(corner.name, corner.vdd, {corner.temp: measured})


def release_state(measured):
    """V1, VCTRL and VREG as the logic releases the loop: the filter at VPRE, VREG settled to it."""
    return (measured.vpre_v, measured.vpre_v, measured.ldo_gain * measured.vpre_v)


def run_state(fit, measured, v1, vctrl, vreg):
    """A run's V1, VCTRL and VREG in the model's terms.

    The model reads the ring's frequency from VREG over the regulator's gain, which the fit's
    curve gives against VCTRL. A run's VREG stands a few millivolts off the gain times VCTRL,
    so it goes in as the gain times the VCTRL at which the fit's runs held that VREG.
    """
    return (v1, vctrl, measured.ldo_gain * fit.control(vreg))


def released(blocks, setting, temp, state, lag_ui, cycles):
    """DIV minus REF (UI) for each reference cycle from a DIV edge with the filter at STATE and
    the first REF edge LAG_UI after it, LAG_UI negative."""
    return loop_model.released(blocks, setting.n, setting.m, setting.icp, setting.band, temp,
                               state, lag_ui, cycles)


def acquired_cycle(errors, residual=RESIDUAL):
    """First cycle from which the error stays within RESIDUAL of the initial error around its
    final value: the loop has acquired there."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise StepError("the response needs two finite cycles")
    initial = abs(errors[0] - errors[-1])
    if initial == 0:
        raise StepError("the response starts with no error")
    outside = np.nonzero(np.abs(errors - errors[-1]) >= residual * initial)[0]
    settled = int(outside[-1]) + 1 if len(outside) else 0
    if settled > 3 * len(errors) // 4:
        raise StepError(f"the response settles only at cycle {settled} of {len(errors)}")
    return settled


def prediction(blocks, setting, temp, state, lags, offset):
    """The model's DIV minus REF for each of a run's cycles LAGS, from the run's state at its
    first DIV edge.

    OFFSET is the loop's static phase error, which the model does not carry. The loop acts on
    the error about it, so the model starts at the run's first error less OFFSET, and OFFSET is
    added back to what it gives.
    """
    lags = np.asarray(lags, dtype=float)
    if len(lags) < 2 or not np.all(np.isfinite(lags)) or not np.isfinite(offset):
        raise StepError("a prediction needs two finite errors and a finite offset")
    return released(blocks, setting, temp, state, float(lags[0] - offset), len(lags)) + offset


def error_pct(run, model):
    """Largest difference of the model's errors from the run's, in % of the run's first error."""
    run = np.asarray(run, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(run) != len(model) or len(run) < 2:
        raise StepError("the run and the model must give equally many errors, two or more")
    if not (np.all(np.isfinite(run)) and np.all(np.isfinite(model))):
        raise StepError("an error is not finite")
    if run[0] == 0:
        raise StepError("the run starts with no phase error")
    return 100 * float(np.max(np.abs(run - model))) / abs(run[0])


def agreement(settling_pct, transistor_pct):
    """model_error_pct, the larger of the two runs' differences from the model."""
    values = (settling_pct, transistor_pct)
    if not all(isinstance(value, (int, float)) and np.isfinite(value) and value >= 0
               for value in values):
        raise StepError(f"the runs' differences {values} must be finite and not negative")
    return float(max(values))
