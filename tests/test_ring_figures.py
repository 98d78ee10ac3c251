"""Known-answer tests of the ring bench arithmetic"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402

WINDOW = [0.20, 0.2625, 0.325, 0.3875, 0.45]


def band(f_mid, kvco_f=0.6):
    """Linear tuning curve through F_MID at 0.325 V with the given Kvco/f"""
    return [f_mid * (1 + kvco_f * (v - 0.325)) for v in WINDOW]


def test_frequency_of_four_cycles():
    assert ring.frequency_ghz(4 / 2.5e9, 4) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        ring.frequency_ghz(0.0, 4)


def test_kvco_over_f_of_an_exponential_curve():
    curve = [3.0 * math.exp(0.6 * (v - 0.325)) for v in WINDOW]
    values = ring.kvco_over_f(WINDOW, curve)
    assert all(value == pytest.approx(0.6, rel=0.002) for value in values)
    doubled = ring.kvco_over_f(WINDOW, [3.0 * math.exp(1.2 * (v - 0.325)) for v in WINDOW])
    assert all(value == pytest.approx(1.2, rel=0.005) for value in doubled)
    falling = ring.kvco_over_f(WINDOW, list(reversed(curve)))
    assert all(value < 0 for value in falling)


def test_overlap_of_equal_ratio_bands():
    # bands 7.5 % apart with spans of 15 %: overlap is half the span
    curves = [band(2.5 * 1.075 ** b) for b in range(4)]
    span = curves[0][-1] - curves[0][0]
    expected = 100 * (curves[0][-1] - curves[1][0]) / span
    assert ring.overlap_pct(curves) == pytest.approx(expected)
    assert 45 < expected < 55


def test_overlap_takes_the_worst_pair_in_either_order():
    # the tight pair is second in one list and first in the other
    second = ring.overlap_pct([band(2.5), band(2.6), band(3.0)])
    first = ring.overlap_pct([band(2.5), band(2.9), band(3.0)])
    assert second == pytest.approx(100 * (2.6 * 1.075 - 3.0 * 0.925) / (2.6 * 0.15))
    assert first == pytest.approx(100 * (2.5 * 1.075 - 2.9 * 0.925) / (2.5 * 0.15))
    assert ring.overlap_pct([band(2.5), band(3.0)]) < 0


def test_overlap_rejects_a_flat_band():
    with pytest.raises(ValueError):
        ring.overlap_pct([[3.0] * 5, band(3.1)])
    with pytest.raises(ValueError):
        ring.overlap_pct([band(3.0)])


def test_lock_point_by_interpolation():
    curve = band(2.625, 0.6)
    assert ring.lock_vctrl(WINDOW, curve, 2.625) == pytest.approx(0.325)
    assert ring.lock_vctrl(WINDOW, curve, 5.0) is None


def test_ring_table_reads_back_in_the_logic_bench(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
    from loop_model import RingTable

    class Corner:
        process, vdd, temp = "tt", 0.665, 105.0

    curves = [band(1.2 * 1.075 ** b) for b in range(16)]
    path = tmp_path / "ring_tt_test.txt"
    ring.write_table(path, Corner, curves)
    table = RingTable.load(path)
    assert table.vdd == pytest.approx(0.665)
    assert table.vctrl == pytest.approx(WINDOW)
    assert table.frequency(3, 0.325) == pytest.approx(round(1.2 * 1.075 ** 3, 3) * 1e9)
    assert table.frequency(15, 0.45) == pytest.approx(round(curves[15][-1], 3) * 1e9)
    assert "0.665 V, 105 C" in path.read_text()


def test_steps_a_cycle_takes_the_shortest_period():
    assert ring.steps_a_cycle([400e-12, 200e-12], 4e-12) == pytest.approx(50)
    assert ring.steps_a_cycle([200e-12, 400e-12], 4e-12) == pytest.approx(50)
    assert ring.steps_a_cycle([200e-12], 2e-12) == pytest.approx(100)
    with pytest.raises(ValueError):
        ring.steps_a_cycle([], 4e-12)
    with pytest.raises(ValueError):
        ring.steps_a_cycle([200e-12, 0.0], 4e-12)
