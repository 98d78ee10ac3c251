"""Lock points against the window monitor's taps"""

import argparse
import sys
from pathlib import Path

from . import parameters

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


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.window")
    parser.add_argument("files", nargs="+", help="parameter files, one a corner")
    args = parser.parse_args()
    try:
        for path in args.files:
            result = margins(parameters.load(path))
            print(f"window: {Path(path).name}: vpreset {result['preset_v']:.4f} V, taps {result['lower_v']:.4f} "
                  f"and {result['upper_v']:.4f} V", flush=True)
            print(f"{'ratio':>5} {'band':>5} {'vctrl V':>8} {'from vpreset mV':>16} {'to upper tap mV':>16} "
                  f"{'to lower tap mV':>16}")
            for row in result["channels"]:
                flag = "  beyond a tap" if min(row["to_upper_v"], row["to_lower_v"]) < 0 else ""
                print(f"{row['ratio']:>5} {row['band']:>5} {row['vctrl_v']:>8.4f} {row['from_preset_v'] * 1e3:>16.1f} "
                      f"{row['to_upper_v'] * 1e3:>16.1f} {row['to_lower_v'] * 1e3:>16.1f}{flag}")
            worst = result["worst"]
            print(f"lock_offset_mv = {abs(worst['from_preset_v']) * 1e3:.1f} (ratio {worst['ratio']}, "
                  f"aim {AIM_V * 1e3:.0f})")
    except (parameters.ParameterError, OSError) as exc:
        print(f"window: failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
