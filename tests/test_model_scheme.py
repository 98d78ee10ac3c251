"""Known-answer tests of the preset, the release, the offset hold and the tap search"""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters, scheme, settle  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"
T_REF = 2e-9


@pytest.fixture(scope="module")
def p():
    return parameters.load(NOMINAL)


def preset_filter(r, vtap=0.40, rs=450.0, v0=0.30):
    lf = settle.Filter(0.26e-12, 8.5e-12, r, v0)
    lf.drive = (vtap, rs)
    return lf


# preset through the source resistance on both nodes

@pytest.mark.parametrize("h", [1e-9, 4e-9, 20e-9])
def test_preset_with_a_short_resistor_charges_both_through_half_the_source(h):
    # R far below Rs: both capacitors in parallel, fed by two Rs in parallel
    lf = preset_filter(1e-3)
    lf.advance(0.0, h)
    tau = 450.0 / 2 * (0.26e-12 + 8.5e-12)
    assert lf.vctrl() == pytest.approx(0.40 - 0.10 * math.exp(-h / tau), abs=1e-7)
    assert lf.across == pytest.approx(0.0, abs=1e-6)


def test_preset_with_an_open_resistor_charges_each_node_alone():
    lf = preset_filter(1e12)
    lf.advance(0.0, 2e-9)
    v1 = 0.40 - 0.10 * math.exp(-2e-9 / (450.0 * 0.26e-12))
    v2 = 0.40 - 0.10 * math.exp(-2e-9 / (450.0 * 8.5e-12))
    assert lf.vctrl() == pytest.approx(v1, abs=1e-9)
    assert lf.vctrl() - lf.across == pytest.approx(v2, abs=1e-9)


@pytest.mark.parametrize("current, into_c2", [(0.0, 0.0), (5e-6, 0.0), (-3e-6, 2e-6)])
def test_preset_matches_the_matrix_exponential(current, into_c2):
    c1, c2, r, rs, vtap = 0.26e-12, 8.5e-12, 5400.0, 450.0, 0.40
    lf = preset_filter(r)
    lf.across = 0.02
    x0 = np.array([lf.vctrl(), lf.vctrl() - 0.02])
    a = np.array([[-(1 / r + 1 / rs) / c1, 1 / r / c1], [1 / r / c2, -(1 / r + 1 / rs) / c2]])
    b = np.array([(current + vtap / rs) / c1, (into_c2 + vtap / rs) / c2])
    final = -np.linalg.solve(a, b)
    expected = final + expm(a * 3e-9) @ (x0 - final)
    assert float(lf.vctrl_at(current, 3e-9, into_c2)) == pytest.approx(expected[0], abs=1e-9)
    lf.advance(current, 3e-9, into_c2)
    assert lf.vctrl() == pytest.approx(expected[0], abs=1e-9)
    assert lf.vctrl() - lf.across == pytest.approx(expected[1], abs=1e-9)


def test_preset_settles_on_the_tap_and_not_beyond():
    lf = preset_filter(5400.0, vtap=0.35, v0=0.41)
    lf.advance(0.0, 20e-9)
    # four time constants of 450 ohm into 8.76 pF take 16 ns, five leave under 1 % of 60 mV
    assert 0.35 < lf.vctrl() < 0.35 + 0.01 * 0.06
    lf.drive = None
    before = lf.vctrl()
    lf.advance(0.0, 5e-9)
    assert lf.vctrl() == pytest.approx(before, abs=1e-3)


# request with a preset

def request(p, ratio_from, ratio_to, options, timer=400, until=80e-9):
    loop = settle.Loop(p, "hybrid", timer, scheme=options)
    loop.start_locked(ratio_from, integer=True)
    made = 48e-9 + 1.5 * T_REF + 10e-12 - settle.LOGIC_LATENCY
    loop.run(made)
    loop.request = (ratio_to, 0)
    loop.request_ready = made + settle.LOGIC_LATENCY
    loop.run(made + until)
    return loop, made


def without_offset(p, ratio):
    bare = copy.deepcopy(p)
    bare["pump"]["offset_a"][str(ratio)] = 0.0
    return bare


