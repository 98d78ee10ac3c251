"""Hybrid settling against either mode alone"""

import argparse
import copy
import math
import sys
from pathlib import Path

from . import loop, parameters, settle

ROW_NS = 300.0
MARGIN_NS = 20.0
TIMERS = range(40, 161, 10)


def say(text):
    print(f"compare: {text}", flush=True)


def ss_like(p):
    """Nominal parameters moved to the slow corner's passives and supply"""
    # Icp R follows vdd only, so Icp falls by rscale where vdd falls 5 %.
    q = copy.deepcopy(p)
    rscale = cscale = 1.2
    current = 0.95 / rscale
    q.update(corner="ss-like", vdd=0.665, temp=105.0, rscale=rscale, cscale=cscale,
             source=f"{p['source']}, scaled to the slow corner's passives and supply")
    for key in ("r_int_ohm", "r_frac_ohm"):
        q["filter"][key] *= rscale
    for key in ("c1_f", "c2_f"):
        q["filter"][key] *= cscale
    for key in ("icp_int_a", "icp_frac_a"):
        q["pump"][key] *= current
    q["pump"]["offset_a"] = {r: value * current for r, value in p["pump"]["offset_a"].items()}
    return q


def text(value, digits=1):
    if value is None:
        return "-"
    if math.isinf(value):
        return "unsettled"
    return f"{value:.{digits}f}"


def print_steps(result):
    print(f"{'step':>7} {'settle':>9} {'switch':>7} {'first':>7} {'tail':>7} {'peak':>7} "
          f"{'average':>8} {'vctrl':>13} {'kick':>5}")
    print(f"{'':>7} {'ns':>9} {'ns':>7} {'ps':>7} {'ns':>7} {'GHz':>7} {'GHz':>8} {'V':>13} {'':>5}")
    for step in result["steps"]:
        print(f"{step['from']:>3}-{step['to']:<3} {text(step['settle_ns']):>9} {text(step['switch_ns']):>7} "
              f"{text(step['first_integer_error_ps'], 2):>7} {text(step['integer_tail_ns']):>7} "
              f"{step['peak_hz'] / 1e9:>7.3f} {step['peak_average_hz'] / 1e9:>8.4f} "
              f"{step['vctrl_min_v']:>6.3f}-{step['vctrl_max_v']:<6.3f} {step['kick_half_cycles']:>5}")


def print_errors(result):
    """First integer error against the integer tail, sorted by the error's size"""
    rows = sorted((s for s in result["steps"] if s["first_integer_error_ps"] is not None),
                  key=lambda s: abs(s["first_integer_error_ps"]))
    print(f"{'first integer error ps':>24} {'integer tail ns':>16} {'step':>8}")
    for step in rows:
        print(f"{step['first_integer_error_ps']:>24.2f} {text(step['integer_tail_ns']):>16} "
              f"{step['from']:>4}-{step['to']}")


def compare(p, name, timer):
    say(f"{name}: phase margins")
    margins = loop.phase_margins(p)
    print(f"pm_fractional_deg = {margins['fractional_deg']:.2f}")
    print(f"pm_integer_deg = {margins['integer_deg']:.2f}")

    # each mode, with and without the pre-step
    worst = {}
    for prestep in (False, True):
        for mode in settle.MODES:
            label = f"{mode}, {'with' if prestep else 'without'} pre-step"
            say(f"{name}: 24 steps, {label}, TIMER {timer}")
            result = settle.sweep(p, timer, prestep, mode)
            worst[(mode, prestep)] = result["settle_ns"]
            if mode == "hybrid":
                print_steps(result)
                print_errors(result)
            print(f"settle_ns ({label}) = {text(result['settle_ns'])}")

    say(f"{name}: summary, worst step in ns, TIMER {timer}")
    print(f"{'mode':>12} {'without pre-step':>17} {'with pre-step':>14}")
    for mode in settle.MODES:
        print(f"{mode:>12} {text(worst[(mode, False)]):>17} {text(worst[(mode, True)]):>14}")


def timer_sweep(p, name):
    limit = ROW_NS - MARGIN_NS
    for prestep in (False, True):
        label = "with" if prestep else "without"
        say(f"{name}: TIMER sweep {label} pre-step, limit {limit:.0f} ns")
        best = None
        for timer in TIMERS:
            worst = settle.sweep(p, timer, prestep)["settle_ns"]
            print(f"timer {timer:>4}: settle_ns = {text(worst)}", flush=True)
            if best is None or worst < best[1]:
                best = (timer, worst)
            if worst <= limit:
                print(f"smallest_timer ({label} pre-step) = {timer}")
                break
        else:
            print(f"smallest_timer ({label} pre-step) = none; best TIMER {best[0]} gives {text(best[1])} ns")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.compare")
    parser.add_argument("files", nargs="+", help="parameter files, one a corner")
    parser.add_argument("--timer", type=int, default=125, help="TIMER for the mode comparison")
    parser.add_argument("--ss", default=None,
                        help="parameter file for the TIMER sweep; without it the first file moved to ss")
    parser.add_argument("--no-timer-sweep", action="store_true")
    args = parser.parse_args()
    try:
        loaded = [(Path(path).name, parameters.load(path)) for path in args.files]
        for name, p in loaded:
            compare(p, name, args.timer)
        if not args.no_timer_sweep:
            if args.ss:
                timer_sweep(parameters.load(args.ss), Path(args.ss).name)
            else:
                timer_sweep(ss_like(loaded[0][1]), f"{loaded[0][0]} moved to ss")
    except (parameters.ParameterError, settle.ModelError, ValueError) as exc:
        print(f"compare: failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
