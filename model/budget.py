"""Jitter budget by source"""

import argparse
import copy
import math
import sys
from pathlib import Path

from . import loop, noise, parameters

ROW_S = 5e-12
STRETCH_S = 4e-12
CARRIERS = (3.125e9, 3.25e9)
BANDWIDTH_FACTORS = (1.0, 1.25, 1.5, 2.0)


def say(text):
    print(f"budget: {text}", flush=True)


def with_ring_change(p, db):
    """Copy of P with the ring's free-running phase noise moved by DB (negative is quieter)"""
    q = copy.deepcopy(p)
    for entry in q["ring"]["phase_noise"]:
        entry["dbc_hz"] = [level + db for level in entry["dbc_hz"]]
    return q


def with_integer_bandwidth(p, factor):
    """Copy of P whose integer loop is FACTOR times faster, its phase margin kept apart from the hold

    Icp grows by FACTOR squared and R falls by FACTOR, so the crossover, the zero and the third
    pole all move up by FACTOR while C1, C2 and the fractional loop stay as they are.
    """
    if not factor > 0:
        raise ValueError(f"bandwidth factor {factor!r} is not positive")
    q = copy.deepcopy(p)
    q["pump"]["icp_int_a"] *= factor ** 2
    q["filter"]["r_int_ohm"] /= factor
    return q


def ring_reduction_db(p, carrier_hz, target_s):
    """How far the ring's phase noise must fall for the total jitter to reach TARGET_S"""
    shares = noise.jitter(p, carrier_hz)["by_source"]
    others = shares["pump"] ** 2 + shares["resistor"] ** 2
    if target_s ** 2 <= others:
        raise ValueError(f"pump and resistor alone give {math.sqrt(others) * 1e12:.2f} ps, "
                         f"not under {target_s * 1e12:.2f} ps")
    return 20 * math.log10(shares["ring"] / math.sqrt(target_s ** 2 - others))


def ring_split(p, carrier_hz):
    """Ring jitter below and above the integer loop's crossover, and the crossover"""
    result = noise.jitter(p, carrier_hz)
    channel = p["ring"]["channels"][str(result["ratio"])]
    icp, r, n, period = loop.mode_settings(p, "integer", result["ratio"])
    fc = loop.crossover(icp, r, p["filter"]["c1_f"], p["filter"]["c2_f"], channel["kvco_hz_v"], n, period)
    f, level = result["offset_hz"], result["dbc_hz"]["ring"]
    below = f <= fc
    return (noise.integrated_jitter(f[below], level[below], carrier_hz),
            noise.integrated_jitter(f[~below], level[~below], carrier_hz), fc)


def integer_margin(p, ratio):
    return loop.channel_margins(p, ratio)["integer_deg"]


def report(p, name):
    for carrier in CARRIERS:
        result = noise.jitter(p, carrier)
        shares = result["by_source"]
        say(f"{name}: {carrier / 1e9:.3f} GHz, channel {result['ratio']}")
        print(f"jitter_ps = {result['rms_s'] * 1e12:.3f} (ring {shares['ring'] * 1e12:.3f}, "
              f"pump {shares['pump'] * 1e12:.3f}, resistor {shares['resistor'] * 1e12:.3f})")
        below, above, fc = ring_split(p, carrier)
        print(f"ring below and above the {fc / 1e6:.2f} MHz crossover = {below * 1e12:.3f} and "
              f"{above * 1e12:.3f} ps")
        for label, target in (("row", ROW_S), ("stretch", STRETCH_S)):
            db = ring_reduction_db(p, carrier, target)
            print(f"ring reduction for {target * 1e12:.0f} ps ({label}) = {db:.2f} dB, "
                  f"ring current {10 ** (db / 10):.2f} times")
        for factor in BANDWIDTH_FACTORS:
            q = with_integer_bandwidth(p, factor)
            rms = noise.jitter(q, carrier)["rms_s"]
            print(f"integer bandwidth x{factor:.2f}: jitter_ps = {rms * 1e12:.3f}, "
                  f"integer margin {integer_margin(q, result['ratio']):.2f} deg")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.budget")
    parser.add_argument("files", nargs="+", help="parameter files, one a corner")
    args = parser.parse_args()
    try:
        for path in args.files:
            report(parameters.load(path), Path(path).name)
    except (parameters.ParameterError, noise.NoiseError, ValueError, OSError) as exc:
        print(f"budget: failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
