"""Linear loop and phase margin"""

import math

import numpy as np
from scipy.optimize import brentq

F_REF = 500e6
MODES = ("fractional", "integer")


def mode_settings(p, mode, ratio):
    """Pump current, zero resistor, divider ratio and detector period of one mode"""
    if mode == "fractional":
        return p["pump"]["icp_frac_a"], p["filter"]["r_frac_ohm"], ratio / 4, 1 / F_REF
    if mode == "integer":
        return p["pump"]["icp_int_a"], p["filter"]["r_int_ohm"], ratio, 4 / F_REF
    raise ValueError(f"unknown mode {mode!r}")


def filter_impedance(s, r, c1, c2):
    # Z = (1 + s R C2) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    total = c1 + c2
    return (1 + s * r * c2) / (s * total * (1 + s * r * c1 * c2 / total))


def open_loop(f, icp, r, c1, c2, kvco, n, period):
    """Open-loop gain at F (Hz), the detector's hold taken as exp(-sT/2)"""
    # G = Icp Kvco Z(s) / (N s) exp(-sT/2), Kvco in Hz/V
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return icp * kvco * filter_impedance(s, r, c1, c2) / (n * s) * np.exp(-s * period / 2)


def crossover(icp, r, c1, c2, kvco, n, period):
    def log_gain(log_f):
        return math.log(abs(open_loop(math.exp(log_f), icp, r, c1, c2, kvco, n, period)))

    low, high = math.log(1e3), math.log(1e11)
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise ValueError("open-loop gain does not cross unity between 1 kHz and 100 GHz")
    return math.exp(brentq(log_gain, low, high, xtol=1e-9))


def phase_margin(icp, r, c1, c2, kvco, n, period):
    """Phase margin (degrees) and crossover (Hz)"""
    fc = crossover(icp, r, c1, c2, kvco, n, period)
    w = 2 * math.pi * fc
    cs = c1 * c2 / (c1 + c2)
    # Two integrators give -180; the zero adds, the third pole and the hold take away.
    phase = math.atan(w * r * c2) - math.atan(w * r * cs) - w * period / 2
    return math.degrees(phase), fc


def channel_margins(p, ratio):
    """Worst margin of each mode over Kvco at the lock point and both window edges"""
    channel = p["ring"]["channels"][str(ratio)]
    c1, c2 = p["filter"]["c1_f"], p["filter"]["c2_f"]
    result = {}
    for mode in MODES:
        icp, r, n, period = mode_settings(p, mode, ratio)
        cases = [phase_margin(icp, r, c1, c2, channel[key], n, period)
                 for key in ("kvco_hz_v", "kvco_low_hz_v", "kvco_high_hz_v")]
        margin, fc = min(cases)
        result[f"{mode}_deg"] = margin
        result[f"{mode}_fc_hz"] = fc
    return result


def phase_margins(p):
    """Phase margins of both modes on every channel, and the worst of each"""
    channels = {int(key): channel_margins(p, int(key)) for key in p["ring"]["channels"]}
    return {"fractional_deg": min(c["fractional_deg"] for c in channels.values()),
            "integer_deg": min(c["integer_deg"] for c in channels.values()),
            "channels": channels}
