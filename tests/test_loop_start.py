"""Known-answer tests of the loop run's reference placement"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pll  # noqa: E402


def pattern_edges(count, first=1e-9, short=1.9e-9, long=2.3e-9):
    """Divider edges of a 1-in-4 pattern, the long interval after every fourth edge"""
    edges = [first]
    for n in range(1, count):
        edges.append(edges[-1] + (long if n % 4 == 0 else short))
    return np.array(edges)


def test_an_observed_zero_edge_is_returned_with_its_count():
    edges = pattern_edges(12)
    at, count = pll.next_zero_edge(edges, 4, edges[4] - 1e-12)
    assert count == 5
    assert at == pytest.approx(edges[4])


def test_a_zero_edge_beyond_the_run_is_predicted_whole_patterns_ahead():
    edges = pattern_edges(20)
    seen = edges[:10]
    at, count = pll.next_zero_edge(seen, 4, seen[-1])
    assert count == 13
    assert at == pytest.approx(edges[12], abs=1e-15)
    at, count = pll.next_zero_edge(seen, 4, edges[12] + 1e-12)
    assert count == 17
    assert at == pytest.approx(edges[16], abs=1e-15)


def test_every_edge_counts_without_a_fraction():
    edges = np.arange(1, 11) * 2e-9
    at, count = pll.next_zero_edge(edges, 1, 25.5e-9)
    assert count == 13
    assert at == pytest.approx(26e-9)


def test_too_few_or_unordered_edges_fail():
    with pytest.raises(measure.MeasureError):
        pll.next_zero_edge(pattern_edges(5), 4, 0.0)
    # a whole pattern after the first edge is enough
    at, count = pll.next_zero_edge(pattern_edges(6), 4, pattern_edges(6)[-1])
    assert count == 9
    assert at == pytest.approx(pattern_edges(9)[8], abs=1e-15)
    edges = pattern_edges(12)
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(measure.MeasureError):
        pll.next_zero_edge(edges, 4, 0.0)


def test_path_delay_takes_the_last_input_edge():
    inputs = np.array([1e-9, 3e-9])
    outputs = np.array([1.04e-9, 3.03e-9])
    assert pll.path_delay(inputs, outputs) == pytest.approx(30e-12)
    assert pll.path_delay([1e-9], outputs) == pytest.approx(40e-12)
    assert pll.path_delay([1e-9, 3e-9], [0.9e-9, 3.1e-9]) == pytest.approx(100e-12)


def test_path_delay_without_an_output_edge_fails():
    with pytest.raises(measure.MeasureError):
        pll.path_delay([1e-9, 3e-9], [1.04e-9])
    with pytest.raises(measure.MeasureError):
        pll.path_delay([], [1e-9])


def test_the_pulse_vector_centres_its_edges():
    values = [float(x) for x in pll.pulse_vector(0.7, 30e-9).split()]
    assert values[0] == 0 and values[1] == pytest.approx(0.7)
    assert values[2] + values[3] / 2 == pytest.approx(30e-9)
    assert values[6] == pytest.approx(pll.T_REF)
    assert values[3] / 2 + values[5] + values[4] / 2 == pytest.approx(pll.T_REF / 2)


def test_divider_edge_is_timed_from_an_observed_ring_edge():
    ring = np.arange(40) * 380e-12
    div = np.array([ring[5] + 34e-12, ring[10] + 34e-12])
    # the fifth ring edge after the last divider edge clocks the next one
    assert pll.divider_edge_from_ring(div, ring, ring[15] + 30e-12) == pytest.approx(ring[15] + 34e-12)


def test_divider_edge_beyond_the_ring_edges_takes_the_last_period():
    ring = np.concatenate([np.arange(12) * 380e-12, [11 * 380e-12 + 390e-12]])
    div = np.array([ring[6] + 34e-12])
    expected = ring[-1] + 2 * 390e-12 + 34e-12
    assert pll.divider_edge_from_ring(div, ring, expected - 20e-12) == pytest.approx(expected)


def test_divider_edge_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        pll.divider_edge_from_ring([], np.arange(5) * 1e-10, 1e-9)
    with pytest.raises(measure.MeasureError):
        pll.divider_edge_from_ring([0.5e-9], np.arange(5) * 1e-10, 0.4e-9)
