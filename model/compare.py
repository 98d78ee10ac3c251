"""Hybrid settling against either mode alone"""

import argparse
import copy
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import loop, noise, parameters, settle

RTL = Path(__file__).resolve().parent.parent / "rtl/annex_tile_ctrl.sv"
ROW_NS = 300.0
MARGIN_NS = 20.0
TIMERS = range(60, 201, 10)

# what-if switch timings, in seconds after int_mode
WHAT_IF = [("pump and resistor at the zero edge", {"pump_delay": 1.1e-9, "resistor_delay": 1.1e-9}),
           ("resistor at int_mode", {"resistor_delay": 0.0})]


def say(text):
    print(f"compare: {text}", flush=True)


def logic_timer():
    """TIMER_DEFAULT of the logic"""
    match = re.search(r"TIMER_DEFAULT\s*=\s*16'd(\d+)", RTL.read_text())
    if not match:
        raise ValueError(f"{RTL} holds no TIMER_DEFAULT")
    return int(match.group(1))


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
    q["filter"]["hold_s"] *= rscale * cscale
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
    print(f"{'step':>7} {'settle':>9} {'switch':>7} {'first':>7} {'tail':>7} {'C1-C2':>6} {'shared':>7} "
          f"{'peak':>7} {'average':>8} {'vctrl':>13} {'kick':>5}")
    print(f"{'':>7} {'ns':>9} {'ns':>7} {'ps':>7} {'ns':>7} {'mV':>6} {'ppm':>7} "
          f"{'GHz':>7} {'GHz':>8} {'V':>13} {'':>5}")
    for step in result["steps"]:
        print(f"{step['from']:>3}-{step['to']:<3} {text(step['settle_ns']):>9} {text(step['switch_ns']):>7} "
              f"{text(step['first_integer_error_ps'], 2):>7} {text(step['integer_tail_ns']):>7} "
              f"{text(step['switch_c1_minus_c2_mv']):>6} {text(step['switch_equalised_ppm'], 0):>7} "
              f"{step['peak_hz'] / 1e9:>7.3f} {step['peak_average_hz'] / 1e9:>8.4f} "
              f"{step['vctrl_min_v']:>6.3f}-{step['vctrl_max_v']:<6.3f} {step['kick_half_cycles']:>5.1f}")


def print_errors(result):
    """First integer error against the integer tail, sorted by the error's size"""
    rows = sorted((s for s in result["steps"] if s["first_integer_error_ps"] is not None),
                  key=lambda s: abs(s["first_integer_error_ps"]))
    print(f"{'first integer error ps':>24} {'integer tail ns':>16} {'step':>8}")
    for step in rows:
        print(f"{step['first_integer_error_ps']:>24.2f} {text(step['integer_tail_ns']):>16} "
              f"{step['from']:>4}-{step['to']}")


def trimmed_offsets(p, name):
    """Offset currents that put each channel's zero-accumulator edge on time in fractional mode"""
    say(f"{name}: zero-accumulator edge in fractional steady state, and the offset that nulls it")
    lsb = p["pump"]["icp_int_a"] / 100
    q = copy.deepcopy(p)
    print(f"{'ratio':>5} {'edge error':>11} {'offset':>8} {'nulling':>8} {'change':>7}")
    print(f"{'':>5} {'ps':>11} {'uA':>8} {'uA':>8} {'LSB':>7}")
    for ratio in parameters.RATIOS:
        if ratio % 4 == 0:
            continue
        current = p["pump"]["offset_a"][str(ratio)]
        error = settle.zero_edge_error(p, ratio)
        nulling = settle.null_offset(p, ratio)
        q["pump"]["offset_a"][str(ratio)] = nulling
        print(f"{ratio:>5} {error * 1e12:>11.2f} {current * 1e6:>8.3f} {nulling * 1e6:>8.3f} "
              f"{(nulling - current) / lsb:>7.2f}")
    return q


