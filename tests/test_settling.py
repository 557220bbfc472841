from pathlib import Path

import pytest

import settling

CORE = Path(__file__).resolve().parent.parent / "top" / "dravik_core.spice"


# CORE WITH THE STAND-IN
def test_the_stand_in_replaces_ring_divider_and_buffer():
    text, ports = settling.settling_core(CORE.read_text(), "v0=0.93")
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    models = [words[-1] for words in lines if words[0].lower().startswith("x")]
    assert not set(models) & set(settling.REPLACED)
    assert any(words[0] == "xfit" for words in lines)
    assert "OUT" not in ports and "DIV" in ports and "REF" in ports
    names = {words[0].lower() for words in lines}
    assert {"cw_div", "cw_vreg", "cw_vctrl"} <= names
    assert not {"cw_p0", "cw_p90", "cw_cksel"} & names


def test_a_load_on_a_new_ring_output_goes_with_the_ring():
    core = CORE.read_text().replace("P180 P270 dravik_ring", "P180 P270 PCLK dravik_ring")
    core = core.replace(".ends dravik_core", "cw_pclk PCLK VSS 6f\n.ends dravik_core")
    text, _ = settling.settling_core(core, "v0=0.93")
    assert "cw_pclk" not in text


def test_continued_lines_are_joined():
    assert settling.logical_lines("xa a b\n+ c d sub\nr1 a b 1k") == ["xa a b c d sub", "r1 a b 1k"]


def test_a_core_without_its_subckt_fails():
    with pytest.raises(settling.SettlingError):
        settling.settling_core("r1 a b 1k\n", "v0=0.93")


# ANALYSIS
PERIOD = 20e-9
FIRST_REF = 30e-9


def run_data(wrap=None, cycles=40):
    """A run acquiring from -0.37 UI in 13 cycles or, from cycle WRAP, sliding a whole cycle
    ahead in six."""
    import numpy as np
    t = np.arange(0, FIRST_REF + (cycles + 2) * PERIOD, 5e-12)
    refs = FIRST_REF + PERIOD * np.arange(cycles + 1)
    if wrap is None:
        divs = refs + np.clip(-0.37 + 0.03 * np.arange(cycles + 1), None, 0.004) * PERIOD
    else:
        count = np.arange(cycles + 3)
        divs = FIRST_REF + PERIOD * (count - 0.37 - 0.63 * np.clip((count - wrap) / 6, 0, 1))

    def square(rises, high):
        corners = [(0.0, 0.0)]
        for rise in rises:
            corners += [(rise - 1e-11, 0.0), (rise + 1e-11, 1.2), (rise + high - 1e-11, 1.2),
                        (rise + high + 1e-11, 0.0)]
        times, levels = zip(*corners)
        return np.interp(t, times, levels)

    vctrl = 0.7 - 3e-3 * (t > FIRST_REF)
    data = {"v(ref)": square(refs, PERIOD / 2), "v(div)": square(divs, 3.5e-9),
            "v(xcore.vctrl)": vctrl, "v(wclk)": square(refs[::16] + 2e-10, 8 * PERIOD),
            "v(hi)": np.zeros_like(t), "v(lo)": square(refs[:1] + 1e-9, 100e-9),
            "v(xcore.vreg)": 0.93 + 0 * t, "v(xcore.xlpf.nz)": 0.7 + 1e-3 * (t > 20e-9)}
    return t, data


def test_a_settled_run_reads_its_window_correction_and_start():
    t, data = run_data()
    result = settling.analyse(t, data, 1.2, FIRST_REF, 11.25, 562.5e6, 20, 20)
    assert result["lags_ui"][0] == pytest.approx(-0.37, abs=1e-4)
    assert result["window"]["ppm"] == pytest.approx(0, abs=0.1)
    assert result["window"]["spread_ui"] == pytest.approx(0, abs=1e-4)
    assert result["window"]["mean_ui"] == pytest.approx(0.004, abs=1e-4)
    assert result["correction"] == 1
    assert result["slips"] == 0 and len(result["wraps_before"]) == 0
    assert result["start"] == {"v(xcore.xlpf.nz)": pytest.approx(0.701),
                               "v(xcore.vctrl)": pytest.approx(0.7),
                               "v(xcore.vreg)": pytest.approx(0.93)}
    assert len(result["wclk_rise_delays"]) == 3 and len(result["wclk_fall_delays"]) == 3
    assert result["wclk_rise_delays"] == pytest.approx(2e-10, abs=1e-12)
    assert result["decisions"][2].tolist() == [True, False, False]


