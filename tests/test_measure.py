"""Known-answer tests of the waveform measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 0.7


def square(freq, duty, stop, edge=10e-12, delay=0.0, step=0.5e-12):
    """Trapezoidal clock: rises at delay + n/freq, high for duty/freq"""
    t = np.arange(0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    period = 1 / freq
    rise = edge / period
    high = duty
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < high, 1.0,
                          np.where(phase < high + rise, 1 - (phase - high) / rise, 0.0)))
    v[t < delay] = 0.0
    return t, v * VDD


def test_crossings_of_a_3ghz_clock():
    t, v = square(3e9, 0.4, 5e-9, delay=100e-12)
    up = measure.crossings(t, v, VDD / 2)
    down = measure.crossings(t, v, VDD / 2, rising=False)
    period = 1 / 3e9
    assert np.allclose(np.diff(up), period, atol=0.05e-12)
    assert up[0] == pytest.approx(100e-12 + 5e-12, abs=0.05e-12)
    assert down[0] - up[0] == pytest.approx(0.4 * period, abs=0.05e-12)


def test_pulse_widths_give_the_duty_cycle():
    t, v = square(3e9, 0.4, 5e-9, delay=100e-12)
    high, low = measure.pulse_widths(t, v, VDD / 2)
    period = 1 / 3e9
    assert np.allclose(high, 0.4 * period, atol=0.05e-12)
    assert np.allclose(low, 0.6 * period, atol=0.05e-12)
    assert high.size >= 13 and low.size >= 13


def test_pulse_widths_only_inside_the_window():
    t, v = square(1e9, 0.5, 10e-9)
    high, low = measure.pulse_widths(t, v, VDD / 2, start=2.2e-9, stop=5.2e-9)
    assert high.size == 2 and low.size == 3


def test_phase_error_sign_and_size():
    ref = np.array([1e-9, 3e-9, 5e-9])
    fb = np.array([1.03e-9, 2.98e-9, 5.0e-9])
    _, errors = measure.phase_errors(ref, fb, 1e-9)
    assert errors == pytest.approx([30e-12, -20e-12, 0.0], abs=1e-18)


def test_phase_error_without_a_partner_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9, 3e-9], [1.01e-9], 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [], 0.5e-9)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert measure.worst([3.0, -7.0, 5.0]) == 7.0
    assert measure.worst([-7.0, 3.0, 5.0]) == 7.0
    assert measure.worst([5.0, 3.0, -2.0]) == 5.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_counts_between_boundaries():
    edges = np.arange(0, 10e-9, 1e-9) + 0.1e-9
    counts = measure.counts_between(edges, [0, 2.5e-9, 3e-9, 7e-9])
    assert list(counts) == [3, 0, 4]
    with pytest.raises(measure.MeasureError):
        measure.counts_between(edges, [1e-9])


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, math.nan]),
    ([0.0], [0.0]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.35)


def test_step_limit_gives_the_steps_a_cycle():
    assert measure.step_limit(5e9, 50) == pytest.approx(4e-12)
    assert measure.step_limit(2.5e9, 50) == pytest.approx(8e-12)
    assert measure.step_limit(3.25e9, 200) == pytest.approx(1.5e-12)
    # rounded down, so a cycle never holds fewer steps than asked
    assert measure.step_limit(5.67e9, 50) == pytest.approx(3.5e-12)
    assert 1 / 5.67e9 / measure.step_limit(5.67e9, 50) >= 50


@pytest.mark.parametrize("freq, steps", [(0.0, 50), (-1e9, 50), (float("nan"), 50), (1e9, 0)])
def test_step_limit_refuses_a_bad_frequency(freq, steps):
    with pytest.raises(measure.MeasureError):
        measure.step_limit(freq, steps)
