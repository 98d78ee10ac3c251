"""Known-answer tests of the drift case"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import drift, parameters  # noqa: E402
from model.settle import ModelError  # noqa: E402
import drift as bench  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"
T_REF = 2e-9
WINDOW = [0.15, 0.225, 0.325, 0.425, 0.5]


def band_hz(band, v, scale=1.0):
    """Equal-ratio bands, 0.6 per volt, 3.0 GHz for band 8 at 0.325 V"""
    return scale * 3.0e9 * 1.075 ** (band - 8) * np.exp(0.6 * (np.asarray(v, dtype=float) - 0.325))


def curves(scale=1.0):
    return {b: (WINDOW, list(band_hz(b, WINDOW, scale))) for b in range(16)}


@pytest.fixture(scope="module")
def p():
    return parameters.load(NOMINAL)


# counts and the search
def test_count_of_the_channel_and_five_percent_fast():
    assert drift.count(2.625e9, 21) == 256
    assert drift.count(1.05 * 2.625e9, 21) == 268
    assert drift.count(0.95 * 2.625e9, 21) == 243
    assert drift.count(math.nan, 21) == 0
    with pytest.raises(ModelError):
        drift.count(-1e9, 21)


def test_search_keeps_the_nearer_neighbour():
    # bands 7 and 8 count 250 and 260: the faster one is nearer
    assert drift.search([180 + 10 * b for b in range(16)]) == {"band": 8, "residue": 4, "fail": False}
    # 252 and 262: the slower one is nearer
    assert drift.search([182 + 10 * b for b in range(16)]) == {"band": 7, "residue": -4, "fail": False}
    # a tie keeps the lower band
    assert drift.search([181 + 10 * b for b in range(16)]) == {"band": 7, "residue": -5, "fail": False}


def test_search_at_both_ends_of_the_bank():
    fast = drift.search([300 + 10 * b for b in range(16)])
    assert fast == {"band": 0, "residue": 44, "fail": True}
    slow = drift.search([100 + 5 * b for b in range(16)])
    assert slow == {"band": 15, "residue": -81, "fail": True}
    near_top = drift.search([100 + 10 * b for b in range(16)])
    assert near_top["band"] == 15 and near_top["residue"] == -6


def test_search_matches_the_nearest_of_the_bracketing_pair():
    rng = np.random.default_rng(7)
    for _ in range(200):
        counts = list(np.cumsum(rng.integers(5, 30, 16)) + int(rng.integers(40, 200)))
        result = drift.search(counts)
        below = [b for b in range(16) if counts[b] < 256]
        if below and below[-1] < 15:
            pair = [below[-1], below[-1] + 1]
            best = min(pair, key=lambda b: (abs(counts[b] - 256), b))
            assert result["band"] == best


def test_search_refuses_a_short_list():
    with pytest.raises(ModelError):
        drift.search([250] * 15)
    with pytest.raises(ModelError):
        drift.calibrate([3e9] * 17)


def test_calibration_of_equal_ratio_bands():
    table = drift.calibrate(list(band_hz(np.arange(16), 0.325)))
    # 2.5 GHz: band 5 gives 2.414 GHz (count 247), band 6 2.595 GHz (count 265)
    assert table[20] == {"band": 5, "residue": -9, "fail": False}
    # 3.0 GHz is band 8 exactly
    assert table[24] == {"band": 8, "residue": 0, "fail": False}
    assert all(abs(entry["residue"]) <= 10 for entry in table.values())


# drift rule
def test_nominal_conversions():
    assert drift.TAP_COUNTS == 15
    assert drift.BAND_COUNTS == 19


def test_drift_estimate_from_either_tap():
    assert drift.drift_counts(3, 1) == 18
    assert drift.drift_counts(3, -1) == -12
    assert drift.drift_counts(-7, 1) == 8
    with pytest.raises(ValueError):
        drift.drift_counts(3, 0)


def test_table_moves_each_entry_by_its_own_amount():
    table = {20: {"band": 5, "residue": 3, "fail": False},
             21: {"band": 6, "residue": -10, "fail": False},
             22: {"band": 7, "residue": 10, "fail": False}}
    up = drift.move_table(table, 20, 1)
    assert up[20] == {"band": 6, "residue": 4, "fail": False}
    assert up[21] == {"band": 7, "residue": -9, "fail": False}
    assert up[22] == {"band": 7, "residue": -8, "fail": False}
    down = drift.move_table(table, 22, -1)
    assert down[22] == {"band": 6, "residue": -4, "fail": False}
    assert down[20] == {"band": 5, "residue": 8, "fail": False}
    assert down[21] == {"band": 6, "residue": -5, "fail": False}


def test_running_channel_at_the_top_band_cannot_step():
    table = {32: {"band": 15, "residue": 0, "fail": False}}
    assert drift.move_table(table, 32, 1)[32]["band"] == 15


# cycle averages
def test_cycle_averages_of_a_known_oscillator():
    marks = [(i * T_REF, 6.0 * i) for i in range(6)]
    times, freqs = drift.cycle_frequencies(marks)
    assert np.allclose(freqs, 3.0e9)
    assert np.allclose(times, T_REF * np.arange(1, 6))
    # one cycle of 6.3 oscillator cycles is 5 % fast
    marks = [(0.0, 0.0), (T_REF, 6.0), (2 * T_REF, 12.3), (3 * T_REF, 18.3)]
    _, freqs = drift.cycle_frequencies(marks)
    assert drift.excursion_pct(freqs, 3.0e9) == pytest.approx(5.0)


def test_excursion_keeps_the_larger_departure_and_its_sign():
    assert drift.excursion_pct([3.09e9, 2.85e9], 3.0e9) == pytest.approx(-5.0)
    assert drift.excursion_pct([2.85e9, 3.09e9], 3.0e9) == pytest.approx(-5.0)
    assert drift.excursion_pct([3.15e9, 2.91e9], 3.0e9) == pytest.approx(5.0)
    assert drift.excursion_pct([2.91e9, 3.15e9], 3.0e9) == pytest.approx(5.0)


def test_garbled_marks_fail():
    with pytest.raises(ModelError):
        drift.cycle_frequencies([(0.0, 0.0)])
    with pytest.raises(ModelError):
        drift.cycle_frequencies([(2e-9, 0.0), (0.0, 6.0)])
    with pytest.raises(ModelError):
        drift.cycle_frequencies([(0.0, 0.0), (2e-9, math.nan)])
    with pytest.raises(ModelError):
        drift.excursion_pct([], 3.0e9)


# preset
def test_preset_through_the_ladder_alone():
    c1, c2 = 0.26e-12, 8.5e-12
    tau = 3.1e3 * (c1 + c2)
    matrix = drift.preset_matrix(c1, c2, 5.4e3, 1e-3, 3.1e3)
    v = drift.preset_voltages(matrix, (0.425, 0.425), 0.325, [tau, 2 * tau])
    assert v[0] == pytest.approx([0.325 + 0.1 / math.e] * 2, abs=2e-4)
    assert v[1] == pytest.approx([0.325 + 0.1 / math.e ** 2] * 2, abs=2e-4)


def test_preset_through_each_switch_alone():
    c1, c2 = 0.26e-12, 8.5e-12
    matrix = drift.preset_matrix(c1, c2, 1e15, 2e3, 1e-3)
    v = drift.preset_voltages(matrix, (0.425, 0.225), 0.325, [2e3 * c1])[0]
    assert v[0] == pytest.approx(0.325 + 0.1 / math.e, abs=1e-4)
    assert v[1] == pytest.approx(0.325 - 0.1 * math.exp(-c1 / c2), abs=1e-4)


def test_cycle_averages_during_a_preset():
    c1, c2 = 0.26e-12, 8.5e-12
    tau = 3.1e3 * (c1 + c2)
    matrix = drift.preset_matrix(c1, c2, 5.4e3, 1e-3, 3.1e3)
    linear = [3.0e9 * (1 + 0.6 * (v - 0.325)) for v in WINDOW]
    ramp = drift.Ramp(0.7, 0.7, 1e-6)
    curve = drift.DriftCurve((WINDOW, linear), (WINDOW, linear), ramp)
    ends, averages, final = drift.preset_cycles(curve, matrix, (0.425, 0.425), 0.325, ramp, 0.0, cycles=4)
    for i, average in enumerate(averages):
        mean_v = 0.325 + 0.1 * tau / T_REF * (math.exp(-i * T_REF / tau) - math.exp(-(i + 1) * T_REF / tau))
        assert average == pytest.approx(3.0e9 * (1 + 0.6 * (mean_v - 0.325)), rel=1e-5)
    assert ends == pytest.approx(T_REF * np.arange(1, 5))
    assert final[0] == pytest.approx(0.325 + 0.1 * math.exp(-4 * T_REF / tau), abs=2e-4)


def test_drifting_curve_moves_between_its_ends():
    ramp = drift.Ramp(0.70, 0.665, 10e-6)
    curve = drift.DriftCurve(curves()[8], curves(0.9)[8], ramp)
    ramp.set(0.0)
    assert curve(np.array([0.325]))[0] == pytest.approx(3.0e9, rel=1e-4)
    ramp.set(5e-6)
    assert curve(np.array([0.325]))[0] == pytest.approx(2.85e9, rel=1e-4)
    ramp.set(20e-6)
    assert curve(np.array([0.325]))[0] == pytest.approx(2.7e9, rel=1e-4)
    assert ramp.vdd(5e-6) == pytest.approx(0.6825)
    assert curve.vctrl_at(2.7e9) == pytest.approx(0.325, abs=1e-4)


# whole channels on a synthetic ring
def run(p, ratio, scale, vdd_end):
    table = drift.calibrate(list(band_hz(np.arange(16), 0.325)))
    ramp = drift.Ramp(0.70, vdd_end, 4e-6)
    ring = drift.drifting_ring(curves(), curves(scale), ramp)
    preset = {"r_switch_ohm": 2e3, "r_source_ohm": 3.1e3}
    return drift.run_channel(p, ratio, table, ring, ramp, 110, preset, hold_s=0.5e-6)


def test_no_drift_no_trip(p):
    result = run(p, 24, 1.0, 0.70)
    assert result["trips"] == []
    assert result["held"]
    assert abs(result["excursion_pct"]) < 0.05


def test_slower_ring_steps_up_and_relocks(p):
    result = run(p, 24, 0.9, 0.665)
    assert result["held"], result["notes"]
    assert [t["side"] for t in result["trips"]][:1] == [1]
    assert result["trips"][0]["band_to"] == result["trips"][0]["band_from"] + 1
    # the band step lands before the preset has moved vctrl: about one band up
    assert 5.0 < result["excursion_pct"] < 7.6


def test_faster_ring_steps_down_and_relocks(p):
    result = run(p, 24, 1.1, 0.735)
    assert result["held"], result["notes"]
    assert result["trips"][0]["side"] == -1
    assert result["trips"][0]["band_to"] == result["trips"][0]["band_from"] - 1
    assert -7.6 < result["excursion_pct"] < -5.0


def test_top_band_beyond_the_upper_tap_holds_its_band(p):
    # band 15 reaches 4.0 GHz only at 0.44 V, past the 0.425 V tap, with the residue just accepted
    table = drift.calibrate(list(band_hz(np.arange(16), 0.325, 0.75)))
    assert table[32] == {"band": 15, "residue": -18, "fail": False}
    ramp = drift.Ramp(0.70, 0.70, 1e-6)
    ring = drift.drifting_ring(curves(0.75), curves(0.75), ramp)
    preset = {"r_switch_ohm": 2e3, "r_source_ohm": 3.1e3}
    result = drift.run_channel(p, 32, table, ring, ramp, 110, preset, hold_s=0.2e-6)
    assert result["held"], result["notes"]
    assert len(result["trips"]) == 1
    trip = result["trips"][0]
    # eighth sample at 28.5 reference cycles, two synchroniser cycles, then the next rising edge
    assert trip["side"] == 1 and trip["t_s"] == pytest.approx(31 * T_REF) and trip["band_to"] == 15
    assert trip["vctrl_v"] == pytest.approx(0.44, abs=0.005)
    assert result["notes"][0].startswith("no band left toward the middle")
    assert bench.trip_text(trip) == "upper tap at 0.06 us (0.440 V)"


def test_top_band_beyond_the_pump_range_loses_lock(p):
    # band 15 reaches 4.0 GHz only at 0.54 V, past the pump's range
    scale = 4.0e9 / float(band_hz(15, 0.54))
    table = drift.calibrate(list(band_hz(np.arange(16), 0.325, scale)))
    table[32] = dict(table[32], fail=False)
    ramp = drift.Ramp(0.70, 0.70, 1e-6)
    ring = drift.drifting_ring(curves(scale), curves(scale), ramp)
    preset = {"r_switch_ohm": 2e3, "r_source_ohm": 3.1e3}
    result = drift.run_channel(p, 32, table, ring, ramp, 110, preset, hold_s=0.2e-6)
    assert not result["held"]
    assert any("pump's range" in note for note in result["notes"])


# bench helpers
def corner(tmp_path, header):
    return SimpleNamespace(name="tt", vdd=0.7, temp=25.0, header=header, workdir=tmp_path)


def test_condition_header(tmp_path):
    header = "* tt\n.include x.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n"
    moved = bench.at_condition(corner(tmp_path, header), 0.665, 105.0, "end")
    assert ".temp 105\n" in moved.header and ".param vdd=0.665\n" in moved.header
    assert ".param rscale=1.0" in moved.header and moved.vdd == 0.665 and moved.temp == 105.0
    assert moved.workdir == tmp_path / "end"


def test_condition_header_without_supply_fails(tmp_path):
    with pytest.raises(bench.DriftError):
        bench.at_condition(corner(tmp_path, "* tt\n.temp 25\n"), 0.665, 105.0, "end")
    with pytest.raises(bench.DriftError):
        bench.at_condition(corner(tmp_path, ".temp 25\n.temp 26\n.param vdd=0.7\n"), 0.665, 105.0, "end")


def test_bands_that_trips_can_reach():
    table = {20: {"band": 4}, 21: {"band": 7}}
    assert bench.bands_for_end(table, 1) == [4, 5, 6, 7, 8, 9, 10]
    assert bench.bands_for_end(table, -1) == [1, 2, 3, 4, 5, 6, 7]
    assert bench.bands_for_end({20: {"band": 15}}, 1) == [15]


def test_curve_points_follow_the_supply():
    assert bench.curve_points(0.70) == [0.22498, 0.32501, 0.42497]
    assert bench.curve_points(0.665) == [0.21373, 0.30876, 0.40372]


def test_trip_text_with_and_without_a_preset():
    trip = {"side": -1, "t_s": 2.5e-6, "vctrl_v": 0.2201, "band_from": 9, "band_to": 8, "preset_end_v": 0.3012}
    assert bench.trip_text(trip) == "lower tap at 2.50 us (0.220 V), band 9 to 8, preset to 0.301 V"
    assert bench.trip_text({"side": 1, "t_s": 1e-8, "vctrl_v": 0.44}) == "upper tap at 0.01 us (0.440 V)"


def test_curves_leave_out_a_band_too_slow_to_time(tmp_path, monkeypatch):
    measured = {(4, 0.22498): math.nan, (4, 0.32501): 1.9e9, (4, 0.42497): 2.0e9,
                (5, 0.22498): 2.0e9, (5, 0.32501): 2.1e9, (5, 0.42497): 2.2e9}

    def fake(corner, points, name, slow=False):
        assert slow
        return [measured[point] for point in points], 1.5

    monkeypatch.setattr(bench, "ring_points", fake)
    found, seconds = bench.sweep_curves(corner(tmp_path, ""), [4, 5], {}, "test")
    assert sorted(found) == [5] and seconds == 1.5
    assert found[5] == ([0.22498, 0.32501, 0.42497], [2.0e9, 2.1e9, 2.2e9])


def test_curve_that_falls_with_vctrl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ring_points", lambda corner, points, name, slow=False: ([2.2e9, 2.1e9], 1.0))
    with pytest.raises(bench.DriftError):
        bench.sweep_curves(corner(tmp_path, ""), [5], {(5, 0.32501): 2.15e9}, "test")
