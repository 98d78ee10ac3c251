"""Lock points against the window monitor's taps"""

import argparse
import sys
from pathlib import Path

from . import parameters
from .settle import ModelError, TuningCurve

# ladder taps as shares of vdd
PRESET_SHARE = 0.4643
UPPER_SHARE = 0.6071
LOWER_SHARE = 0.3214
AIM_V = 0.060


def margins(p):
    """Each channel's lock point against vpreset and both taps at the file's supply, in V"""
    vdd = p["vdd"]
    preset, upper, lower = PRESET_SHARE * vdd, UPPER_SHARE * vdd, LOWER_SHARE * vdd
    rows = []
    for ratio in parameters.RATIOS:
        channel = p["ring"]["channels"][str(ratio)]
        v = channel["vctrl_v"]
        rows.append({"ratio": ratio, "band": channel["band"], "vctrl_v": v, "from_preset_v": v - preset,
                     "to_upper_v": upper - v, "to_lower_v": v - lower})
    return {"preset_v": preset, "upper_v": upper, "lower_v": lower, "channels": rows,
            "worst": max(rows, key=lambda row: abs(row["from_preset_v"]))}


def logic_choice(p):
    """Band of each channel whose frequency at vpreset lies nearest the target, as the band search picks it,
    and the lock point in that band (None where the curve does not reach the target)"""
    preset = PRESET_SHARE * p["vdd"]
    curves = {int(band): TuningCurve(c["vctrl_v"], c["freq_hz"]) for band, c in p["ring"]["curves"].items()}
    choice = {}
    for ratio in parameters.RATIOS:
        target = p["ring"]["channels"][str(ratio)]["freq_hz"]
        band = min(curves, key=lambda b: abs(float(curves[b](preset)) / target - 1))
        try:
            point = curves[band].vctrl_at(target)
        except ModelError:
            point = None
        choice[ratio] = (band, point)
    return choice


def with_choice(p, choice):
    """Copy of P's channels with the given bands and lock points"""
    q = dict(p, ring=dict(p["ring"], channels=dict(p["ring"]["channels"])))
    for ratio, (band, point) in choice.items():
        if point is None:
            raise ValueError(f"band {band} of channel {ratio} does not reach its frequency")
        q["ring"]["channels"][str(ratio)] = dict(p["ring"]["channels"][str(ratio)], band=band, vctrl_v=point)
    return q


def speed_up(p, ratio, vctrl_v):
    """Factor by which the channel's band must speed up to lock at VCTRL_V"""
    channel = p["ring"]["channels"][str(ratio)]
    curve = p["ring"]["curves"][str(channel["band"])]
    reached = float(TuningCurve(curve["vctrl_v"], curve["freq_hz"])(vctrl_v))
    return channel["freq_hz"] / reached


def report(p, name):
    result = margins(p)
    print(f"window: {name}: vpreset {result['preset_v']:.4f} V, taps {result['lower_v']:.4f} "
          f"and {result['upper_v']:.4f} V", flush=True)
    print(f"{'ratio':>5} {'band':>5} {'vctrl V':>8} {'from vpreset mV':>16} {'to upper tap mV':>16} "
          f"{'to lower tap mV':>16}")
    for row in result["channels"]:
        flag = "  beyond a tap" if min(row["to_upper_v"], row["to_lower_v"]) < 0 else ""
        print(f"{row['ratio']:>5} {row['band']:>5} {row['vctrl_v']:>8.4f} {row['from_preset_v'] * 1e3:>16.1f} "
              f"{row['to_upper_v'] * 1e3:>16.1f} {row['to_lower_v'] * 1e3:>16.1f}{flag}")
    worst = result["worst"]
    print(f"lock_offset_mv = {abs(worst['from_preset_v']) * 1e3:.1f} (ratio {worst['ratio']}, aim {AIM_V * 1e3:.0f})")

    # speed-up that would bring the worst channel to the aim
    if abs(worst["from_preset_v"]) > AIM_V:
        side = 1 if worst["from_preset_v"] > 0 else -1
        target = result["preset_v"] + side * AIM_V
        print(f"band {worst['band']} must run {(speed_up(p, worst['ratio'], target) - 1) * 100:+.2f} % "
              f"for ratio {worst['ratio']} to lock at {target:.4f} V")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.window")
    parser.add_argument("files", nargs="+", help="parameter files, one a corner")
    args = parser.parse_args()
    try:
        for path in args.files:
            p = parameters.load(path)
            report(p, f"{Path(path).name}, the file's bands")
            report(with_choice(p, logic_choice(p)), f"{Path(path).name}, the band search's rule")
    except (parameters.ParameterError, ModelError, ValueError, OSError) as exc:
        print(f"window: failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
