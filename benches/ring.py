#!/usr/bin/env python3
"""Ring tuning curves"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import measure
import ngrun

BENCH = "ring"
BANDS = 16
SEGMENTS = BANDS - 1
POINTS = [0.20, 0.2625, 0.325, 0.3875, 0.45]
ENDS = [POINTS[0], POINTS[-1]]
CENTRE = 0.325
CHANNELS_GHZ = [0.125 * ratio for ratio in range(20, 33)]
FIRST_CHANNEL_GHZ = 2.625
CYCLES = 4
SETTLE = 0.4e-9
START = 1.5e-9

# time step
# The step limit is a fiftieth of the band's fastest period. The fastest band is run first with a
# limit for 7 GHz, above fmax at every corner, and each slower band takes the limit of the band
# above it. A band found faster than its limit is run again at its own, and one that stops on a
# too-small time step at two thirds of its limit.
STEPS_A_CYCLE = 50
FASTEST_GHZ = 7.0
ATTEMPTS = 3


def frequency_ghz(period_s, cycles):
    """Frequency from the time that CYCLES whole periods take"""
    if period_s <= 0:
        raise ValueError(f"period {period_s} is not positive")
    return cycles / period_s / 1e9


def steps_a_cycle(periods_s, step_s):
    """Steps of the step limit in the shortest period"""
    if not periods_s or min(periods_s) <= 0 or step_s <= 0:
        raise ValueError("periods and step must be positive")
    return min(periods_s) / step_s


def kvco_over_f(v, f):
    """Kvco/f in 1/V for each pair of adjacent points, taken at the pair's mean frequency"""
    if len(v) != len(f) or len(v) < 2:
        raise ValueError("need two or more points of equal count")
    return [(f[i + 1] - f[i]) / (v[i + 1] - v[i]) / ((f[i] + f[i + 1]) / 2)
            for i in range(len(v) - 1)]


def overlap_pct(curves):
    """Least overlap of adjacent bands in % of the lower band's span; each curve runs from the window's low to its high edge"""
    if len(curves) < 2:
        raise ValueError("need two or more bands")
    worst = math.inf
    for low, high in zip(curves, curves[1:]):
        span = low[-1] - low[0]
        if span <= 0:
            raise ValueError("band span is not positive")
        worst = min(worst, 100 * (low[-1] - high[0]) / span)
    return worst


def lock_vctrl(v, f, target):
    """vctrl at which a band reaches TARGET, by linear interpolation, or None outside the curve"""
    for i in range(len(v) - 1):
        low, high = sorted((f[i], f[i + 1]))
        if low <= target <= high and f[i] != f[i + 1]:
            return v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])
    return None


def nearest_band(v, curves, target, centre=CENTRE):
    """Band whose lock point for TARGET lies nearest CENTRE, with that vctrl, or (None, None)"""
    best = (None, None)
    for band, f in enumerate(curves):
        point = lock_vctrl(v, f, target)
        if point is not None and (best[1] is None or abs(point - centre) < abs(best[1] - centre)):
            best = (band, point)
    return best


def write_table(path, corner, curves):
    """Tuning curves as a ring table for the logic bench's loop model"""
    lines = [f"# Ring tuning curves at {corner.process}, {corner.vdd:.3f} V, {corner.temp:g} C, written by",
             f"# benches/ring.py --table from its schematic run (regenerate with make ring-tables). Each",
             "# row is a band and its frequency in GHz at the vctrl points of the first row (V).",
             f"vdd {corner.vdd:.4f}",
             "vctrl " + " ".join(f"{v:.4f}" for v in POINTS)]
    lines += [f"band{band:<3d} " + " ".join(f"{f:.3f}" for f in curve) for band, curve in enumerate(curves)]
    Path(path).write_text("\n".join(lines) + "\n")