def what_if(p, trimmed, name, timer):
    say(f"{name}: what-if switches, worst step in ns, TIMER {timer}")
    cases = [("as built", p, None), ("offsets nulled", trimmed, None)]
    cases += [(f"offsets nulled, {label}", trimmed, switch) for label, switch in WHAT_IF]
    for label, q, switch in cases:
        result = settle.sweep(q, timer, switch=switch)
        tails = {k: max(s["integer_tail_ns"] for s in result["steps"] if s["to"] % 4 == k) for k in range(4)}
        worst_first = max(abs(s["first_integer_error_ps"]) for s in result["steps"])
        print(f"{label:>55}: settle_ns = {text(result['settle_ns'])}, largest first error "
              f"{worst_first:.2f} ps, longest tail by k " + ", ".join(f"{k}: {text(t)}" for k, t in tails.items()))


def loop_runs(p, name):
    """The transistor loop run's figures from its twin, on channels 21 to 23"""
    say(f"{name}: loop-run twins, 50 ps start, TIMER 32, 16 integer cycles")
    print(f"{'ratio':>5} {'lock_error_ps':>14} {'switch_excess_ps':>17} {'pre_switch_peak_ps':>19}")
    for ratio in (21, 22, 23):
        channel = p["ring"]["channels"][str(ratio)]
        run = settle.loop_run(p, ratio, channel["band"], channel["vctrl_v"], 50e-12, 32, 16)
        errors, count = run["errors_s"], run["fractional_count"]
        period = settle.accumulator_period(ratio % 4)
        zero_edges = errors[:count][::period][-(16 // period):]
        integer = errors[count:]
        pre = np.max(np.abs(zero_edges))
        print(f"{ratio:>5} {np.max(np.abs(integer[-8:])) * 1e12:>14.2f} "
              f"{(np.max(np.abs(integer[:8])) - pre) * 1e12:>17.2f} {pre * 1e12:>19.2f}")


def compare(p, name, timer):
    say(f"{name}: phase margins")
    margins = loop.phase_margins(p)
    print(f"pm_fractional_deg = {margins['fractional_deg']:.2f}")
    print(f"pm_integer_deg = {margins['integer_deg']:.2f}")

    # jitter at the channels either side of 3.2 GHz
    say(f"{name}: integer-mode jitter, an estimate from the file's device noise")
    for carrier in (3.125e9, 3.25e9):
        result = noise.jitter(p, carrier)
        shares = ", ".join(f"{source} {value * 1e12:.3f}" for source, value in result["by_source"].items())
        print(f"jitter_ps at {carrier / 1e9:.3f} GHz = {result['rms_s'] * 1e12:.3f} ({shares})")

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
    say(f"{name}: fractional mode alone")
    print(f"settle_ns (fractional) = {text(settle.sweep(p, 0, mode='fractional')['settle_ns'])}")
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
    parser.add_argument("--timer", type=int, default=None, help="TIMER for the mode comparison, else the logic's")
    parser.add_argument("--ss", default=None,
                        help="parameter file for the TIMER sweep; without it the first file moved to ss")
    parser.add_argument("--no-timer-sweep", action="store_true")
    args = parser.parse_args()
    try:
        timer = args.timer or logic_timer()
        loaded = [(Path(path).name, parameters.load(path)) for path in args.files]
        for name, p in loaded:
            compare(p, name, timer)
            loop_runs(p, name)
            what_if(p, trimmed_offsets(p, name), name, timer)
        if not args.no_timer_sweep:
            if args.ss:
                timer_sweep(parameters.load(args.ss), Path(args.ss).name)
            else:
                timer_sweep(ss_like(loaded[0][1]), f"{loaded[0][0]} moved to ss")
    except (parameters.ParameterError, settle.ModelError, noise.NoiseError, ValueError, OSError) as exc:
        print(f"compare: failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