def test_a_window_of_the_lock_cycles_asked_for():
    t, data = run_data()
    assert settling.analyse(t, data, 1.2, FIRST_REF, 11.25, 562.5e6, 30, 10)["window"][
        "start"] == pytest.approx(FIRST_REF + 10 * PERIOD)


def test_a_wrap_before_acquisition_is_kept_apart_and_one_after_is_a_slip():
    t, data = run_data(wrap=5)
    early = settling.analyse(t, data, 1.2, FIRST_REF, 11.25, 562.5e6, 20, 20)
    assert early["wraps_before"].tolist() == [6] and early["slips"] == 0
    late = settling.analyse(t, data, 1.2, FIRST_REF, 11.25, 562.5e6, 30, 5)
    assert len(late["wraps_before"]) == 0 and late["slips"] == 1


@pytest.mark.parametrize("window, acquired", [(30, 20), (41, 0), (20, -1)])
def test_a_run_too_short_for_its_acquisition_and_window_fails(window, acquired):
    t, data = run_data()
    with pytest.raises(settling.SettlingError):
        settling.analyse(t, data, 1.2, FIRST_REF, 11.25, 562.5e6, window, acquired)


def test_a_run_without_its_filter_node_fails():
    t, data = run_data()
    del data["v(xcore.xlpf.nz)"]
    with pytest.raises(KeyError):
        settling.analyse(t, data, 1.2, FIRST_REF, 11.25, 562.5e6, 20, 20)


# DECK
def test_the_deck_starts_vctrl_and_c1_where_it_is_told():
    import numpy as np
    from types import SimpleNamespace

    import ring_fit
    vctrl = np.array([0.665, 0.7, 0.735])
    vreg = 4 / 3 * vctrl
    table = np.column_stack([vctrl, vreg, 562.5e6 + 1.4e9 * (vreg - 0.93), 0.42e-3 + 6.7e-3 * vreg])
    fit = ring_fit.fit(43, table, 562.5e6, 0.14e-12)
    corner = SimpleNamespace(vdd=1.2, header="* header", cells="")
    setting = settling.loop.Setting(43, fit.vctrl_lock, icp=2)
    deck = settling.settling_deck(corner, setting, fit, 0.70009, 30e-9, 27e-9, 100e-9)
    ic = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert ic == [f".ic v(xcore.vctrl)=0.70009 v({settling.loop.FILTER_NODE})=0.70009"]
    assert f"{fit.vctrl_lock:.5f}" not in ic[0]


# PROBE
def probe_runs(monkeypatch, divider_rises):
    """The probe with each run's DIV rising at the times given, one list a run, and the halts it asked for."""
    import numpy as np
    from types import SimpleNamespace

    halts, waves = [], []
    t = np.arange(0, 70e-9, 5e-12)
    for rises in divider_rises:
        level = np.zeros_like(t)
        for rise in rises:
            level[(t >= rise) & (t < rise + 3.5e-9)] = 1.2
        waves.append({"time": t, "v(div)": level})

    monkeypatch.setattr(settling, "settling_deck", lambda *args: args[-1])
    monkeypatch.setattr(settling.spice, "run", lambda deck, folder, name: halts.append(deck))
    monkeypatch.setattr(settling.spice, "read_wrdata", lambda path, names: waves[len(halts) - 1])
    corner = SimpleNamespace(folder=Path("unused"), vdd=1.2)
    return halts, lambda: settling.probe(corner, None, None, 0.7)


def test_the_probe_stops_at_the_first_divider_edge(monkeypatch):
    halts, probe = probe_runs(monkeypatch, [[5e-9, 21.3e-9]])
    assert probe() == pytest.approx(21.3e-9, abs=1e-11)
    assert len(halts) == 1 and "stop when" in halts[0]


def test_a_divider_high_past_the_held_span_gets_the_whole_probe(monkeypatch):
    halts, probe = probe_runs(monkeypatch, [[12e-9], [12e-9, 32e-9, 52e-9]])
    assert probe() == pytest.approx(32e-9, abs=1e-11)
    assert len(halts) == 2 and "stop when" in halts[0] and halts[1] == ""


def test_a_probe_without_a_divider_edge_fails(monkeypatch):
    _, probe = probe_runs(monkeypatch, [[], []])
    with pytest.raises(settling.SettlingError):
        probe()


def test_the_stand_in_core_keeps_the_leg_on_transistors_between_the_regulator_and_the_pump():
    text, _ = settling.settling_core(CORE.read_text(), "v0=0.93")
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert ["xicpbias", "VREG", "VSS", "IBT", "dravik_icpbias"] in lines
    pump = next(words for words in lines if words[-1] == "dravik_cp")
    assert pump[3:5] == ["IB_CP", "IBT"]
    assert "cw_ibt" in {words[0].lower() for words in lines}