def test_preset_holds_the_dividers_and_releases_on_a_rising_edge(p):
    loop, made = request(p, 25, 26, dict(settle.SCHEME, preset=True))
    ret = loop.returns[-1]
    release = loop.releases[-1]
    preset = loop.presets[-1]
    assert preset["start_s"] == pytest.approx(ret + T_REF)
    assert preset["end_s"] == pytest.approx(ret + T_REF + 20e-9)
    # the first rising edge after the preset
    assert release == pytest.approx(math.ceil(preset["end_s"] / T_REF - 1e-9) * T_REF)
    held = [t for t, _ in loop.div_edges if ret + 0.2e-9 < t < release]
    assert held == []
    # no detector comparison from the return until the edge after the release
    compared = [t for t, _ in loop.compared["ref"] if ret < t]
    assert compared[0] == pytest.approx(release + T_REF)


@pytest.mark.parametrize("phase", [0.0, 0.5, 0.75])
@pytest.mark.parametrize("ratio", [22, 25])
def test_first_divider_edge_comes_n_cycles_after_the_release(p, ratio, phase):
    # with no offset current and the preset finished, vctrl stays at the tap until the first edge
    bare = without_offset(p, ratio)
    options = dict(settle.SCHEME, preset=True, release_phase=phase, tap=0.0)
    loop, _ = request(bare, ratio - 1, ratio, options, until=50e-9)
    release = loop.releases[-1]
    first = min(t for t, _ in loop.div_edges if t > release)
    vtap = loop.presets[-1]["vtap_v"]
    frequency = float(loop.curves[settle.channel_band(bare, ratio)](vtap))
    n = ratio // 4
    expected = release + (n - phase) / frequency + bare["delays"]["divider_s"]
    assert first == pytest.approx(expected, abs=1e-12)


def test_preset_voltage_is_the_tap_plus_the_tracked_drift(p):
    step = settle.tap_step(p)
    code, _ = settle.search_tap(p, 26)
    plain, _ = request(p, 25, 26, dict(settle.SCHEME, preset=True), until=10e-9)
    assert plain.presets[-1]["vtap_v"] == pytest.approx(settle.tap_voltage(p, code))

    # 2.4 taps of drift is tracked as 2 taps, and the lock point moves by the whole drift
    drifted, _ = request(p, 25, 26, dict(settle.SCHEME, preset=True, drift_v=2.4 * step), until=10e-9)
    assert drifted.presets[-1]["vtap_v"] == pytest.approx(settle.tap_voltage(p, code + 2))
    assert drifted.presets[-1]["lock_v"] - plain.presets[-1]["lock_v"] == pytest.approx(2.4 * step, abs=1e-4)


def test_timer_counts_from_the_release(p):
    loop, _ = request(p, 25, 26, dict(settle.SCHEME, preset=True), timer=40, until=200e-9)
    release = loop.releases[-1]
    switch = loop.switches[-1]
    # 40 rising edges after the release, then the falling edge before the next zero-accumulator edge
    assert release + 40 * T_REF - 1e-12 < switch < release + 40 * T_REF + 2 * T_REF


# offset held by k

def offset_charge_after_switch(p, ratio, rule, span=6e-9):
    """Charge of the offset current above the leakage from int_mode over SPAN, from the model's changes"""
    loop = settle.Loop(p, "hybrid", 10, scheme=dict(settle.SCHEME, offset_hold=rule))
    loop.start_locked(ratio, integer=False)
    loop.t = 101 * T_REF - T_REF / 2
    before = loop.steady
    loop.switch_to_integer()
    changes = sorted((t, change) for t, change in loop.actions if t > loop.t)
    start = loop.t
    charge, level = 0.0, loop.steady
    leak = p["pump"]["leak_int_a"]
    for t, change in changes:
        charge += (level - leak) * (t - start)
        change(True)
        start, level = t, loop.steady
    charge += (level - leak) * (loop.t + span - start)
    return charge, before


@pytest.mark.parametrize("ratio, level, hold", [(21, 0.5, 1.0e-9), (25, 0.5, 1.0e-9), (22, 1.0, 1.0e-9),
                                                (26, 1.0, 1.0e-9), (23, 1.0, 2.0e-9), (27, 1.0, 2.0e-9)])
