"""Known-answer tests of the pump's mode change recovery"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from ngrun import SimError  # noqa: E402

STEP = 5e-12
RISE = 2e-9
FALL = 14e-9
STOP = 26e-9
VDD = 0.7


def settling(t, edge, start, final, tau):
    """Current that jumps at EDGE from START and settles on FINAL with time constant TAU"""
    after = np.clip(t - edge, 0, None)
    return np.where(t < edge, start, final + (start - final) * np.exp(-after / tau))


def frac_wave(t):
    return np.where((t > RISE) & (t < FALL), VDD, 0.0)


def mode_run(tau_rise, tau_fall, low=16e-6, high=64e-6):
    """Time, frac and a current that steps up at RISE and back down at FALL"""
    t = np.arange(0, STOP + STEP / 2, STEP)
    up = settling(t, RISE, low, high, tau_rise)
    current = np.where(t < FALL, up, settling(t, FALL, high, low, tau_fall))
    return t, frac_wave(t), current


def test_recovery_of_a_known_rise():
    t, _, current = mode_run(0.2e-9, 0.3e-9)
    recovery, final, initial = pump.recovery_time(t, current, RISE, FALL)
    # 48 uA to settle within 0.64 uA
    assert recovery == pytest.approx(0.2e-9 * math.log(48 / 0.64), rel=0.01)
    assert final == pytest.approx(64e-6, rel=1e-4)
    assert initial == pytest.approx(16e-6, rel=1e-6)


def test_recovery_of_a_known_fall():
    t, _, current = mode_run(0.2e-9, 0.3e-9)
    recovery, final, initial = pump.recovery_time(t, current, FALL, STOP)
    # 48 uA to settle within 0.16 uA
    assert recovery == pytest.approx(0.3e-9 * math.log(48 / 0.16), rel=0.01)
    assert final == pytest.approx(16e-6, rel=1e-4)
    assert initial == pytest.approx(64e-6, rel=1e-4)


def test_a_late_excursion_counts():
    t, _, current = mode_run(0.05e-9, 0.05e-9)
    bump = (t > 5e-9) & (t < 5.5e-9)
    current = np.where(bump, current * 1.02, current)
    recovery = pump.recovery_time(t, current, RISE, FALL)[0]
    assert recovery == pytest.approx(3.5e-9, abs=2 * STEP)


def test_an_edge_that_is_settled_at_once():
    t, _, current = mode_run(1e-13, 1e-13)
    assert pump.recovery_time(t, current, RISE, FALL)[0] < 2 * STEP


def test_recovery_rejects_bad_input():
    t, _, current = mode_run(0.2e-9, 0.3e-9)
    with pytest.raises(ValueError):
        pump.recovery_time(t, np.where(t > 5e-9, math.nan, current), RISE, FALL)
    with pytest.raises(ValueError):
        pump.recovery_time(t[::-1], current[::-1], RISE, FALL)
    with pytest.raises(ValueError):
        pump.recovery_time(t, current[:-1], RISE, FALL)
    with pytest.raises(ValueError):
        pump.recovery_time(t, current, 0.5e-9, FALL)
    with pytest.raises(ValueError):
        pump.recovery_time(t, current, RISE, STOP + 1e-9)
    # a current of the wrong sign, one that does not change, one still moving at the end
    with pytest.raises(ValueError):
        pump.recovery_time(t, -current, RISE, FALL)
    with pytest.raises(ValueError):
        pump.recovery_time(t, np.full(t.size, 16e-6), RISE, FALL)
    slow = mode_run(4e-9, 0.3e-9)[2]
    with pytest.raises(ValueError):
        pump.recovery_time(t, slow, RISE, FALL)


def test_worst_direction_and_side_in_both_orders():
    t, frac, fast = mode_run(0.1e-9, 0.1e-9)
    slow_rise = mode_run(0.2e-9, 0.1e-9)[2]
    slow_fall = mode_run(0.1e-9, 0.3e-9)[2]
    rise_ns = 0.2 * math.log(48 / 0.64)
    fall_ns = 0.3 * math.log(48 / 0.16)
    orders = [{0.2: (t, frac, slow_rise, fast), 0.45: (t, frac, fast, slow_fall)},
              {0.45: (t, frac, slow_fall, fast), 0.2: (t, frac, fast, slow_rise)}]
    for runs in orders:
        figures = pump.recovery_figures(runs, VDD)
        assert figures["recovery_rise_ns"] == pytest.approx(rise_ns, rel=0.01)
        assert figures["recovery_fall_ns"] == pytest.approx(fall_ns, rel=0.01)
        assert figures["recovery_ns"] == pytest.approx(fall_ns, rel=0.01)
        assert figures["mode_ratio_min"] == pytest.approx(4, rel=1e-3)
    # the rise is the worse one when it is slower
    runs = {0.2: (t, frac, mode_run(0.4e-9, 0.1e-9)[2], fast)}
    assert pump.recovery_figures(runs, VDD)["recovery_ns"] == pytest.approx(0.4 * math.log(48 / 0.64), rel=0.01)


def test_mode_ratio_of_unequal_points():
    t, frac, four = mode_run(0.1e-9, 0.1e-9)
    three = mode_run(0.1e-9, 0.1e-9, high=48e-6)[2]
    for runs in ({0.2: (t, frac, four, four), 0.45: (t, frac, three, four)},
                 {0.2: (t, frac, three, four), 0.45: (t, frac, four, four)}):
        figures = pump.recovery_figures(runs, VDD)
        assert figures["mode_ratio_min"] == pytest.approx(3, rel=1e-3)
        assert figures["mode_ratio_max"] == pytest.approx(4, rel=1e-3)


def test_frac_must_rise_and_then_fall():
    t, frac, current = mode_run(0.1e-9, 0.1e-9)
    with pytest.raises(ValueError):
        pump.recovery_figures({0.2: (t, np.zeros(t.size), current, current)}, VDD)
    with pytest.raises(ValueError):
        pump.recovery_figures({0.2: (t, VDD - frac, current, current)}, VDD)
    with pytest.raises(ValueError):
        pump.recovery_figures({}, VDD)


def test_recovery_file(tmp_path):
    t, frac, current = mode_run(0.1e-9, 0.1e-9)
    path = tmp_path / "recovery0.txt"
    # the up switch's channel current comes out negative
    np.savetxt(path, np.column_stack([t, frac, -current, current]))
    _, _, up, down = pump.read_recovery(path)
    assert np.all(up > 0) and np.all(down > 0)
    with pytest.raises(SimError):
        pump.read_recovery(tmp_path / "recovery1.txt")
    np.savetxt(path, np.column_stack([t, frac, current]))
    with pytest.raises(SimError):
        pump.read_recovery(path)


def test_the_next_edge_is_left_out():
    t, _, current = mode_run(0.05e-9, 0.05e-9)
    # a kick 50 ps before the next edge belongs to that edge
    kicked = np.where((t > FALL - 0.05e-9) & (t < FALL), current * 1.05, current)
    assert pump.recovery_time(t, kicked, RISE, FALL)[0] < 1e-9
    # one 0.3 ns before it does not
    early = np.where((t > FALL - 0.35e-9) & (t < FALL - 0.3e-9), current * 1.05, current)
    with pytest.raises(ValueError):
        pump.recovery_time(t, early, RISE, FALL)
