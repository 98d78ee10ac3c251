"""Known-answer tests of the loop run's figures on made-up waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pll  # noqa: E402
from ngrun import SimError  # noqa: E402

VDD = 0.7
STEP = 1e-12
TVCO = 1 / 2.625e9


def pulses(t, edges, width):
    """Pulses of WIDTH starting at EDGES, with 2 ps ramps"""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / 2e-12, 0, 1) * np.clip((edge + width - t) / 2e-12, 0, 1)
    return VDD * np.clip(v, 0, 1)


def waveforms(int_error, frac_error, late_ps=0.0, switch=True):
    """Detector inputs of a run that switches at 73 ns; integer errors INT_ERROR, zero-edge errors FRAC_ERROR"""
    t = np.arange(0, 205e-9, STEP)
    frac_ref = np.arange(2e-9, 74e-9, 2e-9)
    int_ref = np.arange(74e-9, 202e-9, 8e-9)
    frac_fb = frac_ref + frac_error
    # pattern edges between the zero-accumulator edges get a larger error, which must not count
    frac_fb[(np.arange(frac_ref.size) % 4) != 0] += 150e-12
    int_fb = int_ref + int_error
    int_fb[:1] += late_ps * 1e-12
    ref = np.concatenate([frac_ref, int_ref])
    fb = np.concatenate([frac_fb, int_fb])
    wave = {"time": t,
            "v(xcore.pfd_ref)": pulses(t, ref, 0.5e-9),
            "v(xcore.pfd_fb)": pulses(t, fb, 0.5e-9),
            "v(int_mode)": VDD * (t > 73e-9) if switch else np.zeros_like(t),
            "v(xcore.outp)": pulses(t, np.arange(0.1e-9, 205e-9, TVCO), TVCO / 2),
            "v(spine)": pulses(t, np.arange(0.1e-9, 205e-9, TVCO) + 50e-12, TVCO / 2)}
    return wave


def test_figures_of_a_clean_lock():
    figures = pll.loop_figures(waveforms(10e-12, 4e-12), VDD, TVCO)
    assert figures["lock_error_ps"] == pytest.approx(10, abs=0.1)
    assert figures["pre_switch_peak_ps"] == pytest.approx(4, abs=0.1)
    assert figures["switch_excess_ps"] == pytest.approx(6, abs=0.2)
    assert figures["count_error"] == 0
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=1)


def test_a_late_first_integer_edge_counts_as_excess():
    figures = pll.loop_figures(waveforms(10e-12, 4e-12, late_ps=30), VDD, TVCO)
    assert figures["switch_excess_ps"] == pytest.approx(36, abs=0.2)
    assert figures["lock_error_ps"] == pytest.approx(10, abs=0.1)


def test_a_negative_error_counts_by_its_size():
    figures = pll.loop_figures(waveforms(-20e-12, 4e-12), VDD, TVCO)
    assert figures["lock_error_ps"] == pytest.approx(20, abs=0.1)


def test_a_run_without_the_switch_fails():
    with pytest.raises(SimError):
        pll.loop_figures(waveforms(10e-12, 4e-12, switch=False), VDD, TVCO)
