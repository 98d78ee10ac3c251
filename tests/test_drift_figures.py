"""Known-answer tests of the drift case"""

import math
import re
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


def entry(band, residue, fail, step, measured=True):
    return {"band": band, "residue": residue, "fail": fail, "step": step, "measured": measured}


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
    assert drift.search([180 + 10 * b for b in range(16)]) == entry(8, 4, False, 10)
    # 252 and 262: the slower one is nearer
    assert drift.search([182 + 10 * b for b in range(16)]) == entry(7, -4, False, 10)
    # a tie keeps the lower band
    assert drift.search([181 + 10 * b for b in range(16)]) == entry(7, -5, False, 10)


def test_search_at_both_ends_of_the_bank():
    fast = drift.search([300 + 10 * b for b in range(16)])
    assert fast == entry(0, 44, True, 10)
    slow = drift.search([100 + 5 * b for b in range(16)])
    assert slow == entry(15, -81, True, 17)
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


def test_band_step_of_the_bracketing_pair():
    # bands 7 and 8 count 240 and 262: the step is 22 either way round the target
    counts = [100 + 20 * b for b in range(8)] + [262 + 5 * b for b in range(8)]
    assert drift.search(counts)["step"] == 22
    # a pair 3 apart is held to 8, one 40 apart to 31
    counts = [200 + b for b in range(8)] + [258 + 40 * b for b in range(8)]
    assert drift.search(counts)["step"] == 31
    counts = [240 + 2 * b for b in range(16)]
    assert drift.search(counts)["step"] == 8


def test_search_refuses_a_short_list():
    with pytest.raises(ModelError):
        drift.search([250] * 15)
    with pytest.raises(ModelError):
        drift.calibrate([3e9] * 17)


def test_calibration_of_equal_ratio_bands():
    table = drift.calibrate(list(band_hz(np.arange(16), 0.325)))
    # 2.5 GHz: band 5 gives 2.414 GHz (count 247), band 6 2.595 GHz (count 265)
    assert table[20] == entry(5, -9, False, 18)
    # 3.0 GHz is band 8 exactly
    assert table[24] == entry(8, 0, False, 18)
    assert all(abs(entry["residue"]) <= 10 for entry in table.values())


# drift rule
def test_tap_reach_by_band():
    assert [drift.tap_reach(b) for b in (0, 3, 4, 11, 12, 15)] == [18, 18, 17, 16, 15, 15]
    with pytest.raises(ValueError):
        drift.tap_reach(16)


def test_drift_estimate_from_either_tap():
    assert drift.drift_counts(entry(5, 3, False, 17), 1) == -20
    assert drift.drift_counts(entry(5, 3, False, 17), -1) == 14
    assert drift.drift_counts(entry(12, -7, False, 17), 1) == -8
    assert drift.drift_counts(entry(12, -7, False, 17), -1) == 22
    with pytest.raises(ValueError):
        drift.drift_counts(entry(5, 3, False, 17), 0)


def test_table_moves_each_entry_by_its_own_step():
    table = {20: entry(5, 3, False, 16, False), 21: entry(6, -10, False, 20, False),
             22: entry(7, 20, False, 14, False)}
    # upper tap on 20: drift -20, and the running channel keeps 16 - 17 - 1 = -2 after its step
    up, decision = drift.move_table(table, 20, 1)
    assert decision["estimate"] == -20 and decision["agrees"] and decision["steps"]
    assert up[20] == entry(6, -1, False, 16, False)
    assert up[21] == entry(7, -10, False, 20, False)
    assert up[22] == entry(7, 0, False, 14, False)
    # lower tap on 22: drift -3 is bounded to 0, the running channel keeps 17 - 14 + 1 = 4
    down, decision = drift.move_table(table, 22, -1)
    assert decision["raw"] == -3 and decision["estimate"] == 0 and decision["steps"]
    assert down[22] == entry(6, 6, False, 14, False)
    assert down[20] == entry(5, 3, False, 16, False)
    assert down[21] == entry(6, -10, False, 20, False)


def test_entry_near_the_other_tap_steps_away_from_it():
    table = {20: entry(5, 3, False, 16, False), 21: entry(6, 20, False, 18, False)}
    # upper tap on 20: 21 predicts 0 and stays; with residue 33 it predicts 13, past 17 - 5
    assert drift.move_table(table, 20, 1)[0][21] == entry(6, 0, False, 18, False)
    table[21] = entry(6, 33, False, 18, False)
    assert drift.move_table(table, 20, 1)[0][21] == entry(5, -5, False, 18, False)


