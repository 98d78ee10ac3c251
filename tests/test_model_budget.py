"""Known-answer tests of the jitter budget"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import budget, loop, noise, parameters  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"
CARRIER = 3.125e9


@pytest.fixture(scope="module")
def p():
    return parameters.load(NOMINAL)


def test_ring_change_scales_only_the_ring(p):
    base = noise.jitter(p, CARRIER)["by_source"]
    quieter = noise.jitter(budget.with_ring_change(p, -6.0), CARRIER)["by_source"]
    assert quieter["ring"] == pytest.approx(base["ring"] * 10 ** (-6 / 20), rel=1e-9)
    assert quieter["pump"] == pytest.approx(base["pump"], rel=1e-12)
    assert quieter["resistor"] == pytest.approx(base["resistor"], rel=1e-12)


@pytest.mark.parametrize("target", [1.5e-12, 1.2e-12])
def test_ring_reduction_reaches_the_target(p, target):
    db = budget.ring_reduction_db(p, CARRIER, target)
    assert db > 0
    assert noise.jitter(budget.with_ring_change(p, -db), CARRIER)["rms_s"] == pytest.approx(target, rel=1e-6)


def test_ring_reduction_is_negative_with_room_to_spare(p):
    total = noise.jitter(p, CARRIER)["rms_s"]
    assert budget.ring_reduction_db(p, CARRIER, 2 * total) < 0


def test_ring_reduction_below_the_other_sources_fails(p):
    shares = noise.jitter(p, CARRIER)["by_source"]
    floor = math.hypot(shares["pump"], shares["resistor"])
    with pytest.raises(ValueError):
        budget.ring_reduction_db(p, CARRIER, 0.9 * floor)


def test_integer_bandwidth_moves_the_crossover_and_keeps_the_margin(p):
    ratio = 25
    kvco = p["ring"]["channels"][str(ratio)]["kvco_hz_v"]
    c1, c2 = p["filter"]["c1_f"], p["filter"]["c2_f"]
    base = loop.phase_margin(*loop.mode_settings(p, "integer", ratio)[:2], c1, c2, kvco,
                             *loop.mode_settings(p, "integer", ratio)[2:])
    q = budget.with_integer_bandwidth(p, 2.0)
    wide = loop.phase_margin(*loop.mode_settings(q, "integer", ratio)[:2], c1, c2, kvco,
                             *loop.mode_settings(q, "integer", ratio)[2:])
    assert wide[1] == pytest.approx(2 * base[1], rel=0.05)
    # Only the detector's hold, half of 8 ns at twice the crossover, takes extra phase.
    hold = 360 * base[1] * 4e-9
    assert wide[0] == pytest.approx(base[0] - hold, abs=0.5)
    assert q["pump"]["icp_frac_a"] == p["pump"]["icp_frac_a"]
    assert q["filter"]["r_frac_ohm"] == p["filter"]["r_frac_ohm"]


def test_wider_integer_loop_lowers_the_ring_share(p):
    narrow = budget.ring_split(p, CARRIER)
    wide = budget.ring_split(budget.with_integer_bandwidth(p, 2.0), CARRIER)
    assert wide[2] == pytest.approx(2 * narrow[2], rel=0.05)
    assert math.hypot(wide[0], wide[1]) < math.hypot(narrow[0], narrow[1])


def test_bad_bandwidth_factor_fails(p):
    with pytest.raises(ValueError):
        budget.with_integer_bandwidth(p, 0.0)
