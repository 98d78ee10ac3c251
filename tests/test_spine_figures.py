"""Known-answer tests of the spine bench's duty figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spine  # noqa: E402
from ngrun import SimError  # noqa: E402

VDD = 0.7


def square(freq, duty, stop, edge=10e-12, delay=0.0, step=0.5e-12):
    """Trapezoidal clock that rises at delay + n/freq and stays high for duty/freq"""
    t = np.arange(0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    rise = edge * freq
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < duty, 1.0,
                          np.where(phase < duty + rise, 1 - (phase - duty) / rise, 0.0)))
    v[t < delay] = 0.0
    return t, v * VDD


def test_duty_of_a_3ghz_clock_at_40_percent():
    t, v = square(3e9, 0.40, 4e-9, delay=50e-12)
    assert spine.duty_pct(t, v, VDD / 2) == pytest.approx(40.0, abs=0.02)


def test_duty_of_the_inverted_clock_is_the_complement():
    t, v = square(4e9, 0.45, 3e-9)
    assert spine.duty_pct(t, VDD - v, VDD / 2, start=0.3e-9) == pytest.approx(55.0, abs=0.02)


def test_duty_counts_only_cycles_after_the_start():
    t, early = square(4e9, 0.30, 3e-9)
    _, late = square(4e9, 0.50, 3e-9)
    v = np.where(t < 1.5e-9, early, late)
    assert spine.duty_pct(t, v, VDD / 2, start=1.6e-9) == pytest.approx(50.0, abs=0.02)


def test_duty_needs_whole_cycles():
    t, v = square(1e9, 0.5, 1.9e-9)
    with pytest.raises(measure.MeasureError):
        spine.duty_pct(t, v, VDD / 2)
    with pytest.raises(measure.MeasureError):
        spine.duty_pct(t, np.zeros_like(t), VDD / 2)


def test_worst_error_in_either_order():
    assert spine.duty_error_pct([49.0, 52.5, 50.2]) == pytest.approx(2.5)
    assert spine.duty_error_pct([50.2, 52.5, 49.0]) == pytest.approx(2.5)
    assert spine.duty_error_pct([46.0, 51.0]) == pytest.approx(4.0)
    assert spine.duty_error_pct([51.0, 46.0]) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        spine.duty_error_pct([])


def test_three_sigma_error_in_either_order():
    # mean 51, sample sigma 1, so 1 + 3 = 4 %
    values = [50.0, 51.0, 52.0]
    assert spine.duty_error_3sigma_pct(values) == pytest.approx(4.0)
    assert spine.duty_error_3sigma_pct(list(reversed(values))) == pytest.approx(4.0)
    # a mean below 50 counts the same as one above
    assert spine.duty_error_3sigma_pct([48.0, 49.0, 50.0]) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        spine.duty_error_3sigma_pct([50.0])


def test_waveform_file_is_read_by_name(tmp_path):
    t, v = square(4e9, 0.5, 1e-9)
    path = tmp_path / "waves.txt"
    rows = np.column_stack([t, 2 * v, v])
    path.write_text("time v(outp) v(spine)\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows))
    time, waves = spine.read_waves(path, ["v(spine)", "v(outp)"])
    assert np.allclose(time, t)
    assert np.allclose(waves["v(spine)"], v, atol=1e-9)
    assert np.allclose(waves["v(outp)"], 2 * v, atol=1e-9)


def test_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(SimError):
        spine.read_waves(tmp_path / "absent.txt", ["v(spine)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(spine)\n1e-12 0.1\n2e-12 oops\n")
    with pytest.raises(SimError):
        spine.read_waves(garbled, ["v(spine)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(spine)\n" + "\n".join(f"{i}e-12 0.1" for i in range(200)))
    with pytest.raises(SimError):
        spine.read_waves(short, ["v(outn)"])
