"""Known-answer tests of the linear loop"""

import copy
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, parameters  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"

# A second-order loop G = K (1 + s R C2) / s^2 with K = Icp Kvco / (N C2). With R C2 = 100 ns and
# K = 1 / (sqrt(2) (R C2)^2), the crossover is 1 / (R C2) = 1e7 rad/s and the margin atan(1) = 45 degrees.
R, C2, ICP, N = 10e3, 10e-12, 10e-6, 10
KVCO = N * C2 / (ICP * math.sqrt(2) * (R * C2) ** 2)
NO_C1, NO_HOLD = 1e-21, 1e-18


def test_second_order_loop_margin():
    margin, fc = loop.phase_margin(ICP, R, NO_C1, C2, KVCO, N, NO_HOLD)
    assert margin == pytest.approx(45.0, abs=0.01)
    assert fc == pytest.approx(1e7 / (2 * math.pi), rel=1e-6)


def test_hold_delay_takes_half_a_period_of_phase():
    # |exp(-sT/2)| = 1, so the crossover stays and the margin falls by wc T / 2.
    period = 8e-9
    margin, fc = loop.phase_margin(ICP, R, NO_C1, C2, KVCO, N, period)
    assert fc == pytest.approx(1e7 / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(45.0 - math.degrees(1e7 * period / 2), abs=0.01)


def test_third_pole_at_geometric_mean():
    # Crossover at the geometric mean of zero and pole gives atan(g) - atan(1/g), g = sqrt(1 + C2/C1).
    c1 = C2 / 32
    gamma = math.sqrt(33)
    margin, fc = loop.phase_margin(ICP, R, c1, C2, KVCO, N, NO_HOLD)
    w = 2 * math.pi * fc
    expected = math.degrees(math.atan(w * R * C2) - math.atan(w * R * C2 / 33))
    assert margin == pytest.approx(expected, abs=0.01)
    peak = math.degrees(math.atan(gamma) - math.atan(1 / gamma))
    assert margin <= peak + 1e-9


def test_nominal_margins_match_the_plan():
    p = parameters.load(NOMINAL)
    result = loop.phase_margins(p)
    # 70 degrees continuous, less 7 for the hold, in both modes
    assert result["fractional_deg"] == pytest.approx(63.0, abs=1.0)
    assert result["integer_deg"] == pytest.approx(63.0, abs=1.0)
    channel = result["channels"][21]
    assert channel["fractional_fc_hz"] == pytest.approx(20e6, rel=0.1)
    assert channel["integer_fc_hz"] == pytest.approx(5e6, rel=0.1)


@pytest.mark.parametrize("low, high", [(0.3, 1.0), (1.0, 0.3)])
def test_worst_kvco_is_taken_in_either_order(low, high):
    p = parameters.load(NOMINAL)
    worse = copy.deepcopy(p)
    channel = worse["ring"]["channels"]["26"]
    channel["kvco_low_hz_v"] = channel["kvco_hz_v"] * low
    channel["kvco_high_hz_v"] = channel["kvco_hz_v"] * high
    result = loop.phase_margins(worse)
    # A third of the gain moves the crossover towards the zero and costs margin.
    assert result["integer_deg"] < loop.phase_margins(p)["integer_deg"] - 5
    assert result["integer_deg"] == result["channels"][26]["integer_deg"]
    assert result["channels"][26]["integer_fc_hz"] < 0.5 * result["channels"][25]["integer_fc_hz"]


def test_unknown_mode_raises():
    with pytest.raises(ValueError):
        loop.mode_settings(parameters.load(NOMINAL), "acquire", 21)
