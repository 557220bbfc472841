import time
from pathlib import Path

import numpy as np

import lock_figures
import loop
import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "benches" / "behavioural" / "fitted_ring_divider.spice"
CORE = ROOT / "top" / "dravik_core.spice"
REPLACED = ("dravik_ring", "dravik_phsel", "dravik_counter", "dravik_outbuf")
STANDIN_PORTS = ["VREG", "VDD", "VSS", "DIV"]
SAVED = ["v(ref)", "v(div)", "v(xcore.vctrl)", "v(xcore.vreg)", "v(wclk)", "v(hi)", "v(lo)",
         f"v({loop.FILTER_NODE})"]
# V1, VCTRL and VREG of the start state, as the model takes them
STATE = [f"v({loop.FILTER_NODE})", "v(xcore.vctrl)", "v(xcore.vreg)"]
# The first REF edge comes this far after the DIV edge that the probe finds, a phase the loop
# must pull in from well away from lock without the detector wrapping
RELEASE_UI = 0.37
# No net toggles at the ring's rate, so the step only has to follow the pump's pulses and the
# regulator. REF and DIV edges are breakpoints.
MAX_STEP = loop.T_REF / 20
# The run starts where the logic releases the loop, and the logic's comparator clock first rises
# after the first REF rise from there.
WCLK_RISE = 0


class SettlingError(RuntimeError):
    pass