def test_small_drift_on_a_measured_residue_is_refused():
    table = {20: entry(5, -14, False, 17), 21: entry(6, 4, False, 17)}
    moved, decision = drift.move_table(table, 20, 1)
    assert not decision["agrees"] and not decision["steps"] and moved == table
    # the same residue once the table has moved is taken
    table[20] = entry(5, -14, False, 17, False)
    moved, decision = drift.move_table(table, 20, 1)
    assert decision["agrees"] and decision["steps"] and moved[20]["band"] == 6


def test_running_channel_at_the_top_band_cannot_step():
    table = {32: entry(15, -16, False, 17, False), 31: entry(14, -2, False, 17, False)}
    moved, decision = drift.move_table(table, 32, 1)
    assert decision["agrees"] and not decision["steps"] and decision["blocked"] == [32]
    assert moved[32] == entry(15, -16, False, 17, False)
    assert moved[31]["band"] == 15


def test_return_waits_for_the_divide_by_4_phase():
    assert [drift.return_cycles(n) for n in (1, 2, 3, 4, 5, 40)] == [0, 3, 2, 1, 0, 1]
    with pytest.raises(ValueError):
        drift.return_cycles(-1)


def test_model_takes_the_logic_sequence_constants():
    rtl = (ROOT / "rtl/annex_tile_ctrl.sv").read_text()
    found = {}
    for name in ("PRESET_CYCLES", "DRIFT_PRESET_CYCLES", "DRIFT_MIN", "BAND_STEP",
                 "STEP_SLACK", "DRIFT_SAMPLES"):
        match = re.search(rf"localparam\b[^;]*\b{name}\s*=\s*\d+'s?d(\d+)\s*;", rtl)
        assert match, f"{name} not found in the logic"
        found[name] = int(match.group(1))
    assert found == {"PRESET_CYCLES": drift.PRESET_CYCLES, "DRIFT_PRESET_CYCLES": drift.DRIFT_PRESET_CYCLES,
                     "DRIFT_MIN": drift.DRIFT_MIN,
                     "BAND_STEP": drift.BAND_STEP_COUNTS, "STEP_SLACK": drift.STEP_SLACK,
                     "DRIFT_SAMPLES": drift.TRIP_SAMPLES}


def test_band_delay_follows_the_band_step():
    assert [drift.drift_band_delay(s) for s in (8, 11, 12, 17, 21, 31)] == [2, 2, 2, 12, 20, 40]
    # the logic's function, from its text
    rtl = (ROOT / "rtl/annex_tile_ctrl.sv").read_text()
    assert "step < 5'd12 ? 6'd2 : 6'({step, 1'b0} - 6'd22)" in rtl


def test_unmeasured_step_takes_the_previous_channel():
    # every bit kept: no refused trial, so the step comes from the channel before
    kept = [100 + 5 * b for b in range(16)]
    assert drift.search(kept, 21)["step"] == 21
    assert drift.search(kept)["step"] == 17
    # a measured pair keeps its own step
    assert drift.search([180 + 10 * b for b in range(16)], 21)["step"] == 10
    rates = list(band_hz(np.arange(16), 0.325, 0.8))
    table = drift.calibrate(rates)
    assert table[31]["band"] == 15 and table[30]["step"] > 0
    topped = [r for r in sorted(table) if table[r]["band"] == 15 and drift.count(rates[15], r) < 256]
    for ratio in topped:
        assert table[ratio]["step"] == table[ratio - 1]["step"]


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
def run(p, ratio, scale, vdd_end, **options):
    table = drift.calibrate(list(band_hz(np.arange(16), 0.325)))
    ramp = drift.Ramp(0.70, vdd_end, 4e-6)
    ring = drift.drifting_ring(curves(), curves(scale), ramp)
    preset = {"r_switch_ohm": 2e3, "r_source_ohm": 3.1e3}
    return drift.run_channel(p, ratio, table, ring, ramp, 110, preset, hold_s=0.5e-6, **options)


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
    # The entry's band step of 18 counts waits 14 cycles. The preset pulls vctrl down for 28 ns
    # against a 40 ns time constant, about half of the tap's 6 %, before the band step lifts the
    # output by 7.5 %.
    assert -5.0 < result["excursion_pct"] < -3.5
    # a band step on the preset's first edge lands before vctrl has moved: about one band up
    early = run(p, 24, 0.9, 0.665, band_delay=0)
    assert 5.0 < early["excursion_pct"] < 7.6