def deck(corner, band, plateau, points, step):
    vdd = corner.vdd
    lines_high = ["vdd" if band > segment else "0" for segment in reversed(range(SEGMENTS))]

    # build the vctrl staircase
    # The staircase reaches vctrl through 100 ohms and the filter's C1, as the pump's output would.
    # A source straight on the transconductor's gate stopped band 11 with a time step too small on
    # its branch current.
    steps = [f"0 {points[0]}"]
    time = START + plateau
    for before, after in zip(points, points[1:]):
        steps.append(f"{time * 1e12:.0f}p {before} {time * 1e12 + 20:.0f}p {after}")
        time += plateau

    # time a few periods on each step
    lines = []
    for k in range(len(points)):
        begin = START + k * plateau + SETTLE
        lines.append(f".meas tran period{k} trig v(outp) val={vdd / 2} td={begin * 1e12:.0f}p rise=1 "
                     f"targ v(outp) val={vdd / 2} td={begin * 1e12:.0f}p rise={CYCLES + 1}")

    return f"""Ring tuning curve, band {band}
.options method=trap
Vdd vdd 0 {{vdd}}
Vctrl vset 0 pwl {' '.join(steps)}
Rctrl vset vctrl 100
Cctrl vctrl 0 {{0.26p*cscale}}
Cwc vctrl 0 2f
Xring vctrl {' '.join(lines_high)} outp outn vdd 0 ring_vco
Xloadp 0 vdd outp yp INVx1_ASAP7_75t_R
Xloadn 0 vdd outn yn INVx1_ASAP7_75t_R
Cwp outp 0 {{2f*wire_load}}
Cwn outn 0 {{2f*wire_load}}
Cyp yp 0 0.5f
Cyn yn 0 0.5f
.ic v(xring.p1)=0 v(xring.n1)={vdd}
.tran {step * 1e12:.1f}p {time * 1e12:.0f}p
{chr(10).join(lines)}
.end
"""