def test_offset_hold_by_k_delivers_the_code_for_its_hold(p, ratio, level, hold):
    charge, offset = offset_charge_after_switch(p, ratio, "edges")
    leak = p["pump"]["leak_int_a"]
    assert charge == pytest.approx((level * offset - leak) * hold, rel=1e-9)


def test_half_code_for_k_1_carries_the_whole_code_for_half_a_nanosecond(p):
    charge, offset = offset_charge_after_switch(p, 21, "edges")
    leak = p["pump"]["leak_int_a"]
    assert charge + leak * 1e-9 == pytest.approx(offset * 0.5e-9, rel=1e-9)


def test_offset_without_the_hold_stops_on_int_mode(p):
    charge, _ = offset_charge_after_switch(p, 23, None)
    assert charge == pytest.approx(0.0, abs=1e-24)


def test_offset_hold_changes_only_on_reference_edges(p):
    for ratio in (21, 22, 23):
        loop = settle.Loop(p, "hybrid", 10, scheme=dict(settle.SCHEME, offset_hold="edges"))
        loop.start_locked(ratio, integer=False)
        loop.t = 101 * T_REF - T_REF / 2
        loop.actions = []
        loop.switch_to_integer()
        offsets = [t for t, change in loop.actions if getattr(change, "__name__", "") == "drop"]
        assert len(offsets) == 1
        assert (offsets[0] / (T_REF / 2)) == pytest.approx(round(offsets[0] / (T_REF / 2)), abs=1e-9)


# tap search

def linear_file(p, ratio, lock_v, kvco_per_v=0.6, band=None):
    """A file whose channel's band is a straight line through the channel's frequency at LOCK_V"""
    line = copy.deepcopy(p)
    band = settle.channel_band(p, ratio) if band is None else band
    target = ratio * settle.F_REF / 4
    v = np.linspace(0.1, 0.6, 11)
    line["ring"]["curves"][str(band)] = {"vctrl_v": list(v), "freq_hz": list(target * (1 + kvco_per_v * (v - lock_v)))}
    return line


@pytest.mark.parametrize("lock_v, code", [(0.3000, 14), (0.3060, 14), (0.3070, 15), (0.3125, 15), (0.2876, 13)])
def test_search_keeps_the_nearest_tap(p, lock_v, code):
    # vdd 0.7: taps of 12.5 mV, code 14 at 300 mV; 0.6 per volt puts neighbours 7.7 counts apart
    line = linear_file(p, 26, lock_v)
    found, counts = settle.search_tap(line, 26)
    assert found == code
    assert counts[code] == round(26 * 125e6 * (1 + 0.6 * (settle.tap_voltage(line, code) - lock_v)) * 1024 * T_REF * 4 / 26)


def test_search_that_cannot_tell_taps_apart_keeps_the_lower_code(p):
    # 0.02 per volt moves the count by 0.26 a tap, so taps 14 to 16 all count 1024 around code 15
    line = linear_file(p, 26, 0.3125, kvco_per_v=0.02)
    found, counts = settle.search_tap(line, 26)
    assert counts[13:18] == [1023, 1024, 1024, 1024, 1025]
    assert found == 14
    assert abs(settle.tap_voltage(line, found) - 0.3125) > settle.tap_step(line) / 2


def test_search_count_is_one_in_1024_of_the_frequency(p):
    line = linear_file(p, 24, 0.3)
    _, counts = settle.search_tap(line, 24)
    code = 14
    expected = 1024 * (1 + 0.6 * (settle.tap_voltage(line, code) - 0.3))
    assert counts[code] == round(expected)
    _, half = settle.search_tap(line, 24, cycles=512)
    assert half[code] == round(expected / 2)


# choices over TIMER and k

SURFACE = {60: 350.0, 70: 290.0, 80: 275.0, 90: 262.0, 100: 305.0, 110: 330.0, 120: 340.0}


@pytest.mark.parametrize("order", [sorted(SURFACE), sorted(SURFACE, reverse=True)])
def test_choice_needs_the_limit_and_its_neighbours(order):
    chosen, best, _ = scheme.choose(lambda t: SURFACE.get(t, 1e9), order)
    # 90 is best alone, but 100 + 10 gives 305 ns, so 80 (70: 290, 90: 262) is kept
    assert best[:2] == (90, 262.0)
    assert chosen[:3] == (80, 275.0, 290.0)


