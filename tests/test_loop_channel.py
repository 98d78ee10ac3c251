"""Channel of the loop entry"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pll  # noqa: E402
from ngrun import SimError  # noqa: E402
from test_loop_figures import TVCO, VDD, waveforms  # noqa: E402


@pytest.fixture
def channel():
    yield pll.set_channel
    pll.set_channel(21)


def test_channel_sets_divider_and_fraction(channel):
    channel(23)
    assert (pll.CHANNEL, pll.N_DIV, pll.K_FRAC) == (23, 5, 3)
    assert pll.plusargs(7, 1) == {"band": 7, "nsel": 0, "k": 3, "acc": 1, "timer": 32, "gate": 1}
    channel(26)
    assert (pll.CHANNEL, pll.N_DIV, pll.K_FRAC) == (26, 6, 2)


def test_count_error_follows_the_channel(channel):
    # the made-up ring gives 21 cycles per integer period, so channel 23 misses by 2 in each of 8
    assert pll.loop_figures(waveforms(10e-12, 4e-12), VDD, TVCO)["count_error"] == 0
    channel(23)
    assert pll.loop_figures(waveforms(10e-12, 4e-12), VDD, TVCO)["count_error"] == 16
    channel(20)
    assert pll.loop_figures(waveforms(10e-12, 4e-12), VDD, TVCO)["count_error"] == 8


@pytest.mark.parametrize("bad", [19, 33, 40, -21])
def test_channel_outside_the_range_fails(channel, bad):
    with pytest.raises(SimError):
        channel(bad)
    assert pll.CHANNEL == 21
