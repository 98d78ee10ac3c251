"""Loop-run twin figures"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import parameters, settle

TIMER = 32
INTEGER_CYCLES = 16


def figures(errors_s, fractional_count, k):
    """lock_error, switch_excess and pre-switch peak (s) as the loop bench takes them"""
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or not np.isfinite(errors).all():
        raise ValueError("the error list is not a list of finite numbers")
    period = settle.accumulator_period(k)
    integer = errors[fractional_count:]
    if fractional_count < 16 or fractional_count % period or integer.size < 8:
        raise ValueError(f"{fractional_count} fractional and {integer.size} integer comparisons do not "
                         "give 16 fractional cycles and 8 integer ones")

    # zero-accumulator edges in the last 16 fractional cycles
    pre = np.max(np.abs(errors[:fractional_count][::period][-(16 // period):]))
    return {"lock_error_s": float(np.max(np.abs(integer[-8:]))),
            "switch_excess_s": float(np.max(np.abs(integer[:8])) - pre),
            "pre_switch_peak_s": float(pre)}


def run(p, ratio, vctrl_v, start_error_s, timer=TIMER, switch=None):
    band = p["ring"]["channels"][str(ratio)]["band"]
    result = settle.loop_run(p, ratio, band, vctrl_v, start_error_s, timer, INTEGER_CYCLES, switch)
    result.update(figures(result["errors_s"], result["fractional_count"], ratio % 4))
    return result


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.twin")
    parser.add_argument("file", help="parameter file of one corner")
    parser.add_argument("--ratio", type=int, default=21)
    parser.add_argument("--vctrl", type=float, default=None, help="start vctrl, V, else the lock point")
    parser.add_argument("--start-error", type=float, nargs="+", default=[50e-12], help="start errors, s")
    parser.add_argument("--timer", type=int, nargs="+", default=[TIMER])
    parser.add_argument("--offset-held", action="store_true", help="hold the offset after int_mode by k")
    args = parser.parse_args()
    try:
        p = parameters.load(args.file)
        vctrl = args.vctrl if args.vctrl is not None else p["ring"]["channels"][str(args.ratio)]["vctrl_v"]
        held = ", offset held by k" if args.offset_held else ""
        print(f"twin: {Path(args.file).name}, ratio {args.ratio}, start vctrl {vctrl:.4f} V{held}", flush=True)
        print(f"{'start ps':>9} {'timer':>6} {'lock_error_ps':>14} {'switch_excess_ps':>17} "
              f"{'pre_switch_peak_ps':>19} {'C1-C2 mV':>9} {'equalised ppm':>14}")
        for timer in args.timer:
            for error in args.start_error:
                switch = {"offset_delay": settle.OFFSET_HELD_S} if args.offset_held else None
                result = run(p, args.ratio, vctrl, error, timer, switch)
                state = result["switch_state"]
                print(f"{error * 1e12:>9.1f} {timer:>6} {result['lock_error_s'] * 1e12:>14.2f} "
                      f"{result['switch_excess_s'] * 1e12:>17.2f} {result['pre_switch_peak_s'] * 1e12:>19.2f} "
                      f"{state['c1_minus_c2_v'] * 1e3:>9.2f} {state['equalised_ppm']:>14.0f}", flush=True)
    except (parameters.ParameterError, settle.ModelError, ValueError, OSError, KeyError) as exc:
        print(f"twin: failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