def test_choice_without_a_passing_timer_is_none():
    chosen, best, _ = scheme.choose(lambda t: 310.0 + abs(t - 100), [80, 90, 100, 110])
    assert chosen is None
    assert best[:2] == (100, 310.0)


@pytest.mark.parametrize("flip", [False, True])
def test_by_k_takes_the_largest_magnitude(flip):
    results = [{"to": 21, "x": -50.0}, {"to": 25, "x": 30.0}, {"to": 22, "x": 7.0}, {"to": 20, "x": None}]
    if flip:
        results.reverse()
    table = scheme.by_k(results, "x")
    assert table == {0: None, 1: 50.0, 2: 7.0, 3: None}


def test_switch_errors_leave_out_the_window_across_the_switch():
    ends = np.array([90, 94, 98, 100.5, 102, 106, 110, 500]) * 1e-9
    average = 1e9 * (1 + np.array([20, 10, 30, 9000, 4000, -150, 60, 5]) * 1e-6)
    before, after, signed = settle.switch_errors(ends, average, 1e9, 99e-9, 2)
    # windows ending up to 3 ns after the switch hold the cut fractional pattern
    assert before == pytest.approx(30.0, abs=1e-6)
    assert after == pytest.approx(150.0, abs=1e-6)
    assert signed == pytest.approx(-150.0, abs=1e-6)
    with pytest.raises(settle.ModelError):
        settle.switch_errors(ends[:3], average[:3], 1e9, 99e-9, 2)


def test_unknown_scheme_option_is_refused(p):
    with pytest.raises(ValueError):
        settle.Loop(p, scheme={"presett": True})
    with pytest.raises(ValueError):
        settle.Loop(p, scheme={"release_phase": 1.0})
    with pytest.raises(ValueError):
        settle.Loop(p, scheme={"offset_hold": "by-k"})


def test_pump_dynamics_need_the_files_figures(p):
    with pytest.raises(settle.ModelError):
        settle.Loop(p, scheme={"pump_dynamics": True})


def fake_sweep(p, timer, prestep=False, mode="hybrid", progress=None, steps=None, switch=None, kick_node="vctrl",
               kick_rule="nominal", scheme=None):
    """Every step settles 2 ns a TIMER cycle after 40 ns and leaves 50 ppm at the switch"""
    results = []
    for ratio_from, ratio_to in settle.one_channel_steps():
        results.append({"from": ratio_from, "to": ratio_to, "settle_ns": 40.0 + 2.0 * timer, "switch_ns": 2.0 * timer,
                        "first_integer_error_ps": 1.0, "switch_error_ppm": 50.0, "pre_switch_ppm": 20.0,
                        "switch_signed_ppm": -50.0, "switch_equalised_ppm": 30.0})
    return {"settle_ns": max(r["settle_ns"] for r in results), "steps": results}


def test_scheme_entry_runs_through_with_a_known_surface(monkeypatch, capsys):
    monkeypatch.setattr(settle, "sweep", fake_sweep)
    monkeypatch.setattr(settle, "null_offset", lambda p, ratio: p["pump"]["offset_a"][str(ratio)])
    monkeypatch.setattr(sys, "argv", ["scheme", str(NOMINAL), "--timers", "100", "110", "120",
                                      "--sweep-quiet", "two-step-40", "--drifts", "1.4"])
    scheme.main()
    out = capsys.readouterr().out
    # 40 + 2 TIMER is within 280 ns up to 120, and 300 ns at TIMER + 10 up to 120
    assert "chosen_timer (preset, offset held by k) = 92" in out
    assert "switch error by k (ppm, after the switch; before it) 0: 50; 20" in out
    assert "drift of +1.4 taps" in out
    assert "chosen_timer (offset held by k, RC-timed kick into C2) = 92" in out


def test_scheme_entry_fails_on_a_missing_file(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["scheme", "/nonexistent/parameters.json"])
    with pytest.raises(SystemExit) as stop:
        scheme.main()
    assert stop.value.code == 1
