"""Known-answer tests of the drift bench's preset buffer resistance"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import drift as bench  # noqa: E402

LOAD = 8.76e-12


def preset(start_v, final_v, tau, delay=0.0, stop=60e-9):
    t = np.arange(0, stop, 10e-12)
    v = final_v + (start_v - final_v) * np.exp(-np.clip(t - delay, 0, None) / tau)
    return t, v


@pytest.mark.parametrize("start_v, final_v", [(0.425, 0.325), (0.225, 0.325)])
def test_an_exponential_preset_gives_its_resistance_from_either_tap(start_v, final_v):
    t, v = preset(start_v, final_v, 450 * LOAD)
    assert bench.effective_resistance(t, v, LOAD) == pytest.approx(450, rel=0.01)
    t, v = preset(start_v, final_v, 900 * LOAD)
    assert bench.effective_resistance(t, v, LOAD) == pytest.approx(900, rel=0.01)


def test_the_enable_delay_counts_in_the_resistance():
    t, v = preset(0.425, 0.325, 450 * LOAD, delay=1e-9)
    assert bench.effective_resistance(t, v, LOAD) == pytest.approx(450 + 1e-9 / LOAD, rel=0.01)


def test_a_slew_limited_preset_reads_slower_than_its_tail():
    # a 10 mV/ns ramp down to 64 mV from the end, then a 4 ns exponential
    t = np.arange(0, 60e-9, 10e-12)
    ramp = 0.425 - 1e7 * t
    tail = 0.325 + 0.064 * np.exp(-(t - 3.6e-9) / 4e-9)
    v = np.where(t < 3.6e-9, ramp, tail)
    expected = 3.6e-9 + 4e-9 * math.log(0.064 / (0.1 / math.e))
    assert bench.effective_resistance(t, v, LOAD) == pytest.approx(expected / LOAD, rel=0.01)


def test_a_preset_that_has_not_settled_fails():
    t, v = preset(0.425, 0.325, 20e-9)
    with pytest.raises(bench.DriftError):
        bench.effective_resistance(t, v, LOAD)


def test_a_preset_that_does_not_move_or_a_garbled_wave_fails():
    t, v = preset(0.326, 0.325, 450 * LOAD)
    with pytest.raises(bench.DriftError):
        bench.effective_resistance(t, v, LOAD)
    t, v = preset(0.425, 0.325, 450 * LOAD)
    with pytest.raises(bench.DriftError):
        bench.effective_resistance(t, v[:-1], LOAD)
    v[100] = np.nan
    with pytest.raises(bench.DriftError):
        bench.effective_resistance(t, v, LOAD)


def test_the_switches_share_is_taken_from_the_path_in_proportion_to_c2():
    c1, c2 = 0.26e-12, 8.5e-12
    assert bench.source_resistance(450.0, 76.0, c1, c2) == pytest.approx(450.0 - 76.0 * 8.5 / 8.76)
    assert bench.source_resistance(450.0, 76.0, 2 * c1, 2 * c2) == pytest.approx(450.0 - 76.0 * 8.5 / 8.76)
    with pytest.raises(bench.DriftError):
        bench.source_resistance(70.0, 76.0, c1, c2)