# CORE WITH THE STAND-IN
def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def settling_core(core_text, params):
    """dravik_core with ring, selector, counter and output buffer replaced by one fitted stand-in.

    Wire loads of the nets that only the replaced blocks touched go with them, and so does a port
    left unconnected (OUT), since a net with nothing but a capacitor on it has no DC path.
    """
    lines = logical_lines(core_text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt dravik_core")]
    if len(heads) != 1:
        raise SettlingError("the core netlist must hold exactly one .subckt dravik_core")
    ports = lines[heads[0]].split()[2:]
    body = [line for line in lines[heads[0] + 1:] if not line.lower().startswith(".ends")]

    kept = []
    for line in body:
        words = line.split(";")[0].split()
        if words and words[0][0].lower() == "x" and words[-1].lower() in REPLACED:
            continue
        kept.append(line)
    kept.append(f"xfit {' '.join(STANDIN_PORTS)} fitted_ring_divider {params}")

    def nets(line):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            return []
        if words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            return [word.lower() for word in nodes[:-1]]
        if words[0][0].lower() in "rc":
            return [word.lower() for word in words[1:3]]
        raise SettlingError(f"the core holds a device the stand-in step does not know: {line}")

    def is_load(line):
        words = line.split()
        return bool(words) and words[0][0].lower() == "c"

    driven = set()
    for line in kept:
        if not is_load(line):
            driven.update(nets(line))
    loads = [line for line in kept if is_load(line)]
    dropped = [line for line in loads if not set(nets(line)) - {"vss"} <= driven]
    ports = [port for port in ports if port.lower() in driven]
    body = [line for line in kept if line not in dropped]
    text = "\n".join([f".subckt dravik_core_settling {' '.join(ports)}", *body,
                      ".ends dravik_core_settling"])
    return text, ports


def instance_line(ports):
    nets = ["0" if port.upper() == "VSS" else port.lower() for port in ports]
    return f"xcore {' '.join(nets)} dravik_core_settling"


# DECK
def settling_deck(corner, setting, fit, start_v, first_ref, hold_release, stop, halt=""):
    """Settling deck from VCTRL and the filter's C1 at START_V; FIRST_REF None holds REF and the
    loop open, as the probe needs, and HALT is a 'stop when' line that ends the run early."""
    core, ports = settling_core(CORE.read_text(), fit.params())
    lines = [
        *loop.loop_sources(corner, setting, first_ref, hold_release, stop, WCLK_RISE),
        "",
        "* CORE WITH THE FITTED RING AND DIVIDER",
        instance_line(ports),
        *fit.models(setting.n, setting.m),
        f".ic v(xcore.vctrl)={start_v:.5f} v({loop.FILTER_NODE})={start_v:.5f}",
        "",
        *loop.transient_lines(MAX_STEP, stop, SAVED, "settling.dat", halt),
    ]
    title = (f"settling run at band {setting.band}, N {setting.n} m {setting.m}, "
             f"transistor bias, detector, pump, filter and regulator, fitted ring and divider")
    return (f"{title}\n{corner.header}\n{corner.cells}.include {STANDIN}\n{core}\n"
            f".options method=trap\n\n" + "\n".join(lines) + "\n.end\n")


def probe(corner, setting, fit, start_v):
    """First DIV edge after the held span, with REF held and the loop open.

    The probe stops at the first time point after the held span where DIV is high, which is
    that edge unless DIV was already high there. Then the probe runs its whole length.
    """
    stop = loop.RESET_RELEASE + loop.PROBE_CYCLES * loop.T_REF
    folder = corner.folder / "settling_probe"
    for halt in (loop.first_div_halt(corner.vdd), ""):
        spice.run(settling_deck(corner, setting, fit, start_v, None, stop + 1e-9, stop, halt),
                  folder, "probe")
        data = spice.read_wrdata(folder / "settling.dat", SAVED)
        div = measure.rising_edges(data["time"], data["v(div)"], corner.vdd / 2)
        div = div[div > loop.ANCHOR_AFTER]
        if len(div):
            return div[0]
    raise SettlingError("the settling probe gave no divider edge")


# RUN AND ANALYSIS
def analyse(t, data, vdd, first_ref, ratio, target, window_cycles, acquired):
    """Lags, lock over the last WINDOW_CYCLES, the first correction, the comparator clock, and
    the wraps before and after the ACQUIRED reference cycle."""
    ref = measure.rising_edges(t, data["v(ref)"], vdd / 2)
    ref = ref[ref >= first_ref - 1e-12]
    if not 0 <= acquired <= len(ref) - 1 - window_cycles:
        raise SettlingError(f"the run holds {len(ref)} REF edges, too few for acquisition at cycle "
                            f"{acquired} and a window of {window_cycles} cycles")
    div = measure.rising_edges(t, data["v(div)"], vdd / 2)
    matched, lags = lock_figures.matched_lags(ref, div)
    window = lock_figures.window(ref, div, ratio, target, window_cycles)
    vctrl, _ = lock_figures.mid_cycle(ref[:-1], t, data["v(xcore.vctrl)"])
    rises = measure.rising_edges(t, data["v(wclk)"], vdd / 2)
    falls = measure.falling_edges(t, data["v(wclk)"], vdd / 2)
    rise_delays, fall_delays = lock_figures.clock_delays(ref, rises, falls, WCLK_RISE, t[-1])
    # The comparator clock's first rise follows the first REF edge and can move VCTRL by more
    # than the pump does in a cycle, so the correction is read up to that rise.
    correction, change = lock_figures.pulse_correction(lags[0], t, data["v(xcore.vctrl)"], ref[0],
                                                       rises[0], loop.T_REF)
    wraps = lock_figures.wraps(ref, div, first_ref)
    return {
        "times": ref, "lags_ui": lags, "vctrl": vctrl, "window": window,
        "window_cycles": window_cycles, "acquired": acquired,
        "wraps_before": wraps[wraps <= acquired], "slips": int(np.count_nonzero(wraps > acquired)),
        "start": lock_figures.start_state(t, {name: data[name] for name in STATE}, matched[0]),
        "correction": correction, "vctrl_change_mv": change,
        "wclk_rises": rises, "wclk_rise_delays": rise_delays, "wclk_fall_delays": fall_delays,
        "decisions": lock_figures.decisions(t, data["v(xcore.vctrl)"], data["v(hi)"],
                                            data["v(lo)"], rises, loop.T_REF, vdd),
    }


def run(corner, setting, fit, start_v, acquired, window_cycles, step_ui=RELEASE_UI):
    """Probe for the DIV edge with VCTRL and C1 at START_V, then ACQUIRED and WINDOW_CYCLES
    reference cycles with the first REF edge STEP_UI after it."""
    started = time.time()
    anchor = probe(corner, setting, fit, start_v)
    first_ref = anchor + step_ui * loop.T_REF
    cycles = acquired + window_cycles
    stop = first_ref + (cycles + 0.5) * loop.T_REF
    deck = settling_deck(corner, setting, fit, start_v, first_ref, anchor - loop.HOLD_SPAN, stop)
    folder = corner.folder / "settling"
    spice.run(deck, folder, "settling", timeout=4 * 3600)
    data = spice.read_wrdata(folder / "settling.dat", SAVED)
    result = analyse(data["time"], data, corner.vdd, first_ref, setting.n + setting.m / 4,
                     fit.target, window_cycles, acquired)
    result["cycles"] = cycles
    result["wall_s"] = time.time() - started
    return result


def write_cycles(path, result):
    with open(path, "w") as table:
        table.write("time_s,phase_error_ui,model_ui,vctrl_v\n")
        for when, error, model, volts in zip(result["times"], result["lags_ui"], result["model_ui"],
                                             result["vctrl"]):
            table.write(f"{when:.6e},{error:.6f},{model:.6f},{volts:.6f}\n")
