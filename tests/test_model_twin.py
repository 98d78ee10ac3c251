"""Known-answer tests of the loop-run twin figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import twin  # noqa: E402


def errors(k_period, pre, integer):
    # 32 fractional comparisons, zero edges every K_PERIOD of them, the others 300 ps off
    fractional = np.full(32, 300e-12)
    fractional[::k_period] = 1e-12
    fractional[32 - 16:][::k_period][-1] = pre
    return np.concatenate([fractional, integer])


def test_figures_of_a_known_run():
    integer = np.array([4, -12, 9, 7, 5, 3, 2, 1, 1, -6, 1, 1, 1, 1, 1, 2], dtype=float) * 1e-12
    result = twin.figures(errors(4, -5e-12, integer), 32, 1)
    assert result["pre_switch_peak_s"] == pytest.approx(5e-12)
    assert result["switch_excess_s"] == pytest.approx(7e-12)
    assert result["lock_error_s"] == pytest.approx(6e-12)


@pytest.mark.parametrize("first, second", [(15e-12, -3e-12), (-3e-12, 15e-12)])
def test_worst_is_taken_in_either_order(first, second):
    integer = np.full(16, 1e-12)
    integer[2], integer[5] = first, second
    assert twin.figures(errors(2, 2e-12, integer), 32, 2)["switch_excess_s"] == pytest.approx(13e-12)


def test_negative_excess_stays_negative():
    integer = np.full(16, 1e-12)
    assert twin.figures(errors(1, 4e-12, integer), 32, 0)["switch_excess_s"] == pytest.approx(-3e-12)


@pytest.mark.parametrize("bad, count", [(np.full(38, 1e-12), 32), (np.full(48, 1e-12), 30),
                                        (np.array([1e-12] * 47 + [np.nan]), 32),
                                        (np.full((2, 24), 1e-12), 32)])
def test_short_or_garbled_runs_fail(bad, count):
    with pytest.raises(ValueError):
        twin.figures(bad, count, 1)
