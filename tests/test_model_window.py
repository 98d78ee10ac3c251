"""Known-answer tests of the lock points against the monitor's taps"""

import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters, window  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"


@pytest.fixture(scope="module")
def p():
    return parameters.load(NOMINAL)


def test_taps_follow_the_supply(p):
    low = copy.deepcopy(p)
    low["vdd"] = 0.665
    result = window.margins(low)
    assert result["preset_v"] == pytest.approx(0.3088, abs=1e-4)
    assert result["upper_v"] == pytest.approx(0.4037, abs=1e-4)
    assert result["lower_v"] == pytest.approx(0.2137, abs=1e-4)


@pytest.mark.parametrize("high, low", [(0.41, 0.28), (0.28, 0.41)])
def test_worst_channel_in_either_order(p, high, low):
    q = copy.deepcopy(p)
    q["vdd"] = 0.7
    for ratio in parameters.RATIOS:
        q["ring"]["channels"][str(ratio)]["vctrl_v"] = 0.325
    q["ring"]["channels"]["31"]["vctrl_v"] = high
    q["ring"]["channels"]["32"]["vctrl_v"] = low
    result = window.margins(q)
    assert result["worst"]["ratio"] == (31 if high == 0.41 else 32)
    assert result["worst"]["from_preset_v"] == pytest.approx(0.41 - 0.3250, abs=2e-4)
    row = next(r for r in result["channels"] if r["vctrl_v"] == 0.41)
    assert row["to_upper_v"] == pytest.approx(0.4250 - 0.41, abs=2e-4)
    assert row["to_lower_v"] == pytest.approx(0.41 - 0.2250, abs=2e-4)


def test_missing_channel_fails(p):
    q = copy.deepcopy(p)
    del q["ring"]["channels"]["27"]
    with pytest.raises(KeyError):
        window.margins(q)


@pytest.mark.parametrize("target, factor", [(0.385, 4.0 / 3.94), (0.435, 4.0 / 4.06)])
def test_speed_up_on_a_straight_curve(p, target, factor):
    # 4.0 GHz at 0.41 V on a curve of 2.4 GHz/V
    q = copy.deepcopy(p)
    band = q["ring"]["channels"]["32"]["band"]
    q["ring"]["curves"][str(band)] = {"vctrl_v": [0.15, 0.55], "freq_hz": [3.376e9, 4.336e9]}
    q["ring"]["channels"]["32"]["freq_hz"] = 4.0e9
    assert window.speed_up(q, 32, target) == pytest.approx(factor, rel=1e-6)


@pytest.mark.parametrize("slow, fast", [(0.97, 1.05), (0.95, 1.02)])
def test_band_search_keeps_the_nearer_count(p, slow, fast):
    # Two straight bands, 3.0 GHz/V, scaled so that at vpreset they run SLOW and FAST times the target.
    q = copy.deepcopy(p)
    target = 3.0e9
    vpreset = 0.4643 * q["vdd"]

    def band(factor):
        at_preset = factor * target
        return {"vctrl_v": [0.15, 0.55], "freq_hz": [at_preset - 3e9 * (vpreset - 0.15),
                                                    at_preset + 3e9 * (0.55 - vpreset)]}

    q["ring"]["curves"] = {"4": band(slow), "5": band(fast)}
    for ratio in parameters.RATIOS:
        q["ring"]["channels"][str(ratio)]["freq_hz"] = target
    choice = window.logic_choice(q)
    nearer = 4 if abs(slow - 1) < abs(fast - 1) else 5
    factor = slow if nearer == 4 else fast
    assert choice[24][0] == nearer
    assert choice[24][1] == pytest.approx(vpreset - (factor - 1) * target / 3e9, abs=1e-4)
    assert window.with_choice(q, choice)["ring"]["channels"]["24"]["band"] == nearer


def test_choice_out_of_reach_fails(p):
    with pytest.raises(ValueError):
        window.with_choice(p, {24: (7, None)})
