"""Edge, phase-error and pulse measurements on simulated waveforms"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which V crosses LEVEL upward (or downward), by linear interpolation"""
    t, v = _checked(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges, window):
    """Pair each reference edge with the nearest feedback edge within WINDOW.

    Returns (reference edge times, errors), error = feedback minus reference, so a late
    feedback edge gives a positive error. A reference edge with no partner raises."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise MeasureError("no edges to pair")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > window:
            raise MeasureError(f"reference edge at {edge:.4e} s has no feedback edge within {window:.3e} s")
        errors.append(nearest - edge)
    return ref_edges, np.array(errors)


def pulse_widths(t, v, level, start=None, stop=None):
    """Widths of the high and of the low pulses that lie wholly inside [START, STOP]"""
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    start = -np.inf if start is None else start
    stop = np.inf if stop is None else stop
    edges = sorted([(x, 1) for x in up] + [(x, 0) for x in down])
    high, low = [], []
    for (t0, kind0), (t1, kind1) in zip(edges, edges[1:]):
        if t0 < start or t1 > stop or kind0 == kind1:
            continue
        (high if kind0 == 1 else low).append(t1 - t0)
    return np.array(high), np.array(low)


def counts_between(edges, boundaries):
    """Number of EDGES in each interval [b_i, b_i+1) of BOUNDARIES"""
    edges = np.asarray(edges, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2:
        raise MeasureError("need two or more boundaries")
    return np.array([np.count_nonzero((edges >= a) & (edges < b))
                     for a, b in zip(boundaries, boundaries[1:])])


def worst(values):
    """Largest magnitude of VALUES, which must not be empty"""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.max(np.abs(values)))


def step_limit(fastest_hz, steps_a_cycle):
    """Step limit in s that gives STEPS_A_CYCLE steps in a cycle at FASTEST_HZ, down to a tenth of a ps"""
    if not (np.isfinite(fastest_hz) and fastest_hz > 0) or steps_a_cycle < 1:
        raise MeasureError(f"no step limit for {fastest_hz} Hz and {steps_a_cycle} steps a cycle")
    return math.floor(1e13 / (steps_a_cycle * fastest_hz)) / 1e13
