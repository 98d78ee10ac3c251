"""Known-answer tests of the jitter integral"""

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise, parameters  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_nominal.json"


def test_flat_level_integrates_in_closed_form():
    # -100 dBc/Hz flat: sigma^2 = 2e-10 (62.5 MHz - 10 kHz), 5.69 ps at 3.125 GHz
    f = np.logspace(4, math.log10(62.5e6), 4000)
    rms = noise.integrated_jitter(f, np.full(f.size, -100.0), 3.125e9)
    expected = math.sqrt(2e-10 * (62.5e6 - 1e4)) / (2 * math.pi * 3.125e9)
    assert rms == pytest.approx(expected, rel=1e-6)
    assert rms == pytest.approx(5.694e-12, rel=1e-3)


def test_twenty_db_per_decade_integrates_in_closed_form():
    # L = -80 dBc/Hz at 1 MHz falling 20 dB a decade: sigma^2 = 2e-8 (1e6)^2 (1/f1 - 1/f2)
    f = np.logspace(4, math.log10(62.5e6), 20000)
    level = -80 - 20 * np.log10(f / 1e6)
    rms = noise.integrated_jitter(f, level, 3.25e9)
    expected = math.sqrt(2e-8 * 1e12 * (1 / 1e4 - 1 / 62.5e6)) / (2 * math.pi * 3.25e9)
    assert rms == pytest.approx(expected, rel=2e-3)


def test_loop_high_passes_the_ring():
    p = parameters.load(NOMINAL)
    flat = copy.deepcopy(p)
    for entry in flat["ring"]["phase_noise"]:
        entry["dbc_hz"] = [-100.0] * len(entry["dbc_hz"])
    result = noise.jitter(flat, 3.125e9)
    ring = result["by_source"]["ring"]
    # The loop removes the ring's noise below 5 MHz and lifts it a little near the crossover.
    assert 0.9 * 5.694e-12 * math.sqrt(57.5 / 62.5) < ring < 1.2 * 5.694e-12
    total = math.sqrt(sum(value ** 2 for value in result["by_source"].values()))
    assert result["rms_s"] == pytest.approx(total, rel=1e-3)


def test_pump_noise_scales_with_on_time():
    p = parameters.load(NOMINAL)
    longer = copy.deepcopy(p)
    longer["pump"]["on_time_s"] *= 4
    base = noise.jitter(p, 3.25e9)["by_source"]["pump"]
    assert noise.jitter(longer, 3.25e9)["by_source"]["pump"] == pytest.approx(2 * base, rel=1e-6)


def test_resistor_noise_scales_with_temperature():
    p = parameters.load(NOMINAL)
    hot = copy.deepcopy(p)
    hot["temp"] = 4 * (p["temp"] + 273.15) - 273.15
    base = noise.jitter(p, 3.25e9)["by_source"]["resistor"]
    assert noise.jitter(hot, 3.25e9)["by_source"]["resistor"] == pytest.approx(2 * base, rel=1e-6)


def test_missing_carrier_raises():
    with pytest.raises(noise.NoiseError, match="no ring phase noise"):
        noise.jitter(parameters.load(NOMINAL), 3.0e9)


def test_short_spectrum_raises():
    p = parameters.load(NOMINAL)
    short = copy.deepcopy(p)
    entry = short["ring"]["phase_noise"][0]
    entry["offset_hz"], entry["dbc_hz"] = entry["offset_hz"][:10], entry["dbc_hz"][:10]
    with pytest.raises(noise.NoiseError, match="spans"):
        noise.jitter(short, entry["carrier_hz"])
