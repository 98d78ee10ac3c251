"""Known-answer tests of the power bench's average and logic levels"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pll  # noqa: E402
import power  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def test_average_power_of_a_half_duty_current():
    # 2 mA drawn for the first half of every 1 ns period: 1 mA mean, 0.7 mW
    t = np.arange(0, 20e-9, 1e-12)
    current = np.where((t % 1e-9) < 0.5e-9, -2e-3, 0.0)
    assert power.average_power_mw(t, current, VDD, 4e-9, 12e-9) == pytest.approx(0.7, rel=2e-3)


def test_average_power_sign_follows_the_source_convention():
    t = np.linspace(0, 10e-9, 1001)
    drawn = np.full_like(t, -1e-3)
    assert power.average_power_mw(t, drawn, VDD, 0, 10e-9) == pytest.approx(0.7)
    assert power.average_power_mw(t, -drawn, VDD, 0, 10e-9) == pytest.approx(-0.7)


def test_average_power_uses_only_the_window():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where(t < 5e-9, -4e-3, -1e-3)
    assert power.average_power_mw(t, current, VDD, 6e-9, 10e-9) == pytest.approx(0.7)
    assert power.average_power_mw(t, current, VDD, 0, 4e-9) == pytest.approx(2.8)


def test_average_power_needs_points_in_the_window():
    t = np.linspace(0, 10e-9, 50)
    with pytest.raises(measure.MeasureError):
        power.average_power_mw(t, np.zeros_like(t), VDD, 0, 10e-9)


def test_levels_of_band_9_in_integer_mode():
    high = power.levels(9)
    assert [high[f"seg{k}"] for k in range(15)] == [True] * 9 + [False] * 6
    assert high["nsel0"] and not high["nsel1"] and not high["mc"]
    assert high["int_mode"] and high["start_n"] and high["pfd_en"] and high["gate_en"] and high["en"]
    assert not high["preset"] and not any(high[f"offset{k}"] for k in range(6))


def test_levels_hold_both_taps_at_code_16_with_the_buffer_offset_and_hold_off():
    high = power.levels(9)
    assert [high[f"tap{k}"] for k in range(5)] == [False, False, False, False, True]
    assert [high[f"track{k}"] for k in range(5)] == [False, False, False, False, True]
    assert not high["offset_en"] and not high["div_hold"] and not high["preset_en"]


def test_the_core_ports_of_the_deck_follow_pll_core():
    core = (ROOT / "circuits/pll_core.sp").read_text()
    ports = pll.subckt_ports(core, "pll_core")
    line = next(line for line in power.deck(9, 0.3, "power.txt", 5e-12).splitlines() if line.startswith("Xcore"))
    assert len(line.split()) == len(ports) + 2
    assert line.split()[1:-1][ports.index("preset_en")] == "preset_en"
    assert line.split()[1:-1][ports.index("watch")] == "watch"
