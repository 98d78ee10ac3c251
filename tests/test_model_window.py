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
