"""Known-answer tests of the transistor errors that the model is compared with"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pll  # noqa: E402
from ngrun import SimError  # noqa: E402
from test_loop_figures import VDD, waveforms  # noqa: E402


def test_errors_of_every_compared_edge_in_order():
    fractional, integer = pll.transistor_errors(waveforms(10e-12, 4e-12, late_ps=30), VDD, 6e-9)
    assert fractional.size == 34
    assert fractional[0] == pytest.approx(154e-12, abs=0.1e-12)
    assert fractional[2] == pytest.approx(4e-12, abs=0.1e-12)
    assert integer.size == pll.INTEGER_CYCLES
    assert integer[0] == pytest.approx(40e-12, abs=0.1e-12)
    assert integer[1:] == pytest.approx(np.full(pll.INTEGER_CYCLES - 1, 10e-12), abs=0.1e-12)


def test_an_early_feedback_edge_gives_a_negative_error():
    fractional, integer = pll.transistor_errors(waveforms(-10e-12, -4e-12), VDD, 2e-9)
    assert fractional[0] == pytest.approx(-4e-12, abs=0.1e-12)
    assert integer[-1] == pytest.approx(-10e-12, abs=0.1e-12)


def test_a_run_without_a_switch_fails():
    with pytest.raises(SimError):
        pll.transistor_errors(waveforms(10e-12, 4e-12, switch=False), VDD, 2e-9)