def test_faster_ring_steps_down_and_relocks(p):
    result = run(p, 24, 1.1, 0.735)
    assert result["held"], result["notes"]
    assert result["trips"][0]["side"] == -1
    assert result["trips"][0]["band_to"] == result["trips"][0]["band_from"] - 1
    assert 3.5 < result["excursion_pct"] < 5.0
    early = run(p, 24, 1.1, 0.735, band_delay=0)
    assert -7.6 < early["excursion_pct"] < -5.0


def test_top_band_beyond_the_upper_tap_holds_its_band(p):
    # band 15 reaches 4.0 GHz only at 0.44 V, past the 0.425 V tap, with the residue just accepted
    table = drift.calibrate(list(band_hz(np.arange(16), 0.325, 0.75)))
    assert table[32] == entry(15, -18, False, 18)
    ramp = drift.Ramp(0.70, 0.70, 1e-6)
    ring = drift.drifting_ring(curves(0.75), curves(0.75), ramp)
    preset = {"r_switch_ohm": 2e3, "r_source_ohm": 3.1e3}
    result = drift.run_channel(p, 32, table, ring, ramp, 110, preset, hold_s=0.2e-6)
    assert result["held"], result["notes"]
    # a measured residue of -18 at reach 15 reads 3 counts of drift, so every trip is refused
    trips = result["trips"]
    assert len(trips) == 18 and not any(t["accepted"] for t in trips)
    # eighth sample at 28.5 reference cycles, two synchroniser cycles, then the next rising edge
    trip = trips[0]
    assert trip["side"] == 1 and trip["t_s"] == pytest.approx(31 * T_REF) and trip["band_to"] == 15
    assert trips[1]["t_s"] == pytest.approx(63 * T_REF)
    assert trip["vctrl_v"] == pytest.approx(0.44, abs=0.005)
    assert result["table"] == table
    assert bench.trip_text(trip) == "upper tap at 0.06 us (0.440 V), refused"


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


def test_trips_text_counts_the_refused():
    trips = [{"side": 1, "t_s": 1e-8, "vctrl_v": 0.44, "accepted": False},
             {"side": 1, "t_s": 2e-8, "vctrl_v": 0.44, "accepted": False},
             {"side": 1, "t_s": 3e-8, "vctrl_v": 0.44, "accepted": True, "table": {}}]
    assert bench.trips_text(trips) == "upper tap at 0.03 us (0.440 V), table moved, no band step; 2 refused from 0.01 us"


def test_trip_text_with_and_without_a_preset():
    trip = {"side": -1, "t_s": 2.5e-6, "vctrl_v": 0.2201, "band_from": 9, "band_to": 8, "preset_end_v": 0.3012}
    assert bench.trip_text(trip) == "lower tap at 2.50 us (0.220 V), band 9 to 8, preset to 0.301 V"
    assert bench.trip_text({"side": 1, "t_s": 1e-8, "vctrl_v": 0.44}) == "upper tap at 0.01 us (0.440 V)"


def test_curves_leave_out_a_band_too_slow_to_time(tmp_path, monkeypatch):
    measured = {(4, 0.22498): math.nan, (4, 0.32501): 1.9e9, (4, 0.42497): 2.0e9,
                (5, 0.22498): 2.0e9, (5, 0.32501): 2.1e9, (5, 0.42497): 2.2e9}

    def fake(corner, points, name, slow=False, fastest_hz=None):
        assert slow
        return [measured[point] for point in points], 1.5

    monkeypatch.setattr(bench, "ring_points", fake)
    found, seconds = bench.sweep_curves(corner(tmp_path, ""), [4, 5], {}, "test")
    assert sorted(found) == [5] and seconds == 1.5
    assert found[5] == ([0.22498, 0.32501, 0.42497], [2.0e9, 2.1e9, 2.2e9])


def test_curve_that_falls_with_vctrl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ring_points", lambda corner, points, name, slow=False, fastest_hz=None: ([2.2e9, 2.1e9], 1.0))
    with pytest.raises(bench.DriftError):
        bench.sweep_curves(corner(tmp_path, ""), [5], {(5, 0.32501): 2.15e9}, "test")