def measure_band(corner, band, guess_ghz, fastest_ghz, points=POINTS):
    """Frequencies of one band at each control point, and the CPU seconds spent.

    GUESS_GHZ sets the steps' length and FASTEST_GHZ the step limit. A band whose periods do not fit
    its steps, or that runs faster than its limit allows, is run again."""
    seconds = 0.0
    for attempt in range(ATTEMPTS):
        plateau = round(SETTLE + (CYCLES + 1.5) / (guess_ghz * 1e9), 12)
        step = measure.step_limit(fastest_ghz * 1e9, STEPS_A_CYCLE)
        try:
            try:
                log = ngrun.run(deck(corner, band, plateau, points, step), corner, f"ring_band{band}")
            finally:
                seconds += ngrun.last_cpu_seconds
            found = ngrun.measures(log, [f"period{k}" for k in range(len(points))])
        except ngrun.SimError as error:
            ngrun.say(BENCH, f"band {band}: {error}")
            # A time-step failure is run again with a finer step, and a missing period with longer steps.
            if "timestep too small" in str(error).lower():
                fastest_ghz *= 1.5
            else:
                guess_ghz /= 1.5
            continue
        periods = [found[f"period{k}"] / CYCLES for k in range(len(points))]
        if max(periods) * (CYCLES + 1) > plateau - SETTLE:
            ngrun.say(BENCH, f"band {band}: steps too short for its periods, measuring again")
            guess_ghz = 1 / max(periods) / 1e9
            continue
        if steps_a_cycle(periods, step) < STEPS_A_CYCLE:
            ngrun.say(BENCH, f"band {band}: {1 / min(periods) / 1e9:.3f} GHz is faster than its "
                             f"{step * 1e12:.1f} ps step limit allows, measuring again")
            fastest_ghz = 1 / min(periods) / 1e9
            continue
        return [frequency_ghz(found[f"period{k}"], CYCLES) for k in range(len(points))], seconds
    raise ngrun.SimError(f"band {band} did not give every period in {ATTEMPTS} runs")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--vdd", type=float, help="supply in V in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    parser.add_argument("--table", help="write the tuning curves to this ring table")
    parser.add_argument("--ends", action="store_true",
                        help="measure only the window's ends, for the range and overlap rows")
    args = parser.parse_args()
    if args.ends and args.table:
        parser.error("a ring table needs every point, so --table does not go with --ends")
    if (args.vdd is not None or args.temp is not None) and not args.corner:
        parser.error("--vdd and --temp need --corner")
    corner = ngrun.Corner(args.corner, vdd=args.vdd, temp=args.temp) if args.corner else ngrun.Corner()
    if args.vdd is not None or args.temp is not None:
        ngrun.say(BENCH, f"{corner.process} process at {corner.vdd:.3f} V and {corner.temp:g} C")

    # sweep the bands from the fastest down
    points = ENDS if args.ends else POINTS
    curves = [None] * BANDS
    guess = 3.5
    fastest = FASTEST_GHZ
    cpu = 0.0
    for band in reversed(range(BANDS)):
        ngrun.say(BENCH, f"band {band} of {BANDS} at {corner.name}, vctrl "
                         + " ".join(f"{v:g}" for v in points) + " V")
        curves[band], seconds = measure_band(corner, band, guess, fastest, points)
        cpu += seconds
        ngrun.say(BENCH, f"band {band}: " + " ".join(f"{f:.3f}" for f in curves[band]) + " GHz")
        guess = min(curves[band]) / 1.2
        fastest = max(curves[band])

    if args.table:
        write_table(args.table, corner, curves)
        ngrun.say(BENCH, f"table written to {args.table}")

    # report range and overlap
    print(f"fmin_ghz = {min(curves[0]):.4f}")
    print(f"fmax_ghz = {max(curves[-1]):.4f}")
    print(f"overlap_pct = {overlap_pct(curves):.2f}")
    if args.ends:
        ngrun.say(BENCH, "only the window's ends were run, so no gain or lock point is printed")
        ngrun.say(BENCH, f"{cpu:.0f} CPU seconds in ngspice at {corner.name}")
        return 0

    # report gain per band
    gains = []
    for band, f in enumerate(curves):
        gain = kvco_over_f(POINTS, f)
        gains += gain
        print(f"kvco_f_min_band{band} = {min(gain):.4f}")
        print(f"kvco_f_max_band{band} = {max(gain):.4f}")
    print(f"kvco_f_min = {min(gains):.4f}")
    print(f"kvco_f_max = {max(gains):.4f}")

    # find each channel's lock point
    offsets = []
    for channel in CHANNELS_GHZ:
        band, point = nearest_band(POINTS, curves, channel)
        if band is None:
            ngrun.say(BENCH, f"no band reaches {channel:.3f} GHz inside the window")
        else:
            offsets.append((abs(point - CENTRE), channel, band, point))
    if len(offsets) == len(CHANNELS_GHZ):
        offset, channel, band, point = max(offsets)
        ngrun.say(BENCH, f"farthest lock point {channel:.3f} GHz, band {band} at {point:.4f} V")
        print(f"lock_offset_mv = {1000 * offset:.1f}")

    ngrun.say(BENCH, f"{cpu:.0f} CPU seconds in ngspice at {corner.name}")

    # report the first channel's lock point
    band, point = nearest_band(POINTS, curves, FIRST_CHANNEL_GHZ)
    if band is None:
        ngrun.say(BENCH, f"channel 21 ({FIRST_CHANNEL_GHZ} GHz) has no lock point")
        return 1
    segment = next(i for i in range(len(POINTS) - 1) if POINTS[i] <= point <= POINTS[i + 1])
    print(f"ch21_band = {band}")
    print(f"ch21_vctrl = {point:.4f}")
    print(f"ch21_kvco_f = {kvco_over_f(POINTS, curves[band])[segment]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngrun.SimError as error:
        ngrun.say(BENCH, f"failed: {error}")
        sys.exit(1)
