"""Known-answer tests of the gate bench's figures on made-up waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gate  # noqa: E402
import measure  # noqa: E402
import pll  # noqa: E402
from ngrun import SimError  # noqa: E402

VDD = 0.7
STEP = 0.5e-12
EDGE = 4e-12


def square(t, edges, widths):
    """Pulses starting at EDGES with WIDTHS (middle-to-middle), with EDGE ramps"""
    v = np.zeros_like(t)
    for start, width in zip(edges, widths):
        rise = np.clip((t - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((start + width - t) / EDGE + 0.5, 0, 1)
        v = np.maximum(v, np.minimum(rise, fall))
    return VDD * v


def clock(t, period, duty, start=0.1e-9, stop=None):
    stop = t[-1] if stop is None else stop
    edges = np.arange(start, stop - period, period)
    return square(t, edges, np.full(edges.size, duty * period))


def test_a_forty_percent_clock_gives_its_high_pulse_as_the_shortest():
    t = np.arange(0, 5e-9, STEP)
    period = 1 / 3.0e9
    rows, pct = gate.pulse_shares(t, clock(t, period, 0.4), clock(t, period, 0.5), VDD, 0, 4.2e-9)
    assert pct[rows[:, 2] == 1] == pytest.approx(40, abs=0.2)
    assert pct[rows[:, 2] == 0] == pytest.approx(60, abs=0.2)
    assert pct.min() == pytest.approx(40, abs=0.2)


def test_the_shortest_low_pulse_is_found_when_the_clock_is_inverted():
    t = np.arange(0, 5e-9, STEP)
    period = 1 / 3.0e9
    rows, pct = gate.pulse_shares(t, VDD - clock(t, period, 0.4), clock(t, period, 0.5), VDD, 0, 4.2e-9)
    assert rows[np.argmin(pct), 2] == 0
    assert pct.min() == pytest.approx(40, abs=0.2)


def test_a_short_pulse_at_the_gate_counts():
    t = np.arange(0, 4e-9, STEP)
    period = 1 / 2.625e9
    edges = np.array([0.2e-9, 0.2e-9 + period, 2.0e-9])
    widths = np.array([period / 2, period / 2, 60e-12])
    rows, pct = gate.pulse_shares(t, square(t, edges, widths), clock(t, period, 0.5), VDD, 0, 4e-9)
    assert rows[:, 1].min() == pytest.approx(60e-12, abs=1e-12)
    assert pct.min() == pytest.approx(100 * 60e-12 / period, abs=0.3)


def test_a_runt_that_misses_the_middle_counts_as_zero():
    t = np.arange(0, 4e-9, STEP)
    period = 1 / 2.625e9
    spine = square(t, [0.2e-9], [period / 2])
    spine += 0.35 * square(t, [2.0e-9], [50e-12])
    rows, pct = gate.pulse_shares(t, spine, clock(t, period, 0.5), VDD, 0, 3e-9)
    assert rows.shape[0] == 2
    assert pct.min() == 0
    assert rows[np.argmin(pct), 0] == pytest.approx(2.025e-9, abs=10e-12)


def test_a_low_runt_counts_as_zero():
    t = np.arange(0, 4e-9, STEP)
    period = 1 / 2.625e9
    spine = VDD - 0.35 * square(t, [2.0e-9], [50e-12])
    rows, pct = gate.pulse_shares(t, spine, clock(t, period, 0.5), VDD, 0, 4e-9)
    assert rows.shape[0] == 1 and rows[0, 2] == 0 and pct[0] == 0


def test_pulses_cut_by_the_window_are_left_out():
    t = np.arange(0, 5e-9, STEP)
    period = 1 / 3.0e9
    spine = clock(t, period, 0.4)
    rows, _ = gate.pulse_shares(t, spine, clock(t, period, 0.5), VDD, 0.1e-9 + 0.2 * period, 4.2e-9)
    assert rows[0, 0] == pytest.approx(0.1e-9 + 0.4 * period, abs=1e-12)


def test_each_pulse_is_taken_against_the_ring_period_of_its_time():
    t = np.arange(0, 8e-9, STEP)
    fast, slow = 1 / 3.0e9, 1 / 2.5e9
    ring_edges = np.concatenate([np.arange(0.1e-9, 4e-9, fast), 4e-9 + np.arange(0, 3.9e-9, slow)])
    ring = square(t, ring_edges, np.diff(np.append(ring_edges, 8e-9)) / 2)
    spine_edges = ring_edges[:-1] + 20e-12
    spine = square(t, spine_edges, np.diff(ring_edges) * 0.45)
    rows, pct = gate.pulse_shares(t, spine, ring, VDD, 0.5e-9, 7.5e-9)
    high = pct[rows[:, 2] == 1]
    assert high == pytest.approx(45, abs=0.3)
    slow_highs = rows[(rows[:, 2] == 1) & (rows[:, 0] > 4.1e-9), 1]
    assert slow_highs == pytest.approx(0.45 * slow, abs=1e-12)


def test_no_spine_pulse_raises():
    t = np.arange(0, 2e-9, STEP)
    with pytest.raises(measure.MeasureError):
        gate.pulse_shares(t, np.zeros_like(t), clock(t, 1 / 3e9, 0.5), VDD, 0, 2e-9)


def test_a_garbled_waveform_raises():
    t = np.arange(0, 2e-9, STEP)
    spine = clock(t, 1 / 3e9, 0.5)
    spine[100] = np.nan
    with pytest.raises(measure.MeasureError):
        gate.pulse_shares(t, spine, clock(t, 1 / 3e9, 0.5), VDD, 0, 2e-9)
    with pytest.raises(measure.MeasureError):
        gate.pulse_shares(t[:-1], clock(t, 1 / 3e9, 0.5), clock(t, 1 / 3e9, 0.5), VDD, 0, 2e-9)


def test_close_time_from_the_last_reference_edge():
    t = np.arange(0, 30e-9, STEP)
    period = 1 / 2.625e9
    spine = clock(t, period, 0.5, stop=13e-9)
    ring_edges = np.arange(0.1e-9, 13e-9 - period, period)
    last_spine = ring_edges[-1] + period / 2
    closed = gate.close_time(t, spine, VDD, 4e-9, 28e-9, period)
    assert closed == pytest.approx(last_spine - 4e-9, abs=2e-12)


def test_a_gate_that_stays_open_raises():
    t = np.arange(0, 30e-9, STEP)
    period = 1 / 2.625e9
    with pytest.raises(measure.MeasureError):
        gate.close_time(t, clock(t, period, 0.5), VDD, 4e-9, 28e-9, period)


def test_largest_move_finds_a_dip_and_a_rise():
    t = np.arange(0, 20e-9, 1e-12)
    dip = 0.3 - 0.1 * np.exp(-((t - 8e-9) / 1e-9) ** 2) - 0.03 * (t > 12e-9)
    largest, settled = gate.largest_move(t, dip, 2e-9, 18e-9)
    assert largest == pytest.approx(0.1, abs=1e-3)
    assert settled == pytest.approx(-0.03, abs=1e-4)
    largest, settled = gate.largest_move(t, 0.6 - dip, 2e-9, 18e-9)
    assert largest == pytest.approx(0.1, abs=1e-3)
    assert settled == pytest.approx(0.03, abs=1e-4)


def test_largest_move_outside_the_waveform_raises():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        gate.largest_move(t, np.zeros_like(t), 2e-9, 25e-9)


def test_the_reference_stops_after_its_last_edge_and_returns_on_the_grid():
    deck = gate.Deck("integer", gate.MODE_INTEGER, look=10, end=12, gap=(4, 9))
    schedule = gate.reference_schedule(30e-9, deck)
    assert schedule[0] == (pll.REST_PLACE_STOP, 30e-9)
    assert schedule[1][0] == pytest.approx(30e-9 + 3.75 * pll.T_REF)
    assert schedule[1][1] == pytest.approx(30e-9 + 9 * pll.T_REF)
    assert len(gate.reference_schedule(30e-9, gate.Deck("band", gate.MODE_INTEGER, look=10, end=12))) == 1


def test_a_gap_past_the_deck_end_is_refused():
    for gap in [(4, 14), (9, 4), (0, 3)]:
        with pytest.raises(SimError):
            gate.reference_schedule(30e-9, gate.Deck("integer", gate.MODE_INTEGER, look=10, end=12, gap=gap))


def test_a_register_write_in_the_gap_is_refused():
    deck = gate.Deck("integer", gate.MODE_INTEGER, look=10, end=12, gap=(4, 9),
                     writes=[(5, gate.ADDR_CONTROL, 1)])
    with pytest.raises(SimError):
        gate.plusargs_of(deck, 9, 3)


def test_the_reference_source_has_one_rising_edge_for_each_listed_edge():
    text = pll.reference_pwl([2e-9, 4e-9, 10e-9])
    values = text[len("pwl("):-1].split()
    times = np.array([float(x) for x in values[0::2]])
    levels = values[1::2]
    rises = [times[i] for i in range(1, len(levels)) if levels[i] == "{vdd}" and levels[i - 1] == "0"]
    assert np.diff(times).min() >= 0
    centres = [(times[i - 1] + times[i]) / 2 for i in range(1, len(levels))
               if levels[i] == "{vdd}" and levels[i - 1] == "0"]
    assert len(rises) == 3
    assert centres == pytest.approx([2e-9, 4e-9, 10e-9], abs=1e-15)


def gate_case_waves(close_fails=False):
    """Integer-mode gate case: written closed at edge 4 and open at edge 6, reference edges 2 ns apart"""
    t = np.arange(0, 20e-9, 1e-12)
    period = 1 / 2.625e9
    closed_from, closed_to = 8.5e-9, 12.5e-9
    gate_en = np.where((t > closed_from) & (t < closed_to) & (not close_fails), 0.0, VDD)
    ring = clock(t, period, 0.5, start=0.05e-9)
    spine = ring.copy()
    if not close_fails:
        spine[(t > closed_from + 0.5e-9) & (t < closed_to + 0.5e-9)] = 0
    wave = {"time": t, "v(gate_en)": gate_en, "v(spine)": spine, "v(int_mode)": np.full_like(t, VDD)}
    deck = gate.Deck("band", gate.MODE_INTEGER, look=9, end=9,
                     writes=[(4, gate.ADDR_CONTROL, 1), (5, gate.ADDR_OVERRIDE, 0x13),
                             (6, gate.ADDR_CONTROL, 0x41)])
    return wave, deck, gate.Case("integer_gate", 0, 9, "gate", gate=(4, 6)), period


def test_a_gate_that_closes_and_opens_passes_every_check():
    wave, deck, case, period = gate_case_waves()
    checks = gate.check_gate(wave, VDD, 0.0, deck, case, period)
    assert checks.misses == []
    assert len(checks.passed) == 5


def test_a_gate_that_never_closes_is_missed():
    wave, deck, case, period = gate_case_waves(close_fails=True)
    checks = gate.check_gate(wave, VDD, 0.0, deck, case, period)
    assert len(checks.misses) >= 2


def preset_waves(lag_up, lag_down, preset_from=10e-9, preset_to=30e-9):
    t = np.arange(0, 50e-9, 1e-12)
    preset = square(t, [preset_from], [preset_to - preset_from])
    enable = square(t, [preset_from + lag_up], [preset_to + lag_down - preset_from - lag_up])
    return t, {"v(preset)": preset, "v(preset_en)": enable}


def test_an_enable_half_a_cycle_behind_the_preset_follows():
    t, wave = preset_waves(1e-9, 1e-9)
    assert gate.enable_follows(t, wave, VDD, 5e-9, 40e-9)
    # a window that holds only the preset's start
    assert gate.enable_follows(t, wave, VDD, 5e-9, 20e-9)


@pytest.mark.parametrize("lag_up, lag_down", [(-0.2e-9, 1e-9), (1e-9, -0.2e-9), (1.6e-9, 1e-9), (1e-9, 1.6e-9)])
def test_an_enable_ahead_of_the_preset_or_late_is_refused(lag_up, lag_down):
    t, wave = preset_waves(lag_up, lag_down)
    assert not gate.enable_follows(t, wave, VDD, 5e-9, 40e-9)


def test_an_enable_that_stays_low_or_a_window_without_a_preset_is_refused():
    t, wave = preset_waves(1e-9, 1e-9)
    assert not gate.enable_follows(t, dict(wave, **{"v(preset_en)": np.zeros_like(t)}), VDD, 5e-9, 40e-9)
    assert not gate.enable_follows(t, wave, VDD, 32e-9, 45e-9)
    with pytest.raises(KeyError):
        gate.enable_follows(t, {"v(preset)": wave["v(preset)"]}, VDD, 5e-9, 40e-9)
