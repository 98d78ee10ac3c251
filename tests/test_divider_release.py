"""Known-answer tests of the divider release figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import tspc_divider_states as states  # noqa: E402
from ngrun import SimError  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
DELAY = 40e-12
CLOCK = np.arange(1, 200) * PERIOD

# held from edge 10 to a fall a third of a period after edge 90, taken on edge 91
RISE = 10.5 * PERIOD
FALL = 90.33 * PERIOD
TAKEN = 91


def launched(edges):
    """Output rising edges launched by the given clock edges (1 for the first)"""
    return np.array([CLOCK[edge - 1] + DELAY for edge in edges])


def take_at(edge):
    return np.array([CLOCK[edge - 1] + 30e-12])


def check(out_edges, nsel=0, mc=0, taken=TAKEN, fall=FALL):
    return states.check_releases(CLOCK, [RISE], [fall], take_at(taken), launched(out_edges), nsel, mc)


def test_a_full_count_after_the_release_passes():
    records, errors = check([1, 6, 11, 16, 96, 101, 106])
    assert errors == 0
    assert records[0]["first"] == 5 and records[0]["divisions"] == [5, 5]
    assert records[0]["latency"] == 1 and records[0]["phase"] == pytest.approx(0.33)


def test_a_first_edge_one_cycle_early_fails():
    records, errors = check([1, 6, 11, 16, 95, 100, 105])
    assert records[0]["first"] == 4 and errors == 1


def test_a_first_edge_one_cycle_late_fails():
    records, errors = check([1, 6, 11, 16, 97, 102, 107])
    assert records[0]["first"] == 6 and errors == 1


def test_mc_high_needs_one_cycle_more():
    assert check([1, 7, 13, 97, 103, 109], mc=1)[1] == 0
    assert check([1, 6, 11, 96, 101, 106], mc=1)[1] == 3


def test_divide_by_8_needs_eight_cycles():
    assert check([1, 9, 17, 99, 107, 115], nsel=3)[1] == 0
    assert check([1, 9, 17, 96, 101, 106], nsel=3)[1] == 3


def test_a_missing_edge_fails():
    records, errors = check([1, 6, 11, 16, 96, 106])
    assert records[0]["divisions"] == [10] and errors == 2
    records, errors = check([1, 6, 11, 16, 96])
    assert records[0]["divisions"] == [] and errors == 2
    records, errors = check([1, 6, 11, 16])
    assert records[0]["first"] is None and errors == 3


def test_a_wrong_later_division_fails():
    assert check([1, 6, 11, 16, 96, 101, 107])[1] == 1


def test_an_edge_while_held_fails():
    records, errors = check([1, 6, 11, 16, 60, 96, 101, 106])
    assert records[0]["held_edges"] == 1 and errors == 1


def test_edges_while_the_hold_engages_are_allowed():
    records, errors = check([1, 6, 11, 16, 21, 96, 101, 106])
    assert records[0]["held_edges"] == 0 and errors == 0


def test_a_release_taken_two_edges_after_the_fall_fails():
    records, errors = check([1, 6, 11, 16, 97, 102, 107], taken=92)
    assert records[0]["latency"] == 2 and records[0]["first"] == 5 and errors == 1


def test_a_release_taken_on_the_edge_just_before_the_fall_counts_from_that_edge():
    records, errors = check([1, 6, 11, 16, 95, 100, 105], taken=90, fall=90.02 * PERIOD)
    assert records[0]["latency"] == 0 and records[0]["first"] == 5 and errors == 0


def test_the_output_falling_edges_in_place_of_the_rising_ones_fail():
    t = np.arange(0, 120 * PERIOD, 1e-12)
    out = np.zeros_like(t)
    for edge in (1, 6, 11, 16, 96, 101, 106):
        start = CLOCK[edge - 1] + DELAY
        out[(t >= start) & (t < start + 2 * PERIOD)] = VDD
    rises = measure.crossings(t, out, VDD / 2)
    falls = measure.crossings(t, out, VDD / 2, rising=False)
    assert states.check_releases(CLOCK, [RISE], [FALL], take_at(TAKEN), rises, 0, 0)[1] == 0
    assert states.check_releases(CLOCK, [RISE], [FALL], take_at(TAKEN), falls, 0, 0)[1] >= 1


def test_two_releases_are_judged_apart():
    rises, falls = [RISE, 110.5 * PERIOD], [FALL, 125.6 * PERIOD]
    takes = np.concatenate([take_at(91), take_at(126)])
    out = launched([1, 6, 11, 96, 101, 106, 131, 136, 141])
    records, errors = states.check_releases(CLOCK, rises, falls, takes, out, 0, 0)
    assert errors == 0 and [r["first"] for r in records] == [5, 5]
    out = launched([1, 6, 11, 96, 101, 106, 130, 135, 140])
    records, errors = states.check_releases(CLOCK, rises, falls, takes, out, 0, 0)
    assert errors == 1 and [r["first"] for r in records] == [5, 4]


def test_garbled_edge_lists_fail():
    with pytest.raises(measure.MeasureError):
        states.check_releases(CLOCK, [RISE], [FALL], [np.nan], launched([96]), 0, 0)
    with pytest.raises(measure.MeasureError):
        states.check_releases(CLOCK, [RISE], [], take_at(TAKEN), launched([96]), 0, 0)
    with pytest.raises(measure.MeasureError):
        states.check_releases(CLOCK, [FALL], [RISE], take_at(TAKEN), launched([96]), 0, 0)
    with pytest.raises(measure.MeasureError):
        states.check_releases(CLOCK[::-1], [RISE], [FALL], take_at(TAKEN), launched([96]), 0, 0)
    with pytest.raises(measure.MeasureError):
        states.check_releases(CLOCK[:2], [RISE], [FALL], take_at(TAKEN), launched([96]), 0, 0)


def test_a_release_that_is_not_taken_fails():
    with pytest.raises(measure.MeasureError):
        states.check_releases(CLOCK, [RISE], [FALL], take_at(50), launched([96]), 0, 0)


def test_a_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk0) v(hold0)\n0 0 0\n1e-12 0.1 nonsense\n")
    with pytest.raises(SimError):
        states.read_waves(path, ["v(clk0)", "v(hold0)"])


def test_pulses_of_the_high_window_pass_and_a_short_one_fails():
    rises = launched([1, 6, 11])
    falls = rises + 2 * PERIOD
    assert states.pulse_errors(CLOCK, rises, falls, 0, 0) == 0
    falls[1] = rises[1] + PERIOD
    assert states.pulse_errors(CLOCK, rises, falls, 0, 0) == 1
    # three high cycles in a divide by 5 leave two low, short of three
    assert states.pulse_errors(CLOCK, rises, rises + 3 * PERIOD, 0, 0) == 5
    rises = launched([1, 9, 17])
    assert states.pulse_errors(CLOCK, rises, rises + 3 * PERIOD, 3, 0) == 0
    assert states.pulse_errors(CLOCK, rises, rises + 2 * PERIOD, 3, 0) == 3


def test_a_short_low_time_fails():
    rises = launched([1, 6, 9])
    assert states.pulse_errors(CLOCK, rises, rises + 2 * PERIOD, 0, 0) == 1


def test_watch_periods_of_eight_cycles_pass():
    watch = CLOCK[::8] + 30e-12
    assert states.watch_errors(CLOCK, watch) == 0
    assert states.watch_errors(CLOCK, CLOCK[::4]) == CLOCK[::4].size - 1
    assert states.watch_errors(CLOCK, CLOCK[::16]) == CLOCK[::16].size - 1
    stopped = np.concatenate([CLOCK[:80:8], CLOCK[120::8]])
    assert states.watch_errors(CLOCK, stopped) == 1


def test_a_stopped_watch_fails():
    with pytest.raises(measure.MeasureError):
        states.watch_errors(CLOCK, CLOCK[:2])


def test_the_plan_holds_20_ns_first_and_spreads_the_phases():
    phases = []
    for index, (nsel, mc) in enumerate(states.RELEASE_SETTINGS):
        plan, stop = states.release_plan(nsel, mc, index * states.RELEASE_PHASE_STEP)
        assert len(plan) == 4
        assert (plan[0][1] - plan[0][0]) / states.CLOCK_HZ == pytest.approx(20e-9, abs=PERIOD)
        assert all(fall < rise for (_, fall), (rise, _) in zip(plan, plan[1:]))
        assert stop > plan[-1][1] + 3 * states.ratio(nsel, mc)
        phases += [fall % 1 for _, fall in plan]
    assert np.allclose(np.diff(sorted(phases)), 1 / 12)


def test_the_hold_source_is_the_inverse_of_the_hold():
    text = states.hold_source([(2.5, 10.25)], PERIOD)
    values = text[4:-1].split()
    levels = values[1::2]
    assert levels == ["0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    times = [float(v) for v in values[0::2]]
    assert times[1] == pytest.approx(states.SUPPLY_RAMP)
    assert times[3] == pytest.approx(states.RELEASE_FIRST_EDGE + 2.5 * PERIOD + 10e-12)
    assert times[5] == pytest.approx(states.RELEASE_FIRST_EDGE + 10.25 * PERIOD + 10e-12)


def square(t, rises, falls):
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v[(t >= rise) & (t < fall)] = VDD
    return v


def test_clean_pulses_have_no_glitch():
    t = np.arange(0, 5e-9, 1e-12)
    rises, falls = [0.5e-9, 2.0e-9], [1.0e-9, 2.5e-9]
    assert states.glitch_errors(t, square(t, rises, falls), VDD, rises, falls) == (0, 0.0, VDD)


def test_a_bump_below_the_threshold_is_a_glitch_in_either_level():
    t = np.arange(0, 5e-9, 1e-12)
    rises, falls = [0.5e-9, 2.0e-9], [1.0e-9, 2.5e-9]
    v = square(t, rises, falls)
    v[(t > 1.5e-9) & (t < 1.52e-9)] = 0.3 * VDD
    assert states.glitch_errors(t, v, VDD, rises, falls)[0] == 1
    v = square(t, rises, falls)
    v[(t > 0.7e-9) & (t < 0.72e-9)] = 0.6 * VDD
    assert states.glitch_errors(t, v, VDD, rises, falls)[0] == 1
    v = square(t, rises, falls)
    v[(t > 4.0e-9) & (t < 4.02e-9)] = 0.3 * VDD
    assert states.glitch_errors(t, v, VDD, rises, falls)[0] == 1
    v[(t > 1.5e-9) & (t < 1.52e-9)] = 0.2 * VDD
    errors, low_max, high_min = states.glitch_errors(t, v, VDD, rises, falls)
    assert errors == 1 and low_max == pytest.approx(0.3 * VDD) and high_min == VDD


def test_a_garbled_output_fails():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.zeros_like(t)
    v[10] = np.nan
    with pytest.raises(measure.MeasureError):
        states.glitch_errors(t, v, VDD, [], [])
